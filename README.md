# vubias

vubias characterises transistor-level gate-length-biased variants of sky130_fd_sc_hd cells at tt, 1.8 V, 25 C. Each cell is extracted from the kit layout with Magic, checked against the kit CDL with netgen, and simulated with ngspice. The results are Liberty files that OpenSTA and Yosys read, with delay, slew and per-state leakage tables taken from the project's own ngspice runs and never from a shipped library. This release builds the unbiased base library, the device tables and the leakage response tables with the dominant devices they measure. The surrogate's combination of the tables, the delay sensitivity maps, the variant generator and the path checks are listed in signoff/pending until they are built.

## Commands

| purpose | command |
|---|---|
| main job: every stage for all eight cells, on the built-in configuration | `cargo run --release -- run` |
| tests: unit tests, the CI sample through every stage, and the sign-off | `tests/run` |

The main job's library is judged by `signoff run signoff/vubias_full.toml`, and the tests judge the CI sample's by `signoff run signoff/vubias.toml`. Both commands start from a fresh checkout. They need Rust (cargo), ngspice 45, Magic 8.3, netgen, the sky130A kit under `$PDK_ROOT` and the `signoff` command on PATH. `.ci/run` sets the paths of this machine and calls `tests/run`.

`signoff` is the project's sign-off and a tool the project needs. It simulates the written libraries again and compares them with the kit. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and no release is made while that list holds a row.

## Stages

Each stage is a subcommand and reads only the files of the stages above it.

| stage | command | writes |
|---|---|---|
| kit | `vubias kit` | build/kit.json: tt model lines, model bins, Liberty header, index grids, kit tables for comparison |
| extract | `vubias extract CELL [--check]` | tests/cases/CELL.spice (committed); `--check` compares a fresh extraction with it |
| logic | `vubias logic CELL` | build/logic/CELL.json: function, arcs, side states, logical devices, delay-dominant devices of every side state, predicted leakage paths and leakage-dominant devices of every state |
| devices | `vubias devices` | build/devices.json: R, Ivt, Ion, Cg, Cj, Ioff by terminal and stack factors of every finger width at its legal lengths, with quadratic fits in L |
| base | `vubias base CELL` | build/base/CELL.json: delay and slew per side state, leakage per state and supply, pin capacitance |
| calibrate | `vubias calibrate CELL` | build/surrogate/CELL.json: leakage of every state with each device alone at each legal length, the measured leakage-dominant devices, the device-level estimate beside ngspice |
| liberty | `vubias liberty` | build/lib/tt/vubias_base.lib, build/netlists/CELL.spice and build/liberty.json: library path, written cells, left-out cells with their reasons |
| report | `vubias report` | reports/RUN/: reference.md, cost.md from the stages' records in build/cost, devices.md, dominant.md and sensitivity.md |
| run | `vubias run` | all of the above for every configured cell |

Every stage checks the results it reads against the inputs they were made from, and the base and calibrate results also against the logic of their cell. On a difference it stops and names the stage to rerun.

`--config FILE` selects a configuration (config/ci.toml is the CI sample), and `--jobs N` the number of ngspice workers. The reference manual is in doc/.

## Results

Each figure names the run that made it. A run is the commit and the configuration, and its report is reports/RUN/reference.md. The kit median error of the library is signoff's figure `kit_median_error_tt_extracted_pct`, the median relative error of every written delay and slew point against the kit's tt table interpolated there. The worst arcs error is the largest departure of a written table from signoff's fresh ngspice run over its arcs items, against the slowest side state for a delay and the span of the side states for a slew.

| run | cells written | kit median error | worst arcs error | signoff verdict |
|---|---|---|---|---|
| bd336d94f1-ci (config/ci.toml), `.ci/run` on a clean clone | 3 of 4 | 6.74% | 1.33% (3.21 ps), nand2_1 B to Y rise slew between grid points | SIGNOFF OPEN, buf_1 left out |
| 63f1108e22-vubias (config/vubias.toml) | 7 of 8 | 5.29% | 2.22% (14.30 ps), o221ai_1 C1 to Y fall delay | SIGNOFF OPEN, buf_1 left out and one `tool:` row |

These figures are unchanged from runs a28060e395-ci and 362641620a-vubias. A cell is written only when its own kit median error, taken at the kit's own grid points, meets the specification's 10%. In run 63f1108e22-vubias:

| cell | a21oi_1 | nand3_2 | mux2i_1 | o221ai_1 | xnor2_1 | clkinv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| kit median error | 5.97% | 5.28% | 6.25% | 5.86% | 1.81% | 8.72% | 8.95% | 10.13% |
| written | yes | yes | yes | yes | yes | yes | yes | no |

buf_1 misses by 0.13 points and stands in signoff/pending with that figure. Its tables agreed with signoff's fresh ngspice runs while it was written, so the miss lies between this kit's device models and the kit's shipped tables (its rise transition reads about 16% slower than the kit's). The open `tool:` row of the full run is signoff's leakage reference for nand3_2 in state !A&!B&!C, taken at gmin 1e-15, which adds about 4 fA to an 11 fA state.

Leakage per state is compared with the kit in the reports and is not gated. Several states differ from the kit by large factors in both directions (a21oi_1 A1&A2&B1 leaks 2.70 pW here and 0.29 pW in the kit, A1&A2&!B1 0.22 pW here and 2.71 pW in the kit), while signoff's own ngspice runs of the states it samples agree with the values written within its factor of 1.35, but for the open row.

### Device tables and dominant devices

reports/RUN/devices.md gives every device table and its fits, dominant.md the delay-dominant devices of every side state and the predicted beside the measured leakage-dominant devices of every state, and sensitivity.md the change of every state for one 2 nm step on each device alone. The device tables of both runs are equal, because the four cells of the CI sample hold the same five finger widths as the eight (nfet 0.42, 0.52 and 0.65 um, pfet 0.79 and 1.0 um). Every fit of R, ln Ivt and ln Ioff is kept but ln Ivt at nfet W 0.52 um (worst residual 1.09%) and ln Ioff at pfet W 1.0 um (2.51%). nfet_01v8 at W 0.65 um shows the reverse short-channel effect, Ivt rising by 45.1% from 0.150 to 0.178 um while Ion falls by 7.2%, and its Ioff rises over the first two steps (113.4 to 114.8 fA) before it falls to 90.0 fA. At W 0.52 um Ioff rises over the whole legal range.

| run 63f1108e22-vubias | a21oi_1 | nand3_2 | mux2i_1 | o221ai_1 | xnor2_1 | clkinv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| states | 8 | 8 | 8 | 32 | 4 | 2 | 4 | 2 |
| predicted and measured dominant sets differ | 3 | 3 | 7 | 16 | 3 | 0 | 0 | 0 |
| device-level estimate, median error | 0.03% | 19.31% | 1.05% | 32.70% | 15.78% | 0.02% | 3.80% | 0.03% |
| device-level estimate, worst error | 2382% | 90.0% | 85.1% | 174.7% | 85.1% | 0.03% | 30.0% | 0.03% |

The predicted set holds every device of a state's switch-level structure, and the measured set the devices whose own length sweep moves the state by more than 1%. In 31 of the 32 states that differ the prediction holds a device of a stack or of a minor parallel path that moves the state by less than 1%. In two o221ai_1 states (!A1&!A2&!B1&!B2&!C1 and A1&A2&!B1&!B2&!C1) the measured set holds a device the prediction leaves out (MMPC0 at 1.2%, MMPA1 at 1.14%). The device-level estimate is the paper's model from the Ioff and stack tables at Vds = VDD. It is reported and not gated, and it reads high in every state with a weak internal node, most of all a21oi_1 A1&A2&!B1, where the tables put the full supply across the off A pfets that see 0.40 V.

The devices stage took 1.0 ngspice core-minutes and the response tables 1.4 in the CI run (8 workers, empty cache), and 0.8 and 16.4 in the full run (7 workers, the base decks from the cache), of which o221ai_1 took 9.6 for 4,800 copies. `.ci/run` on a clean clone of bd336d94f1 with an empty HOME took 299 s for the whole of `tests/run`, 113 s of it in `vubias run` and 34 s in signoff.

### Cost of the base stage

The base stage's cost was measured before and after the arc decks were split by load band, from an empty cache on 8 workers, with the old and the new binary run one after the other on this machine in one sitting. Core-minutes are the wall time of every ngspice process, one core each.

| base stage, 8 workers, empty cache | CI sample (config/ci.toml) | full run (config/vubias.toml) |
|---|---|---|
| before, e037623e35, one arc deck per slew | 24.3 core-minutes, 206 s wall | 398.5 core-minutes, 3,744 s wall |
| after, decks by load band | 10.1 core-minutes, 88 s wall, run a28060e395-ci | 117.0 core-minutes, 1,158 s wall, run 362641620a-vubias, whose arc decks equal those of a28060e395 |
| target of the deck change | 15 core-minutes | 125 core-minutes |

reports/a28060e395-ci/cost.md and reports/362641620a-vubias/cost.md give every stage and the base stage by cell. `.ci/run` on a clean clone of 8173b149f9 with an empty HOME took 189 s for the whole of `tests/run`, with 9.1 ngspice core-minutes and 78 s in the base stage and 22 s in signoff. The old binary took 250.7 core-minutes for the full run on another day (run a25c2e8a26), so only figures taken in one sitting compare. o221ai_1 takes 72.8 of the full run's 117.0 core-minutes, and the plan's budget of 58 for the whole base stage stands in signoff/pending.
