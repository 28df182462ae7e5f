# Base tables against the kit

Run 7eb7ec5391-vubias: `vubias run --config` with configuration vubias, at tt, 1.8 V, 25 C. Errors are relative to the kit's tt Liberty, for the slowest side state written to the library, at every point of the written table against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point: 5.23%, worst 348.43%.

## Sign-off

signoff read build/signoff/vubias-full/report.json: verdict OPEN, kit median error 5.23%, 230 arcs items, worst 2.88% (1.15 ps) at sky130_fd_sc_hd__xnor2_1/tt/slew/A-Y~pos/fall.

## Cells

| cell | tables | median error | worst error |
|---|---|---|---|
| a21oi_1 | 12 | 5.47% | 348.43% |
| nand3_2 | 12 | 5.45% | 21.30% |
| mux2i_1 | 16 | 5.72% | 45.33% |
| o221ai_1 | 20 | 5.38% | 35.47% |
| xnor2_1 | 16 | 1.89% | 12.64% |
| clkinv_8 | 4 | 10.30% | 19.94% |
| nand2_1 | 8 | 8.95% | 43.69% |
| buf_1 | 4 | 11.31% | 19.50% |

## Arcs

| cell | pin | sense | table | median | worst |
|---|---|---|---|---|---|
| a21oi_1 | A1 | negative_unate | cell_rise | 4.55% | 9.37% |
| a21oi_1 | A1 | negative_unate | cell_fall | 6.06% | 16.87% |
| a21oi_1 | A1 | negative_unate | rise_transition | 10.18% | 13.24% |
| a21oi_1 | A1 | negative_unate | fall_transition | 5.11% | 7.32% |
| a21oi_1 | A2 | negative_unate | cell_rise | 6.13% | 14.62% |
| a21oi_1 | A2 | negative_unate | cell_fall | 1.66% | 9.48% |
| a21oi_1 | A2 | negative_unate | rise_transition | 8.16% | 9.85% |
| a21oi_1 | A2 | negative_unate | fall_transition | 4.63% | 7.16% |
| a21oi_1 | B1 | negative_unate | cell_rise | 8.91% | 16.38% |
| a21oi_1 | B1 | negative_unate | cell_fall | 1.85% | 348.43% |
| a21oi_1 | B1 | negative_unate | rise_transition | 8.18% | 10.48% |
| a21oi_1 | B1 | negative_unate | fall_transition | 1.95% | 5.02% |
| nand3_2 | A | negative_unate | cell_rise | 7.22% | 15.31% |
| nand3_2 | A | negative_unate | cell_fall | 3.43% | 6.26% |
| nand3_2 | A | negative_unate | rise_transition | 7.38% | 18.25% |
| nand3_2 | A | negative_unate | fall_transition | 5.25% | 9.39% |
| nand3_2 | B | negative_unate | cell_rise | 5.65% | 12.13% |
| nand3_2 | B | negative_unate | cell_fall | 4.04% | 6.82% |
| nand3_2 | B | negative_unate | rise_transition | 5.75% | 10.98% |
| nand3_2 | B | negative_unate | fall_transition | 5.84% | 9.00% |
| nand3_2 | C | negative_unate | cell_rise | 13.63% | 21.30% |
| nand3_2 | C | negative_unate | cell_fall | 3.25% | 7.54% |
| nand3_2 | C | negative_unate | rise_transition | 13.35% | 17.30% |
| nand3_2 | C | negative_unate | fall_transition | 5.42% | 7.80% |
| mux2i_1 | A0 | negative_unate | cell_rise | 8.23% | 14.55% |
| mux2i_1 | A0 | negative_unate | cell_fall | 3.68% | 19.43% |
| mux2i_1 | A0 | negative_unate | rise_transition | 11.32% | 29.77% |
| mux2i_1 | A0 | negative_unate | fall_transition | 6.18% | 45.33% |
| mux2i_1 | A1 | negative_unate | cell_rise | 4.15% | 7.53% |
| mux2i_1 | A1 | negative_unate | cell_fall | 4.01% | 12.37% |
| mux2i_1 | A1 | negative_unate | rise_transition | 13.75% | 41.46% |
| mux2i_1 | A1 | negative_unate | fall_transition | 6.13% | 38.52% |
| mux2i_1 | S | positive_unate | cell_rise | 1.79% | 21.46% |
| mux2i_1 | S | positive_unate | cell_fall | 5.80% | 28.81% |
| mux2i_1 | S | positive_unate | rise_transition | 5.45% | 11.25% |
| mux2i_1 | S | positive_unate | fall_transition | 4.34% | 17.34% |
| mux2i_1 | S | negative_unate | cell_rise | 6.51% | 14.24% |
| mux2i_1 | S | negative_unate | cell_fall | 5.54% | 15.91% |
| mux2i_1 | S | negative_unate | rise_transition | 8.42% | 11.17% |
| mux2i_1 | S | negative_unate | fall_transition | 6.46% | 8.07% |
| o221ai_1 | A1 | negative_unate | cell_rise | 10.75% | 13.81% |
| o221ai_1 | A1 | negative_unate | cell_fall | 4.50% | 6.42% |
| o221ai_1 | A1 | negative_unate | rise_transition | 16.79% | 35.08% |
| o221ai_1 | A1 | negative_unate | fall_transition | 6.25% | 7.52% |
| o221ai_1 | A2 | negative_unate | cell_rise | 10.94% | 17.73% |
| o221ai_1 | A2 | negative_unate | cell_fall | 3.45% | 13.45% |
| o221ai_1 | A2 | negative_unate | rise_transition | 16.39% | 35.47% |
| o221ai_1 | A2 | negative_unate | fall_transition | 5.21% | 7.05% |
| o221ai_1 | B1 | negative_unate | cell_rise | 2.21% | 3.65% |
| o221ai_1 | B1 | negative_unate | cell_fall | 4.85% | 7.05% |
| o221ai_1 | B1 | negative_unate | rise_transition | 4.94% | 5.30% |
| o221ai_1 | B1 | negative_unate | fall_transition | 6.23% | 7.70% |
| o221ai_1 | B2 | negative_unate | cell_rise | 3.92% | 6.55% |
| o221ai_1 | B2 | negative_unate | cell_fall | 3.16% | 13.09% |
| o221ai_1 | B2 | negative_unate | rise_transition | 4.78% | 5.22% |
| o221ai_1 | B2 | negative_unate | fall_transition | 3.70% | 5.81% |
| o221ai_1 | C1 | negative_unate | cell_rise | 11.01% | 19.76% |
| o221ai_1 | C1 | negative_unate | cell_fall | 6.52% | 18.61% |
| o221ai_1 | C1 | negative_unate | rise_transition | 10.65% | 14.05% |
| o221ai_1 | C1 | negative_unate | fall_transition | 6.35% | 8.28% |
| xnor2_1 | A | positive_unate | cell_rise | 1.83% | 9.70% |
| xnor2_1 | A | positive_unate | cell_fall | 0.71% | 2.43% |
| xnor2_1 | A | positive_unate | rise_transition | 1.86% | 6.71% |
| xnor2_1 | A | positive_unate | fall_transition | 3.17% | 11.80% |
| xnor2_1 | A | negative_unate | cell_rise | 0.93% | 2.14% |
| xnor2_1 | A | negative_unate | cell_fall | 1.31% | 4.42% |
| xnor2_1 | A | negative_unate | rise_transition | 3.41% | 7.16% |
| xnor2_1 | A | negative_unate | fall_transition | 1.94% | 5.30% |
| xnor2_1 | B | positive_unate | cell_rise | 2.06% | 5.80% |
| xnor2_1 | B | positive_unate | cell_fall | 2.88% | 7.93% |
| xnor2_1 | B | positive_unate | rise_transition | 1.83% | 9.01% |
| xnor2_1 | B | positive_unate | fall_transition | 1.59% | 12.64% |
| xnor2_1 | B | negative_unate | cell_rise | 2.33% | 4.60% |
| xnor2_1 | B | negative_unate | cell_fall | 1.17% | 12.31% |
| xnor2_1 | B | negative_unate | rise_transition | 3.15% | 6.79% |
| xnor2_1 | B | negative_unate | fall_transition | 1.62% | 5.74% |
| clkinv_8 | A | negative_unate | cell_rise | 9.30% | 16.63% |
| clkinv_8 | A | negative_unate | cell_fall | 8.08% | 13.94% |
| clkinv_8 | A | negative_unate | rise_transition | 14.38% | 19.94% |
| clkinv_8 | A | negative_unate | fall_transition | 12.35% | 18.51% |
| nand2_1 | A | negative_unate | cell_rise | 17.61% | 32.62% |
| nand2_1 | A | negative_unate | cell_fall | 6.08% | 43.69% |
| nand2_1 | A | negative_unate | rise_transition | 19.20% | 34.84% |
| nand2_1 | A | negative_unate | fall_transition | 6.84% | 20.24% |
| nand2_1 | B | negative_unate | cell_rise | 17.60% | 27.52% |
| nand2_1 | B | negative_unate | cell_fall | 4.14% | 30.38% |
| nand2_1 | B | negative_unate | rise_transition | 20.30% | 30.93% |
| nand2_1 | B | negative_unate | fall_transition | 6.48% | 20.20% |
| buf_1 | A | positive_unate | cell_rise | 8.92% | 17.61% |
| buf_1 | A | positive_unate | cell_fall | 13.52% | 18.43% |
| buf_1 | A | positive_unate | rise_transition | 15.79% | 19.50% |
| buf_1 | A | positive_unate | fall_transition | 5.84% | 16.93% |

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

