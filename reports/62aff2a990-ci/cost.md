# Cost

Run 62aff2a990-ci: the records in build/cost of vubias run 1797803820061476498-28180, the newest run of configuration ci, which started 2026-12-20 21:57:00.061 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 3 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 2 | 1 |  |
| devices | 158 | 2566 | 0 | 4.1 | 43 | 8 |  |
| base | 824 | 6668 | 0 | 41.1 | 415 | 8 |  |
| forms | 246 | 1796 | 0 | 9.9 | 156 | 8 |  |
| calibrate | 42 | 1140 | 0 | 2.8 | 60 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 0 | 19.7 | 415 |
| clkinv_8 | 273 | 878 | 0 | 14.5 | 405 |
| nand2_1 | 201 | 1372 | 0 | 5.2 | 370 |
| buf_1 | 106 | 350 | 0 | 1.8 | 370 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 0 | 1.8 | 14 |
| clkinv_8 | 6 | 60 | 0 | 0.5 | 9 |
| nand2_1 | 8 | 240 | 0 | 0.4 | 9 |
| buf_1 | 4 | 120 | 0 | 0.2 | 9 |
