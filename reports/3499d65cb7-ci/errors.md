# Leakage error of the surrogate

Run 3499d65cb7-ci: configuration ci. Every state of every validation vector of the verify stage is counted once, with its error as the surrogate's leakage less that of ngspice, in percent of ngspice. The bins are 0.5 points wide from -5% to 5%, and a value on an edge is counted in the bin above it. The worst state of a cell is the one whose error stands furthest past the bound, which is a relative error or a supply current, whichever is larger. The file holds leakage only.

| cell | states | worst error | worst error (pA) | vector | state | bound | result |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 192 | -1.159% | -0.00090 | v16 | A1&A2&!B1 | 5% or 0.01 pA | PASS |
| clkinv_8 | 48 | -0.085% | -0.00009 | v20 | !A | 5% or 0.01 pA | PASS |
| nand2_1 | 96 | -0.255% | -0.00016 | v14 | !A&B | 5% or 0.01 pA | PASS |
| buf_1 | 48 | -0.007% | -0.00007 | v01 | !A | 5% or 0.01 pA | PASS |

## Library

Every cell together, 384 states.

Each # stands for 4 states or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5        0
-1.5 to -1.0        1  #
-1.0 to -0.5        3  #
-0.5 to 0.0       181  ##############################################
0.0 to 0.5        179  #############################################
0.5 to 1.0          6  ##
1.0 to 1.5          9  ###
1.5 to 2.0          2  #
2.0 to 2.5          3  #
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## Every device at its last legal length

The first validation vector of every cell biases each device to its last legal length, the furthest any vector reaches.

| cell | vector | state | ngspice (pW) | surrogate (pW) | error | error (pA) |
|---|---|---|---|---|---|---|
| a21oi_1 | v01 | !A1&!A2&!B1 | 0.10308 | 0.10342 | +0.335% | +0.00019 |
| a21oi_1 | v01 | A1&!A2&!B1 | 0.16173 | 0.16175 | +0.015% | +0.00001 |
| a21oi_1 | v01 | !A1&A2&!B1 | 0.21214 | 0.21222 | +0.037% | +0.00004 |
| a21oi_1 | v01 | A1&A2&!B1 | 0.07208 | 0.07196 | -0.167% | -0.00007 |
| a21oi_1 | v01 | !A1&!A2&B1 | 0.71948 | 0.72052 | +0.144% | +0.00058 |
| a21oi_1 | v01 | A1&!A2&B1 | 0.71948 | 0.72030 | +0.114% | +0.00046 |
| a21oi_1 | v01 | !A1&A2&B1 | 0.71953 | 0.72053 | +0.140% | +0.00056 |
| a21oi_1 | v01 | A1&A2&B1 | 0.71620 | 0.71654 | +0.047% | +0.00019 |
| clkinv_8 | v01 | !A | 0.04927 | 0.04924 | -0.058% | -0.00002 |
| clkinv_8 | v01 | A | 8.57460 | 8.57465 | +0.001% | +0.00003 |
| nand2_1 | v01 | !A&!B | 0.00935 | 0.00937 | +0.186% | +0.00001 |
| nand2_1 | v01 | A&!B | 0.06145 | 0.06134 | -0.180% | -0.00006 |
| nand2_1 | v01 | !A&B | 0.08362 | 0.08338 | -0.280% | -0.00013 |
| nand2_1 | v01 | A&B | 1.44116 | 1.44128 | +0.008% | +0.00006 |
| buf_1 | v01 | !A | 1.67682 | 1.67670 | -0.007% | -0.00007 |
| buf_1 | v01 | A | 1.67681 | 1.67679 | -0.001% | -0.00001 |

## a21oi_1

Each # stands for 3 states or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5        0
-1.5 to -1.0        1  #
-1.0 to -0.5        2  #
-0.5 to 0.0        74  #########################
0.0 to 0.5        115  #######################################
0.5 to 1.0          0
1.0 to 1.5          0
1.5 to 2.0          0
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## clkinv_8

Each # is one state.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5        0
-1.5 to -1.0        0
-1.0 to -0.5        0
-0.5 to 0.0        19  ###################
0.0 to 0.5         29  #############################
0.5 to 1.0          0
1.0 to 1.5          0
1.5 to 2.0          0
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## nand2_1

Each # is one state.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5        0
-1.5 to -1.0        0
-1.0 to -0.5        1  #
-0.5 to 0.0        43  ###########################################
0.0 to 0.5         32  ################################
0.5 to 1.0          6  ######
1.0 to 1.5          9  #########
1.5 to 2.0          2  ##
2.0 to 2.5          3  ###
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## buf_1

Each # is one state.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5        0
-1.5 to -1.0        0
-1.0 to -0.5        0
-0.5 to 0.0        45  #############################################
0.0 to 0.5          3  ###
0.5 to 1.0          0
1.0 to 1.5          0
1.5 to 2.0          0
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

