# Dominant devices

Run 9d4b638fd1-vubias: configuration vubias. Delay-dominant devices are found by switch level in logic, for every side state and output edge: the devices of the network that conducts after the edge and of the network it cuts off, stage by stage. Leakage-dominant devices are predicted by switch level in logic and measured in calibrate, where a device is dominant when its length sweep moves the state by more than 1%. The device-level estimate is the paper's model over the predicted paths, from the Ioff and stack tables at Vds = VDD = 1.8 V; it is reported, not gated, and it reads high where an internal node sits at a weak level.

| cell | states | predicted and measured sets differ | estimate median error | estimate worst error |
|---|---|---|---|---|
| a21oi_1 | 8 | 3 | 0.03% | 2382.23% |
| nand3_2 | 8 | 3 | 19.29% | 90.02% |
| mux2i_1 | 8 | 7 | 1.05% | 85.08% |
| o221ai_1 | 32 | 15 | 32.70% | 174.71% |
| xnor2_1 | 4 | 3 | 15.78% | 85.09% |
| clkinv_8 | 2 | 0 | 0.02% | 0.03% |
| nand2_1 | 4 | 0 | 3.80% | 30.02% |
| buf_1 | 2 | 0 | 0.03% | 0.03% |

## a21oi_1

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A1 | negative_unate | A2&!B1 | rise | Y rises | MMPA0 MMPB0 | MMNA0 MMNA1 |
| A1 | negative_unate | A2&!B1 | fall | Y falls | MMNA0 MMNA1 | MMPA0 MMPB0 |
| A2 | negative_unate | A1&!B1 | rise | Y rises | MMPA1 MMPB0 | MMNA0 MMNA1 |
| A2 | negative_unate | A1&!B1 | fall | Y falls | MMNA0 MMNA1 | MMPA1 MMPB0 |
| B1 | negative_unate | !A1&!A2 | rise | Y rises | MMPA0 MMPA1 MMPB0 | MMNB0 |
| B1 | negative_unate | !A1&!A2 | fall | Y falls | MMNB0 | MMPA0 MMPA1 MMPB0 |
| B1 | negative_unate | !A1&A2 | rise | Y rises | MMPA0 MMPB0 | MMNB0 |
| B1 | negative_unate | !A1&A2 | fall | Y falls | MMNB0 | MMPA0 MMPB0 |
| B1 | negative_unate | A1&!A2 | rise | Y rises | MMPA1 MMPB0 | MMNB0 |
| B1 | negative_unate | A1&!A2 | fall | Y falls | MMNB0 | MMPA1 MMPB0 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A1&!A2&!B1 | (MMNB0 \| (MMNA0 - MMNA1)) | MMNA0 MMNA1 MMNB0 | MMNB0 | 0.00022 | 0.00022 | -0.33% |  |
| A1&!A2&!B1 | (MMNB0 \| (MMNA0 - MMNA1)) | MMNA0 MMNA1 MMNB0 | MMNB0 MMNA1 | 0.00041 | 0.00036 | +13.20% | a_199_47# weak 1 |
| !A1&A2&!B1 | (MMNA0 \| MMNB0) | MMNA0 MMNB0 | MMNB0 MMNA0 | 0.00041 | 0.00041 | -0.03% |  |
| A1&A2&!B1 | (MMPB0 - (MMPA0 \| MMPA1)) | MMPA0 MMPA1 MMPB0 | MMPB0 MMPA1 MMPA0 | 0.00542 | 0.00022 | +2382.23% | a_113_297# weak 0 |
| !A1&!A2&B1 | MMPB0 | MMPB0 | MMPB0 | 0.00271 | 0.00271 | +0.00% |  |
| A1&!A2&B1 | MMPB0 | MMPB0 | MMPB0 | 0.00271 | 0.00271 | -0.00% |  |
| !A1&A2&B1 | MMPB0 | MMPB0 | MMPB0 | 0.00271 | 0.00271 | -0.00% |  |
| A1&A2&B1 | ((MMPA0 \| MMPA1) - MMPB0) | MMPA0 MMPA1 MMPB0 | MMPB0 | 0.00270 | 0.00270 | -0.03% |  |

Predicted and measured sets differ in 3 of 8 states. The estimate's error against ngspice has a median of 0.03% and a worst of 2382.23%, both as magnitudes.

## nand3_2

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A | negative_unate | B&C | rise | Y rises | MMP0 | MMN0 MMN1 MMN2 |
| A | negative_unate | B&C | fall | Y falls | MMN0 MMN1 MMN2 | MMP0 |
| B | negative_unate | A&C | rise | Y rises | MMP1 | MMN0 MMN1 MMN2 |
| B | negative_unate | A&C | fall | Y falls | MMN0 MMN1 MMN2 | MMP1 |
| C | negative_unate | A&B | rise | Y rises | MMP2 | MMN0 MMN1 MMN2 |
| C | negative_unate | A&B | fall | Y falls | MMN0 MMN1 MMN2 | MMP2 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A&!B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN0 MMN2 MMN1 | 0.00000 | 0.00002 | -81.52% |  |
| A&!B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN1 MMN2 | 0.00003 | 0.00004 | -8.57% | a_27_47# weak 1 |
| !A&B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN0 MMN2 | 0.00000 | 0.00004 | -90.02% |  |
| A&B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN2 | 0.00041 | 0.00030 | +33.98% | a_277_47# weak 1, a_27_47# weak 1 |
| !A&!B&C | (MMN0 - MMN1) | MMN0 MMN1 | MMN0 MMN1 | 0.00003 | 0.00003 | -6.10% |  |
| A&!B&C | (MMN0 - MMN1) | MMN0 MMN1 | MMN1 MMN0 | 0.00041 | 0.00031 | +30.00% | a_27_47# weak 1 |
| !A&B&C | MMN0 | MMN0 | MMN0 | 0.00041 | 0.00041 | +0.03% |  |
| A&B&C | (MMP0 \| MMP1 \| MMP2) | MMP0 MMP1 MMP2 | MMP0 MMP1 MMP2 | 0.01625 | 0.01624 | +0.04% |  |

Predicted and measured sets differ in 3 of 8 states. The estimate's error against ngspice has a median of 19.29% and a worst of 90.02%, both as magnitudes.

## mux2i_1

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A0 | negative_unate | !A1&!S | rise | Y rises | MMPA00 MMPA01 | MMNA00 MMNA01 |
| A0 | negative_unate | !A1&!S | fall | Y falls | MMNA00 MMNA01 | MMPA00 MMPA01 |
| A0 | negative_unate | A1&!S | rise | Y rises | MMPA00 MMPA01 | MMNA00 MMNA01 |
| A0 | negative_unate | A1&!S | fall | Y falls | MMNA00 MMNA01 | MMPA00 MMPA01 |
| A1 | negative_unate | !A0&S | rise | Y rises | MMPA10 MMPA11 | MMNA10 MMNA11 |
| A1 | negative_unate | !A0&S | fall | Y falls | MMNA10 MMNA11 | MMPA10 MMPA11 |
| A1 | negative_unate | A0&S | rise | Y rises | MMPA10 MMPA11 | MMNA10 MMNA11 |
| A1 | negative_unate | A0&S | fall | Y falls | MMNA10 MMNA11 | MMPA10 MMPA11 |
| S | positive_unate | A0&!A1 | rise | a_283_205# falls | MMIN1 | MMIP1 |
| S | positive_unate | A0&!A1 | rise | Y rises | MMPA10 MMPA11 | MMNA00 MMNA01 |
| S | positive_unate | A0&!A1 | fall | a_283_205# rises | MMIP1 | MMIN1 |
| S | positive_unate | A0&!A1 | fall | Y falls | MMNA00 MMNA01 | MMPA10 MMPA11 |
| S | negative_unate | !A0&A1 | rise | a_283_205# rises | MMIP1 | MMIN1 |
| S | negative_unate | !A0&A1 | rise | Y rises | MMPA00 MMPA01 | MMNA10 MMNA11 |
| S | negative_unate | !A0&A1 | fall | a_283_205# falls | MMIN1 | MMIP1 |
| S | negative_unate | !A0&A1 | fall | Y falls | MMNA10 MMNA11 | MMPA00 MMPA01 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A0&!A1&!S | (MMIN1 \| MMNA00 \| (MMNA10 - MMNA11)) | MMIN1 MMNA00 MMNA10 MMNA11 | MMIN1 MMNA00 | 0.00042 | 0.00043 | -0.59% |  |
| A0&!A1&!S | (MMIN1 \| MMPA01 \| (MMPA11 - MMPA10)) | MMIN1 MMPA01 MMPA10 MMPA11 | MMPA01 MMPA10 MMIN1 MMPA11 | 0.00562 | 0.00304 | +85.08% | a_204_297# weak 0 |
| !A0&A1&!S | (MMIN1 \| MMNA00 \| (MMNA10 - MMNA11)) | MMIN1 MMNA00 MMNA10 MMNA11 | MMNA00 MMIN1 MMNA11 | 0.00061 | 0.00057 | +8.03% | a_193_47# weak 1 |
| A0&A1&!S | (MMIN1 \| MMPA01 \| (MMPA10 - MMPA11)) | MMIN1 MMPA01 MMPA10 MMPA11 | MMPA01 MMPA11 | 0.00561 | 0.00561 | +0.01% |  |
| !A0&!A1&S | (MMIP1 \| MMNA10 \| (MMNA00 - MMNA01)) | MMIP1 MMNA00 MMNA01 MMNA10 | MMIP1 MMNA10 | 0.00293 | 0.00293 | -0.06% |  |
| A0&!A1&S | (MMIP1 \| MMNA10 \| (MMNA00 - MMNA01)) | MMIP1 MMNA00 MMNA01 MMNA10 | MMIP1 MMNA10 MMNA01 | 0.00312 | 0.00307 | +1.51% | a_27_47# weak 1 |
| !A0&A1&S | (MMIP1 \| MMPA11 \| (MMPA01 - MMPA00)) | MMIP1 MMPA00 MMPA01 MMPA11 | MMPA11 MMIP1 MMPA00 | 0.00812 | 0.00554 | +46.61% | a_27_297# weak 0 |
| A0&A1&S | (MMIP1 \| MMPA11 \| (MMPA00 - MMPA01)) | MMIP1 MMPA00 MMPA01 MMPA11 | MMPA11 MMIP1 MMPA01 | 0.00812 | 0.00812 | +0.01% |  |

Predicted and measured sets differ in 7 of 8 states. The estimate's error against ngspice has a median of 1.05% and a worst of 85.08%, both as magnitudes.

## o221ai_1

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A1 | negative_unate | !A2&!B1&B2&C1 | rise | Y rises | MMPA0 MMPA1 | MMNA0 MMNB1 MMNC0 |
| A1 | negative_unate | !A2&!B1&B2&C1 | fall | Y falls | MMNA0 MMNB1 MMNC0 | MMPA0 MMPA1 |
| A1 | negative_unate | !A2&B1&!B2&C1 | rise | Y rises | MMPA0 MMPA1 | MMNA0 MMNB0 MMNC0 |
| A1 | negative_unate | !A2&B1&!B2&C1 | fall | Y falls | MMNA0 MMNB0 MMNC0 | MMPA0 MMPA1 |
| A1 | negative_unate | !A2&B1&B2&C1 | rise | Y rises | MMPA0 MMPA1 | MMNA0 MMNB0 MMNB1 MMNC0 |
| A1 | negative_unate | !A2&B1&B2&C1 | fall | Y falls | MMNA0 MMNB0 MMNB1 MMNC0 | MMPA0 MMPA1 |
| A2 | negative_unate | !A1&!B1&B2&C1 | rise | Y rises | MMPA0 MMPA1 | MMNA1 MMNB1 MMNC0 |
| A2 | negative_unate | !A1&!B1&B2&C1 | fall | Y falls | MMNA1 MMNB1 MMNC0 | MMPA0 MMPA1 |
| A2 | negative_unate | !A1&B1&!B2&C1 | rise | Y rises | MMPA0 MMPA1 | MMNA1 MMNB0 MMNC0 |
| A2 | negative_unate | !A1&B1&!B2&C1 | fall | Y falls | MMNA1 MMNB0 MMNC0 | MMPA0 MMPA1 |
| A2 | negative_unate | !A1&B1&B2&C1 | rise | Y rises | MMPA0 MMPA1 | MMNA1 MMNB0 MMNB1 MMNC0 |
| A2 | negative_unate | !A1&B1&B2&C1 | fall | Y falls | MMNA1 MMNB0 MMNB1 MMNC0 | MMPA0 MMPA1 |
| B1 | negative_unate | !A1&A2&!B2&C1 | rise | Y rises | MMPB0 MMPB1 | MMNA1 MMNB0 MMNC0 |
| B1 | negative_unate | !A1&A2&!B2&C1 | fall | Y falls | MMNA1 MMNB0 MMNC0 | MMPB0 MMPB1 |
| B1 | negative_unate | A1&!A2&!B2&C1 | rise | Y rises | MMPB0 MMPB1 | MMNA0 MMNB0 MMNC0 |
| B1 | negative_unate | A1&!A2&!B2&C1 | fall | Y falls | MMNA0 MMNB0 MMNC0 | MMPB0 MMPB1 |
| B1 | negative_unate | A1&A2&!B2&C1 | rise | Y rises | MMPB0 MMPB1 | MMNA0 MMNA1 MMNB0 MMNC0 |
| B1 | negative_unate | A1&A2&!B2&C1 | fall | Y falls | MMNA0 MMNA1 MMNB0 MMNC0 | MMPB0 MMPB1 |
| B2 | negative_unate | !A1&A2&!B1&C1 | rise | Y rises | MMPB0 MMPB1 | MMNA1 MMNB1 MMNC0 |
| B2 | negative_unate | !A1&A2&!B1&C1 | fall | Y falls | MMNA1 MMNB1 MMNC0 | MMPB0 MMPB1 |
| B2 | negative_unate | A1&!A2&!B1&C1 | rise | Y rises | MMPB0 MMPB1 | MMNA0 MMNB1 MMNC0 |
| B2 | negative_unate | A1&!A2&!B1&C1 | fall | Y falls | MMNA0 MMNB1 MMNC0 | MMPB0 MMPB1 |
| B2 | negative_unate | A1&A2&!B1&C1 | rise | Y rises | MMPB0 MMPB1 | MMNA0 MMNA1 MMNB1 MMNC0 |
| B2 | negative_unate | A1&A2&!B1&C1 | fall | Y falls | MMNA0 MMNA1 MMNB1 MMNC0 | MMPB0 MMPB1 |
| C1 | negative_unate | !A1&A2&!B1&B2 | rise | Y rises | MMPC0 | MMNA1 MMNB1 MMNC0 |
| C1 | negative_unate | !A1&A2&!B1&B2 | fall | Y falls | MMNA1 MMNB1 MMNC0 | MMPC0 |
| C1 | negative_unate | !A1&A2&B1&!B2 | rise | Y rises | MMPC0 | MMNA1 MMNB0 MMNC0 |
| C1 | negative_unate | !A1&A2&B1&!B2 | fall | Y falls | MMNA1 MMNB0 MMNC0 | MMPC0 |
| C1 | negative_unate | !A1&A2&B1&B2 | rise | Y rises | MMPC0 | MMNA1 MMNB0 MMNB1 MMNC0 |
| C1 | negative_unate | !A1&A2&B1&B2 | fall | Y falls | MMNA1 MMNB0 MMNB1 MMNC0 | MMPC0 |
| C1 | negative_unate | A1&!A2&!B1&B2 | rise | Y rises | MMPC0 | MMNA0 MMNB1 MMNC0 |
| C1 | negative_unate | A1&!A2&!B1&B2 | fall | Y falls | MMNA0 MMNB1 MMNC0 | MMPC0 |
| C1 | negative_unate | A1&!A2&B1&!B2 | rise | Y rises | MMPC0 | MMNA0 MMNB0 MMNC0 |
| C1 | negative_unate | A1&!A2&B1&!B2 | fall | Y falls | MMNA0 MMNB0 MMNC0 | MMPC0 |
| C1 | negative_unate | A1&!A2&B1&B2 | rise | Y rises | MMPC0 | MMNA0 MMNB0 MMNB1 MMNC0 |
| C1 | negative_unate | A1&!A2&B1&B2 | fall | Y falls | MMNA0 MMNB0 MMNB1 MMNC0 | MMPC0 |
| C1 | negative_unate | A1&A2&!B1&B2 | rise | Y rises | MMPC0 | MMNA0 MMNA1 MMNB1 MMNC0 |
| C1 | negative_unate | A1&A2&!B1&B2 | fall | Y falls | MMNA0 MMNA1 MMNB1 MMNC0 | MMPC0 |
| C1 | negative_unate | A1&A2&B1&!B2 | rise | Y rises | MMPC0 | MMNA0 MMNA1 MMNB0 MMNC0 |
| C1 | negative_unate | A1&A2&B1&!B2 | fall | Y falls | MMNA0 MMNA1 MMNB0 MMNC0 | MMPC0 |
| C1 | negative_unate | A1&A2&B1&B2 | rise | Y rises | MMPC0 | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 |
| C1 | negative_unate | A1&A2&B1&B2 | fall | Y falls | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMPC0 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A1&!A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA1 MMNA0 MMPC0 | 0.00000 | 0.00002 | -90.17% |  |
| A1&!A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNC0 MMNB0 MMNB1 | 0.00002 | 0.00003 | -47.83% |  |
| !A1&A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNC0 MMNB0 MMNB1 | 0.00002 | 0.00003 | -47.75% |  |
| A1&A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNC0 MMNB0 MMNB1 | 0.00002 | 0.00003 | -47.67% |  |
| !A1&!A2&B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA0 MMNA1 | 0.00000 | 0.00003 | -94.64% |  |
| A1&!A2&B1&!B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00020 | -0.38% |  |
| !A1&A2&B1&!B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00020 | -0.38% |  |
| A1&A2&B1&!B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00021 | -0.43% |  |
| !A1&!A2&!B1&B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA0 MMNA1 | 0.00000 | 0.00003 | -94.64% |  |
| A1&!A2&!B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00021 | -0.41% |  |
| !A1&A2&!B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00020 | -0.38% |  |
| A1&A2&!B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00021 | -0.43% |  |
| !A1&!A2&B1&B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA0 MMNA1 | 0.00000 | 0.00003 | -94.64% |  |
| A1&!A2&B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00021 | -0.45% |  |
| !A1&A2&B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00020 | -0.38% |  |
| A1&A2&B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00020 | 0.00021 | -0.43% |  |
| !A1&!A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNB0 MMNB1 MMNA1 MMNA0 | 0.00003 | 0.00004 | -9.89% | a_109_47# weak 1 |
| A1&!A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNB0 MMNB1 MMNC0 | 0.00041 | 0.00031 | +32.64% | a_109_47# weak 1 |
| !A1&A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNB1 MMNB0 MMNC0 | 0.00041 | 0.00031 | +32.75% | a_109_47# weak 1 |
| A1&A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNB0 MMNB1 MMNC0 | 0.00041 | 0.00031 | +32.62% | a_109_47# weak 1 |
| !A1&!A2&B1&!B2&C1 | (MMNB1 \| (MMNC0 - MMNB0 - (MMNA0 \| MMNA1))) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNA1 MMNA0 | 0.00041 | 0.00030 | +36.49% | a_109_47# weak 1, a_213_123# weak 1 |
| A1&!A2&B1&!B2&C1 | (MMPC0 \| (MMPA1 - MMPA0) \| (MMPB1 - MMPB0)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA0 MMPB0 MMPA1 MMPB1 | 0.00812 | 0.00296 | +174.71% | a_295_297# weak 0, a_493_297# weak 0 |
| !A1&A2&B1&!B2&C1 | (MMPA1 \| MMPC0 \| (MMPB1 - MMPB0)) | MMPA1 MMPB0 MMPB1 MMPC0 | MMPA1 MMPC0 MMPB0 | 0.00812 | 0.00554 | +46.65% | a_295_297# weak 0 |
| A1&A2&B1&!B2&C1 | (MMPC0 \| (MMPA0 - MMPA1) \| (MMPB1 - MMPB0)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB0 | 0.00812 | 0.00553 | +46.71% | a_295_297# weak 0 |
| !A1&!A2&!B1&B2&C1 | (MMNB0 \| (MMNC0 - MMNB1 - (MMNA0 \| MMNA1))) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNA0 MMNA1 | 0.00041 | 0.00030 | +36.55% | a_109_47# weak 1, a_213_123# weak 1 |
| A1&!A2&!B1&B2&C1 | (MMPB1 \| MMPC0 \| (MMPA1 - MMPA0)) | MMPA0 MMPA1 MMPB1 MMPC0 | MMPB1 MMPC0 MMPA0 | 0.00812 | 0.00554 | +46.65% | a_493_297# weak 0 |
| !A1&A2&!B1&B2&C1 | (MMPA1 \| MMPB1 \| MMPC0) | MMPA1 MMPB1 MMPC0 | MMPB1 MMPA1 MMPC0 | 0.00812 | 0.00812 | +0.02% |  |
| A1&A2&!B1&B2&C1 | (MMPB1 \| MMPC0 \| (MMPA0 - MMPA1)) | MMPA0 MMPA1 MMPB1 MMPC0 | MMPB1 MMPC0 MMPA1 | 0.00812 | 0.00811 | +0.02% |  |
| !A1&!A2&B1&B2&C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNA1 MMNA0 MMNC0 | 0.00041 | 0.00030 | +34.53% | a_109_47# weak 1, a_213_123# weak 1 |
| A1&!A2&B1&B2&C1 | (MMPC0 \| (MMPA1 - MMPA0) \| (MMPB0 - MMPB1)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPB1 MMPA0 | 0.00812 | 0.00553 | +46.70% | a_493_297# weak 0 |
| !A1&A2&B1&B2&C1 | (MMPA1 \| MMPC0 \| (MMPB0 - MMPB1)) | MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB1 | 0.00812 | 0.00811 | +0.02% |  |
| A1&A2&B1&B2&C1 | (MMPC0 \| (MMPA0 - MMPA1) \| (MMPB0 - MMPB1)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPB1 MMPA1 | 0.00811 | 0.00811 | +0.01% |  |

Predicted and measured sets differ in 15 of 32 states. The estimate's error against ngspice has a median of 32.70% and a worst of 174.71%, both as magnitudes.

## xnor2_1

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A | positive_unate | B | rise | a_47_47# falls | MMNnand0 MMNnand1 | MMPnand0 |
| A | positive_unate | B | rise | Y rises | MMPaoi20 | MMNaoi11 MMNaoi20 |
| A | positive_unate | B | fall | a_47_47# rises | MMPnand0 | MMNnand0 MMNnand1 |
| A | positive_unate | B | fall | Y falls | MMNaoi11 MMNaoi20 | MMPaoi20 |
| A | negative_unate | !B | rise | Y rises | MMPaoi10 MMPaoi11 | MMNaoi10 MMNaoi20 |
| A | negative_unate | !B | fall | Y falls | MMNaoi10 MMNaoi20 | MMPaoi10 MMPaoi11 |
| B | positive_unate | A | rise | a_47_47# falls | MMNnand0 MMNnand1 | MMPnand1 |
| B | positive_unate | A | rise | Y rises | MMPaoi20 | MMNaoi10 MMNaoi20 |
| B | positive_unate | A | fall | a_47_47# rises | MMPnand1 | MMNnand0 MMNnand1 |
| B | positive_unate | A | fall | Y falls | MMNaoi10 MMNaoi20 | MMPaoi20 |
| B | negative_unate | !A | rise | Y rises | MMPaoi10 MMPaoi11 | MMNaoi11 MMNaoi20 |
| B | negative_unate | !A | fall | Y falls | MMNaoi11 MMNaoi20 | MMPaoi10 MMPaoi11 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A&!B | ((MMNnand1 - MMNnand0) \| (MMNaoi20 - (MMNaoi10 \| MMNaoi11))) | MMNaoi10 MMNaoi11 MMNaoi20 MMNnand0 MMNnand1 | MMNaoi10 MMNaoi11 MMNaoi20 | 0.00042 | 0.00032 | +30.67% | a_285_47# weak 1 |
| A&!B | (MMNnand1 \| MMPaoi20 \| (MMPaoi11 - MMPaoi10)) | MMNnand1 MMPaoi10 MMPaoi11 MMPaoi20 | MMPaoi20 MMPaoi10 MMNnand1 MMPaoi11 | 0.00562 | 0.00304 | +85.09% | a_377_297# weak 0 |
| !A&B | (MMPaoi11 \| MMPaoi20 \| (MMNnand1 - MMNnand0)) | MMNnand0 MMNnand1 MMPaoi11 MMPaoi20 | MMPaoi11 MMPaoi20 | 0.00562 | 0.00557 | +0.88% | a_129_47# weak 1 |
| A&B | (MMNaoi20 \| MMPnand0 \| MMPnand1) | MMNaoi20 MMPnand0 MMPnand1 | MMPnand0 MMPnand1 | 0.00562 | 0.00562 | +0.02% |  |

Predicted and measured sets differ in 3 of 4 states. The estimate's error against ngspice has a median of 15.78% and a worst of 85.09%, both as magnitudes.

## clkinv_8

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A | negative_unate | - | rise | Y rises | MMIP0 | MMIN0 |
| A | negative_unate | - | fall | Y falls | MMIN0 | MMIP0 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A | MMIN0 | MMIN0 | MMIN0 | 0.00044 | 0.00044 | -0.01% |  |
| A | MMIP0 | MMIP0 | MMIP0 | 0.03249 | 0.03248 | +0.03% |  |

Predicted and measured sets differ in 0 of 2 states. The estimate's error against ngspice has a median of 0.02% and a worst of 0.03%, both as magnitudes.

## nand2_1

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A | negative_unate | B | rise | Y rises | MMP0 | MMN0 MMN1 |
| A | negative_unate | B | fall | Y falls | MMN0 MMN1 | MMP0 |
| B | negative_unate | A | rise | Y rises | MMP1 | MMN0 MMN1 |
| B | negative_unate | A | fall | Y falls | MMN0 MMN1 | MMP1 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A&!B | (MMN0 - MMN1) | MMN0 MMN1 | MMN0 MMN1 | 0.00002 | 0.00002 | -7.28% |  |
| A&!B | (MMN0 - MMN1) | MMN0 MMN1 | MMN1 MMN0 | 0.00020 | 0.00016 | +30.02% | a_113_47# weak 1 |
| !A&B | MMN0 | MMN0 | MMN0 | 0.00020 | 0.00020 | -0.32% |  |
| A&B | (MMP0 \| MMP1) | MMP0 MMP1 | MMP0 MMP1 | 0.00542 | 0.00541 | +0.04% |  |

Predicted and measured sets differ in 0 of 4 states. The estimate's error against ngspice has a median of 3.80% and a worst of 30.02%, both as magnitudes.

## buf_1

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A | positive_unate | - | rise | a_27_47# falls | MMIN1 | MMIP1 |
| A | positive_unate | - | rise | X rises | MMIP2 | MMIN2 |
| A | positive_unate | - | fall | a_27_47# rises | MMIP1 | MMIN1 |
| A | positive_unate | - | fall | X falls | MMIN2 | MMIP2 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A | (MMIN1 \| MMIP2) | MMIN1 MMIP2 | MMIP2 MMIN1 | 0.00275 | 0.00275 | -0.03% |  |
| A | (MMIN2 \| MMIP1) | MMIN2 MMIP1 | MMIP1 MMIN2 | 0.00275 | 0.00275 | -0.03% |  |

Predicted and measured sets differ in 0 of 2 states. The estimate's error against ngspice has a median of 0.03% and a worst of 0.03%, both as magnitudes.


