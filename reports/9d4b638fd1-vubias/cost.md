# Cost

Run 9d4b638fd1-vubias: the records in build/cost of vubias run 1797788936991235893-7646, the newest run of configuration vubias, which started 2026-12-20 17:48:56.991 UTC. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers | no record in this run |
|---|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |  |
| extract | 0 | 0 | 0 | 0.0 | 6 | 1 |  |
| logic | 0 | 0 | 0 | 0.0 | 6 | 1 |  |
| devices | 27 | 1430 | 0 | 1.2 | 13 | 8 |  |
| base | 1663 | 28950 | 0 | 198.0 | 1879 | 8 |  |
| calibrate | 341 | 8172 | 1 | 24.0 | 1254 | 8 |  |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |  |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 229 | 4098 | 0 | 13.2 | 1879 |
| nand3_2 | 216 | 2252 | 0 | 12.2 | 635 |
| mux2i_1 | 229 | 4496 | 0 | 28.1 | 1610 |
| o221ai_1 | 191 | 12800 | 0 | 118.3 | 1751 |
| xnor2_1 | 203 | 2436 | 0 | 13.7 | 775 |
| clkinv_8 | 273 | 878 | 0 | 7.3 | 1087 |
| nand2_1 | 216 | 1640 | 0 | 3.9 | 774 |
| buf_1 | 106 | 350 | 0 | 1.3 | 1738 |

## Calibrate stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 24 | 720 | 0 | 1.2 | 10 |
| nand3_2 | 48 | 720 | 0 | 2.1 | 20 |
| mux2i_1 | 80 | 1200 | 0 | 3.1 | 41 |
| o221ai_1 | 141 | 4512 | 1 | 15.4 | 126 |
| xnor2_1 | 30 | 600 | 0 | 1.5 | 230 |
| clkinv_8 | 6 | 60 | 0 | 0.3 | 34 |
| nand2_1 | 8 | 240 | 0 | 0.3 | 231 |
| buf_1 | 4 | 120 | 0 | 0.1 | 3 |
