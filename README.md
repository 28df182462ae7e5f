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
| devices | `vubias devices` | build/devices.json: R, Ivt, Ion, Cg, Cj and Ioff by terminal of every finger geometry (type, W, drawn L, sa and sb, and the junction ad, as, pd and ps) at its legal lengths, with quadratic fits in L, and stack factors of every pair of geometries that a leak path stacks |
| base | `vubias base CELL` | build/base/CELL.json: delay and slew per side state, leakage per state and supply, pin capacitance |
| forms | `vubias forms CELL` | build/forms/CELL.json: the kit-grid tables in every side state and the leakage of every state, of the netlist without sa, sb and sd and of the netlist with the kit CDL's |
| calibrate | `vubias calibrate CELL` | build/surrogate/CELL.json: leakage of every state with each device alone at each legal length, the measured leakage-dominant devices, the device-level estimate beside ngspice |
| liberty | `vubias liberty` | build/lib/tt/vubias_base.lib, build/netlists/CELL.spice and build/liberty.json: library path, written cells, left-out cells with their reasons |
| report | `vubias report` | reports/RUN/: reference.md with the refined grids and the three netlist forms against the kit, cost.md from the newest run's records in build/cost, devices.md, dominant.md and sensitivity.md |
| run | `vubias run` | all of the above for every configured cell |

Every stage checks the results it reads against the inputs they were made from, and the base, forms and calibrate results also against the logic of their cell. On a difference it stops and names the stage to rerun. One vubias process runs per build folder, and a second is refused with the process id and command line of the one that holds it. Every deck runs at the gmin of `[spice] gmin` in the configuration, and the sign-off's `[spice] options` carry the same value.

`--config FILE` selects a configuration (config/ci.toml is the CI sample), and `--jobs N` the number of ngspice workers. The reference manual is in doc/.

## Results

Each figure names the run that made it. A run is the commit and the configuration, and its report is reports/RUN/reference.md. The kit median error of the library is signoff's figure `kit_median_error_tt_extracted_pct`, the median relative error of every written delay and slew point against the kit's tt table interpolated there. The worst arcs error is the largest departure of a written table from signoff's fresh ngspice run over its arcs items, against the slowest side state for a delay and the span of the side states for a slew.

Every deck now runs at the configured gmin of 1e-18 S (`[spice] gmin`), and so does every simulation of the sign-off (`[spice] options`). Before, the arc, pin capacitance and device R, Ivt and Cg decks ran at ngspice's default of 1e-12 S, whose shunt sets the inner node of an off stack and with it the delay of an edge that starts there.

| run | decks | cells written | kit median error | worst arcs error | signoff verdict |
|---|---|---|---|---|---|
| bd336d94f1-ci (config/ci.toml), `.ci/run` on a clean clone | default gmin | 3 of 4 | 6.74% | 1.33% (3.21 ps), nand2_1 B to Y rise slew between grid points | SIGNOFF OPEN, buf_1 left out |
| bbb7043df4-ci, `.ci/run` on a clean clone | gmin 1e-18 | 3 of 4 | 6.75% | 1.43% (1.38 ps), nand2_1 A to Y rise slew between grid points | SIGNOFF OPEN, buf_1 left out |
| 63f1108e22-vubias (config/vubias.toml) | default gmin | 7 of 8 | 5.29% | 2.22% (14.30 ps), o221ai_1 C1 to Y fall delay | SIGNOFF OPEN, buf_1 left out and one `tool:` row |
| 9d4b638fd1-vubias (config/vubias.toml) | gmin 1e-18 | 7 of 8 | 5.22% | 2.22% (14.30 ps), o221ai_1 C1 to Y fall delay | SIGNOFF OPEN, buf_1 left out |

The `tool:` row of the full run is gone: signoff's leakage item of nand3_2 in state !A&!B&!C, now taken at the configured gmin, reads 0.01956 pW in ngspice against 0.0194 pW written. A cell is written only when its own kit median error, taken at the kit's own grid points, meets the specification's 10%. In run 9d4b638fd1-vubias:

| cell | a21oi_1 | nand3_2 | mux2i_1 | o221ai_1 | xnor2_1 | clkinv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| kit median error | 6.11% | 5.23% | 6.20% | 5.78% | 1.79% | 8.72% | 8.95% | 10.13% |
| written | yes | yes | yes | yes | yes | yes | yes | no |

buf_1 misses by 0.13 points and stands in signoff/pending with that figure. Its tables agreed with signoff's fresh ngspice runs while it was written, so the miss lies between this kit's device models and the kit's shipped tables (its rise transition reads about 16% slower than the kit's).

The gmin change moved these table points most, compared at every point that the grids of run 0c50ec96a8-vubias (the tree before the change, run on this machine with config/vubias.toml) and run 9d4b638fd1-vubias share. Every largest change lies at the slowest input slew of 1.5 ns and the smallest load of 0.5 fF, where an edge starts from a node that only subthreshold currents set.

| cell | largest change | table point |
|---|---|---|
| a21oi_1 | +3.84 ps (+0.97%) | A1 to Y cell_rise with A2&!B1, 396.14 to 399.98 ps; the largest share is +3.9% on B1 to Y cell_fall with A1&!A2, -9.21 to -8.85 ps |
| nand3_2 | +4.88 ps (+6.76%) | C to Y cell_fall with A&B, 72.30 to 77.18 ps |
| mux2i_1 | +7.81 ps (+2.27%) | A1 to Y rise_transition with !A0&S, 343.71 to 351.52 ps; the largest share is +3.84% at 53 ps, 101.42 to 105.31 ps |
| o221ai_1 | +7.56 ps (+5.60%) | A2 to Y cell_fall with !A1&!B1&B2&C1, 135.03 to 142.59 ps |
| xnor2_1 | +2.55 ps (+5.39%) | B to Y cell_fall with !A, 47.36 to 49.91 ps |
| clkinv_8 | none | every point equal |
| nand2_1 | +0.75 ps (+2.06%) | B to Y cell_fall with A, 36.04 to 36.79 ps |
| buf_1 | none | every point equal |

Leakage, whose decks already ran at 1e-18 S, moved by at most 0.064% in every state but one. o221ai_1 A1&A2&!B1&!B2&!C1, a state of 17 fA, moved by 0.80%, because its operating point now starts with gmin stepping, and the same deck reads from 17.31 to 17.45 fA under other convergence settings.

Tables are refined until no midpoint departs from the interpolated table by more than 2% of its value or 0.8 ps (2% of the specification's 5% or 2 ps), up to 20 points per index. Every table of the full run finished under that cap (the largest index holds 14 points, clkinv_8's loads), and reference.md lists any midpoint left at the cap. At the former cap of 12 the slew index of four cells was full before the last slew interval was checked, and a threshold relative to the value alone kept adding points around the zero crossing of a21oi_1's B1 fall delay.

Leakage per state is compared with the kit in the reports and is not gated. Several states differ from the kit by large factors in both directions (a21oi_1 A1&A2&B1 leaks 2.70 pW here and 0.29 pW in the kit, A1&A2&!B1 0.22 pW here and 2.71 pW in the kit), while signoff's own ngspice runs of the states it samples agree with the values written within its factor of 1.35.

### Device tables and dominant devices

reports/RUN/devices.md gives every device table and its fits, dominant.md the delay-dominant devices of every side state and the predicted beside the measured leakage-dominant devices of every state, and sensitivity.md the change of every state for one 2 nm step on each device alone. The device tables of both runs are equal, because the four cells of the CI sample hold the same five finger widths as the eight (nfet 0.42, 0.52 and 0.65 um, pfet 0.79 and 1.0 um). Every fit of R, ln Ivt and ln Ioff is kept but ln Ivt at nfet W 0.52 um (worst residual 1.09%) and ln Ioff at pfet W 1.0 um (2.51%). nfet_01v8 at W 0.65 um shows the reverse short-channel effect, Ivt rising by 45.1% from 0.150 to 0.178 um while Ion falls by 7.2%, and its Ioff rises over the first two steps (113.4 to 114.8 fA) before it falls to 90.0 fA. At W 0.52 um Ioff rises over the whole legal range.

| run 9d4b638fd1-vubias | a21oi_1 | nand3_2 | mux2i_1 | o221ai_1 | xnor2_1 | clkinv_8 | nand2_1 | buf_1 |
|---|---|---|---|---|---|---|---|---|
| states | 8 | 8 | 8 | 32 | 4 | 2 | 4 | 2 |
| predicted and measured dominant sets differ | 3 | 3 | 7 | 15 | 3 | 0 | 0 | 0 |
| device-level estimate, median error | 0.03% | 19.29% | 1.05% | 32.70% | 15.78% | 0.02% | 3.80% | 0.03% |
| device-level estimate, worst error | 2382% | 90.0% | 85.1% | 174.7% | 85.1% | 0.03% | 30.0% | 0.03% |

The predicted set holds every device of a state's switch-level structure, and the measured set the devices whose own length sweep moves the state by more than 1%. In 30 of the 31 states that differ the prediction holds a device of a stack or of a minor parallel path that moves the state by less than 1%. In o221ai_1 !A1&!A2&!B1&!B2&!C1 the measured set holds MMPC0 (1.20%), which the prediction leaves out. In A1&A2&!B1&!B2&!C1, a state of 17 fA (31 fW), MMPC0 and MMPA1 moved it by 1.16% and 1.14% in run 0c50ec96a8-vubias and by 0.54% and 0.51% now. That is the size of the round-off in so small a state, so measured sets there are not firm. The device-level estimate is the paper's model from the Ioff and stack tables at Vds = VDD. It is reported and not gated, and it reads high in every state with a weak internal node, most of all a21oi_1 A1&A2&!B1, where the tables put the full supply across the off A pfets that see 0.40 V.

The devices stage took 1.1 ngspice core-minutes and the response tables 1.7 in CI run bbb7043df4-ci (8 workers, empty cache), and 1.2 and 24.0 in full run 9d4b638fd1-vubias (8 workers, empty cache), of which o221ai_1 took 15.4 for 4,512 copies. `.ci/run` on a clean clone of bbb7043df4 with an empty HOME took 587 s for the whole of `tests/run`, 210 s of it in `vubias run` and 35 s in signoff, and `cargo test` ran 290 unit tests, of which the gmin tests and the nand3_2 between-point test simulate.

### Cost of the base stage

The base stage's cost was measured before and after the arc decks were split by load band, from an empty cache on 8 workers, with the old and the new binary run one after the other on this machine in one sitting. Core-minutes are the wall time of every ngspice process, one core each.

| base stage, 8 workers, empty cache | CI sample (config/ci.toml) | full run (config/vubias.toml) |
|---|---|---|
| before, e037623e35, one arc deck per slew | 24.3 core-minutes, 206 s wall | 398.5 core-minutes, 3,744 s wall |
| after, decks by load band | 10.1 core-minutes, 88 s wall, run a28060e395-ci | 117.0 core-minutes, 1,158 s wall, run 362641620a-vubias, whose arc decks equal those of a28060e395 |
| target of the deck change | 15 core-minutes | 125 core-minutes |

reports/a28060e395-ci/cost.md and reports/362641620a-vubias/cost.md give every stage and the base stage by cell. The old binary took 250.7 core-minutes for the full run on another day (run a25c2e8a26), so only figures taken in one sitting compare. With every deck at gmin 1e-18, the refinement threshold of 2% or 0.8 ps and every midpoint of the final grids checked, the base stage took 22.4 core-minutes and 182 s in CI run bbb7043df4-ci and 198.0 core-minutes and 1,879 s in full run 9d4b638fd1-vubias, of which o221ai_1 took 118.3. The plan's budget of 58 for the whole base stage of the full run stands in signoff/pending.
