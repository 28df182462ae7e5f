# Cost

Run bd336d94f1-ci: the last record of every stage and cell of configuration ci in build/cost. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |
| extract | 0 | 0 | 0 | 0.0 | 3 | 1 |
| logic | 0 | 0 | 0 | 0.0 | 2 | 1 |
| devices | 27 | 1430 | 0 | 1.0 | 12 | 8 |
| base | 473 | 3110 | 0 | 10.0 | 89 | 8 |
| calibrate | 42 | 1140 | 0 | 1.4 | 14 | 8 |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 115 | 1598 | 0 | 4.0 | 89 |
| clkinv_8 | 150 | 522 | 0 | 3.6 | 88 |
| nand2_1 | 102 | 640 | 0 | 1.3 | 83 |
| buf_1 | 106 | 350 | 0 | 1.1 | 83 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 0 | 0.9 | 8 |
| clkinv_8 | 6 | 60 | 0 | 0.2 | 9 |
| nand2_1 | 8 | 240 | 0 | 0.2 | 4 |
| buf_1 | 4 | 120 | 0 | 0.1 | 3 |
