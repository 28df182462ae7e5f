# Dominant devices

Run ba8f2fb443-vubias: configuration vubias. Delay-dominant devices are found by switch level in logic, for every side state and output edge: the devices of the network that conducts after the edge and of the network it cuts off, stage by stage. Leakage-dominant devices are predicted by switch level in logic and measured in calibrate, where a device is dominant when its length sweep moves the state by more than 1%. The device-level estimate is the paper's model over the predicted paths, from the Ioff and stack tables at Vds = VDD = 1.8 V; it is reported, not gated, and it reads high where an internal node sits at a weak level.

| cell | states | predicted and measured sets differ | estimate median error | estimate worst error |
|---|---|---|---|---|
| a21oi_1 | 8 | 3 | 0.05% | 1694.45% |
| nand3_2 | 8 | 5 | 29.77% | 90.09% |
| mux2i_1 | 8 | 8 | 0.72% | 88.15% |
| o221ai_1 | 32 | 18 | 35.41% | 173.93% |
| xnor2_1 | 4 | 4 | 15.33% | 87.46% |
| clkinv_8 | 2 | 0 | 0.05% | 0.09% |
| nand2_1 | 4 | 1 | 3.09% | 29.81% |
| buf_1 | 2 | 0 | 0.02% | 0.03% |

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
| !A1&!A2&!B1 | (MMNB0 \| (MMNA0 - MMNA1)) | MMNA0 MMNA1 MMNB0 | MMNB0 | 0.00013 | 0.00013 | -0.65% |  |
| A1&!A2&!B1 | (MMNB0 \| (MMNA0 - MMNA1)) | MMNA0 MMNA1 MMNB0 | MMNB0 MMNA1 | 0.00024 | 0.00021 | +13.24% | a_199_47# weak 1 |
| !A1&A2&!B1 | (MMNA0 \| MMNB0) | MMNA0 MMNB0 | MMNA0 MMNB0 | 0.00027 | 0.00027 | -0.04% |  |
| A1&A2&!B1 | (MMPB0 - (MMPA0 \| MMPA1)) | MMPA0 MMPA1 MMPB0 | MMPA1 MMPB0 MMPA0 | 0.00544 | 0.00030 | +1694.45% | a_113_297# weak 0 |
| !A1&!A2&B1 | MMPB0 | MMPB0 | MMPB0 | 0.00273 | 0.00273 | -0.03% |  |
| A1&!A2&B1 | MMPB0 | MMPB0 | MMPB0 | 0.00273 | 0.00273 | -0.04% |  |
| !A1&A2&B1 | MMPB0 | MMPB0 | MMPB0 | 0.00273 | 0.00273 | -0.04% |  |
| A1&A2&B1 | ((MMPA0 \| MMPA1) - MMPB0) | MMPA0 MMPA1 MMPB0 | MMPB0 | 0.00270 | 0.00270 | -0.07% |  |

Predicted and measured sets differ in 3 of 8 states. The estimate's error against ngspice has a median of 0.05% and a worst of 1694.45%, both as magnitudes.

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
| !A&!B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN0 MMN2 MMN1 MMP1 MMP2 MMP0 | 0.00000 | 0.00001 | -83.76% |  |
| A&!B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN1 MMN2 MMP1 | 0.00002 | 0.00002 | -0.48% | a_27_47# weak 1 |
| !A&B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN0 MMN2 MMP1 | 0.00000 | 0.00002 | -90.09% |  |
| A&B&!C | (MMN0 - MMN1 - MMN2) | MMN0 MMN1 MMN2 | MMN2 | 0.00023 | 0.00017 | +32.79% | a_277_47# weak 1, a_27_47# weak 1 |
| !A&!B&C | (MMN0 - MMN1) | MMN0 MMN1 | MMN0 MMN1 MMP1 | 0.00002 | 0.00003 | -29.27% |  |
| A&!B&C | (MMN0 - MMN1) | MMN0 MMN1 | MMN1 MMN0 | 0.00029 | 0.00022 | +30.28% | a_27_47# weak 1 |
| !A&B&C | MMN0 | MMN0 | MMN0 | 0.00029 | 0.00029 | +0.03% |  |
| A&B&C | (MMP0 \| MMP1 \| MMP2) | MMP0 MMP1 MMP2 | MMP2 MMP0 MMP1 | 0.01634 | 0.01633 | +0.01% |  |

Predicted and measured sets differ in 5 of 8 states. The estimate's error against ngspice has a median of 29.77% and a worst of 90.09%, both as magnitudes.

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
| !A0&!A1&!S | (MMIN1 \| MMNA00 \| (MMNA10 - MMNA11)) | MMIN1 MMNA00 MMNA10 MMNA11 | MMNA00 MMIN1 | 0.00020 | 0.00020 | -0.60% |  |
| A0&!A1&!S | (MMIN1 \| MMPA01 \| (MMPA11 - MMPA10)) | MMIN1 MMPA01 MMPA10 MMPA11 | MMPA01 MMPA10 MMPA11 | 0.00551 | 0.00293 | +88.15% | a_204_297# weak 0 |
| !A0&A1&!S | (MMIN1 \| MMNA00 \| (MMNA10 - MMNA11)) | MMIN1 MMNA00 MMNA10 MMNA11 | MMNA00 MMNA11 MMIN1 | 0.00030 | 0.00027 | +9.03% | a_193_47# weak 1 |
| A0&A1&!S | (MMIN1 \| MMPA01 \| (MMPA10 - MMPA11)) | MMIN1 MMPA01 MMPA10 MMPA11 | MMPA01 MMPA11 | 0.00550 | 0.00550 | -0.01% |  |
| !A0&!A1&S | (MMIP1 \| MMNA10 \| (MMNA00 - MMNA01)) | MMIP1 MMNA00 MMNA01 MMNA10 | MMIP1 | 0.00291 | 0.00291 | -0.04% |  |
| A0&!A1&S | (MMIP1 \| MMNA10 \| (MMNA00 - MMNA01)) | MMIP1 MMNA00 MMNA01 MMNA10 | MMIP1 | 0.00301 | 0.00299 | +0.84% | a_27_47# weak 1 |
| !A0&A1&S | (MMIP1 \| MMPA11 \| (MMPA01 - MMPA00)) | MMIP1 MMPA00 MMPA01 MMPA11 | MMIP1 MMPA11 MMPA00 | 0.00822 | 0.00566 | +45.17% | a_27_297# weak 0 |
| A0&A1&S | (MMIP1 \| MMPA11 \| (MMPA00 - MMPA01)) | MMIP1 MMPA00 MMPA01 MMPA11 | MMIP1 MMPA11 MMPA01 | 0.00820 | 0.00820 | -0.02% |  |

Predicted and measured sets differ in 8 of 8 states. The estimate's error against ngspice has a median of 0.72% and a worst of 88.15%, both as magnitudes.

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
| !A1&!A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMPB0 MMPC0 MMNA1 | 0.00000 | 0.00001 | -85.52% |  |
| A1&!A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNC0 MMNB1 MMPB0 MMNB0 MMPC0 | 0.00001 | 0.00002 | -50.95% |  |
| !A1&A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNC0 MMNB1 MMPB0 MMNB0 MMPC0 | 0.00001 | 0.00002 | -50.82% |  |
| A1&A2&!B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNC0 MMNB1 MMNB0 MMPB0 MMPA1 MMPC0 MMPA0 MMPB1 | 0.00001 | 0.00002 | -50.70% |  |
| !A1&!A2&B1&!B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA1 MMPB0 MMNA0 MMPC0 | 0.00000 | 0.00002 | -91.60% |  |
| A1&!A2&B1&!B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.10% |  |
| !A1&A2&B1&!B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.12% |  |
| A1&A2&B1&!B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.23% |  |
| !A1&!A2&!B1&B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA1 MMNA0 MMPB0 MMPC0 | 0.00000 | 0.00002 | -91.60% |  |
| A1&!A2&!B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.18% |  |
| !A1&A2&!B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.12% |  |
| A1&A2&!B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.04% |  |
| !A1&!A2&B1&B2&!C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNC0 MMNA1 MMNA0 | 0.00000 | 0.00002 | -91.52% |  |
| A1&!A2&B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.06% |  |
| !A1&A2&B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.11% |  |
| A1&A2&B1&B2&!C1 | MMNC0 | MMNC0 | MMNC0 | 0.00008 | 0.00008 | -0.05% |  |
| !A1&!A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNB1 MMNB0 MMNA1 MMPB0 MMNA0 | 0.00002 | 0.00003 | -15.62% | a_109_47# weak 1 |
| A1&!A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNB1 MMNB0 MMNC0 | 0.00029 | 0.00022 | +35.40% | a_109_47# weak 1 |
| !A1&A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNB1 MMNB0 MMNC0 | 0.00029 | 0.00022 | +35.42% | a_109_47# weak 1 |
| A1&A2&!B1&!B2&C1 | (MMNC0 - (MMNB0 \| MMNB1)) | MMNB0 MMNB1 MMNC0 | MMNB1 MMNB0 MMNC0 | 0.00029 | 0.00022 | +35.36% | a_109_47# weak 1 |
| !A1&!A2&B1&!B2&C1 | (MMNB1 \| (MMNC0 - MMNB0 - (MMNA0 \| MMNA1))) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNA1 MMNA0 | 0.00029 | 0.00021 | +38.05% | a_109_47# weak 1, a_213_123# weak 1 |
| A1&!A2&B1&!B2&C1 | (MMPC0 \| (MMPA1 - MMPA0) \| (MMPB1 - MMPB0)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA0 MMPB0 MMPA1 MMPB1 | 0.00815 | 0.00297 | +173.93% | a_295_297# weak 0, a_493_297# weak 0 |
| !A1&A2&B1&!B2&C1 | (MMPA1 \| MMPC0 \| (MMPB1 - MMPB0)) | MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB0 | 0.00813 | 0.00555 | +46.63% | a_295_297# weak 0 |
| A1&A2&B1&!B2&C1 | (MMPC0 \| (MMPA0 - MMPA1) \| (MMPB1 - MMPB0)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB0 | 0.00812 | 0.00554 | +46.69% | a_295_297# weak 0 |
| !A1&!A2&!B1&B2&C1 | (MMNB0 \| (MMNC0 - MMNB1 - (MMNA0 \| MMNA1))) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNA1 MMNA0 MMNC0 | 0.00029 | 0.00021 | +37.30% | a_109_47# weak 1, a_213_123# weak 1 |
| A1&!A2&!B1&B2&C1 | (MMPB1 \| MMPC0 \| (MMPA1 - MMPA0)) | MMPA0 MMPA1 MMPB1 MMPC0 | MMPC0 MMPB1 MMPA0 | 0.00815 | 0.00556 | +46.50% | a_493_297# weak 0 |
| !A1&A2&!B1&B2&C1 | (MMPA1 \| MMPB1 \| MMPC0) | MMPA1 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB1 | 0.00813 | 0.00813 | -0.01% |  |
| A1&A2&!B1&B2&C1 | (MMPB1 \| MMPC0 \| (MMPA0 - MMPA1)) | MMPA0 MMPA1 MMPB1 MMPC0 | MMPC0 MMPB1 MMPA1 | 0.00812 | 0.00813 | -0.01% |  |
| !A1&!A2&B1&B2&C1 | (MMNC0 - (MMNB0 \| MMNB1) - (MMNA0 \| MMNA1)) | MMNA0 MMNA1 MMNB0 MMNB1 MMNC0 | MMNA1 MMNA0 MMNC0 | 0.00029 | 0.00022 | +35.85% | a_109_47# weak 1, a_213_123# weak 1 |
| A1&!A2&B1&B2&C1 | (MMPC0 \| (MMPA1 - MMPA0) \| (MMPB0 - MMPB1)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPB1 MMPA0 | 0.00814 | 0.00556 | +46.54% | a_493_297# weak 0 |
| !A1&A2&B1&B2&C1 | (MMPA1 \| MMPC0 \| (MMPB0 - MMPB1)) | MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB1 | 0.00813 | 0.00813 | -0.01% |  |
| A1&A2&B1&B2&C1 | (MMPC0 \| (MMPA0 - MMPA1) \| (MMPB0 - MMPB1)) | MMPA0 MMPA1 MMPB0 MMPB1 MMPC0 | MMPC0 MMPA1 MMPB1 | 0.00812 | 0.00812 | -0.02% |  |

Predicted and measured sets differ in 18 of 32 states. The estimate's error against ngspice has a median of 35.41% and a worst of 173.93%, both as magnitudes.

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
| !A&!B | ((MMNnand1 - MMNnand0) \| (MMNaoi20 - (MMNaoi10 \| MMNaoi11))) | MMNaoi10 MMNaoi11 MMNaoi20 MMNnand0 MMNnand1 | MMNaoi10 MMNaoi11 MMNaoi20 | 0.00024 | 0.00019 | +30.02% | a_285_47# weak 1 |
| A&!B | (MMNnand1 \| MMPaoi20 \| (MMPaoi11 - MMPaoi10)) | MMNnand1 MMPaoi10 MMPaoi11 MMPaoi20 | MMPaoi20 MMPaoi10 MMPaoi11 | 0.00554 | 0.00295 | +87.46% | a_377_297# weak 0 |
| !A&B | (MMPaoi11 \| MMPaoi20 \| (MMNnand1 - MMNnand0)) | MMNnand0 MMNnand1 MMPaoi11 MMPaoi20 | MMPaoi20 MMPaoi11 | 0.00557 | 0.00553 | +0.65% | a_129_47# weak 1 |
| A&B | (MMNaoi20 \| MMPnand0 \| MMPnand1) | MMNaoi20 MMPnand0 MMPnand1 | MMPnand1 MMPnand0 | 0.00554 | 0.00554 | +0.01% |  |

Predicted and measured sets differ in 4 of 4 states. The estimate's error against ngspice has a median of 15.33% and a worst of 87.46%, both as magnitudes.

## clkinv_8

### Delay-dominant devices

| pin | sense | side state | output | node | conducting | cut off |
|---|---|---|---|---|---|---|
| A | negative_unate | - | rise | Y rises | MMIP0 | MMIN0 |
| A | negative_unate | - | fall | Y falls | MMIN0 | MMIP0 |

### Leakage-dominant devices and the device-level estimate

| state | predicted structure | predicted | measured | estimate (nW) | ngspice (nW) | error | weak node |
|---|---|---|---|---|---|---|---|
| !A | MMIN0 | MMIN0 | MMIN0 | 0.00044 | 0.00043 | +0.09% |  |
| A | MMIP0 | MMIP0 | MMIP0 | 0.03248 | 0.03248 | +0.00% |  |

Predicted and measured sets differ in 0 of 2 states. The estimate's error against ngspice has a median of 0.05% and a worst of 0.09%, both as magnitudes.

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
| !A&!B | (MMN0 - MMN1) | MMN0 MMN1 | MMN0 MMN1 MMP0 MMP1 | 0.00001 | 0.00001 | -6.14% |  |
| A&!B | (MMN0 - MMN1) | MMN0 MMN1 | MMN1 MMN0 | 0.00011 | 0.00008 | +29.81% | a_113_47# weak 1 |
| !A&B | MMN0 | MMN0 | MMN0 | 0.00011 | 0.00011 | +0.05% |  |
| A&B | (MMP0 \| MMP1) | MMP0 MMP1 | MMP1 MMP0 | 0.00548 | 0.00548 | +0.02% |  |

Predicted and measured sets differ in 1 of 4 states. The estimate's error against ngspice has a median of 3.09% and a worst of 29.81%, both as magnitudes.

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
| !A | (MMIN1 \| MMIP2) | MMIN1 MMIP2 | MMIP2 MMIN1 | 0.00274 | 0.00274 | -0.02% |  |
| A | (MMIN2 \| MMIP1) | MMIN2 MMIP1 | MMIP1 MMIN2 | 0.00274 | 0.00274 | -0.03% |  |

Predicted and measured sets differ in 0 of 2 states. The estimate's error against ngspice has a median of 0.02% and a worst of 0.03%, both as magnitudes.


