# Cost

Run 696b30ab3a-ci: the records in build/cost of vubias run 1797805215237369624-1972, the newest run of configuration ci, which started 2026-12-20 22:20:15.237 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 4 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 3 | 1 |  |
| devices | 158 | 2566 | 0 | 3.5 | 37 | 8 |  |
| base | 824 | 6668 | 0 | 37.7 | 388 | 8 |  |
| forms | 246 | 1796 | 0 | 9.7 | 239 | 8 |  |
| calibrate | 42 | 1140 | 0 | 2.6 | 149 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 244 | 4068 | 0 | 19.9 | 388 |
| clkinv_8 | 273 | 878 | 0 | 11.8 | 254 |
| nand2_1 | 201 | 1372 | 0 | 4.2 | 386 |
| buf_1 | 106 | 350 | 0 | 1.9 | 254 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 0 | 1.6 | 15 |
| clkinv_8 | 6 | 60 | 0 | 0.5 | 5 |
| nand2_1 | 8 | 240 | 0 | 0.4 | 16 |
| buf_1 | 4 | 120 | 0 | 0.2 | 6 |
