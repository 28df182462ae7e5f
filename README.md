# vubias

vubias characterises transistor-level gate-length-biased variants of sky130_fd_sc_hd cells at tt, 1.8 V, 25 C. Each cell is extracted from the kit layout with Magic, checked against the kit CDL with netgen, and simulated with ngspice. The results are Liberty files that OpenSTA and Yosys read, with delay, slew and per-state leakage tables taken from the project's own ngspice runs and never from a shipped library. This release builds the unbiased base library. The surrogate, the variant generator and the path checks are listed in signoff/pending until they are built.

## Commands

| purpose | command |
|---|---|
| main job: every stage for all eight cells, on the built-in configuration | `cargo run --release -- run` |
| tests: unit tests, the CI sample through every stage, and the sign-off | `tests/run` |

Both commands start from a fresh checkout. They need Rust (cargo), ngspice 45, Magic 8.3, netgen, the sky130A kit under `$PDK_ROOT` and the `signoff` command on PATH. `.ci/run` sets the paths of this machine and calls `tests/run`.

`signoff` is the project's sign-off and a tool the project needs. It simulates the written libraries again and compares them with the kit. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and no release is made while that list holds a row.

## Stages

Each stage is a subcommand and reads only the files of the stages above it.

| stage | command | writes |
|---|---|---|
| kit | `vubias kit` | build/kit.json: tt model lines, model bins, Liberty header, index grids, kit tables for comparison |
| extract | `vubias extract CELL [--check]` | tests/cases/CELL.spice (committed); `--check` compares a fresh extraction with it |
| logic | `vubias logic CELL` | build/logic/CELL.json: function, arcs, side states, logical devices |
| base | `vubias base CELL` | build/base/CELL.json: delay and slew per side state, leakage per state and supply, pin capacitance |
| liberty | `vubias liberty` | build/lib/tt/vubias_base.lib and build/netlists/CELL.spice |
| report | `vubias report` | reports/RUN/reference.md |
| run | `vubias run` | all of the above for every configured cell |

`--config FILE` selects a configuration (config/ci.toml is the CI sample), and `--jobs N` the number of ngspice workers. The reference manual is in doc/.

## Results

Each figure names the run that made it. A run is the commit and the configuration, and its report is reports/RUN/reference.md. The kit median error is signoff's figure `kit_median_error_tt_extracted_pct`, the median relative error of every written delay and slew point against the kit's tt table interpolated there. The worst arcs error is the largest departure of a written table from signoff's fresh ngspice run over its arcs items.

| run | cells | kit median error | worst arcs error | signoff verdict |
|---|---|---|---|---|
| 7eb7ec5391-ci (config/ci.toml) | 4 | 7.04% | 2.53% (1.09 ps), buf_1 A to X rise slew | SIGNOFF PASS |
| 7eb7ec5391-vubias (config/vubias.toml) | 8 | 5.23% | 2.88% (1.15 ps), xnor2_1 A to Y fall slew, positive unate | SIGNOFF OPEN, one `tool:` row |

Kit median error of each cell in run 7eb7ec5391-vubias:

| cell | a21oi_1 | nand3_2 | mux2i_1 | o221ai_1 | xnor2_1 | clkinv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| median error | 5.47% | 5.45% | 5.72% | 5.38% | 1.89% | 10.30% | 8.95% | 11.31% |

The specification's limit, 10%, applies to the library as a whole, as signoff applies it, so clkinv_8 and buf_1 are written. Every arcs item of signoff, at a grid point and at a point between grid points of each table, agrees with its fresh ngspice run within 5% or 2 ps. The open row of the full run is signoff's leakage reference for nand3_2 in state !A&!B&!C, taken at gmin 1e-15, which adds about 4 fA to an 11 fA state (see signoff/pending).

Leakage per state is compared with the kit in the reports and is not gated. Several states differ from the kit by large factors in both directions (a21oi_1 A1&A2&B1 leaks 2.70 pW here and 0.29 pW in the kit, A1&A2&!B1 0.22 pW here and 2.71 pW in the kit), while signoff's own ngspice runs of the states it samples agree with the values written within its factor of 1.35, but for the open row.

| cost | CI sample | full run |
|---|---|---|
| run | clean clone of 73fa1caa7c, empty HOME, `.ci/run` | 758b5111db, `vubias --jobs 6 run` |
| wall time | 132 s for the whole of `tests/run` (base stage 72 s, signoff 14 s) | 1,553 s for the base stage |
| ngspice core-minutes of the base stage | 8.2 on 8 workers | 125.6 on 6 workers |

The base stage is the only stage that runs ngspice. The full run shared the machine with other work, and its arc decks are the same as those of 7eb7ec5391, which took them from its cache.
