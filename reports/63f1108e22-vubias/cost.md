# Cost

Run 63f1108e22-vubias: the last record of every stage and cell of configuration vubias in build/cost. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |
| extract | 0 | 0 | 0 | 0.0 | 6 | 1 |
| logic | 0 | 0 | 0 | 0.0 | 5 | 1 |
| devices | 27 | 1430 | 0 | 0.8 | 8 | 7 |
| base | 1100 | 18442 | 1100 | 0.0 | 129 | 7 |
| calibrate | 350 | 8460 | 0 | 16.4 | 144 | 7 |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 115 | 1598 | 115 | 0.0 | 87 |
| nand3_2 | 162 | 1568 | 162 | 0.0 | 129 |
| mux2i_1 | 175 | 3128 | 175 | 0.0 | 97 |
| o221ai_1 | 139 | 8936 | 139 | 0.0 | 2 |
| xnor2_1 | 151 | 1700 | 151 | 0.0 | 97 |
| clkinv_8 | 150 | 522 | 150 | 0.0 | 87 |
| nand2_1 | 102 | 640 | 102 | 0.0 | 1 |
| buf_1 | 106 | 350 | 106 | 0.0 | 87 |
