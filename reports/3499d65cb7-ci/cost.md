# Cost

Run 3499d65cb7-ci: the records in build/cost of vubias run 1797815155019336066-24782, the newest run of configuration ci, which started 2026-12-21 01:05:55.019 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 2 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 2 | 1 |  |
| devices | 158 | 2566 | 0 | 2.2 | 21 | 8 |  |
| base | 824 | 6668 | 0 | 18.3 | 194 | 8 |  |
| forms | 246 | 1796 | 0 | 5.1 | 94 | 8 |  |
| calibrate | 44 | 1176 | 0 | 1.5 | 96 | 8 |  |
| verify | 27 | 746 | 0 | 0.9 | 98 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 0 | 9.3 | 194 |
| clkinv_8 | 273 | 878 | 0 | 5.5 | 187 |
| nand2_1 | 201 | 1372 | 0 | 2.5 | 108 |
| buf_1 | 106 | 350 | 0 | 1.0 | 107 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 25 | 752 | 0 | 0.9 | 9 |
| clkinv_8 | 6 | 60 | 0 | 0.2 | 3 |
| nand2_1 | 9 | 244 | 0 | 0.2 | 4 |
| buf_1 | 4 | 120 | 0 | 0.1 | 2 |

## Verify stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 13 | 408 | 0 | 0.5 | 5 |
| clkinv_8 | 8 | 74 | 0 | 0.3 | 3 |
| nand2_1 | 4 | 176 | 0 | 0.1 | 22 |
| buf_1 | 2 | 88 | 0 | 0.1 | 2 |
