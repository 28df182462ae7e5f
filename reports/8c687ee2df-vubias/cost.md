# Cost

Run 8c687ee2df-vubias: the records in build/cost of vubias run 1797801373123167592-21786, the newest run of configuration vubias, which started 2026-12-20 21:16:13.123 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 5 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 5 | 1 |  |
| devices | 359 | 7359 | 0 | 5.8 | 46 | 8 |  |
| base | 1596 | 27420 | 0 | 174.7 | 1683 | 8 |  |
| forms | 520 | 8564 | 0 | 56.9 | 2502 | 8 |  |
| calibrate | 341 | 8172 | 1 | 32.7 | 2432 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 0 | 11.2 | 371 |
| nand3_2 | 216 | 2252 | 0 | 9.7 | 624 |
| mux2i_1 | 201 | 3728 | 0 | 19.1 | 537 |
| o221ai_1 | 191 | 12800 | 0 | 116.2 | 1683 |
| xnor2_1 | 164 | 1972 | 0 | 8.8 | 504 |
| clkinv_8 | 273 | 878 | 0 | 6.1 | 638 |
| nand2_1 | 201 | 1372 | 0 | 2.5 | 612 |
| buf_1 | 106 | 350 | 0 | 1.1 | 416 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 0 | 1.0 | 17 |
| nand3_2 | 48 | 720 | 0 | 2.0 | 25 |
| mux2i_1 | 80 | 1200 | 0 | 2.7 | 273 |
| o221ai_1 | 141 | 4512 | 1 | 24.9 | 189 |
| xnor2_1 | 30 | 600 | 0 | 1.5 | 32 |
| clkinv_8 | 6 | 60 | 0 | 0.3 | 6 |
| nand2_1 | 8 | 240 | 0 | 0.3 | 10 |
| buf_1 | 4 | 120 | 0 | 0.1 | 2 |
