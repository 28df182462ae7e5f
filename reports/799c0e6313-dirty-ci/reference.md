# Base tables against the kit

Run 799c0e6313-dirty-ci: `vubias run --config` with configuration ci, at tt, 1.8 V, 25 C. Errors are relative to the kit's tt Liberty at its own grid points, for the slowest side state written to the library. Leakage is compared, not gated.

Median error of every delay and slew point: 6.99%, worst 348.43%.

## Cells

| cell | tables | median error | worst error |
|---|---|---|---|
| a21oi_1 | 12 | 5.64% | 348.43% |
| clkinv_8 | 4 | 8.72% | 18.09% |
| nand2_1 | 8 | 9.07% | 43.69% |
| buf_1 | 4 | 10.83% | 19.50% |

## Arcs

| cell | pin | sense | table | median | worst |
|---|---|---|---|---|---|
| a21oi_1 | A1 | negative_unate | cell_rise | 4.76% | 9.37% |
| a21oi_1 | A1 | negative_unate | cell_fall | 5.71% | 14.46% |
| a21oi_1 | A1 | negative_unate | rise_transition | 10.23% | 13.24% |
| a21oi_1 | A1 | negative_unate | fall_transition | 4.94% | 7.27% |
| a21oi_1 | A2 | negative_unate | cell_rise | 6.13% | 14.62% |
| a21oi_1 | A2 | negative_unate | cell_fall | 1.75% | 9.48% |
| a21oi_1 | A2 | negative_unate | rise_transition | 8.30% | 9.85% |
| a21oi_1 | A2 | negative_unate | fall_transition | 5.91% | 7.07% |
| a21oi_1 | B1 | negative_unate | cell_rise | 8.52% | 15.52% |
| a21oi_1 | B1 | negative_unate | cell_fall | 1.54% | 348.43% |
| a21oi_1 | B1 | negative_unate | rise_transition | 8.29% | 10.48% |
| a21oi_1 | B1 | negative_unate | fall_transition | 1.64% | 3.39% |
| clkinv_8 | A | negative_unate | cell_rise | 9.24% | 16.63% |
| clkinv_8 | A | negative_unate | cell_fall | 8.18% | 13.94% |
| clkinv_8 | A | negative_unate | rise_transition | 8.90% | 18.09% |
| clkinv_8 | A | negative_unate | fall_transition | 7.95% | 17.48% |
| nand2_1 | A | negative_unate | cell_rise | 17.97% | 32.62% |
| nand2_1 | A | negative_unate | cell_fall | 5.83% | 43.69% |
| nand2_1 | A | negative_unate | rise_transition | 19.40% | 34.84% |
| nand2_1 | A | negative_unate | fall_transition | 6.99% | 20.24% |
| nand2_1 | B | negative_unate | cell_rise | 17.62% | 27.50% |
| nand2_1 | B | negative_unate | cell_fall | 3.55% | 30.38% |
| nand2_1 | B | negative_unate | rise_transition | 20.74% | 30.93% |
| nand2_1 | B | negative_unate | fall_transition | 6.59% | 20.20% |
| buf_1 | A | positive_unate | cell_rise | 11.74% | 17.61% |
| buf_1 | A | positive_unate | cell_fall | 9.63% | 17.68% |
| buf_1 | A | positive_unate | rise_transition | 15.97% | 19.50% |
| buf_1 | A | positive_unate | fall_transition | 1.67% | 14.16% |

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

