# Base tables against the kit

Run 7eb7ec5391-ci: `vubias run --config` with configuration ci, at tt, 1.8 V, 25 C. Errors are relative to the kit's tt Liberty, for the slowest side state written to the library, at every point of the written table against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point: 7.04%, worst 348.43%.

## Sign-off

signoff read build/signoff/vubias/report.json: verdict PASS, kit median error 7.04%, 77 arcs items, worst 2.53% (1.09 ps) at sky130_fd_sc_hd__buf_1/tt/slew/A-X/rise.

## Cells

| cell | tables | median error | worst error |
|---|---|---|---|
| a21oi_1 | 12 | 5.47% | 348.43% |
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
| clkinv_8 | !A | 0.00044 | 0.00433 | 0.10 |
| clkinv_8 | A | 0.03248 | 0.00945 | 3.44 |
| nand2_1 | !A&!B | 0.00002 | 0.00003 | 0.59 |
| nand2_1 | A&!B | 0.00016 | 0.00022 | 0.71 |
| nand2_1 | !A&B | 0.00020 | 0.00028 | 0.73 |
| nand2_1 | A&B | 0.00541 | 0.00794 | 0.68 |
| buf_1 | !A | 0.00275 | 0.00118 | 2.33 |
| buf_1 | A | 0.00275 | 0.00118 | 2.33 |

