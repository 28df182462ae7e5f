# Base tables against the kit

Run 9d4b638fd1-vubias: configuration vubias, corner tt, 1.8 V, 25 C. Errors are relative to the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point of the configured cells: 5.28% at the kit's grid points (worst 372.55%), 5.30% at every written point.

## Sign-off

signoff read build/signoff/vubias-full/report.json: verdict OPEN, kit median error 5.22%, 218 arcs items, worst 2.22% (14.30 ps) at sky130_fd_sc_hd__o221ai_1/tt/delay/C1-Y/fall.

## Cells

| cell | tables | median error | worst error | median at every written point |
|---|---|---|---|---|
| a21oi_1 | 12 | 6.11% | 372.55% | 5.87% |
| nand3_2 | 12 | 5.23% | 21.27% | 5.46% |
| mux2i_1 | 16 | 6.20% | 59.99% | 5.79% |
| o221ai_1 | 20 | 5.78% | 39.94% | 5.81% |
| xnor2_1 | 16 | 1.79% | 8.64% | 1.84% |
| clkinv_8 | 4 | 8.72% | 18.09% | 9.24% |
| nand2_1 | 8 | 8.95% | 43.47% | 8.41% |
| buf_1 | 4 | 10.13% | 19.50% | 10.13% |

## Refinement

A midpoint is added to an index where ngspice departs from the interpolated table by more than 2% of the value or 0.8 ps, whichever is larger, up to 20 points per index. A table is listed below the grid where an index reached that cap while one of its midpoints still departed.

| cell | index_1 points | index_2 points |
|---|---|---|
| a21oi_1 | 12 | 12 |
| nand3_2 | 12 | 11 |
| mux2i_1 | 12 | 11 |
| o221ai_1 | 12 | 9 |
| xnor2_1 | 12 | 9 |
| clkinv_8 | 11 | 14 |
| nand2_1 | 12 | 12 |
| buf_1 | 9 | 7 |

Every table finished under the cap.

## Arcs

| cell | pin | sense | table | median | worst |
|---|---|---|---|---|---|
| a21oi_1 | A1 | negative_unate | cell_rise | 7.41% | 9.72% |
| a21oi_1 | A1 | negative_unate | cell_fall | 5.71% | 15.13% |
| a21oi_1 | A1 | negative_unate | rise_transition | 10.23% | 13.09% |
| a21oi_1 | A1 | negative_unate | fall_transition | 4.93% | 7.27% |
| a21oi_1 | A2 | negative_unate | cell_rise | 7.38% | 17.47% |
| a21oi_1 | A2 | negative_unate | cell_fall | 1.76% | 8.33% |
| a21oi_1 | A2 | negative_unate | rise_transition | 8.30% | 9.85% |
| a21oi_1 | A2 | negative_unate | fall_transition | 5.89% | 7.08% |
| a21oi_1 | B1 | negative_unate | cell_rise | 8.52% | 15.54% |
| a21oi_1 | B1 | negative_unate | cell_fall | 1.53% | 372.55% |
| a21oi_1 | B1 | negative_unate | rise_transition | 8.29% | 10.48% |
| a21oi_1 | B1 | negative_unate | fall_transition | 2.03% | 4.23% |
| nand3_2 | A | negative_unate | cell_rise | 6.75% | 14.50% |
| nand3_2 | A | negative_unate | cell_fall | 2.61% | 6.26% |
| nand3_2 | A | negative_unate | rise_transition | 7.70% | 18.25% |
| nand3_2 | A | negative_unate | fall_transition | 3.86% | 7.27% |
| nand3_2 | B | negative_unate | cell_rise | 5.59% | 11.40% |
| nand3_2 | B | negative_unate | cell_fall | 3.12% | 5.83% |
| nand3_2 | B | negative_unate | rise_transition | 6.08% | 10.98% |
| nand3_2 | B | negative_unate | fall_transition | 5.03% | 7.17% |
| nand3_2 | C | negative_unate | cell_rise | 13.96% | 21.27% |
| nand3_2 | C | negative_unate | cell_fall | 2.66% | 5.63% |
| nand3_2 | C | negative_unate | rise_transition | 14.08% | 17.27% |
| nand3_2 | C | negative_unate | fall_transition | 4.59% | 7.24% |
| mux2i_1 | A0 | negative_unate | cell_rise | 8.24% | 13.94% |
| mux2i_1 | A0 | negative_unate | cell_fall | 4.26% | 18.75% |
| mux2i_1 | A0 | negative_unate | rise_transition | 16.00% | 34.15% |
| mux2i_1 | A0 | negative_unate | fall_transition | 10.67% | 45.24% |
| mux2i_1 | A1 | negative_unate | cell_rise | 4.14% | 7.53% |
| mux2i_1 | A1 | negative_unate | cell_fall | 4.82% | 11.60% |
| mux2i_1 | A1 | negative_unate | rise_transition | 24.87% | 59.99% |
| mux2i_1 | A1 | negative_unate | fall_transition | 5.77% | 38.74% |
| mux2i_1 | S | positive_unate | cell_rise | 1.89% | 21.17% |
| mux2i_1 | S | positive_unate | cell_fall | 7.80% | 30.28% |
| mux2i_1 | S | positive_unate | rise_transition | 5.71% | 8.68% |
| mux2i_1 | S | positive_unate | fall_transition | 3.88% | 5.01% |
| mux2i_1 | S | negative_unate | cell_rise | 8.14% | 17.82% |
| mux2i_1 | S | negative_unate | cell_fall | 6.07% | 14.18% |
| mux2i_1 | S | negative_unate | rise_transition | 8.52% | 11.88% |
| mux2i_1 | S | negative_unate | fall_transition | 6.28% | 7.22% |
| o221ai_1 | A1 | negative_unate | cell_rise | 11.21% | 14.88% |
| o221ai_1 | A1 | negative_unate | cell_fall | 3.62% | 6.02% |
| o221ai_1 | A1 | negative_unate | rise_transition | 21.22% | 39.55% |
| o221ai_1 | A1 | negative_unate | fall_transition | 5.78% | 7.33% |
| o221ai_1 | A2 | negative_unate | cell_rise | 11.48% | 17.73% |
| o221ai_1 | A2 | negative_unate | cell_fall | 3.07% | 16.01% |
| o221ai_1 | A2 | negative_unate | rise_transition | 20.08% | 39.94% |
| o221ai_1 | A2 | negative_unate | fall_transition | 4.22% | 6.71% |
| o221ai_1 | B1 | negative_unate | cell_rise | 3.04% | 4.57% |
| o221ai_1 | B1 | negative_unate | cell_fall | 4.68% | 6.35% |
| o221ai_1 | B1 | negative_unate | rise_transition | 6.21% | 9.23% |
| o221ai_1 | B1 | negative_unate | fall_transition | 5.70% | 7.12% |
| o221ai_1 | B2 | negative_unate | cell_rise | 3.96% | 6.69% |
| o221ai_1 | B2 | negative_unate | cell_fall | 2.76% | 13.07% |
| o221ai_1 | B2 | negative_unate | rise_transition | 5.48% | 9.24% |
| o221ai_1 | B2 | negative_unate | fall_transition | 2.59% | 4.96% |
| o221ai_1 | C1 | negative_unate | cell_rise | 11.27% | 19.91% |
| o221ai_1 | C1 | negative_unate | cell_fall | 6.94% | 18.25% |
| o221ai_1 | C1 | negative_unate | rise_transition | 14.48% | 21.77% |
| o221ai_1 | C1 | negative_unate | fall_transition | 5.47% | 7.13% |
| xnor2_1 | A | positive_unate | cell_rise | 1.88% | 8.22% |
| xnor2_1 | A | positive_unate | cell_fall | 0.69% | 2.38% |
| xnor2_1 | A | positive_unate | rise_transition | 1.59% | 4.55% |
| xnor2_1 | A | positive_unate | fall_transition | 3.11% | 4.38% |
| xnor2_1 | A | negative_unate | cell_rise | 0.91% | 2.14% |
| xnor2_1 | A | negative_unate | cell_fall | 0.87% | 2.17% |
| xnor2_1 | A | negative_unate | rise_transition | 3.33% | 6.79% |
| xnor2_1 | A | negative_unate | fall_transition | 1.85% | 4.53% |
| xnor2_1 | B | positive_unate | cell_rise | 1.75% | 3.51% |
| xnor2_1 | B | positive_unate | cell_fall | 1.08% | 7.63% |
| xnor2_1 | B | positive_unate | rise_transition | 1.70% | 4.33% |
| xnor2_1 | B | positive_unate | fall_transition | 1.90% | 3.48% |
| xnor2_1 | B | negative_unate | cell_rise | 2.28% | 3.14% |
| xnor2_1 | B | negative_unate | cell_fall | 1.64% | 8.64% |
| xnor2_1 | B | negative_unate | rise_transition | 3.10% | 6.79% |
| xnor2_1 | B | negative_unate | fall_transition | 2.47% | 5.84% |
| clkinv_8 | A | negative_unate | cell_rise | 9.24% | 16.63% |
| clkinv_8 | A | negative_unate | cell_fall | 8.18% | 13.94% |
| clkinv_8 | A | negative_unate | rise_transition | 8.99% | 18.09% |
| clkinv_8 | A | negative_unate | fall_transition | 7.95% | 17.47% |
| nand2_1 | A | negative_unate | cell_rise | 17.98% | 32.66% |
| nand2_1 | A | negative_unate | cell_fall | 5.81% | 43.47% |
| nand2_1 | A | negative_unate | rise_transition | 19.40% | 34.84% |
| nand2_1 | A | negative_unate | fall_transition | 6.99% | 20.24% |
| nand2_1 | B | negative_unate | cell_rise | 17.65% | 27.67% |
| nand2_1 | B | negative_unate | cell_fall | 4.14% | 28.76% |
| nand2_1 | B | negative_unate | rise_transition | 20.73% | 30.93% |
| nand2_1 | B | negative_unate | fall_transition | 6.59% | 20.21% |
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
| o221ai_1 | A1&A2&B1&!B2&!C1 | 0.00021 | 0.00019 | 1.06 |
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

