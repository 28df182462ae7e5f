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

The figures below name the run that made them. A newer run writes its own folder under reports/.

| run | cells | kit median error (delay and slew) | worst point |
|---|---|---|---|
| not yet run | | | |
