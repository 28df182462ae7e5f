# Cost

Run f96fa0a634-dirty-ci: the last record of every stage and cell of configuration ci in build/cost. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |
| extract | 0 | 0 | 0 | 0.0 | 3 | 1 |
| logic | 0 | 0 | 0 | 0.0 | 3 | 1 |
| devices | 27 | 1430 | 27 | 0.0 | 0 | 8 |
| base | 473 | 3110 | 473 | 0.0 | 1 | 8 |
| calibrate | 42 | 1140 | 42 | 0.0 | 0 | 8 |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 115 | 1598 | 115 | 0.0 | 1 |
| clkinv_8 | 150 | 522 | 150 | 0.0 | 1 |
| nand2_1 | 102 | 640 | 102 | 0.0 | 1 |
| buf_1 | 106 | 350 | 106 | 0.0 | 1 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 24 | 0.0 | 0 |
| clkinv_8 | 6 | 60 | 6 | 0.0 | 0 |
| nand2_1 | 8 | 240 | 8 | 0.0 | 0 |
| buf_1 | 4 | 120 | 4 | 0.0 | 0 |
