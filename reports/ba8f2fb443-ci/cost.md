# Cost

Run ba8f2fb443-ci: the records in build/cost of vubias run 1797833857804875473-10660, the newest run of configuration ci, which started 2026-12-21 06:17:37.804 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 3 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 2 | 1 |  |
| devices | 158 | 2566 | 0 | 1.9 | 59 | 2 |  |
| base | 824 | 6668 | 0 | 14.1 | 621 | 2 |  |
| forms | 246 | 1796 | 0 | 3.3 | 207 | 2 |  |
| calibrate | 44 | 1176 | 0 | 1.2 | 458 | 2 |  |
| delay calibration | 70 | 3338 | 0 | 7.8 | 450 | 2 |  |
| verify | 27 | 746 | 0 | 0.8 | 529 | 2 |  |
| delay validation | 106 | 2808 | 0 | 7.6 | 487 | 2 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| every stage | 1475 | 19098 | 0 | 36.6 | 1117 | 2 | |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 0 | 7.3 | 621 |
| clkinv_8 | 273 | 878 | 0 | 4.3 | 495 |
| nand2_1 | 201 | 1372 | 0 | 1.8 | 376 |
| buf_1 | 106 | 350 | 0 | 0.7 | 494 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 25 | 752 | 0 | 0.7 | 213 |
| clkinv_8 | 6 | 60 | 0 | 0.2 | 154 |
| nand2_1 | 9 | 244 | 0 | 0.2 | 149 |
| buf_1 | 4 | 120 | 0 | 0.1 | 72 |

## Delay calibration by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 36 | 2400 | 0 | 5.8 | 183 |
| clkinv_8 | 16 | 200 | 0 | 1.1 | 124 |
| nand2_1 | 12 | 576 | 0 | 0.7 | 141 |
| buf_1 | 6 | 162 | 0 | 0.2 | 48 |

## Verify stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 13 | 408 | 0 | 0.4 | 219 |
| clkinv_8 | 8 | 74 | 0 | 0.2 | 296 |
| nand2_1 | 4 | 176 | 0 | 0.1 | 124 |
| buf_1 | 2 | 88 | 0 | 0.1 | 83 |

## Delay validation by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 48 | 1440 | 0 | 3.5 | 108 |
| clkinv_8 | 30 | 540 | 0 | 3.3 | 111 |
| nand2_1 | 18 | 648 | 0 | 0.6 | 83 |
| buf_1 | 10 | 180 | 0 | 0.2 | 47 |
