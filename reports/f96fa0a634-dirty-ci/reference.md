# Base tables against the kit

Run f96fa0a634-dirty-ci: configuration ci, corner tt, 1.8 V, 25 C. Errors are relative to the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point of the configured cells: 7.02% at the kit's grid points (worst 383.61%), 6.86% at every written point.

## Cells

| cell | tables | median error | worst error | median at every written point |
|---|---|---|---|---|
| a21oi_1 | 12 | 5.97% | 383.61% | 5.91% |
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
| clkinv_8 | !A | 0.00044 | 0.00433 | 0.10 |
| clkinv_8 | A | 0.03248 | 0.00945 | 3.44 |
| nand2_1 | !A&!B | 0.00002 | 0.00003 | 0.59 |
| nand2_1 | A&!B | 0.00016 | 0.00022 | 0.71 |
| nand2_1 | !A&B | 0.00020 | 0.00028 | 0.73 |
| nand2_1 | A&B | 0.00541 | 0.00794 | 0.68 |
| buf_1 | !A | 0.00275 | 0.00118 | 2.33 |
| buf_1 | A | 0.00275 | 0.00118 | 2.33 |

