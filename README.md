# vubias

vubias characterises transistor-level gate-length-biased variants of sky130_fd_sc_hd cells at tt, 1.8 V, 25 C. Each cell is extracted from the kit layout with Magic, checked against the kit CDL with netgen, and simulated with ngspice. The results are Liberty files that OpenSTA and Yosys read, with delay, slew and per-state leakage tables taken from the project's own ngspice runs and never from a shipped library. This release builds the unbiased base library. The surrogate, the variant generator and the path checks are listed in signoff/pending until they are built.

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
| logic | `vubias logic CELL` | build/logic/CELL.json: function, arcs, side states, logical devices |
| base | `vubias base CELL` | build/base/CELL.json: delay and slew per side state, leakage per state and supply, pin capacitance |
| liberty | `vubias liberty` | build/lib/tt/vubias_base.lib, build/netlists/CELL.spice and build/liberty.json: library path, written cells, left-out cells with their reasons |
| report | `vubias report` | reports/RUN/reference.md, and reports/RUN/cost.md from the stages' records in build/cost |
| run | `vubias run` | all of the above for every configured cell |

Every stage checks the results it reads against the inputs they were made from, and on a difference it stops and names the stage to rerun.

`--config FILE` selects a configuration (config/ci.toml is the CI sample), and `--jobs N` the number of ngspice workers. The reference manual is in doc/.

## Results

Each figure names the run that made it. A run is the commit and the configuration, and its report is reports/RUN/reference.md. The kit median error of the library is signoff's figure `kit_median_error_tt_extracted_pct`, the median relative error of every written delay and slew point against the kit's tt table interpolated there. The worst arcs error is the largest departure of a written table from signoff's fresh ngspice run over its arcs items, against the slowest side state for a delay and the span of the side states for a slew.

| run | cells written | kit median error | worst arcs error | signoff verdict |
|---|---|---|---|---|
| c496322c50-ci (config/ci.toml) | 3 of 4 | 6.73% | 1.32% (3.18 ps), nand2_1 B to Y rise slew between grid points | SIGNOFF OPEN, buf_1 left out |
| c496322c50-vubias (config/vubias.toml) | 7 of 8 | 5.29% | 2.22% (14.32 ps), o221ai_1 C1 to Y fall delay | SIGNOFF OPEN, buf_1 left out and one `tool:` row |

A cell is written only when its own kit median error, taken at the kit's own grid points, meets the specification's 10%. In run c496322c50-vubias:

| cell | a21oi_1 | nand3_2 | mux2i_1 | o221ai_1 | xnor2_1 | clkinv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| kit median error | 5.97% | 5.28% | 6.25% | 5.86% | 1.82% | 8.72% | 8.95% | 10.14% |
| written | yes | yes | yes | yes | yes | yes | yes | no |

buf_1 misses by 0.14 points and stands in signoff/pending with that figure. Its tables agreed with signoff's fresh ngspice runs while it was written, so the miss lies between this kit's device models and the kit's shipped tables (its rise transition reads about 16% slower than the kit's). The open `tool:` row of the full run is signoff's leakage reference for nand3_2 in state !A&!B&!C, taken at gmin 1e-15, which adds about 4 fA to an 11 fA state.

Leakage per state is compared with the kit in the reports and is not gated. Several states differ from the kit by large factors in both directions (a21oi_1 A1&A2&B1 leaks 2.70 pW here and 0.29 pW in the kit, A1&A2&!B1 0.22 pW here and 2.71 pW in the kit), while signoff's own ngspice runs of the states it samples agree with the values written within its factor of 1.35, but for the open row.

| cost | CI sample | full run |
|---|---|---|
| run | clean clone of c496322c50, empty HOME, `.ci/run` | a25c2e8a26, `vubias --jobs 8 run`, decks equal to those of c496322c50 |
| wall time | 202 s for the whole of `tests/run` (base stage 138 s, signoff 17 s) | 2,293 s for the base stage |
| ngspice core-minutes of the base stage | 14.7 on 8 workers | 250.7 on 8 workers |

The base stage is the only stage that runs ngspice. The full run is four times the plan's budget of 58 core-minutes, most of it in o221ai_1, whose decks hold 504 copies (21 side states, two edges, 12 loads) and run 4 to 5 minutes each.
