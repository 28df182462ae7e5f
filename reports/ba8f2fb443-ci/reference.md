# Base tables against the kit

Run ba8f2fb443-ci: configuration ci, corner tt, 1.8 V, 25 C. Errors are relative to the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point of the configured cells: 6.45% at the kit's grid points (worst 620.49%), 5.99% at every written point.

## Sign-off

signoff read build/signoff/vubias/report.json: verdict PASS, kit median error 5.99%, 77 arcs items, worst 1.86% (1.89 ps) at sky130_fd_sc_hd__nand2_1/tt/slew/A-Y/rise/between.

## Cells

| cell | tables | median error | worst error | median at every written point |
|---|---|---|---|---|
| a21oi_1 | 12 | 2.74% | 620.49% | 2.90% |
| clkinv_8 | 4 | 8.54% | 17.38% | 8.97% |
| nand2_1 | 8 | 9.48% | 84.70% | 9.23% |
| buf_1 | 4 | 6.82% | 23.83% | 6.68% |

## Refinement

A midpoint is added to an index where ngspice departs from the interpolated table by more than 2% of the value or 0.8 ps, whichever is larger, up to 20 points per index. A table is listed below the grid where an index reached that cap while one of its midpoints still departed.

| cell | index_1 points | index_2 points |
|---|---|---|
| a21oi_1 | 13 | 11 |
| clkinv_8 | 11 | 14 |
| nand2_1 | 11 | 11 |
| buf_1 | 9 | 7 |

Every table finished under the cap.

## Arcs

| cell | pin | sense | table | median | worst |
|---|---|---|---|---|---|
| a21oi_1 | A1 | negative_unate | cell_rise | 2.30% | 3.31% |
| a21oi_1 | A1 | negative_unate | cell_fall | 8.70% | 40.40% |
| a21oi_1 | A1 | negative_unate | rise_transition | 4.45% | 8.84% |
| a21oi_1 | A1 | negative_unate | fall_transition | 7.94% | 11.79% |
| a21oi_1 | A2 | negative_unate | cell_rise | 0.30% | 3.71% |
| a21oi_1 | A2 | negative_unate | cell_fall | 6.27% | 20.79% |
| a21oi_1 | A2 | negative_unate | rise_transition | 0.98% | 2.95% |
| a21oi_1 | A2 | negative_unate | fall_transition | 8.68% | 11.50% |
| a21oi_1 | B1 | negative_unate | cell_rise | 1.39% | 3.59% |
| a21oi_1 | B1 | negative_unate | cell_fall | 2.48% | 620.49% |
| a21oi_1 | B1 | negative_unate | rise_transition | 1.37% | 3.51% |
| a21oi_1 | B1 | negative_unate | fall_transition | 2.10% | 6.29% |
| clkinv_8 | A | negative_unate | cell_rise | 8.49% | 15.64% |
| clkinv_8 | A | negative_unate | cell_fall | 9.00% | 13.88% |
| clkinv_8 | A | negative_unate | rise_transition | 8.81% | 17.15% |
| clkinv_8 | A | negative_unate | fall_transition | 7.87% | 17.38% |
| nand2_1 | A | negative_unate | cell_rise | 7.77% | 10.90% |
| nand2_1 | A | negative_unate | cell_fall | 11.00% | 84.70% |
| nand2_1 | A | negative_unate | rise_transition | 9.68% | 24.23% |
| nand2_1 | A | negative_unate | fall_transition | 10.57% | 24.55% |
| nand2_1 | B | negative_unate | cell_rise | 7.43% | 9.92% |
| nand2_1 | B | negative_unate | cell_fall | 9.84% | 50.69% |
| nand2_1 | B | negative_unate | rise_transition | 10.62% | 19.54% |
| nand2_1 | B | negative_unate | fall_transition | 10.63% | 24.62% |
| buf_1 | A | positive_unate | cell_rise | 8.22% | 23.83% |
| buf_1 | A | positive_unate | cell_fall | 4.68% | 10.59% |
| buf_1 | A | positive_unate | rise_transition | 7.22% | 12.12% |
| buf_1 | A | positive_unate | fall_transition | 2.71% | 9.73% |

## Leakage per state

| cell | state | ngspice (nW) | kit (nW) | ratio |
|---|---|---|---|---|
| a21oi_1 | !A1&!A2&!B1 | 0.00013 | 0.00034 | 0.38 |
| a21oi_1 | A1&!A2&!B1 | 0.00021 | 0.00056 | 0.39 |
| a21oi_1 | !A1&A2&!B1 | 0.00027 | 0.00071 | 0.38 |
| a21oi_1 | A1&A2&!B1 | 0.00030 | 0.00271 | 0.11 |
| a21oi_1 | !A1&!A2&B1 | 0.00273 | 0.00287 | 0.95 |
| a21oi_1 | A1&!A2&B1 | 0.00273 | 0.00287 | 0.95 |
| a21oi_1 | !A1&A2&B1 | 0.00273 | 0.00287 | 0.95 |
| a21oi_1 | A1&A2&B1 | 0.00270 | 0.00029 | 9.44 |
| clkinv_8 | !A | 0.00043 | 0.00433 | 0.10 |
| clkinv_8 | A | 0.03248 | 0.00945 | 3.44 |
| nand2_1 | !A&!B | 0.00001 | 0.00003 | 0.33 |
| nand2_1 | A&!B | 0.00008 | 0.00022 | 0.38 |
| nand2_1 | !A&B | 0.00011 | 0.00028 | 0.39 |
| nand2_1 | A&B | 0.00548 | 0.00794 | 0.69 |
| buf_1 | !A | 0.00274 | 0.00118 | 2.32 |
| buf_1 | A | 0.00274 | 0.00118 | 2.32 |


## Netlist forms

Three forms of the same extraction are compared with the kit. The none form gives no finger sa, sb or sd. The cdl form gives every finger the sa, sb and sd of the kit CDL device that its logical device is named after. The layout form is the committed netlist as extracted, and its figures are the base results above. The none and cdl forms are simulated at the kit's grid points alone, with every side state, and each kit median is taken there over the slowest side state, as a cell is judged above. The layout form is the project's model whatever these figures say.

The kit median error of each form:

| cell | none | cdl | layout |
|---|---|---|---|
| a21oi_1 | 6.11% | 5.79% | 2.74% |
| clkinv_8 | 8.72% | 11.69% | 8.54% |
| nand2_1 | 8.95% | 6.80% | 9.48% |
| buf_1 | 10.13% | 4.30% | 6.82% |

### Kit audit

A pair of states of the layout form is named where the kit's values match ours better exchanged than as written, that is where the ratios of ours to the kit of both states come nearer 1 by more than a factor of 3. Leakage is in nW.

| cell | pairs of states |
|---|---|
| a21oi_1 | A1&A2&!B1 (kit 0.00271, ours 0.00030) and A1&A2&B1 (kit 0.00029, ours 0.00270) |
| clkinv_8 | no pair |
| nand2_1 | no pair |
| buf_1 | no pair |

### Leakage per state and form

Each ratio is that form's leakage over the kit's.

#### a21oi_1

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A1&!A2&!B1 | 0.00034 | 0.00022 | 0.65 | 0.00009 | 0.25 | 0.00013 | 0.38 |
| A1&!A2&!B1 | 0.00056 | 0.00036 | 0.65 | 0.00014 | 0.25 | 0.00021 | 0.39 |
| !A1&A2&!B1 | 0.00071 | 0.00041 | 0.57 | 0.00016 | 0.22 | 0.00027 | 0.38 |
| A1&A2&!B1 | 0.00271 | 0.00022 | 0.08 | 0.00049 | 0.18 | 0.00030 | 0.11 |
| !A1&!A2&B1 | 0.00287 | 0.00271 | 0.94 | 0.00280 | 0.98 | 0.00273 | 0.95 |
| A1&!A2&B1 | 0.00287 | 0.00271 | 0.94 | 0.00280 | 0.98 | 0.00273 | 0.95 |
| !A1&A2&B1 | 0.00287 | 0.00271 | 0.94 | 0.00280 | 0.98 | 0.00273 | 0.95 |
| A1&A2&B1 | 0.00029 | 0.00270 | 9.43 | 0.00272 | 9.49 | 0.00270 | 9.44 |

#### clkinv_8

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A | 0.00433 | 0.00044 | 0.10 | 0.00021 | 0.05 | 0.00043 | 0.10 |
| A | 0.00945 | 0.03248 | 3.44 | 0.03359 | 3.55 | 0.03248 | 3.44 |

#### nand2_1

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A&!B | 0.00003 | 0.00002 | 0.59 | 0.00001 | 0.26 | 0.00001 | 0.33 |
| A&!B | 0.00022 | 0.00016 | 0.71 | 0.00006 | 0.28 | 0.00008 | 0.38 |
| !A&B | 0.00028 | 0.00020 | 0.73 | 0.00008 | 0.29 | 0.00011 | 0.39 |
| A&B | 0.00794 | 0.00541 | 0.68 | 0.00560 | 0.70 | 0.00548 | 0.69 |

#### buf_1

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A | 0.00118 | 0.00275 | 2.33 | 0.00278 | 2.36 | 0.00274 | 2.32 |
| A | 0.00118 | 0.00275 | 2.33 | 0.00278 | 2.36 | 0.00274 | 2.32 |
