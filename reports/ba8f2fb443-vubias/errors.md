# Leakage error of the surrogate

Run ba8f2fb443-vubias: configuration vubias. Every state of every validation vector of the verify stage is counted once, with its error as the surrogate's leakage less that of ngspice, in percent of ngspice. The bins are 0.5 points wide from -5% to 5%, and a value on an edge is counted in the bin above it. The worst state of a cell is the one whose error stands furthest past the bound, which is a relative error or a supply current, whichever is larger. The delay and slew errors of the delay validation are given after the leakage figures.

| cell | states | worst error | worst error (pA) | vector | state | bound | result |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 192 | -1.159% | -0.00090 | v16 | A1&A2&!B1 | 5% or 0.01 pA | PASS |
| nand3_2 | 192 | -3.483% | -0.00025 | v01 | !A&!B&!C | 5% or 0.01 pA | PASS |
| mux2i_1 | 192 | -0.689% | -0.00069 | v05 | !A0&!A1&!S | 5% or 0.01 pA | PASS |
| o221ai_1 | 768 | +5.269% | +0.00058 | v17 | A1&A2&!B1&!B2&!C1 | 5% or 0.01 pA | PASS |
| xnor2_1 | 96 | -0.340% | -0.00029 | v07 | !A&!B | 5% or 0.01 pA | PASS |
| clkinv_8 | 48 | -0.085% | -0.00009 | v20 | !A | 5% or 0.01 pA | PASS |
| nand2_1 | 96 | -0.255% | -0.00016 | v14 | !A&B | 5% or 0.01 pA | PASS |
| buf_1 | 48 | -0.007% | -0.00007 | v01 | !A | 5% or 0.01 pA | PASS |

## Library

Every cell together, 1632 states.

Each # stands for 16 states or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        1  #
-3.0 to -2.5        2  #
-2.5 to -2.0        1  #
-2.0 to -1.5        6  #
-1.5 to -1.0        7  #
-1.0 to -0.5       13  #
-0.5 to 0.0       787  ##################################################
0.0 to 0.5        766  ################################################
0.5 to 1.0         19  ##
1.0 to 1.5         15  #
1.5 to 2.0          6  #
2.0 to 2.5          4  #
2.5 to 3.0          1  #
3.0 to 3.5          2  #
3.5 to 4.0          1  #
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       1  #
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
| nand3_2 | v01 | !A&!B&!C | 0.01293 | 0.01248 | -3.483% | -0.00025 |
| nand3_2 | v01 | A&!B&!C | 0.02060 | 0.02072 | +0.578% | +0.00007 |
| nand3_2 | v01 | !A&B&!C | 0.02074 | 0.02047 | -1.287% | -0.00015 |
| nand3_2 | v01 | A&B&!C | 0.12710 | 0.12709 | -0.006% | -0.00000 |
| nand3_2 | v01 | !A&!B&C | 0.02418 | 0.02407 | -0.458% | -0.00006 |
| nand3_2 | v01 | A&!B&C | 0.16610 | 0.16614 | +0.021% | +0.00002 |
| nand3_2 | v01 | !A&B&C | 0.22505 | 0.22495 | -0.040% | -0.00005 |
| nand3_2 | v01 | A&B&C | 4.30493 | 4.30497 | +0.001% | +0.00002 |
| mux2i_1 | v01 | !A0&!A1&!S | 0.15305 | 0.15284 | -0.140% | -0.00012 |
| mux2i_1 | v01 | A0&!A1&!S | 0.80645 | 0.80665 | +0.024% | +0.00011 |
| mux2i_1 | v01 | !A0&A1&!S | 0.20545 | 0.20517 | -0.131% | -0.00015 |
| mux2i_1 | v01 | A0&A1&!S | 1.49012 | 1.49008 | -0.003% | -0.00002 |
| mux2i_1 | v01 | !A0&!A1&S | 0.82804 | 0.82802 | -0.003% | -0.00001 |
| mux2i_1 | v01 | A0&!A1&S | 0.88048 | 0.88026 | -0.025% | -0.00012 |
| mux2i_1 | v01 | !A0&A1&S | 1.48675 | 1.48783 | +0.072% | +0.00060 |
| mux2i_1 | v01 | A0&A1&S | 2.16173 | 2.16140 | -0.015% | -0.00019 |
| o221ai_1 | v01 | !A1&!A2&!B1&!B2&!C1 | 0.01208 | 0.01205 | -0.202% | -0.00001 |
| o221ai_1 | v01 | A1&!A2&!B1&!B2&!C1 | 0.01849 | 0.01843 | -0.305% | -0.00003 |
| o221ai_1 | v01 | !A1&A2&!B1&!B2&!C1 | 0.01859 | 0.01856 | -0.183% | -0.00002 |
| o221ai_1 | v01 | A1&A2&!B1&!B2&!C1 | 0.01864 | 0.01920 | +3.017% | +0.00031 |
| o221ai_1 | v01 | !A1&!A2&B1&!B2&!C1 | 0.01984 | 0.01977 | -0.332% | -0.00004 |
| o221ai_1 | v01 | A1&!A2&B1&!B2&!C1 | 0.05889 | 0.05888 | -0.016% | -0.00001 |
| o221ai_1 | v01 | !A1&A2&B1&!B2&!C1 | 0.05897 | 0.05893 | -0.071% | -0.00002 |
| o221ai_1 | v01 | A1&A2&B1&!B2&!C1 | 0.05891 | 0.05884 | -0.119% | -0.00004 |
| o221ai_1 | v01 | !A1&!A2&!B1&B2&!C1 | 0.01994 | 0.01998 | +0.184% | +0.00002 |
| o221ai_1 | v01 | A1&!A2&!B1&B2&!C1 | 0.05888 | 0.05885 | -0.045% | -0.00001 |
| o221ai_1 | v01 | !A1&A2&!B1&B2&!C1 | 0.05887 | 0.05888 | +0.005% | +0.00000 |
| o221ai_1 | v01 | A1&A2&!B1&B2&!C1 | 0.05889 | 0.05958 | +1.175% | +0.00038 |
| o221ai_1 | v01 | !A1&!A2&B1&B2&!C1 | 0.01995 | 0.01974 | -1.050% | -0.00012 |
| o221ai_1 | v01 | A1&!A2&B1&B2&!C1 | 0.05897 | 0.05887 | -0.177% | -0.00006 |
| o221ai_1 | v01 | !A1&A2&B1&B2&!C1 | 0.05905 | 0.05905 | -0.000% | -0.00000 |
| o221ai_1 | v01 | A1&A2&B1&B2&!C1 | 0.05900 | 0.05903 | +0.042% | +0.00001 |
| o221ai_1 | v01 | !A1&!A2&!B1&!B2&C1 | 0.02575 | 0.02575 | -0.001% | -0.00000 |
| o221ai_1 | v01 | A1&!A2&!B1&!B2&C1 | 0.15986 | 0.15985 | -0.006% | -0.00001 |
| o221ai_1 | v01 | !A1&A2&!B1&!B2&C1 | 0.15982 | 0.15972 | -0.058% | -0.00005 |
| o221ai_1 | v01 | A1&A2&!B1&!B2&C1 | 0.15985 | 0.15957 | -0.174% | -0.00015 |
| o221ai_1 | v01 | !A1&!A2&B1&!B2&C1 | 0.15998 | 0.16005 | +0.045% | +0.00004 |
| o221ai_1 | v01 | A1&!A2&B1&!B2&C1 | 0.77740 | 0.77742 | +0.003% | +0.00001 |
| o221ai_1 | v01 | !A1&A2&B1&!B2&C1 | 1.46046 | 1.46036 | -0.007% | -0.00006 |
| o221ai_1 | v01 | A1&A2&B1&!B2&C1 | 1.45945 | 1.45927 | -0.013% | -0.00010 |
| o221ai_1 | v01 | !A1&!A2&!B1&B2&C1 | 0.16091 | 0.16098 | +0.048% | +0.00004 |
| o221ai_1 | v01 | A1&!A2&!B1&B2&C1 | 1.46388 | 1.46395 | +0.005% | +0.00004 |
| o221ai_1 | v01 | !A1&A2&!B1&B2&C1 | 2.14716 | 2.14715 | -0.000% | -0.00001 |
| o221ai_1 | v01 | A1&A2&!B1&B2&C1 | 2.14613 | 2.14575 | -0.017% | -0.00021 |
| o221ai_1 | v01 | !A1&!A2&B1&B2&C1 | 0.16188 | 0.16197 | +0.057% | +0.00005 |
| o221ai_1 | v01 | A1&!A2&B1&B2&C1 | 1.46299 | 1.46350 | +0.035% | +0.00029 |
| o221ai_1 | v01 | !A1&A2&B1&B2&C1 | 2.14642 | 2.14640 | -0.001% | -0.00002 |
| o221ai_1 | v01 | A1&A2&B1&B2&C1 | 2.14542 | 2.14494 | -0.023% | -0.00027 |
| xnor2_1 | v01 | !A&!B | 0.13859 | 0.13837 | -0.160% | -0.00012 |
| xnor2_1 | v01 | A&!B | 0.83566 | 0.83635 | +0.082% | +0.00038 |
| xnor2_1 | v01 | !A&B | 1.51404 | 1.51405 | +0.001% | +0.00001 |
| xnor2_1 | v01 | A&B | 1.52046 | 1.52037 | -0.006% | -0.00005 |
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

## nand3_2

Each # stands for 2 states or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        1  #
-3.0 to -2.5        2  #
-2.5 to -2.0        1  #
-2.0 to -1.5        6  ###
-1.5 to -1.0        5  ###
-1.0 to -0.5        5  ###
-0.5 to 0.0        78  #######################################
0.0 to 0.5         92  ##############################################
0.5 to 1.0          2  #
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

## mux2i_1

Each # stands for 2 states or part of that number.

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
-1.0 to -0.5        3  ##
-0.5 to 0.0        97  #################################################
0.0 to 0.5         92  ##############################################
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

## o221ai_1

Each # stands for 8 states or part of that number.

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
-0.5 to 0.0       362  ##############################################
0.0 to 0.5        376  ###############################################
0.5 to 1.0         11  ##
1.0 to 1.5          6  #
1.5 to 2.0          4  #
2.0 to 2.5          1  #
2.5 to 3.0          1  #
3.0 to 3.5          2  #
3.5 to 4.0          1  #
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       1  #
```

## xnor2_1

Each # stands for 2 states or part of that number.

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
-0.5 to 0.0        69  ###################################
0.0 to 0.5         27  ##############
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

# Delay and slew error of the surrogate

The delay validation of the verify stage reads the surrogate's written tables bilinearly, as OpenSTA reads them, at off-grid places of input slew and load for each of its validation vectors, and compares them with ngspice in the slowest side state. A point is one table of one arc at one place of one vector. The delay points are those of cell_rise and cell_fall and the slew points those of rise_transition and fall_transition. A point passes where its error is within 5% of the ngspice figure or 2 ps, whichever is larger, and a cell passes where every point does.

An error is the surrogate's figure less that of ngspice, in percent of ngspice or in ps. The worst delay point and the worst slew point of a cell are each the one whose error stands furthest past its bound as a share of the bound, the first in the order of the result on a tie. The histograms count every point once in the bins of the leakage error.

| cell | points | worst delay error | delay error (ps) | table | input slew (ns) | load (pF) | vector | worst slew error | slew error (ps) | table | input slew (ns) | load (pF) | vector | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | 4096 | +2.638% | +1.876 | cell_rise of B1 negative_unate in side state !A1&!A2 | 0.06955 | 0.000938 | v01 | +3.310% | +1.519 | rise_transition of B1 negative_unate in side state !A1&!A2 | 0.09828 | 0.000682 | v01 | PASS |
| nand3_2 | 3072 | -2.678% | -2.681 | cell_fall of A negative_unate | 1.38913 | 0.002349 | v04 | +4.967% | +1.498 | rise_transition of A negative_unate | 0.07191 | 0.000853 | v02 | PASS |
| mux2i_1 | 5760 | +2.615% | +2.072 | cell_rise of A0 negative_unate in side state !A1&!S | 0.06639 | 0.000774 | v01 | -2.619% | -2.453 | rise_transition of A1 negative_unate in side state A0&S | 0.11326 | 0.000949 | v01 | PASS |
| o221ai_1 | 13312 | -3.091% | -8.461 | cell_fall of C1 negative_unate in side state A1&A2&B1&B2 | 0.81910 | 0.009384 | v01 | +3.134% | +1.426 | rise_transition of C1 negative_unate in side state A1&A2&B1&B2 | 0.10860 | 0.000833 | v08 | PASS |
| xnor2_1 | 3840 | -2.772% | -7.066 | cell_fall of B negative_unate | 0.92068 | 0.009581 | v01 | -2.523% | -2.396 | rise_transition of B negative_unate | 0.10651 | 0.000923 | v01 | PASS |
| clkinv_8 | 1920 | -3.506% | -2.081 | cell_fall of A negative_unate | 0.88485 | 0.004350 | v02 | +9.479% | +1.258 | rise_transition of A negative_unate | 0.04200 | 0.000869 | v01 | PASS |
| nand2_1 | 2304 | -3.052% | -3.589 | cell_fall of A negative_unate | 0.83540 | 0.002266 | v05 | +5.052% | +1.542 | rise_transition of A negative_unate | 0.07283 | 0.000796 | v01 | PASS |
| buf_1 | 640 | -2.011% | -2.390 | cell_rise of A positive_unate | 0.21606 | 0.000969 | v01 | +1.806% | +1.077 | rise_transition of A positive_unate | 1.35912 | 0.001943 | v03 | PASS |

The unbiased cell is simulated at the same places in the same decks, and the base tables are read there as the surrogate's are. That read error belongs to the written grid, and the gate counts it against the surrogate. It is reported here and not gated, with its share of the gate's bound.

| cell | reads | largest read error | read error (ps) | share of the bound | table | input slew (ns) | load (pF) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 192 | -2.044% | -0.935 | 0.41 | cell_fall of B1 negative_unate | 1.23083 | 0.000846 |
| nand3_2 | 192 | +1.562% | +9.815 | 0.31 | rise_transition of A negative_unate | 0.80948 | 0.116172 |
| mux2i_1 | 288 | +2.139% | +0.753 | 0.38 | fall_transition of A1 negative_unate | 0.03962 | 0.000819 |
| o221ai_1 | 320 | -1.985% | -7.864 | 0.40 | cell_rise of C1 negative_unate | 0.81910 | 0.009384 |
| xnor2_1 | 240 | -2.551% | -6.547 | 0.51 | cell_fall of B negative_unate | 0.92068 | 0.009581 |
| clkinv_8 | 120 | -2.636% | -1.465 | 0.53 | cell_fall of A negative_unate | 0.88485 | 0.004350 |
| nand2_1 | 144 | -2.580% | -3.094 | 0.52 | cell_fall of A negative_unate | 0.83540 | 0.002266 |
| buf_1 | 40 | -1.699% | -1.859 | 0.34 | cell_rise of A positive_unate | 0.21606 | 0.000969 |

## Library

Every cell together, 17472 delay points and 17472 slew points.

### Delay

Each # stands for 127 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        2  #
-3.5 to -3.0       23  #
-3.0 to -2.5      133  ##
-2.5 to -2.0      395  ####
-2.0 to -1.5     1024  #########
-1.5 to -1.0     1687  ##############
-1.0 to -0.5     3305  ###########################
-0.5 to 0.0      6305  ##################################################
0.0 to 0.5       3849  ###############################
0.5 to 1.0        472  ####
1.0 to 1.5        153  ##
1.5 to 2.0         91  #
2.0 to 2.5         29  #
2.5 to 3.0          4  #
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 130 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        6  #
-2.5 to -2.0       36  #
-2.0 to -1.5      230  ##
-1.5 to -1.0      799  #######
-1.0 to -0.5     2419  ###################
-0.5 to 0.0      6465  ##################################################
0.0 to 0.5       3727  #############################
0.5 to 1.0       2129  #################
1.0 to 1.5        887  #######
1.5 to 2.0        342  ###
2.0 to 2.5        202  ##
2.5 to 3.0         78  #
3.0 to 3.5         37  #
3.5 to 4.0         53  #
4.0 to 4.5         19  #
4.5 to 5.0         17  #
5.0 and above      26  #
```

## a21oi_1

### Delay

Each # stands for 16 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5       20  ##
-2.5 to -2.0       77  #####
-2.0 to -1.5       97  #######
-1.5 to -1.0      203  #############
-1.0 to -0.5      331  #####################
-0.5 to 0.0       777  #################################################
0.0 to 0.5        441  ############################
0.5 to 1.0         69  #####
1.0 to 1.5         18  ##
1.5 to 2.0          7  #
2.0 to 2.5          6  #
2.5 to 3.0          2  #
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 17 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        2  #
-2.5 to -2.0        8  #
-2.0 to -1.5       14  #
-1.5 to -1.0       52  ####
-1.0 to -0.5      372  ######################
-0.5 to 0.0       814  ################################################
0.0 to 0.5        403  ########################
0.5 to 1.0        201  ############
1.0 to 1.5         87  ######
1.5 to 2.0         44  ###
2.0 to 2.5         19  ##
2.5 to 3.0          4  #
3.0 to 3.5          3  #
3.5 to 4.0          7  #
4.0 to 4.5          5  #
4.5 to 5.0          1  #
5.0 and above      12  #
```

## nand3_2

### Delay

Each # stands for 10 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        4  #
-2.5 to -2.0       24  ###
-2.0 to -1.5       78  ########
-1.5 to -1.0      148  ###############
-1.0 to -0.5      316  ################################
-0.5 to 0.0       474  ################################################
0.0 to 0.5        350  ###################################
0.5 to 1.0         86  #########
1.0 to 1.5         36  ####
1.5 to 2.0         16  ##
2.0 to 2.5          4  #
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 10 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        2  #
-2.0 to -1.5        2  #
-1.5 to -1.0       72  ########
-1.0 to -0.5      288  #############################
-0.5 to 0.0       478  ################################################
0.0 to 0.5        290  #############################
0.5 to 1.0        144  ###############
1.0 to 1.5        132  ##############
1.5 to 2.0         74  ########
2.0 to 2.5         14  ##
2.5 to 3.0          6  #
3.0 to 3.5          8  #
3.5 to 4.0         12  ##
4.0 to 4.5          2  #
4.5 to 5.0         12  ##
5.0 and above       0
```

## mux2i_1

### Delay

Each # stands for 21 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0       27  ##
-2.0 to -1.5      187  #########
-1.5 to -1.0      327  ################
-1.0 to -0.5      535  ##########################
-0.5 to 0.0      1018  #################################################
0.0 to 0.5        618  ##############################
0.5 to 1.0        128  #######
1.0 to 1.5         15  #
1.5 to 2.0         14  #
2.0 to 2.5          9  #
2.5 to 3.0          2  #
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 26 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        2  #
-2.5 to -2.0        8  #
-2.0 to -1.5       28  ##
-1.5 to -1.0       69  ###
-1.0 to -0.5      534  #####################
-0.5 to 0.0      1296  ##################################################
0.0 to 0.5        451  ##################
0.5 to 1.0        258  ##########
1.0 to 1.5        142  ######
1.5 to 2.0         46  ##
2.0 to 2.5         45  ##
2.5 to 3.0          1  #
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## o221ai_1

### Delay

Each # stands for 53 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        1  #
-3.0 to -2.5       33  #
-2.5 to -2.0      171  ####
-2.0 to -1.5      340  #######
-1.5 to -1.0      441  #########
-1.0 to -0.5     1325  #########################
-0.5 to 0.0      2610  ##################################################
0.0 to 0.5       1578  ##############################
0.5 to 1.0         67  ##
1.0 to 1.5         42  #
1.5 to 2.0         40  #
2.0 to 2.5          8  #
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 53 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        8  #
-2.0 to -1.5      100  ##
-1.5 to -1.0      282  ######
-1.0 to -0.5      647  #############
-0.5 to 0.0      2633  ##################################################
0.0 to 0.5       1567  ##############################
0.5 to 1.0       1012  ####################
1.0 to 1.5        240  #####
1.5 to 2.0         88  ##
2.0 to 2.5         58  ##
2.5 to 3.0         13  #
3.0 to 3.5          8  #
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## xnor2_1

### Delay

Each # stands for 18 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5       22  ##
-2.5 to -2.0       34  ##
-2.0 to -1.5       56  ####
-1.5 to -1.0      136  ########
-1.0 to -0.5      418  ########################
-0.5 to 0.0       870  #################################################
0.0 to 0.5        364  #####################
0.5 to 1.0         20  ##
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

### Slew

Each # stands for 15 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        2  #
-2.5 to -2.0        4  #
-2.0 to -1.5       24  ##
-1.5 to -1.0       90  ######
-1.0 to -0.5      138  ##########
-0.5 to 0.0       708  ################################################
0.0 to 0.5        644  ###########################################
0.5 to 1.0        224  ###############
1.0 to 1.5         84  ######
1.5 to 2.0          2  #
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

## clkinv_8

### Delay

Each # stands for 5 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        2  #
-3.5 to -3.0       20  ####
-3.0 to -2.5       22  #####
-2.5 to -2.0       40  ########
-2.0 to -1.5       88  ##################
-1.5 to -1.0      152  ###############################
-1.0 to -0.5      176  ####################################
-0.5 to 0.0       186  ######################################
0.0 to 0.5        226  ##############################################
0.5 to 1.0         28  ######
1.0 to 1.5         18  ####
1.5 to 2.0          2  #
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 4 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5       20  #####
-1.5 to -1.0       76  ###################
-1.0 to -0.5      166  ##########################################
-0.5 to 0.0       186  ###############################################
0.0 to 0.5        120  ##############################
0.5 to 1.0        142  ####################################
1.0 to 1.5        106  ###########################
1.5 to 2.0         44  ###########
2.0 to 2.5         24  ######
2.5 to 3.0         20  #####
3.0 to 3.5         16  ####
3.5 to 4.0         18  #####
4.0 to 4.5         10  ###
4.5 to 5.0          0
5.0 and above      12  ###
```

## nand2_1

### Delay

Each # stands for 5 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        2  #
-3.0 to -2.5       32  #######
-2.5 to -2.0       20  ####
-2.0 to -1.5      150  ##############################
-1.5 to -1.0      214  ###########################################
-1.0 to -0.5      152  ###############################
-0.5 to 0.0       246  ##################################################
0.0 to 0.5        238  ################################################
0.5 to 1.0         66  ##############
1.0 to 1.5         20  ####
1.5 to 2.0         10  ##
2.0 to 2.5          2  #
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 5 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        6  ##
-2.0 to -1.5       42  #########
-1.5 to -1.0      150  ##############################
-1.0 to -0.5      226  ##############################################
-0.5 to 0.0       228  ##############################################
0.0 to 0.5        162  #################################
0.5 to 1.0        118  ########################
1.0 to 1.5         82  #################
1.5 to 2.0         36  ########
2.0 to 2.5         42  #########
2.5 to 3.0         34  #######
3.0 to 3.5          2  #
3.5 to 4.0         16  ####
4.0 to 4.5          2  #
4.5 to 5.0          4  #
5.0 and above       2  #
```

## buf_1

### Delay

Each # stands for 3 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        2  #
-2.0 to -1.5       28  ##########
-1.5 to -1.0       66  ######################
-1.0 to -0.5       52  ##################
-0.5 to 0.0       124  ##########################################
0.0 to 0.5         34  ############
0.5 to 1.0          8  ###
1.0 to 1.5          4  ##
1.5 to 2.0          2  #
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 3 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        0
-2.5 to -2.0        0
-2.0 to -1.5        0
-1.5 to -1.0        8  ###
-1.0 to -0.5       48  ################
-0.5 to 0.0       122  #########################################
0.0 to 0.5         90  ##############################
0.5 to 1.0         30  ##########
1.0 to 1.5         14  #####
1.5 to 2.0          8  ###
2.0 to 2.5          0
2.5 to 3.0          0
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

