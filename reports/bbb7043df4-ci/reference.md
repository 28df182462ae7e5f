# Base tables against the kit

Run bbb7043df4-ci: configuration ci, corner tt, 1.8 V, 25 C. Errors are relative to the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point of the configured cells: 7.12% at the kit's grid points (worst 372.55%), 6.87% at every written point.

## Sign-off

signoff read build/signoff/vubias/report.json: verdict OPEN, kit median error 6.75%, 65 arcs items, worst 1.43% (1.38 ps) at sky130_fd_sc_hd__nand2_1/tt/slew/A-Y/rise/between.

## Cells

| cell | tables | median error | worst error | median at every written point |
|---|---|---|---|---|
| a21oi_1 | 12 | 6.11% | 372.55% | 5.87% |
| clkinv_8 | 4 | 8.72% | 18.09% | 9.24% |
| nand2_1 | 8 | 8.95% | 43.47% | 8.41% |
| buf_1 | 4 | 10.13% | 19.50% | 10.13% |

## Refinement

A midpoint is added to an index where ngspice departs from the interpolated table by more than 2% of the value or 0.8 ps, whichever is larger, up to 20 points per index. A table is listed below the grid where an index reached that cap while one of its midpoints still departed.

| cell | index_1 points | index_2 points |
|---|---|---|
| a21oi_1 | 12 | 12 |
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
| clkinv_8 | !A | 0.00044 | 0.00433 | 0.10 |
| clkinv_8 | A | 0.03248 | 0.00945 | 3.44 |
| nand2_1 | !A&!B | 0.00002 | 0.00003 | 0.59 |
| nand2_1 | A&!B | 0.00016 | 0.00022 | 0.71 |
| nand2_1 | !A&B | 0.00020 | 0.00028 | 0.73 |
| nand2_1 | A&B | 0.00541 | 0.00794 | 0.68 |
| buf_1 | !A | 0.00275 | 0.00118 | 2.33 |
| buf_1 | A | 0.00275 | 0.00118 | 2.33 |

