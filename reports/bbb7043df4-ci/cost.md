# Cost

Run bbb7043df4-ci: the records in build/cost of vubias run 1797792624502978539-23364, the newest run of configuration ci, which started 2026-12-20 18:50:24.502 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 3 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 2 | 1 |  |
| devices | 27 | 1430 | 0 | 1.1 | 12 | 8 |  |
| base | 824 | 6966 | 0 | 22.4 | 182 | 8 |  |
| calibrate | 42 | 1140 | 0 | 1.7 | 148 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 229 | 4098 | 0 | 11.5 | 182 |
| clkinv_8 | 273 | 878 | 0 | 6.6 | 182 |
| nand2_1 | 216 | 1640 | 0 | 3.2 | 181 |
| buf_1 | 106 | 350 | 0 | 1.2 | 47 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 0 | 1.0 | 12 |
| clkinv_8 | 6 | 60 | 0 | 0.3 | 13 |
| nand2_1 | 8 | 240 | 0 | 0.3 | 13 |
| buf_1 | 4 | 120 | 0 | 0.1 | 18 |
