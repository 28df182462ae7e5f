# Base tables against the kit

Run ba8f2fb443-vubias: configuration vubias, corner tt, 1.8 V, 25 C. Errors are relative to the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, for the slowest side state written to the library and the kit's timing group of the same pin and sense. A cell is judged at the kit's own grid points, and the library figure is also given as the sign-off takes it, at every written point against the kit's table interpolated there. Leakage is compared, not gated.

Median error of every delay and slew point of the configured cells: 3.45% at the kit's grid points (worst 620.49%), 3.71% at every written point.

## Sign-off

signoff read build/signoff/vubias-full/report.json: verdict PASS, kit median error 3.71%, 230 arcs items, worst 2.57% (17.43 ps) at sky130_fd_sc_hd__o221ai_1/tt/delay/C1-Y/fall.

## Cells

| cell | tables | median error | worst error | median at every written point |
|---|---|---|---|---|
| a21oi_1 | 12 | 2.74% | 620.49% | 2.90% |
| nand3_2 | 12 | 2.82% | 48.44% | 3.08% |
| mux2i_1 | 16 | 2.71% | 63.99% | 2.82% |
| o221ai_1 | 20 | 3.34% | 34.17% | 3.82% |
| xnor2_1 | 16 | 2.77% | 51.30% | 2.83% |
| clkinv_8 | 4 | 8.54% | 17.38% | 8.97% |
| nand2_1 | 8 | 9.48% | 84.70% | 9.23% |
| buf_1 | 4 | 6.82% | 23.83% | 6.68% |

## Refinement

A midpoint is added to an index where ngspice departs from the interpolated table by more than 2% of the value or 0.8 ps, whichever is larger, up to 20 points per index. A table is listed below the grid where an index reached that cap while one of its midpoints still departed.

| cell | index_1 points | index_2 points |
|---|---|---|
| a21oi_1 | 13 | 11 |
| nand3_2 | 12 | 11 |
| mux2i_1 | 11 | 10 |
| o221ai_1 | 12 | 9 |
| xnor2_1 | 11 | 8 |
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
| nand3_2 | A | negative_unate | cell_rise | 2.37% | 4.84% |
| nand3_2 | A | negative_unate | cell_fall | 2.14% | 48.44% |
| nand3_2 | A | negative_unate | rise_transition | 3.67% | 13.77% |
| nand3_2 | A | negative_unate | fall_transition | 2.87% | 4.82% |
| nand3_2 | B | negative_unate | cell_rise | 1.31% | 2.91% |
| nand3_2 | B | negative_unate | cell_fall | 2.26% | 34.48% |
| nand3_2 | B | negative_unate | rise_transition | 1.93% | 6.28% |
| nand3_2 | B | negative_unate | fall_transition | 3.45% | 5.63% |
| nand3_2 | C | negative_unate | cell_rise | 4.75% | 6.21% |
| nand3_2 | C | negative_unate | cell_fall | 2.69% | 43.17% |
| nand3_2 | C | negative_unate | rise_transition | 5.31% | 8.09% |
| nand3_2 | C | negative_unate | fall_transition | 3.06% | 4.79% |
| mux2i_1 | A0 | negative_unate | cell_rise | 2.18% | 3.53% |
| mux2i_1 | A0 | negative_unate | cell_fall | 0.93% | 17.19% |
| mux2i_1 | A0 | negative_unate | rise_transition | 10.23% | 31.75% |
| mux2i_1 | A0 | negative_unate | fall_transition | 12.83% | 45.33% |
| mux2i_1 | A1 | negative_unate | cell_rise | 3.33% | 6.66% |
| mux2i_1 | A1 | negative_unate | cell_fall | 1.30% | 16.71% |
| mux2i_1 | A1 | negative_unate | rise_transition | 25.48% | 63.99% |
| mux2i_1 | A1 | negative_unate | fall_transition | 4.64% | 40.20% |
| mux2i_1 | S | positive_unate | cell_rise | 2.16% | 3.13% |
| mux2i_1 | S | positive_unate | cell_fall | 2.89% | 6.73% |
| mux2i_1 | S | positive_unate | rise_transition | 5.06% | 7.47% |
| mux2i_1 | S | positive_unate | fall_transition | 0.54% | 1.08% |
| mux2i_1 | S | negative_unate | cell_rise | 2.10% | 5.45% |
| mux2i_1 | S | negative_unate | cell_fall | 2.32% | 17.26% |
| mux2i_1 | S | negative_unate | rise_transition | 2.50% | 5.82% |
| mux2i_1 | S | negative_unate | fall_transition | 2.22% | 3.32% |
| o221ai_1 | A1 | negative_unate | cell_rise | 7.26% | 10.12% |
| o221ai_1 | A1 | negative_unate | cell_fall | 1.07% | 13.81% |
| o221ai_1 | A1 | negative_unate | rise_transition | 19.17% | 33.83% |
| o221ai_1 | A1 | negative_unate | fall_transition | 2.31% | 3.12% |
| o221ai_1 | A2 | negative_unate | cell_rise | 8.33% | 12.84% |
| o221ai_1 | A2 | negative_unate | cell_fall | 3.53% | 24.70% |
| o221ai_1 | A2 | negative_unate | rise_transition | 17.36% | 34.17% |
| o221ai_1 | A2 | negative_unate | fall_transition | 1.89% | 2.58% |
| o221ai_1 | B1 | negative_unate | cell_rise | 4.12% | 5.21% |
| o221ai_1 | B1 | negative_unate | cell_fall | 1.06% | 10.40% |
| o221ai_1 | B1 | negative_unate | rise_transition | 7.01% | 9.50% |
| o221ai_1 | B1 | negative_unate | fall_transition | 2.05% | 3.09% |
| o221ai_1 | B2 | negative_unate | cell_rise | 5.16% | 7.34% |
| o221ai_1 | B2 | negative_unate | cell_fall | 2.52% | 21.71% |
| o221ai_1 | B2 | negative_unate | rise_transition | 6.54% | 9.51% |
| o221ai_1 | B2 | negative_unate | fall_transition | 0.65% | 2.30% |
| o221ai_1 | C1 | negative_unate | cell_rise | 5.32% | 7.94% |
| o221ai_1 | C1 | negative_unate | cell_fall | 1.22% | 3.51% |
| o221ai_1 | C1 | negative_unate | rise_transition | 8.89% | 15.36% |
| o221ai_1 | C1 | negative_unate | fall_transition | 2.08% | 2.90% |
| xnor2_1 | A | positive_unate | cell_rise | 2.77% | 16.72% |
| xnor2_1 | A | positive_unate | cell_fall | 1.12% | 5.93% |
| xnor2_1 | A | positive_unate | rise_transition | 3.41% | 5.93% |
| xnor2_1 | A | positive_unate | fall_transition | 6.44% | 7.13% |
| xnor2_1 | A | negative_unate | cell_rise | 1.08% | 2.91% |
| xnor2_1 | A | negative_unate | cell_fall | 3.07% | 25.54% |
| xnor2_1 | A | negative_unate | rise_transition | 3.66% | 6.48% |
| xnor2_1 | A | negative_unate | fall_transition | 1.34% | 3.34% |
| xnor2_1 | B | positive_unate | cell_rise | 3.54% | 17.11% |
| xnor2_1 | B | positive_unate | cell_fall | 0.90% | 2.14% |
| xnor2_1 | B | positive_unate | rise_transition | 3.36% | 5.88% |
| xnor2_1 | B | positive_unate | fall_transition | 1.46% | 2.05% |
| xnor2_1 | B | negative_unate | cell_rise | 2.81% | 3.34% |
| xnor2_1 | B | negative_unate | cell_fall | 6.02% | 51.30% |
| xnor2_1 | B | negative_unate | rise_transition | 3.62% | 6.56% |
| xnor2_1 | B | negative_unate | fall_transition | 6.11% | 9.52% |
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
| nand3_2 | !A&!B&!C | 0.00001 | 0.00004 | 0.33 |
| nand3_2 | A&!B&!C | 0.00002 | 0.00007 | 0.30 |
| nand3_2 | !A&B&!C | 0.00002 | 0.00006 | 0.35 |
| nand3_2 | A&B&!C | 0.00017 | 0.00046 | 0.37 |
| nand3_2 | !A&!B&C | 0.00003 | 0.00007 | 0.34 |
| nand3_2 | A&!B&C | 0.00022 | 0.00060 | 0.37 |
| nand3_2 | !A&B&C | 0.00029 | 0.00076 | 0.38 |
| nand3_2 | A&B&C | 0.01633 | 0.01434 | 1.14 |
| mux2i_1 | !A0&!A1&!S | 0.00020 | 0.00050 | 0.40 |
| mux2i_1 | A0&!A1&!S | 0.00293 | 0.00287 | 1.02 |
| mux2i_1 | !A0&A1&!S | 0.00027 | 0.00069 | 0.40 |
| mux2i_1 | A0&A1&!S | 0.00550 | 0.00241 | 2.28 |
| mux2i_1 | !A0&!A1&S | 0.00291 | 0.00940 | 0.31 |
| mux2i_1 | A0&!A1&S | 0.00299 | 0.00959 | 0.31 |
| mux2i_1 | !A0&A1&S | 0.00566 | 0.01152 | 0.49 |
| mux2i_1 | A0&A1&S | 0.00820 | 0.01014 | 0.81 |
| o221ai_1 | !A1&!A2&!B1&!B2&!C1 | 0.00001 | 0.00004 | 0.35 |
| o221ai_1 | A1&!A2&!B1&!B2&!C1 | 0.00002 | 0.00006 | 0.36 |
| o221ai_1 | !A1&A2&!B1&!B2&!C1 | 0.00002 | 0.00006 | 0.36 |
| o221ai_1 | A1&A2&!B1&!B2&!C1 | 0.00002 | 0.00006 | 0.36 |
| o221ai_1 | !A1&!A2&B1&!B2&!C1 | 0.00002 | 0.00006 | 0.38 |
| o221ai_1 | A1&!A2&B1&!B2&!C1 | 0.00008 | 0.00019 | 0.40 |
| o221ai_1 | !A1&A2&B1&!B2&!C1 | 0.00008 | 0.00019 | 0.41 |
| o221ai_1 | A1&A2&B1&!B2&!C1 | 0.00008 | 0.00019 | 0.41 |
| o221ai_1 | !A1&!A2&!B1&B2&!C1 | 0.00002 | 0.00006 | 0.38 |
| o221ai_1 | A1&!A2&!B1&B2&!C1 | 0.00008 | 0.00019 | 0.40 |
| o221ai_1 | !A1&A2&!B1&B2&!C1 | 0.00008 | 0.00019 | 0.41 |
| o221ai_1 | A1&A2&!B1&B2&!C1 | 0.00008 | 0.00019 | 0.40 |
| o221ai_1 | !A1&!A2&B1&B2&!C1 | 0.00002 | 0.00006 | 0.37 |
| o221ai_1 | A1&!A2&B1&B2&!C1 | 0.00008 | 0.00019 | 0.41 |
| o221ai_1 | !A1&A2&B1&B2&!C1 | 0.00008 | 0.00019 | 0.41 |
| o221ai_1 | A1&A2&B1&B2&!C1 | 0.00008 | 0.00019 | 0.41 |
| o221ai_1 | !A1&!A2&!B1&!B2&C1 | 0.00003 | 0.00008 | 0.34 |
| o221ai_1 | A1&!A2&!B1&!B2&C1 | 0.00022 | 0.00057 | 0.38 |
| o221ai_1 | !A1&A2&!B1&!B2&C1 | 0.00022 | 0.00057 | 0.38 |
| o221ai_1 | A1&A2&!B1&!B2&C1 | 0.00022 | 0.00057 | 0.38 |
| o221ai_1 | !A1&!A2&B1&!B2&C1 | 0.00021 | 0.00057 | 0.37 |
| o221ai_1 | A1&!A2&B1&!B2&C1 | 0.00297 | 0.00388 | 0.77 |
| o221ai_1 | !A1&A2&B1&!B2&C1 | 0.00555 | 0.00338 | 1.64 |
| o221ai_1 | A1&A2&B1&!B2&C1 | 0.00554 | 0.00262 | 2.12 |
| o221ai_1 | !A1&!A2&!B1&B2&C1 | 0.00021 | 0.00057 | 0.37 |
| o221ai_1 | A1&!A2&!B1&B2&C1 | 0.00556 | 0.00411 | 1.35 |
| o221ai_1 | !A1&A2&!B1&B2&C1 | 0.00813 | 0.00362 | 2.25 |
| o221ai_1 | A1&A2&!B1&B2&C1 | 0.00813 | 0.00285 | 2.85 |
| o221ai_1 | !A1&!A2&B1&B2&C1 | 0.00022 | 0.00058 | 0.37 |
| o221ai_1 | A1&!A2&B1&B2&C1 | 0.00556 | 0.00349 | 1.59 |
| o221ai_1 | !A1&A2&B1&B2&C1 | 0.00813 | 0.00300 | 2.71 |
| o221ai_1 | A1&A2&B1&B2&C1 | 0.00812 | 0.00223 | 3.64 |
| xnor2_1 | !A&!B | 0.00019 | 0.00048 | 0.39 |
| xnor2_1 | A&!B | 0.00295 | 0.00224 | 1.32 |
| xnor2_1 | !A&B | 0.00553 | 0.00256 | 2.16 |
| xnor2_1 | A&B | 0.00554 | 0.00299 | 1.85 |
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
| nand3_2 | 5.23% | 2.79% | 2.82% |
| mux2i_1 | 6.20% | 5.42% | 2.71% |
| o221ai_1 | 5.78% | 3.78% | 3.34% |
| xnor2_1 | 1.79% | 7.51% | 2.77% |
| clkinv_8 | 8.72% | 11.69% | 8.54% |
| nand2_1 | 8.95% | 6.80% | 9.48% |
| buf_1 | 10.13% | 4.30% | 6.82% |

### Kit audit

A pair of states of the layout form is named where the kit's values match ours better exchanged than as written, that is where the ratios of ours to the kit of both states come nearer 1 by more than a factor of 3. Leakage is in nW.

| cell | pairs of states |
|---|---|
| a21oi_1 | A1&A2&!B1 (kit 0.00271, ours 0.00030) and A1&A2&B1 (kit 0.00029, ours 0.00270) |
| nand3_2 | no pair |
| mux2i_1 | no pair |
| o221ai_1 | no pair |
| xnor2_1 | no pair |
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

#### nand3_2

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A&!B&!C | 0.00004 | 0.00002 | 0.48 | 0.00001 | 0.23 | 0.00001 | 0.33 |
| A&!B&!C | 0.00007 | 0.00004 | 0.49 | 0.00002 | 0.22 | 0.00002 | 0.30 |
| !A&B&!C | 0.00006 | 0.00004 | 0.57 | 0.00002 | 0.26 | 0.00002 | 0.35 |
| A&B&!C | 0.00046 | 0.00030 | 0.66 | 0.00012 | 0.26 | 0.00017 | 0.37 |
| !A&!B&C | 0.00007 | 0.00003 | 0.47 | 0.00001 | 0.20 | 0.00003 | 0.34 |
| A&!B&C | 0.00060 | 0.00031 | 0.53 | 0.00012 | 0.21 | 0.00022 | 0.37 |
| !A&B&C | 0.00076 | 0.00041 | 0.54 | 0.00016 | 0.21 | 0.00029 | 0.38 |
| A&B&C | 0.01434 | 0.01624 | 1.13 | 0.01679 | 1.17 | 0.01633 | 1.14 |

#### mux2i_1

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A0&!A1&!S | 0.00050 | 0.00043 | 0.85 | 0.00017 | 0.34 | 0.00020 | 0.40 |
| A0&!A1&!S | 0.00287 | 0.00304 | 1.06 | 0.00315 | 1.10 | 0.00293 | 1.02 |
| !A0&A1&!S | 0.00069 | 0.00057 | 0.82 | 0.00022 | 0.32 | 0.00027 | 0.40 |
| A0&A1&!S | 0.00241 | 0.00561 | 2.33 | 0.00559 | 2.32 | 0.00550 | 2.28 |
| !A0&!A1&S | 0.00940 | 0.00293 | 0.31 | 0.00289 | 0.31 | 0.00291 | 0.31 |
| A0&!A1&S | 0.00959 | 0.00307 | 0.32 | 0.00294 | 0.31 | 0.00299 | 0.31 |
| !A0&A1&S | 0.01152 | 0.00554 | 0.48 | 0.00587 | 0.51 | 0.00566 | 0.49 |
| A0&A1&S | 0.01014 | 0.00812 | 0.80 | 0.00831 | 0.82 | 0.00820 | 0.81 |

#### o221ai_1

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A1&!A2&!B1&!B2&!C1 | 0.00004 | 0.00002 | 0.51 | 0.00001 | 0.25 | 0.00001 | 0.35 |
| A1&!A2&!B1&!B2&!C1 | 0.00006 | 0.00003 | 0.56 | 0.00001 | 0.24 | 0.00002 | 0.36 |
| !A1&A2&!B1&!B2&!C1 | 0.00006 | 0.00003 | 0.56 | 0.00001 | 0.24 | 0.00002 | 0.36 |
| A1&A2&!B1&!B2&!C1 | 0.00006 | 0.00003 | 0.56 | 0.00001 | 0.24 | 0.00002 | 0.36 |
| !A1&!A2&B1&!B2&!C1 | 0.00006 | 0.00003 | 0.58 | 0.00002 | 0.27 | 0.00002 | 0.38 |
| A1&!A2&B1&!B2&!C1 | 0.00019 | 0.00020 | 1.05 | 0.00008 | 0.42 | 0.00008 | 0.40 |
| !A1&A2&B1&!B2&!C1 | 0.00019 | 0.00020 | 1.05 | 0.00008 | 0.42 | 0.00008 | 0.41 |
| A1&A2&B1&!B2&!C1 | 0.00019 | 0.00021 | 1.06 | 0.00008 | 0.42 | 0.00008 | 0.41 |
| !A1&!A2&!B1&B2&!C1 | 0.00006 | 0.00003 | 0.58 | 0.00002 | 0.27 | 0.00002 | 0.38 |
| A1&!A2&!B1&B2&!C1 | 0.00019 | 0.00021 | 1.05 | 0.00008 | 0.42 | 0.00008 | 0.40 |
| !A1&A2&!B1&B2&!C1 | 0.00019 | 0.00020 | 1.05 | 0.00008 | 0.42 | 0.00008 | 0.41 |
| A1&A2&!B1&B2&!C1 | 0.00019 | 0.00021 | 1.06 | 0.00008 | 0.42 | 0.00008 | 0.40 |
| !A1&!A2&B1&B2&!C1 | 0.00006 | 0.00003 | 0.58 | 0.00002 | 0.27 | 0.00002 | 0.37 |
| A1&!A2&B1&B2&!C1 | 0.00019 | 0.00021 | 1.06 | 0.00008 | 0.42 | 0.00008 | 0.41 |
| !A1&A2&B1&B2&!C1 | 0.00019 | 0.00020 | 1.06 | 0.00008 | 0.42 | 0.00008 | 0.41 |
| A1&A2&B1&B2&!C1 | 0.00019 | 0.00021 | 1.06 | 0.00008 | 0.42 | 0.00008 | 0.41 |
| !A1&!A2&!B1&!B2&C1 | 0.00008 | 0.00004 | 0.45 | 0.00002 | 0.22 | 0.00003 | 0.34 |
| A1&!A2&!B1&!B2&C1 | 0.00057 | 0.00031 | 0.54 | 0.00012 | 0.21 | 0.00022 | 0.38 |
| !A1&A2&!B1&!B2&C1 | 0.00057 | 0.00031 | 0.54 | 0.00012 | 0.21 | 0.00022 | 0.38 |
| A1&A2&!B1&!B2&C1 | 0.00057 | 0.00031 | 0.54 | 0.00012 | 0.21 | 0.00022 | 0.38 |
| !A1&!A2&B1&!B2&C1 | 0.00057 | 0.00030 | 0.52 | 0.00012 | 0.21 | 0.00021 | 0.37 |
| A1&!A2&B1&!B2&C1 | 0.00388 | 0.00296 | 0.76 | 0.00335 | 0.86 | 0.00297 | 0.77 |
| !A1&A2&B1&!B2&C1 | 0.00338 | 0.00554 | 1.64 | 0.00587 | 1.74 | 0.00555 | 1.64 |
| A1&A2&B1&!B2&C1 | 0.00262 | 0.00553 | 2.12 | 0.00578 | 2.21 | 0.00554 | 2.12 |
| !A1&!A2&!B1&B2&C1 | 0.00057 | 0.00030 | 0.52 | 0.00012 | 0.21 | 0.00021 | 0.37 |
| A1&!A2&!B1&B2&C1 | 0.00411 | 0.00554 | 1.35 | 0.00587 | 1.43 | 0.00556 | 1.35 |
| !A1&A2&!B1&B2&C1 | 0.00362 | 0.00812 | 2.24 | 0.00840 | 2.32 | 0.00813 | 2.25 |
| A1&A2&!B1&B2&C1 | 0.00285 | 0.00811 | 2.85 | 0.00831 | 2.92 | 0.00813 | 2.85 |
| !A1&!A2&B1&B2&C1 | 0.00058 | 0.00030 | 0.52 | 0.00012 | 0.21 | 0.00022 | 0.37 |
| A1&!A2&B1&B2&C1 | 0.00349 | 0.00553 | 1.58 | 0.00578 | 1.66 | 0.00556 | 1.59 |
| !A1&A2&B1&B2&C1 | 0.00300 | 0.00811 | 2.70 | 0.00831 | 2.77 | 0.00813 | 2.71 |
| A1&A2&B1&B2&C1 | 0.00223 | 0.00811 | 3.63 | 0.00822 | 3.68 | 0.00812 | 3.64 |

#### xnor2_1

| state | kit (nW) | none (nW) | ratio | cdl (nW) | ratio | layout (nW) | ratio |
|---|---|---|---|---|---|---|---|
| !A&!B | 0.00048 | 0.00032 | 0.68 | 0.00013 | 0.27 | 0.00019 | 0.39 |
| A&!B | 0.00224 | 0.00304 | 1.36 | 0.00315 | 1.41 | 0.00295 | 1.32 |
| !A&B | 0.00256 | 0.00557 | 2.18 | 0.00566 | 2.21 | 0.00553 | 2.16 |
| A&B | 0.00299 | 0.00562 | 1.88 | 0.00568 | 1.90 | 0.00554 | 1.85 |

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
