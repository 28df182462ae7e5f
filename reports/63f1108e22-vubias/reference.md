# Base tables against the kit

Run 63f1108e22-vubias: configuration vubias, corner tt, 1.8 V, 25 C. Errors are relative to the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point of the configured cells: 5.30% at the kit's grid points (worst 383.61%), 5.35% at every written point.

## Sign-off

signoff read build/signoff/vubias-full/report.json: verdict OPEN, kit median error 5.29%, 218 arcs items, worst 2.22% (14.30 ps) at sky130_fd_sc_hd__o221ai_1/tt/delay/C1-Y/fall.

## Cells

| cell | tables | median error | worst error | median at every written point |
|---|---|---|---|---|
| a21oi_1 | 12 | 5.97% | 383.61% | 5.91% |
| nand3_2 | 12 | 5.28% | 21.27% | 5.43% |
| mux2i_1 | 16 | 6.25% | 54.52% | 5.86% |
| o221ai_1 | 20 | 5.86% | 38.64% | 5.85% |
| xnor2_1 | 16 | 1.81% | 13.31% | 1.83% |
| clkinv_8 | 4 | 8.72% | 18.09% | 9.25% |
| nand2_1 | 8 | 8.95% | 43.47% | 8.81% |
| buf_1 | 4 | 10.13% | 19.50% | 10.13% |

## Arcs

| cell | pin | sense | table | median | worst |
|---|---|---|---|---|---|
| a21oi_1 | A1 | negative_unate | cell_rise | 6.43% | 9.64% |
| a21oi_1 | A1 | negative_unate | cell_fall | 5.71% | 15.13% |
| a21oi_1 | A1 | negative_unate | rise_transition | 10.23% | 13.09% |
| a21oi_1 | A1 | negative_unate | fall_transition | 4.93% | 7.27% |
| a21oi_1 | A2 | negative_unate | cell_rise | 7.07% | 16.66% |
| a21oi_1 | A2 | negative_unate | cell_fall | 1.75% | 8.97% |
| a21oi_1 | A2 | negative_unate | rise_transition | 8.30% | 9.84% |
| a21oi_1 | A2 | negative_unate | fall_transition | 5.91% | 7.08% |
| a21oi_1 | B1 | negative_unate | cell_rise | 8.52% | 15.54% |
| a21oi_1 | B1 | negative_unate | cell_fall | 1.54% | 383.61% |
| a21oi_1 | B1 | negative_unate | rise_transition | 8.29% | 10.48% |
| a21oi_1 | B1 | negative_unate | fall_transition | 1.58% | 3.08% |
| nand3_2 | A | negative_unate | cell_rise | 6.75% | 14.50% |
| nand3_2 | A | negative_unate | cell_fall | 2.61% | 6.26% |
| nand3_2 | A | negative_unate | rise_transition | 7.70% | 18.25% |
| nand3_2 | A | negative_unate | fall_transition | 3.86% | 7.27% |
| nand3_2 | B | negative_unate | cell_rise | 5.59% | 11.40% |
| nand3_2 | B | negative_unate | cell_fall | 4.05% | 5.88% |
| nand3_2 | B | negative_unate | rise_transition | 6.08% | 10.98% |
| nand3_2 | B | negative_unate | fall_transition | 4.85% | 7.17% |
| nand3_2 | C | negative_unate | cell_rise | 13.96% | 21.27% |
| nand3_2 | C | negative_unate | cell_fall | 3.31% | 8.52% |
| nand3_2 | C | negative_unate | rise_transition | 14.08% | 17.27% |
| nand3_2 | C | negative_unate | fall_transition | 4.22% | 7.24% |
| mux2i_1 | A0 | negative_unate | cell_rise | 8.24% | 13.94% |
| mux2i_1 | A0 | negative_unate | cell_fall | 4.26% | 18.75% |
| mux2i_1 | A0 | negative_unate | rise_transition | 15.07% | 31.80% |
| mux2i_1 | A0 | negative_unate | fall_transition | 9.05% | 42.90% |
| mux2i_1 | A1 | negative_unate | cell_rise | 4.14% | 7.53% |
| mux2i_1 | A1 | negative_unate | cell_fall | 4.82% | 11.60% |
| mux2i_1 | A1 | negative_unate | rise_transition | 22.74% | 54.52% |
| mux2i_1 | A1 | negative_unate | fall_transition | 5.98% | 36.52% |
| mux2i_1 | S | positive_unate | cell_rise | 1.84% | 21.52% |
| mux2i_1 | S | positive_unate | cell_fall | 7.18% | 29.93% |
| mux2i_1 | S | positive_unate | rise_transition | 5.71% | 8.68% |
| mux2i_1 | S | positive_unate | fall_transition | 3.84% | 5.01% |
| mux2i_1 | S | negative_unate | cell_rise | 7.74% | 16.85% |
| mux2i_1 | S | negative_unate | cell_fall | 6.39% | 15.52% |
| mux2i_1 | S | negative_unate | rise_transition | 8.52% | 11.72% |
| mux2i_1 | S | negative_unate | fall_transition | 6.31% | 7.22% |
| o221ai_1 | A1 | negative_unate | cell_rise | 11.12% | 14.58% |
| o221ai_1 | A1 | negative_unate | cell_fall | 4.69% | 6.41% |
| o221ai_1 | A1 | negative_unate | rise_transition | 20.69% | 38.25% |
| o221ai_1 | A1 | negative_unate | fall_transition | 5.79% | 7.32% |
| o221ai_1 | A2 | negative_unate | cell_rise | 11.48% | 17.73% |
| o221ai_1 | A2 | negative_unate | cell_fall | 3.17% | 12.12% |
| o221ai_1 | A2 | negative_unate | rise_transition | 19.72% | 38.64% |
| o221ai_1 | A2 | negative_unate | fall_transition | 4.07% | 6.71% |
| o221ai_1 | B1 | negative_unate | cell_rise | 2.87% | 4.17% |
| o221ai_1 | B1 | negative_unate | cell_fall | 5.18% | 7.05% |
| o221ai_1 | B1 | negative_unate | rise_transition | 5.88% | 8.07% |
| o221ai_1 | B1 | negative_unate | fall_transition | 5.63% | 7.12% |
| o221ai_1 | B2 | negative_unate | cell_rise | 3.96% | 6.67% |
| o221ai_1 | B2 | negative_unate | cell_fall | 3.14% | 11.81% |
| o221ai_1 | B2 | negative_unate | rise_transition | 5.31% | 8.07% |
| o221ai_1 | B2 | negative_unate | fall_transition | 2.60% | 4.96% |
| o221ai_1 | C1 | negative_unate | cell_rise | 11.24% | 19.87% |
| o221ai_1 | C1 | negative_unate | cell_fall | 6.94% | 18.25% |
| o221ai_1 | C1 | negative_unate | rise_transition | 14.30% | 19.01% |
| o221ai_1 | C1 | negative_unate | fall_transition | 5.47% | 7.13% |
| xnor2_1 | A | positive_unate | cell_rise | 1.68% | 7.94% |
| xnor2_1 | A | positive_unate | cell_fall | 0.69% | 2.38% |
| xnor2_1 | A | positive_unate | rise_transition | 1.62% | 4.56% |
| xnor2_1 | A | positive_unate | fall_transition | 3.11% | 4.38% |
| xnor2_1 | A | negative_unate | cell_rise | 1.02% | 2.11% |
| xnor2_1 | A | negative_unate | cell_fall | 1.30% | 4.09% |
| xnor2_1 | A | negative_unate | rise_transition | 3.33% | 6.89% |
| xnor2_1 | A | negative_unate | fall_transition | 1.70% | 4.54% |
| xnor2_1 | B | positive_unate | cell_rise | 1.75% | 3.51% |
| xnor2_1 | B | positive_unate | cell_fall | 1.08% | 7.63% |
| xnor2_1 | B | positive_unate | rise_transition | 1.70% | 4.33% |
| xnor2_1 | B | positive_unate | fall_transition | 1.90% | 3.48% |
| xnor2_1 | B | negative_unate | cell_rise | 2.28% | 3.14% |
| xnor2_1 | B | negative_unate | cell_fall | 1.67% | 13.31% |
| xnor2_1 | B | negative_unate | rise_transition | 3.10% | 6.79% |
| xnor2_1 | B | negative_unate | fall_transition | 2.60% | 5.74% |
| clkinv_8 | A | negative_unate | cell_rise | 9.24% | 16.63% |
| clkinv_8 | A | negative_unate | cell_fall | 8.18% | 13.94% |
| clkinv_8 | A | negative_unate | rise_transition | 8.99% | 18.09% |
| clkinv_8 | A | negative_unate | fall_transition | 7.95% | 17.47% |
| nand2_1 | A | negative_unate | cell_rise | 17.98% | 32.66% |
| nand2_1 | A | negative_unate | cell_fall | 5.81% | 43.47% |
| nand2_1 | A | negative_unate | rise_transition | 19.40% | 34.84% |
| nand2_1 | A | negative_unate | fall_transition | 6.99% | 20.24% |
| nand2_1 | B | negative_unate | cell_rise | 17.65% | 27.67% |
| nand2_1 | B | negative_unate | cell_fall | 3.55% | 30.20% |
| nand2_1 | B | negative_unate | rise_transition | 20.73% | 30.93% |
| nand2_1 | B | negative_unate | fall_transition | 6.59% | 20.20% |
| buf_1 | A | positive_unate | cell_rise | 11.71% | 17.61% |
| buf_1 | A | positive_unate | cell_fall | 9.63% | 17.79% |
| buf_1 | A | positive_unate | rise_transition | 15.91% | 19.50% |
| buf_1 | A | positive_unate | fall_transition | 1.58% | 11.32% |

## Leakage per state

| cell | state | ngspice (nW) | kit (nW) | ratio |
|---|---|---|---|---|
| a21oi_1 | !A1&!A2&!B1 | 0.00022 | 0.00034 | 0.65 |
| a21oi_1 | A1&!A2&!B1 | 0.00036 | 0.00056 | 0.65 |
| a21oi_1 | !A1&A2&!B1 | 0.00041 | 0.00071 | 0.57 |
| a21oi_1 | A1&A2&!B1 | 0.00022 | 0.00271 | 0.08 |
| a21oi_1 | !A1&!A2&B1 | 0.00271 | 0.00287 | 0.94 |
| a21oi_1 | A1&!A2&B1 | 0.00271 | 0.00287 | 0.94 |
| a21oi_1 | !A1&A2&B1 | 0.00271 | 0.00287 | 0.94 |
| a21oi_1 | A1&A2&B1 | 0.00270 | 0.00029 | 9.43 |
| nand3_2 | !A&!B&!C | 0.00002 | 0.00004 | 0.48 |
| nand3_2 | A&!B&!C | 0.00004 | 0.00007 | 0.49 |
| nand3_2 | !A&B&!C | 0.00004 | 0.00006 | 0.57 |
| nand3_2 | A&B&!C | 0.00030 | 0.00046 | 0.66 |
| nand3_2 | !A&!B&C | 0.00003 | 0.00007 | 0.47 |
| nand3_2 | A&!B&C | 0.00031 | 0.00060 | 0.53 |
| nand3_2 | !A&B&C | 0.00041 | 0.00076 | 0.54 |
| nand3_2 | A&B&C | 0.01624 | 0.01434 | 1.13 |
| mux2i_1 | !A0&!A1&!S | 0.00043 | 0.00050 | 0.85 |
| mux2i_1 | A0&!A1&!S | 0.00304 | 0.00287 | 1.06 |
| mux2i_1 | !A0&A1&!S | 0.00057 | 0.00069 | 0.82 |
| mux2i_1 | A0&A1&!S | 0.00561 | 0.00241 | 2.33 |
| mux2i_1 | !A0&!A1&S | 0.00293 | 0.00940 | 0.31 |
| mux2i_1 | A0&!A1&S | 0.00307 | 0.00959 | 0.32 |
| mux2i_1 | !A0&A1&S | 0.00554 | 0.01152 | 0.48 |
| mux2i_1 | A0&A1&S | 0.00812 | 0.01014 | 0.80 |
| o221ai_1 | !A1&!A2&!B1&!B2&!C1 | 0.00002 | 0.00004 | 0.51 |
| o221ai_1 | A1&!A2&!B1&!B2&!C1 | 0.00003 | 0.00006 | 0.56 |
| o221ai_1 | !A1&A2&!B1&!B2&!C1 | 0.00003 | 0.00006 | 0.56 |
| o221ai_1 | A1&A2&!B1&!B2&!C1 | 0.00003 | 0.00006 | 0.56 |
| o221ai_1 | !A1&!A2&B1&!B2&!C1 | 0.00003 | 0.00006 | 0.58 |
| o221ai_1 | A1&!A2&B1&!B2&!C1 | 0.00020 | 0.00019 | 1.05 |
| o221ai_1 | !A1&A2&B1&!B2&!C1 | 0.00020 | 0.00019 | 1.05 |
| o221ai_1 | A1&A2&B1&!B2&!C1 | 0.00020 | 0.00019 | 1.06 |
| o221ai_1 | !A1&!A2&!B1&B2&!C1 | 0.00003 | 0.00006 | 0.58 |
| o221ai_1 | A1&!A2&!B1&B2&!C1 | 0.00021 | 0.00019 | 1.05 |
| o221ai_1 | !A1&A2&!B1&B2&!C1 | 0.00020 | 0.00019 | 1.05 |
| o221ai_1 | A1&A2&!B1&B2&!C1 | 0.00021 | 0.00019 | 1.06 |
| o221ai_1 | !A1&!A2&B1&B2&!C1 | 0.00003 | 0.00006 | 0.58 |
| o221ai_1 | A1&!A2&B1&B2&!C1 | 0.00021 | 0.00019 | 1.06 |
| o221ai_1 | !A1&A2&B1&B2&!C1 | 0.00020 | 0.00019 | 1.06 |
| o221ai_1 | A1&A2&B1&B2&!C1 | 0.00021 | 0.00019 | 1.06 |
| o221ai_1 | !A1&!A2&!B1&!B2&C1 | 0.00004 | 0.00008 | 0.45 |
| o221ai_1 | A1&!A2&!B1&!B2&C1 | 0.00031 | 0.00057 | 0.54 |
| o221ai_1 | !A1&A2&!B1&!B2&C1 | 0.00031 | 0.00057 | 0.54 |
| o221ai_1 | A1&A2&!B1&!B2&C1 | 0.00031 | 0.00057 | 0.54 |
| o221ai_1 | !A1&!A2&B1&!B2&C1 | 0.00030 | 0.00057 | 0.52 |
| o221ai_1 | A1&!A2&B1&!B2&C1 | 0.00296 | 0.00388 | 0.76 |
| o221ai_1 | !A1&A2&B1&!B2&C1 | 0.00554 | 0.00338 | 1.64 |
| o221ai_1 | A1&A2&B1&!B2&C1 | 0.00553 | 0.00262 | 2.12 |
| o221ai_1 | !A1&!A2&!B1&B2&C1 | 0.00030 | 0.00057 | 0.52 |
| o221ai_1 | A1&!A2&!B1&B2&C1 | 0.00554 | 0.00411 | 1.35 |
| o221ai_1 | !A1&A2&!B1&B2&C1 | 0.00812 | 0.00362 | 2.24 |
| o221ai_1 | A1&A2&!B1&B2&C1 | 0.00811 | 0.00285 | 2.85 |
| o221ai_1 | !A1&!A2&B1&B2&C1 | 0.00030 | 0.00058 | 0.52 |
| o221ai_1 | A1&!A2&B1&B2&C1 | 0.00553 | 0.00349 | 1.58 |
| o221ai_1 | !A1&A2&B1&B2&C1 | 0.00811 | 0.00300 | 2.70 |
| o221ai_1 | A1&A2&B1&B2&C1 | 0.00811 | 0.00223 | 3.63 |
| xnor2_1 | !A&!B | 0.00032 | 0.00048 | 0.68 |
| xnor2_1 | A&!B | 0.00304 | 0.00224 | 1.36 |
| xnor2_1 | !A&B | 0.00557 | 0.00256 | 2.18 |
| xnor2_1 | A&B | 0.00562 | 0.00299 | 1.88 |
| clkinv_8 | !A | 0.00044 | 0.00433 | 0.10 |
| clkinv_8 | A | 0.03248 | 0.00945 | 3.44 |
| nand2_1 | !A&!B | 0.00002 | 0.00003 | 0.59 |
| nand2_1 | A&!B | 0.00016 | 0.00022 | 0.71 |
| nand2_1 | !A&B | 0.00020 | 0.00028 | 0.73 |
| nand2_1 | A&B | 0.00541 | 0.00794 | 0.68 |
| buf_1 | !A | 0.00275 | 0.00118 | 2.33 |
| buf_1 | A | 0.00275 | 0.00118 | 2.33 |

