# Cost

Run 9b2ba3ce7f-vubias: the records in build/cost of vubias run 1797814457211497803-20561, the newest run of configuration vubias, which started 2026-12-21 00:54:17.211 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 5 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 5 | 1 |  |
| devices | 359 | 7359 | 359 | 0.0 | 1 | 8 |  |
| base | 1596 | 27420 | 1596 | 0.0 | 38 | 8 |  |
| forms | 520 | 8564 | 520 | 0.0 | 1 | 8 |  |
| calibrate | 360 | 8668 | 341 | 1.3 | 49 | 8 |  |
| verify | 168 | 4090 | 0 | 10.1 | 96 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 244 | 0.0 | 2 |
| nand3_2 | 216 | 2252 | 216 | 0.0 | 5 |
| mux2i_1 | 201 | 3728 | 201 | 0.0 | 20 |
| o221ai_1 | 191 | 12800 | 191 | 0.0 | 38 |
| xnor2_1 | 164 | 1972 | 164 | 0.0 | 21 |
| clkinv_8 | 273 | 878 | 273 | 0.0 | 2 |
| nand2_1 | 201 | 1372 | 201 | 0.0 | 1 |
| buf_1 | 106 | 350 | 106 | 0.0 | 1 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 25 | 752 | 24 | 0.0 | 5 |
| nand3_2 | 50 | 744 | 48 | 0.1 | 2 |
| mux2i_1 | 82 | 1232 | 80 | 0.1 | 2 |
| o221ai_1 | 153 | 4896 | 141 | 1.1 | 11 |
| xnor2_1 | 31 | 620 | 30 | 0.0 | 2 |
| clkinv_8 | 6 | 60 | 6 | 0.0 | 0 |
| nand2_1 | 9 | 244 | 8 | 0.0 | 1 |
| buf_1 | 4 | 120 | 4 | 0.0 | 0 |

## Verify stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 13 | 408 | 0 | 0.6 | 31 |
| nand3_2 | 26 | 416 | 0 | 1.1 | 31 |
| mux2i_1 | 35 | 552 | 0 | 1.3 | 16 |
| o221ai_1 | 66 | 2112 | 0 | 5.9 | 47 |
| xnor2_1 | 14 | 264 | 0 | 0.6 | 16 |
| clkinv_8 | 8 | 74 | 0 | 0.3 | 11 |
| nand2_1 | 4 | 176 | 0 | 0.2 | 18 |
| buf_1 | 2 | 88 | 0 | 0.1 | 3 |
