# Leakage error of the surrogate

Run ba8f2fb443-ci: configuration ci. Every state of every validation vector of the verify stage is counted once, with its error as the surrogate's leakage less that of ngspice, in percent of ngspice. The bins are 0.5 points wide from -5% to 5%, and a value on an edge is counted in the bin above it. The worst state of a cell is the one whose error stands furthest past the bound, which is a relative error or a supply current, whichever is larger. The delay and slew errors of the delay validation are given after the leakage figures.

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

# Delay and slew error of the surrogate

The delay validation of the verify stage reads the surrogate's written tables bilinearly, as OpenSTA reads them, at off-grid places of input slew and load for each of its validation vectors, and compares them with ngspice in the slowest side state. A point is one table of one arc at one place of one vector. The delay points are those of cell_rise and cell_fall and the slew points those of rise_transition and fall_transition. A point passes where its error is within 5% of the ngspice figure or 2 ps, whichever is larger, and a cell passes where every point does.

An error is the surrogate's figure less that of ngspice, in percent of ngspice or in ps. The worst delay point and the worst slew point of a cell are each the one whose error stands furthest past its bound as a share of the bound, the first in the order of the result on a tie. The histograms count every point once in the bins of the leakage error.

| cell | points | worst delay error | delay error (ps) | table | input slew (ns) | load (pF) | vector | worst slew error | slew error (ps) | table | input slew (ns) | load (pF) | vector | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | 4096 | +2.638% | +1.876 | cell_rise of B1 negative_unate in side state !A1&!A2 | 0.06955 | 0.000938 | v01 | +3.310% | +1.519 | rise_transition of B1 negative_unate in side state !A1&!A2 | 0.09828 | 0.000682 | v01 | PASS |
| clkinv_8 | 1920 | -3.506% | -2.081 | cell_fall of A negative_unate | 0.88485 | 0.004350 | v02 | +9.479% | +1.258 | rise_transition of A negative_unate | 0.04200 | 0.000869 | v01 | PASS |
| nand2_1 | 2304 | -3.052% | -3.589 | cell_fall of A negative_unate | 0.83540 | 0.002266 | v05 | +5.052% | +1.542 | rise_transition of A negative_unate | 0.07283 | 0.000796 | v01 | PASS |
| buf_1 | 640 | -2.011% | -2.390 | cell_rise of A positive_unate | 0.21606 | 0.000969 | v01 | +1.806% | +1.077 | rise_transition of A positive_unate | 1.35912 | 0.001943 | v03 | PASS |

The unbiased cell is simulated at the same places in the same decks, and the base tables are read there as the surrogate's are. That read error belongs to the written grid, and the gate counts it against the surrogate. It is reported here and not gated, with its share of the gate's bound.

| cell | reads | largest read error | read error (ps) | share of the bound | table | input slew (ns) | load (pF) |
|---|---|---|---|---|---|---|---|
| a21oi_1 | 192 | -2.044% | -0.935 | 0.41 | cell_fall of B1 negative_unate | 1.23083 | 0.000846 |
| clkinv_8 | 120 | -2.636% | -1.465 | 0.53 | cell_fall of A negative_unate | 0.88485 | 0.004350 |
| nand2_1 | 144 | -2.580% | -3.094 | 0.52 | cell_fall of A negative_unate | 0.83540 | 0.002266 |
| buf_1 | 40 | -1.699% | -1.859 | 0.34 | cell_rise of A positive_unate | 0.21606 | 0.000969 |

## Library

Every cell together, 4480 delay points and 4480 slew points.

### Delay

Each # stands for 27 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        2  #
-3.5 to -3.0       22  #
-3.0 to -2.5       74  ###
-2.5 to -2.0      139  ######
-2.0 to -1.5      363  ##############
-1.5 to -1.0      635  ########################
-1.0 to -0.5      711  ###########################
-0.5 to 0.0      1333  ##################################################
0.0 to 0.5        939  ###################################
0.5 to 1.0        171  #######
1.0 to 1.5         60  ###
1.5 to 2.0         21  #
2.0 to 2.5          8  #
2.5 to 3.0          2  #
3.0 to 3.5          0
3.5 to 4.0          0
4.0 to 4.5          0
4.5 to 5.0          0
5.0 and above       0
```

### Slew

Each # stands for 27 points or part of that number.

```text
below -5.0          0
-5.0 to -4.5        0
-4.5 to -4.0        0
-4.0 to -3.5        0
-3.5 to -3.0        0
-3.0 to -2.5        2  #
-2.5 to -2.0       14  #
-2.0 to -1.5       76  ###
-1.5 to -1.0      286  ###########
-1.0 to -0.5      812  ###############################
-0.5 to 0.0      1350  ##################################################
0.0 to 0.5        775  #############################
0.5 to 1.0        491  ###################
1.0 to 1.5        289  ###########
1.5 to 2.0        132  #####
2.0 to 2.5         85  ####
2.5 to 3.0         58  ###
3.0 to 3.5         21  #
3.5 to 4.0         41  ##
4.0 to 4.5         17  #
4.5 to 5.0          5  #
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

