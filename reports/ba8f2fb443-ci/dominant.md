# Dominant devices

Run ba8f2fb443-ci: configuration ci. Delay-dominant devices are found by switch level in logic, for every side state and output edge: the devices of the network that conducts after the edge and of the network it cuts off, stage by stage. Leakage-dominant devices are predicted by switch level in logic and measured in calibrate, where a device is dominant when its length sweep moves the state by more than 1%. The device-level estimate is the paper's model over the predicted paths, from the Ioff and stack tables at Vds = VDD = 1.8 V; it is reported, not gated, and it reads high where an internal node sits at a weak level.

| cell | states | predicted and measured sets differ | estimate median error | estimate worst error |
|---|---|---|---|---|
| a21oi_1 | 8 | 3 | 0.05% | 1694.45% |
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


