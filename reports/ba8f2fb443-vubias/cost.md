# Cost

Run ba8f2fb443-vubias: the records in build/cost of vubias run 1797833028678967492-8231, the newest run of configuration vubias, which started 2026-12-21 06:03:48.678 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 7 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 6 | 1 |  |
| devices | 359 | 7359 | 359 | 0.0 | 1 | 6 |  |
| base | 1596 | 27420 | 1596 | 0.0 | 7 | 6 |  |
| forms | 520 | 8564 | 520 | 0.0 | 7 | 6 |  |
| calibrate | 360 | 8668 | 360 | 0.0 | 327 | 6 |  |
| delay calibration | 262 | 24050 | 262 | 0.0 | 327 | 6 |  |
| verify | 168 | 4090 | 168 | 0.0 | 952 | 6 |  |
| delay validation | 270 | 12744 | 0 | 90.7 | 952 | 6 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| every stage | 3535 | 92895 | 3265 | 90.7 | 963 | 6 | |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 244 | 0.0 | 7 |
| nand3_2 | 216 | 2252 | 216 | 0.0 | 7 |
| mux2i_1 | 201 | 3728 | 201 | 0.0 | 6 |
| o221ai_1 | 191 | 12800 | 191 | 0.0 | 6 |
| xnor2_1 | 164 | 1972 | 164 | 0.0 | 2 |
| clkinv_8 | 273 | 878 | 273 | 0.0 | 6 |
| nand2_1 | 201 | 1372 | 201 | 0.0 | 2 |
| buf_1 | 106 | 350 | 106 | 0.0 | 2 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 25 | 752 | 25 | 0.0 | 150 |
| nand3_2 | 50 | 744 | 50 | 0.0 | 286 |
| mux2i_1 | 82 | 1232 | 82 | 0.0 | 150 |
| o221ai_1 | 153 | 4896 | 153 | 0.0 | 323 |
| xnor2_1 | 31 | 620 | 31 | 0.0 | 4 |
| clkinv_8 | 6 | 60 | 6 | 0.0 | 1 |
| nand2_1 | 9 | 244 | 9 | 0.0 | 5 |
| buf_1 | 4 | 120 | 4 | 0.0 | 0 |

## Delay calibration by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 36 | 2400 | 36 | 0.0 | 0 |
| nand3_2 | 24 | 1008 | 24 | 0.0 | 0 |
| mux2i_1 | 60 | 4800 | 60 | 0.0 | 150 |
| o221ai_1 | 60 | 12600 | 60 | 0.0 | 37 |
| xnor2_1 | 48 | 2304 | 48 | 0.0 | 4 |
| clkinv_8 | 16 | 200 | 16 | 0.0 | 1 |
| nand2_1 | 12 | 576 | 12 | 0.0 | 4 |
| buf_1 | 6 | 162 | 6 | 0.0 | 0 |

## Verify stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 13 | 408 | 13 | 0.0 | 136 |
| nand3_2 | 26 | 416 | 26 | 0.0 | 662 |
| mux2i_1 | 35 | 552 | 35 | 0.0 | 136 |
| o221ai_1 | 66 | 2112 | 66 | 0.0 | 626 |
| xnor2_1 | 14 | 264 | 14 | 0.0 | 286 |
| clkinv_8 | 8 | 74 | 8 | 0.0 | 286 |
| nand2_1 | 4 | 176 | 4 | 0.0 | 286 |
| buf_1 | 2 | 88 | 2 | 0.0 | 4 |

## Delay validation by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 48 | 1440 | 0 | 2.9 | 136 |
| nand3_2 | 32 | 864 | 0 | 4.2 | 662 |
| mux2i_1 | 54 | 1944 | 0 | 8.9 | 136 |
| o221ai_1 | 48 | 6048 | 0 | 58.5 | 625 |
| xnor2_1 | 30 | 1080 | 0 | 10.1 | 286 |
| clkinv_8 | 30 | 540 | 0 | 4.4 | 286 |
| nand2_1 | 18 | 648 | 0 | 1.3 | 286 |
| buf_1 | 10 | 180 | 0 | 0.3 | 4 |
