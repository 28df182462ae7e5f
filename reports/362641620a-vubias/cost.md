# Cost

Run 362641620a-vubias: the last record of every stage and cell of configuration vubias in build/cost. Core-minutes are the time ngspice processes ran, one core each, and a deck served from the cache adds none. Wall seconds run from the first start to the last end of the stage's records.

| stage | decks | copies | cache hits | ngspice core-minutes | wall seconds | workers |
|---|---|---|---|---|---|---|
| kit | 0 | 0 | 0 | 0.0 | 0 | 1 |
| extract | 0 | 0 | 0 | 0.0 | 7 | 1 |
| logic | 0 | 0 | 0 | 0.0 | 6 | 1 |
| base | 1100 | 18442 | 0 | 117.0 | 1158 | 8 |
| liberty | 0 | 0 | 0 | 0.0 | 0 | 1 |

## Base stage by cell

| cell | decks | copies | cache hits | ngspice core-minutes | wall seconds |
|---|---|---|---|---|---|
| a21oi_1 | 115 | 1598 | 0 | 4.9 | 313 |
| nand3_2 | 162 | 1568 | 0 | 7.1 | 313 |
| mux2i_1 | 175 | 3128 | 0 | 16.7 | 894 |
| o221ai_1 | 139 | 8936 | 0 | 72.8 | 1158 |
| xnor2_1 | 151 | 1700 | 0 | 8.3 | 440 |
| clkinv_8 | 150 | 522 | 0 | 4.3 | 625 |
| nand2_1 | 102 | 640 | 0 | 1.6 | 437 |
| buf_1 | 106 | 350 | 0 | 1.3 | 135 |
