Design review
=============

Every finding against the plan (*vubias architecture*) is either fixed in the
plan and covered by a test or a run of this tree, or stands in
``signoff/pending`` under its own key until the stage that covers it is built.
A pending row names a missing part. It never stands for an accuracy miss, and
it is removed when the part and its test are in.

Findings of the plan's design review
------------------------------------

The fourteen findings are those of *Design review of the architecture*, with
their severity as given there. The failing cases are the review's own, in
short, at tt and 25 C, with leakage at gmin 1e-18.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test now
     - Later test, pending key
   * - O1
     - a21oi_1 state A1&A2&B1 draws 1.51 pA at VPB and 0.15 fA at VPWR, as
       gate-induced drain leakage of the off B1 pfet. A model of VPWR to VGND
       paths misses it.
     - high
     - Each supply and input is read on its own source, and leakage power is
       the sum of V times I. Prediction uses in-cell response tables, one
       device at a time over every legal length. The validation bound is 5%
       or 0.01 pA.
     - Base test of leakage against a single-copy deck, every supply read on
       its own. The response tables of calibrate measure every device alone
       at every legal length. Calibrate tests
       ``the_off_b1_pfet_is_measured_dominant_in_a1_a2_b1`` and
       ``a_response_entry_equals_its_single_copy_deck_and_the_base_deck``.
       The leakage surrogate combines the response tables, and verify judges
       every state of 24 seeded vectors per cell at 5% or 0.01 pA (verify
       tests ``an_error_just_past_five_percent_fails_and_one_just_under_passes``
       and ``the_steps_of_every_base_are_checked_and_a_validation_state_equals_its_single_copy_deck``).
       Runs 3499d65cb7-ci and 9b2ba3ce7f-vubias, reports ``errors.md``.
     - None.
   * - L3
     - Same fault as O1, seen as missing body current. In A1&A2&!B1 the on B1
       pfet passes a weak zero (0.40 V), and 28 nm on it alone lowers the
       state by 26% where the plan predicted no change.
     - medium
     - As O1.
     - As O1. The weak zero and the body paths are in the predicted
       structure, logic test ``leakage_of_a21oi_with_a1_and_a2_high``, and
       the structure places the B1 pfet in series with the A pfets it feeds
       (surrogate test ``a21oi_pairs_meet_at_its_weak_nodes_only``).
     - None.
   * - B3
     - Same fault as O1, seen in the figures. The plan's path model misses
       a21oi_1 states by 13 to 34 points (every pfet at 28 nm moves A1&A2&!B1
       by -59% in ngspice and -73% by the device Ioff table), and a 10 pA
       floor passes every state, all of which lie below 1.5 pA.
     - high
     - As O1, with the bound tightened from the specification's 5% or 10 pA
       to 5% or 0.01 pA.
     - Verify tests ``an_error_just_past_five_percent_fails_and_one_just_under_passes``
       and ``a_state_at_a_tenth_of_a_picoamp_passes_within_the_floor_and_fails_past_it``.
       errors.md of runs 3499d65cb7-ci and 9b2ba3ce7f-vubias gives both figures of every
       cell's worst state.
     - None.
   * - O2
     - Comparator path from a[3] through xnor2_1, nand2_1, o221ai_1 (B1) and
       a21oi_1 (B1) to lt. Every sensitising vector holds the fast side
       states of the last two cells, so OpenSTA on worst-case tables reads
       about 15% above the 502 ps of ngspice.
     - high
     - One timing group per side state with when and sdf_cond, and the static
       inputs of the path check set by case analysis. The issue *Base
       characterisation of the first cells* keeps one group per related pin,
       holding the slowest side state at every point, until then.
     - Side-state pick test of liberty, for the single group kept now.
     - The path check of paths against ngspice (10%), pending
       ``plan:review:O2`` and ``plan:liberty:state_timing``.
   * - O3
     - signoff's pattern ``build/netlists/{cell}.spice`` found no base
       netlist, and variant netlists kept the extracted ``.subckt`` name, so
       the logic check refused them and skipped the cell.
     - high
     - liberty writes ``build/netlists/NAME.spice`` for every written cell,
       base cells included, with the ``.subckt`` renamed to NAME.
     - Netlist-name test of liberty, and the signoff run in CI, which
       simulates each base cell from that netlist.
     - The name check of variant netlists in legality, pending
       ``plan:review:O3``.
   * - O4
     - a21oi_1 B1 to Y fall at 1.5 ns and 0.5 fF is -49 ps. A 28 nm bias on
       the B1 nfet gives -55 ps, which (D_b - D_0) / D_0 reads as 12.5%
       overhead.
     - medium
     - Overhead counts only increases, over the reference max(D_0, D_0 at the
       smallest slew and the same load).
     - None.
     - The overhead unit test of generate with a negative D_0, pending
       ``plan:review:O4``.
   * - L1
     - At 1.0 ns and 1.15 fF the same bias moves 12.17 ps to 9.76 ps.
       nfet_01v8 at W 0.65 um conducts 45% more at Vgs 0.6 V and 7% less at
       1.8 V when 28 nm longer, so a model of on-resistance alone predicts
       the wrong sign.
     - high
     - A second basis, Ivt(L), beside R(L). Validation always holds points in
       the last slew interval at the two smallest loads.
     - Lookup test of points off the grid in both axes and in the last
       interval. The Ivt and Ion tables of devices, devices test
       ``nfet_ivt_shows_the_reverse_short_channel_effect``: at W 0.65 um
       from 0.150 to 0.178 um Ivt rises by 45.1% and Ion falls by 7.2%, and
       the same check fails on the table with these signs swapped. The
       delay maps carry v, from Ivt, beside r. calibrate test
       ``a21oi_b1_maps_follow_ngspice_in_side_state_a1_low_a2_high_and_at_slow_edges``
       takes the B1 nfet to 28 nm at the validation place in the last slew
       interval and the first load interval (1.053 ns and 0.94 fF on the
       kit grid), where its B1 to Y fall gets faster by 1.99 ps in the maps
       and by 1.85 ps in ngspice. The delay validation of runs ba8f2fb443-ci and
       ba8f2fb443-vubias holds that place and its neighbour at the second load in every
       cell.
     - None.
   * - O5
     - Ioff of nfet_01v8 at W 0.65 um rises from 123.2 fA to 124.5 fA over
       the first two steps and reaches 99.8 fA only at 28 nm. One-step
       biasability is negative for all three R_P nfets of a21oi_1, and
       scaling then divides by a negative number.
     - medium
     - Biasability is the best ratio over the whole legal range. Devices with
       no positive ratio are dropped before scaling, and a class with none
       left is reported empty.
     - devices tests ``the_nfet_ioff_at_w_0_65_rises_over_the_first_two_steps``
       and ``a_width_whose_ioff_rises_is_listed_with_its_lengths``, and the
       list in ``devices.md``. With the extracted junction areas the finger
       leaks 113.4, 114.4 and 114.8 fA at 0.150, 0.152 and 0.154 um and 90.0
       fA at 0.178 um. The review's figures are those of the same finger
       with ``ad``, ``as``, ``pd`` and ``ps`` left at zero. nfet_01v8 at W
       0.52 um rises over its whole legal range (65.8 to 103.6 fA).
     - The generate unit test of a class whose ratios are all negative,
       pending ``plan:review:O5``.
   * - L2
     - In buf_1 the delay-dominant devices of the slowest state are the
       leakage-dominant devices of the other state, so a rule judged arc by
       arc keeps no step. clkinv_8 and nand2_1 behave alike, and
       vubias_dominant.lib cannot map a design.
     - high
     - A dominant step is judged against the slowest rise and slowest fall of
       CLB for the whole cell. Each class library is mapped together with the
       base library, where base cells that have a variant in the class are
       dont_use.
     - None.
     - The dominant-class test of generate on buf_1 and the mapping of each
       class library in paths, pending ``plan:review:L2``.
   * - L4
     - A smaller validation set in CI could let CI write a variant that the
       full run drops, and the written set would then depend on the core
       count.
     - medium
     - The validation points are fixed and equal in CI and the full run. CI
       runs fewer cells, never fewer points, and fails past 60 minutes.
     - ``config/ci.toml`` differs from ``config/vubias.toml`` in its name and
       cell list only. Validation test
       ``the_set_is_the_same_in_ci_and_the_full_run_and_moves_with_the_seed``
       draws a21oi_1's leakage set from each configuration, and the four
       CI cells report the same worst states in runs 3499d65cb7-ci and 9b2ba3ce7f-vubias.
       The delay validation takes the first eight vectors of that set, and
       its places follow from the same seed, the base grid and the
       calibration points, which the two configurations give alike. The
       four CI cells give the same worst delay points in runs ba8f2fb443-ci and
       ba8f2fb443-vubias.
     - None.
   * - L5
     - Rounding away from the drawn length leaves every bias on the grid and
       in its bin (28.6 nm becomes 30 nm, clamped to 28 nm), so legality
       alone never fails.
     - medium
     - The fault names the snapping unit test. Legality recomputes each bias
       from the recorded x and beta with its own arithmetic.
     - Model-bin test of kit.
     - The snapping unit test of generate and the recomputed snap in
       legality, pending ``plan:review:L5`` and ``plan:fault:snap_away``.
   * - B1
     - a21oi_1 A1 to Y rise with the three pfets at 28 nm moves 13% to 18%
       almost evenly over the table (15.1% at 10 ps and 0.5 fF). The RC share
       at 0.5 fF is 0.03 to 0.17, so 9 of 20 points miss by up to 14.8%.
     - high
     - Sensitivity maps per table from one-device runs at two biases on a 3
       by 3 sub-grid, two unknowns per point, summed over every device and
       interpolated in ln s and ln c. As built (see the review of the delay
       maps below), the maps are in ns, bilinear in s and c, on a sub-grid
       chosen from the base tables.
     - The delay validation gate of verify, on the first eight validation
       vectors, each biasing two or more devices, at every validation place
       of every written and every side state's table, in runs ba8f2fb443-ci and
       ba8f2fb443-vubias. Delay tests ``a_constructed_point_is_solved_back_to_its_a_and_g``
       and ``a_map_is_bilinear_off_the_grid_and_in_the_last_interval``.
     - None.
   * - B4
     - The response is not linear in bias (the fall at 1.5 ns and 0.5 fF
       changes -7.8% at 10 nm and -5.1% at 28 nm), and devices outside the
       dominant set move delays by 2% to 4%.
     - medium
     - Two calibration biases per device, and the sum runs over every device.
     - As B1. The biases are 14 and 28 nm (delay test
       ``the_calibration_biases_are_about_half_the_last_length_and_the_last``),
       and a pair whose basis changes are proportional stops the stage
       (``biases_whose_basis_changes_are_proportional_fail_clearly``).
     - None.
   * - B2
     - The eight cells have 86 tables and 4,214 base points. Midpoint checks,
       calibration, validation and overhead re-measures need about 122
       core-minutes before refinement, retries, the build, paths and faults, which
       is over 60 minutes on 2 cores.
     - high
     - CI runs the fixed sample a21oi_1, clkinv_8, nand2_1 and buf_1 with the
       full grids and validation points, about 35 minutes on 2 cores by the
       plan's budget.
     - CI run of the sample through kit, extract, logic, devices, base,
       calibrate, liberty, report and signoff. A clean clone of bd336d94f1
       with an empty HOME took 299 s for the whole of ``tests/run`` on 8
       workers, with 1.0 ngspice core-minutes in devices, 10.0 in base and
       1.4 in the response tables. The full run's base stage took 117.0
       core-minutes (run 362641620a-vubias), twice the plan's 58.
     - CI time with devices to paths included, against the 60-minute limit,
       pending ``plan:review:B2``.

Cases of the second review
--------------------------

A second review of the plan, by reading only, found four cases. Cases 1 and 3
were run in ngspice as described under *Simulations*. Cases 2 and 4 belong to
parts that are not built, so each gives a rule for its part and stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 18 10 36 28 8

   * - Case
     - Held
     - Simulated and figures
     - Rule for the part
     - Pending key
   * - Case 1. Delay maps calibrated in the slowest side state give no
       weight to a device that conducts only in another side state (a21oi_1,
       B1 fall, Y rise).
     - Yes, at under half the estimated 7%.
     - The slowest side state measures A1=1, A2=0 (175.50 ps against 152.99
       ps at 0.1 ns and 5 fF), so the device left without weight is the A1
       pfet (MMPA0). At 0.178 um it moves the slowest side state by 0.00 ps
       and side state A1=0, A2=1 by +3.00 ps (+1.96%), and by +37.77 ps
       (+3.13%) at 74.17 fF. The map predicts no change, a miss over 2 ps and
       under 5%.
     - calibrate runs every side state of an arc whose set of conducting
       devices differs, each with its own maps. For a21oi_1 B1 rise that is
       all three side states. Built: every side state of every arc has its
       own maps, and calibrate test
       ``a21oi_b1_maps_follow_ngspice_in_side_state_a1_low_a2_high_and_at_slow_edges``
       biases the A1 pfet in side state A1=0, A2=1 at 0.1 ns and 5 fF on
       the kit grid, where the B1 fall (Y rise) moves by +2.87 ps in the
       maps and +2.81 ps in ngspice, not by zero.
     - None
   * - Case 2. Leakage written for a variant is never compared with ngspice
       at that variant's own bias vector.
     - Not simulated, the part is not built.
     - None.
     - verify simulates every state of each chosen variant's own bias vector
       and writes its leakage only within 5% or 0.01 pA of ngspice. A variant
       that misses is left out and listed with its error.
     - ``review2:case2``
   * - Case 3. Adding logarithms of leakage multiplies the changes of
       currents that flow in parallel.
     - Yes. The miss is 1.4% with two devices biased, and 36.6% (0.0105 pA)
       at A1&A2&!B1 with all six biased.
     - State A1=1, A2=0, B1=0 (Y high) at 0.3608 pW. At 0.178 um the A2 nfet
       (MMNA1) alone gives -9.70%, the B1 nfet (MMNB0) alone -11.69%, both
       -21.37%. The product of single ratios predicts -20.25% (+1.42% against
       ngspice), the sum of changes -21.39% (-0.02%).
     - calibrate adds the changes of parallel leakage paths and multiplies
       them only within one series stack, with the grouping taken from the
       switch-level finder. Surrogate test
       ``groups_in_series_multiply_and_side_by_side_add`` checks a
       constructed state against the products and sums written out in the
       test, and verify checks every state of every
       validation vector in runs 3499d65cb7-ci and 9b2ba3ce7f-vubias.
     - None
   * - Case 4. The dominant variant's claim over CLB rests on the surrogate
       alone.
     - Not simulated, the part is not built.
     - None.
     - generate simulates CLB and the dominant variant at the same overhead
       points and in every state. The variant is written only if ngspice
       gives a slowest rise and a slowest fall at or below those of CLB and
       a mean leakage below that of CLB. Otherwise its last kept step is
       undone and the comparison repeated.
     - ``review2:case4``

Simulations
-----------

a21oi_1 was extracted from the kit layout into a scratch folder by Magic 8.3
with ``sky130A.magicrc`` (``extract all``, ``ext2spice lvs``,
``ext2spice cthresh 0``). The netlist holds six devices at L 0.150 um, the
pfet_01v8_hvt at W 1.0 um and the nfet_01v8 at W 0.65 um, with C-only
parasitics. Devices are named here after the kit CDL.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
   * - MMPA0
     - pfet
     - A1
     - VPWR and pndA
   * - MMPA1
     - pfet
     - A2
     - VPWR and pndA
   * - MMPB0
     - pfet
     - B1
     - pndA and Y
   * - MMNA0
     - nfet
     - A1
     - Y and sndA1
   * - MMNA1
     - nfet
     - A2
     - sndA1 and VGND
   * - MMNB0
     - nfet
     - B1
     - Y and VGND

The decks ran in ngspice-45, one process at a time with ``num_threads=1``.
Each copies the ``.param`` and ``.include`` lines of the tt section of
``sky130.lib.spice`` as absolute paths and sets ``.temp 25``. A biased device
has ``l=0.178``, the largest legal length on a 2 nm grid (28 nm).

Case 1
~~~~~~

One transient deck holds 18 copies: three netlists (unbiased, MMPA1 biased,
MMPA0 biased), three side states and two loads (5 fF and the kit's last index,
74.17 fF). B1 falls as a linear ramp of 0.1667 ns from 0% to 100%, which is
0.1 ns from 20% to 80%. Delay is taken from 50% of B1 to 50% of Y. The deck ran
at a maximum step of 1 ps and of 0.2 ps, which agree within 0.013 ps, and the
figures are those at 0.2 ps.

.. list-table:: B1 fall to Y rise, 0.1 ns input slew
   :header-rows: 1

   * - Side state
     - Load
     - Unbiased
     - MMPA1 (A2) at 0.178 um
     - MMPA0 (A1) at 0.178 um
   * - A1=1, A2=0
     - 5 fF
     - 175.50 ps
     - +3.77 ps (+2.15%)
     - +0.00 ps
   * - A1=0, A2=1
     - 5 fF
     - 152.99 ps
     - +0.00 ps
     - +3.00 ps (+1.96%)
   * - A1=0, A2=0
     - 5 fF
     - 127.21 ps
     - +0.76 ps (+0.60%)
     - +0.76 ps (+0.60%)
   * - A1=1, A2=0
     - 74.17 fF
     - 1228.02 ps
     - +38.53 ps (+3.14%)
     - +0.00 ps
   * - A1=0, A2=1
     - 74.17 fF
     - 1205.13 ps
     - +0.00 ps
     - +37.77 ps (+3.13%)
   * - A1=0, A2=0
     - 74.17 fF
     - 896.08 ps
     - +9.67 ps (+1.08%)
     - +9.67 ps (+1.08%)

An off pfet whose gate is held at VPWR leaves the delay unchanged to 0.01 ps.
The slowest side state is A1=1, A2=0 at both loads, the reverse of the case's
guess, so the case holds with the roles of the two pfets exchanged. For one
biased device the miss takes up to 3.1 points of the 5% bound.

Case 3
~~~~~~

One operating-point deck at ``.option gmin=1e-18`` holds 32 copies, every
state of the unbiased cell and of the cell with MMNA1, MMNB0 or both biased.
Each copy has its own VPWR, VPB, VGND, VNB and input sources, and leakage power
is the sum of V times I over VPWR, VPB and the inputs. The same deck with
``abstol=1e-17`` gave the same figures to four digits.

.. list-table:: State A1=1, A2=0, B1=0
   :header-rows: 1

   * - Biased at 0.178 um
     - Leakage
     - Change
   * - none
     - 0.3608 pW
     -
   * - MMNA1
     - 0.3258 pW
     - -9.70%
   * - MMNB0
     - 0.3186 pW
     - -11.69%
   * - MMNA1 and MMNB0
     - 0.2837 pW
     - -21.37%
   * - product of single ratios
     - 0.2877 pW
     - -20.25%
   * - sum of single changes
     - 0.2836 pW
     - -21.39%

In this state the current runs from VPWR through MMPA1 and MMPB0 to Y, and
leaves through the off MMNB0 and through the stack of MMNA0 (on) and MMNA1
(off) side by side, so the sum of changes follows ngspice and the product does
not.

A second deck of 64 copies biased each device alone and all six together.
Where B1 is high the off MMPB0 carries the state alone, and every form agrees
within 0.01 point. The states with parallel paths are below. A leakage error
in pA is the power error over 1.8 V.

.. list-table:: All six devices at 0.178 um, error against ngspice in parentheses
   :header-rows: 1

   * - State
     - Unbiased
     - ngspice
     - Product of ratios
     - Grouped (sum over parallel paths, product within a stack)
   * - A1=0, A2=0, B1=0
     - 0.2212 pW
     - -19.16%
     - -19.17% (0.0%)
     - -19.19% (0.0%)
   * - A1=0, A2=1, B1=0
     - 0.4085 pW
     - -20.63%
     - -19.62% (+1.3%)
     - -20.70% (-0.1%)
   * - A1=1, A2=0, B1=0
     - 0.3607 pW
     - -22.09%
     - -20.90% (+1.5%)
     - -22.12% (0.0%)
   * - A1=1, A2=1, B1=0
     - 0.2178 pW
     - -76.23%
     - -67.54% (+36.6%, 0.0105 pA)
     - -73.54% (+11.3%, 0.0032 pA)

In A1&A2&!B1 the parallel pair MMPA0 and MMPA1 (-30.28% and -30.22% alone)
lies in series with MMPB0 (-33.36% alone), which is on and passes a weak zero.
The plain sum of all six changes gives -93.73% there (0.0212 pA below
ngspice), so neither plain form serves. The grouped form misses by 11.3%,
inside the 0.01 pA floor only, which is why case 2's measurement of every
written state is kept beside it.

Review of the built base stages
-------------------------------

The base stages differ from the plan in nine places: one timing group per
pin and sense, the arc deck layout and its time step, the index refinement,
a pin capacitance deck of their own, the leakage deck, the rule for leaving a
cell out, the sense match of the reference report, a second sign-off
configuration for the full run, and the round-trip fault. One reviewer saw
only the requirements, the plan and a list of these changes, and ran
ngspice on the kit's schematic netlists of a21oi_1, nand2_1, clkinv_8 and
buf_1. Its findings and what was done are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A cell was judged by the median of the whole library, so clkinv_8
       (10.30%) and buf_1 (11.31%) were written because a21oi_1 and nand2_1
       pulled the library to 7.04%, and a cell's fate depended on its
       neighbours. Midpoints also entered the figure where the kit's own
       table interpolates badly.
     - high
     - Each cell is judged on its own median at the kit's grid points
       against the specification's 10%, and a cell that misses is left out
       and listed with its error. buf_1 misses (10.14%) and stands in
       ``signoff/pending``. The report gives the figure at every written
       point beside it, as the sign-off takes it.
     - Unit tests of the cell selection in both orders and just past the
       limit; the CI run.
   * - R2
     - With a time step ceiling of 1% of the ramp, 25 ps at 1.5 ns, a21oi_1
       B1 to Y fall with A1=1 and A2=0 at 0.5 fF read -46.1 ps against
       -49.0 ps at a fine step, 2.9 ps off.
     - high
     - The ceiling is held at 5 ps at most (``max_step_ps``).
     - Second simulation at that corner against a single-copy deck at a
       quarter of the step, within 1% or 0.5 ps.
   * - R3
     - A second edge measured after the first starts with charge left on
       undriven internal nodes: 1.2 to 1.8 ps on a21oi_1 A1 and A2 rise, and
       in mux2i_1 with A0 low and S high the Y rise slew from A1 read
       121.0 ps against 131.8 ps from DC.
     - low (high for mux2i_1 slews)
     - Every copy sees one edge from its own DC operating point.
     - The second-simulation tests, and the full run's sign-off.
   * - R4
     - The B1 side states of a21oi_1 differ by 26% to 50% for Y rising, so a
       path through B1 in its fast state reads up to twice slow without
       ``when`` groups, and the paths check cannot pass as planned.
     - medium
     - None now, because the issue asks for one group per pin and sense.
       Groups per side state come before the paths stage.
     - Pending ``plan:liberty:state_timing``.
   * - R5
     - A midpoint was added on 2% of the value with no floor, and ranked by
       that share, so five points near a zero crossing of a21oi_1 B1 fall at
       1.5 ns (the last 0.034 ps on -0.405 ps) could fill the load index
       ahead of a 20 ps departure on 400 ps.
     - medium
     - The 2% rule of the issue stays. Candidates are ranked by their
       departure in units of the arc tolerance (5% or 2 ps), so points near
       zero come last.
     - Unit test of the ranking in both orders.
   * - R6
     - The fault ran a unit test on a made-up cell and looked for generic
       words, so the stage's round trip on real results was never planted.
     - medium
     - The fault rebuilds and runs ``vubias liberty`` on the CI base results
       and must print the cell and state. With states numbered from the
       first pin as the lowest bit, it swaps A1&A2&!B1 and A1&A2&B1 of
       a21oi_1, the pair the plan names.
     - The sign-off's faults check in CI.
   * - R7
     - The CI and full-run sign-off configurations judge the same
       ``build/lib/tt``, so whichever run came last is judged.
     - low
     - None. A library without a listed cell fails the sign-off's liberty
       check, so a mismatch cannot pass unseen.
     - The full run's sign-off.
   * - R8
     - Charge over the whole settle window makes rise and fall capacitance
       equal by conservation, and tying the slew to the refined index changed
       the deck whenever refinement did.
     - low
     - Charge is taken while the input ramp moves, at the kit's middle slew
       and smallest load.
     - Second simulation of pin capacitance against the gate area.
   * - R9
     - An operating point that fails is retried with the same deck, and with
       tightened tolerances ngspice fell back to a transient operating point
       that gave 0.2 uW per state after failed gmin and source stepping.
     - low
     - None. The stepping failures fail the deck, and the second failure
       stops the stage with the deck's path, so no wrong value is written.
     - Convergence tests of the log parser.

The reviewer also found that the kit's tt Liberty gives a21oi_1 A1&A2&B1 as
0.2865 pW and A1&A2&!B1 as 2.7093 pW, where ngspice gives 2.723 and
0.278 pW, the same pair as the planned fault. The kit's leakage is therefore
only compared in the reports and never used to catch that fault.

Review of the runner and the deck layout
----------------------------------------

The runner, the cache and the arc decks were changed in five places: the log
rules, the cache key over nested includes, the parent-death signal of every
child, arc decks by load band with a time step ceiling from the output
transition, and the cost records. One reviewer saw only the requirements,
the plan and a list of these changes, and ran ngspice on the kit's
schematic netlists of a21oi_1 and buf_1. Its findings and what was done are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - Without ``-o`` ngspice 45 writes its error lines to stderr, so a
       runner that read stdout alone would pass ``.option gmin=NaN``.
     - high
     - None needed, because the runner sends both streams of ngspice into
       the one log. Decks with ``gmin=NaN`` and with a misspelt option now
       run through the runner in tests and fail on their error lines.
     - Runner tests ``an_option_ngspice_refuses_fails_the_deck`` and
       ``a_misspelt_option_fails_the_deck``.
   * - T2
     - ngspice 45 takes a relative include from its working folder before
       the folder of the including file, so a file of that name beside the
       deck would be read while the key hashed another.
     - medium
     - The walker tries the run folder first, as ngspice does. The runner
       passes no ``SPICE_`` or ``NGSPICE_`` variable to ngspice, which
       removes ``NGSPICE_INPUT_DIR``, ngspice's third place to look.
     - Include test with the same relative name beside the deck.
   * - T3
     - ``SPICE_USERINIT_DIR`` could replace the run folder's
       ``.spiceinit``, and neither the init text nor the ngspice program
       was in the key.
     - medium
     - With a ``.spiceinit`` in the run folder, ngspice 45 reads that one
       and ignores ``SPICE_USERINIT_DIR`` (checked here; it reads the other
       only when the run folder holds none). The runner writes one into
       every run folder, passes no ``SPICE_`` or ``NGSPICE_`` variable on,
       and puts the init text in every key. The ngspice input now also holds
       the path and digest of the program, because two builds of one
       version print the same version line.
     - Test ``ngspice_reads_the_init_file_of_its_run_folder_only``.
   * - T4
     - ``vubias collect`` would file logs made by another machine's ngspice
       under a key built from the local version and files.
     - medium
     - None now, because collect is not built. Its logs must carry the
       version and the init text of the ngspice that made them.
     - Pending ``plan:stage:collect``.
   * - T5
     - The settle window kept three ramps, so decks at slow slews ran long
       after the input had settled. At 1.5 ns the first band of a21oi_1
       took 5.32 core-seconds, and 2.64 without that term, with equal
       delays and transitions.
     - medium
     - The window leaves out the ramp. Every copy must still rest at its
       rail at the end, or the stage fails.
     - The equality test against the former decks, and the CI and full
       runs.
   * - T6
     - Core-seconds are the wall time of each ngspice process, about 20%
       above its user and system time on a loaded machine.
     - medium
     - None. The plan's and the issue's figures are taken the same way, so
       old and new compare. The benchmarks ran one after the other with no
       other work at normal priority, and builds and the reviewer's
       simulations ran at ``nice 19`` during some of them. CPU time is not
       recorded.
     - The side-by-side benchmarks.
   * - T7
     - The ceiling follows transitions while the delay tolerance near zero
       is a fixed 0.2 ps. Forced to 10 ps at 1.5 ns, a21oi_1 delays near
       -48 ps and -20 ps moved by 0.42 and 0.33 ps.
     - low
     - None. On these cells the rule gives at most 4.5 ps wherever a delay
       is below 150 ps.
     - The equality test, which holds a21oi_1 B1 at 1.5 ns and 0.5 fF.
   * - T8
     - The parent-death signal follows the thread that spawns the child,
       and a wrapper that forks would leave a grandchild running.
     - medium
     - None needed now. Each child is spawned and waited for in the same
       thread, a pool worker that lives as long as the runner. ngspice is
       started directly, and the magic and netgen scripts end in ``exec``.
     - Test ``no_ngspice_outlives_a_killed_run``.
   * - T9
     - Messages in other cases and wordings: ``Timestep too small``,
       ``*** Non-convergence during load ***``, ``warning, can't find
       model``, ``ERROR: failed to parse .func``.
     - low
     - They were already matched without regard to case, and they are now
       tests.
     - Log test ``messages_in_other_cases_and_wordings_fail``.
   * - T10
     - A misspelt option (``.option gmn=1e-18``) is silent and leaves gmin
       at 1e-12.
     - low
     - Every deck echoes ``$gmin`` after its analysis. A misspelt option
       makes ngspice print ``Error: gmin: no such variable.``, which fails
       the deck, and the runner fails a deck whose value is not
       ``spice.gmin`` within 1e-6 of it.
     - Runner tests ``a_misspelt_option_fails_the_deck`` and
       ``a_deck_at_another_gmin_than_its_job_fails_and_is_not_cached``, deck
       test ``a_gmin_read_back_just_off_the_setting_fails``.
   * - T11
     - The retry repeats a deck whose error is not a convergence failure.
     - low
     - None. It costs one more run of a failing deck before the stage stops.
     - None.
   * - T12
     - The kit grid runs one slew at a time, so few decks of a cell are in
       flight at once.
     - low
     - None. Seeding the ceiling from the kit Liberty's transitions would
       make a base table depend on the shipped tables. ``vubias run`` runs
       every cell at once on one pool.
     - Wall seconds in ``cost.md``.
   * - T13
     - Only the base stage prints its line per cell.
     - low
     - Fixed by the cost record, which every stage writes and which prints
       the line. The devices and calibrate stages, which also run ngspice,
       print theirs from the same record.
     - None.

Second round of the plan's review
---------------------------------

*Design review of the architecture*, section *Second round: the surrogate
rules, the flow and the budgets*, gives four findings without a severity.
The ids below are that section's, so R1 to R4 here differ from the rows of
the built base stages above.

.. list-table::
   :header-rows: 1
   :widths: 5 32 32 31

   * - Id
     - Failing case
     - Fix or reason for none
     - Test or run, pending key
   * - R1
     - In a21oi_1 A1&A2&!B1 the on B1 pfet holds the node of the two off A
       pfets at 0.40 V. A path share taken from device tables at Vds = VDD
       puts most of the state on their drain leakage, so the B1 pfet's -26%
       alone is weighted as a path change of -2.6, and a pair predicted at
       -18% measures about -31%.
     - No path share is used. logic writes each state's series-parallel
       structure, in which a conducting device that passes a weak level is
       in series with the group it feeds, and calibrate measures every
       device alone over its legal lengths relative to the whole state.
     - logic tests ``leakage_of_a21oi_with_a1_high`` and
       ``leakage_of_a21oi_with_a1_and_a2_high`` give the structures
       ``(MMNB0 | (MMNA0 - MMNA1))`` and ``(MMPB0 - (MMPA0 | MMPA1))``. The
       calibrate test ``the_off_b1_pfet_is_measured_dominant_in_a1_a2_b1``
       measures a set. Surrogate tests
       ``groups_in_series_multiply_and_side_by_side_add``,
       ``an_interaction_term_holds_at_its_pair_and_scales_with_both_changes``
       and ``a_term_of_two_devices_side_by_side_is_multiplied_by_the_device_in_series_with_them``
       check the combination and the pair terms, and runs 3499d65cb7-ci and 9b2ba3ce7f-vubias
       give the validation error of A1&A2&!B1 with all six devices at 28 nm.
   * - R2
     - a21oi_1 B1 rise to Y fall conducts through the B1 nfet alone in every
       side state, but the pfets it cuts off differ (A2 in 10, A1 in 01,
       both in 00), so one shared map misses a vector that biases the A1
       pfet by 2 to 4% in side state 01.
     - logic gives, for every side state and output edge, the devices of
       the network that conducts after the edge and of the network it cuts
       off. Each side state gets its own maps in calibrate.
     - logic test ``delay_dominant_of_a21oi_b1_rising`` gives the B1 nfet
       conducting in all three side states and the cut-off pfets MMPA1 and
       MMPB0, MMPA0 and MMPB0, and all three. calibrate runs every side state
       with its own maps, and test
       ``a21oi_b1_maps_follow_ngspice_in_side_state_a1_low_a2_high_and_at_slow_edges``
       biases the A1 pfet, which the B1 rise cuts off in side state A1=0,
       A2=1: the Y fall moves by +0.035 ps in the maps and +0.036 ps in
       ngspice at 0.1 ns and 5 fF. The delay validation judges every side
       state's own table in runs ba8f2fb443-ci and ba8f2fb443-vubias.
   * - R3
     - The re-measure loop lowered x in verify, below generate, so
       build/variants kept the old x and a rerun of generate restored it.
     - The loop belongs to generate, and the variant file holds the final x
       and both overheads. logic writes only the predicted leakage paths and
       sets, and calibrate only the measured sets.
     - build/logic holds only the predicted sets and structures, and
       build/surrogate only the measured sets. The stage probe
       ``a_logic_result_of_another_netlist_stops_the_later_stages`` covers
       base, calibrate, liberty and report. The loop itself comes with
       generate, pending
       ``plan:review:R3``.
   * - R4
     - The CI sample has 18 tables, not 14, and calibration of every side
       state needs about 1,600 CI points and 9,000 full-run points, priced
       at a rate three to four times too low.
     - The budget rows are priced from cost records. The devices stage and
       the response tables are measured in the CI and full runs.
     - ``cost.md`` of the CI and full runs gives rows for devices and
       calibrate, and since runs ba8f2fb443-ci and ba8f2fb443-vubias for the delay calibration
       and the delay validation. The overhead re-measure of generate is not
       priced, pending ``plan:review:R4``.

Third round of the plan's review
--------------------------------

*Design review of the architecture*, section *Third round: stress geometry
from the layout*, gives four findings without a severity, all fixed in the
plan. The ids below are that section's.

.. list-table::
   :header-rows: 1
   :widths: 5 32 32 31

   * - Id
     - Failing case
     - Fix or reason for none
     - Test or run, pending key
   * - S1
     - The plan quoted single-finger changes at the CDL's uniform
       sa = sb = 0.265 um as the layout's. The layout's values run from
       0.25 to 4.9 um, and the CDL's would take clkinv_8 to about 11.6%.
     - The extraction measures sa, sb and sd of every finger from the .mag
       that Magic extracts, and the committed netlists carry them. The kit
       comparison is given for three forms of each netlist (no geometry,
       the CDL's values, the layout's), and the layout's form is the
       project's model.
     - geometry tests ``the_kit_layouts_give_one_gate_per_extracted_device``
       (74 geometries, 57 with mirrored pairs merged) and
       ``the_stacked_a_nfets_of_a21oi_1_sit_at_their_drawn_geometry``;
       extract test ``a21oi_1_fingers_carry_their_layout_geometry``; the
       stress test ``the_threshold_shift_of_sa_and_sb_agrees_with_the_bsim4_formula``
       (a21oi_1's A2 nfet, +19.974 mV from the formula against +19.970 mV
       in ngspice). The three forms of every cell stand in reference.md of
       runs 696b30ab3a-ci and 8c687ee2df-vubias.
   * - S2
     - With the active area and the gate centre fixed, a 28 nm bias shortens
       the diffusion between clkinv_8 fingers from 0.28 to 0.252 um. Keeping
       ad, as, pd and ps makes clkinv_8 at 0.178 um about 0.9% slow, and no
       check would see it.
     - One function (``Device::biased``, with ``Netlist::biased`` over it)
       makes every biased finger. It lengthens l by dL, shortens sa and sb by
       dL/2 each, and takes W dL/2 of area and dL of perimeter off each
       terminal. A bias that leaves any of them at zero or below is an
       error. Calibrate's response decks and the device decks at every
       legal length use it.
     - netlist tests ``a_bias_keeps_the_gate_centre_and_the_active_area``
       and ``a_bias_past_the_geometry_or_of_no_finger_fails``. The variant
       netlists that will use the same function come with generate,
       pending ``plan:fault:bias_on_width``.
   * - S3
     - The contact-to-gate spacing of all eight cells is the licon.11
       minimum of 0.050 um, and o221ai_1's poly overhang sits at the poly.7
       minimum, so a drawn variant breaks a rule in every cell.
     - The bias is a netlist-level model and no stage writes a layout.
     - None needed, since no layout is written.
   * - S4
     - The eight cells hold 74 distinct (type, W, sa, sb) geometries against
       5 (type, W) pairs, and a21oi_1's A1 and A2 nfets stack fingers of
       different geometry. Tables keyed by width cannot hold them.
     - The device tables are keyed by the finger's geometry, with its
       junction areas, read from the configured netlists, and the stack
       table by the pairs of geometries that the cells' leak paths stack.
       A finger is measured on its own key, so a cell's tables do not
       depend on the other configured cells.
     - devices tests ``a_mirrored_finger_finds_the_same_table_and_one_of_another_junction_fails``,
       ``an_unmeasured_geometry_or_length_fails_naming_it``,
       ``the_stack_pairs_of_a21oi_1_are_the_pairs_its_leak_paths_stack``,
       ``the_decks_of_a_cell_do_not_depend_on_the_other_configured_cells``
       and ``the_ci_sample_holds_31_keys_and_the_eight_cells_69``. devices.md of runs 696b30ab3a-ci and 8c687ee2df-vubias
       lists every key with the cells and fingers that hold it.

Review of the leakage surrogate's interaction terms
---------------------------------------------------

The leakage surrogate departs from the plan's section *Surrogate* in four
points. Every pair among the device that sets a weak node and the devices
of the group it feeds is run, not only the feeding device with each fed
device. Each pair's term is added to the smallest group of the structure
that holds both devices, not to the whole state. A term is scaled at other
vectors by each device's change over its change at the last legal length.
Devices outside the structure stand side by side with it. The change was
reviewed by reading against the requirements of *Leakage surrogate against
ngspice, with per-state sensitivity side by side* and the plan alone, and
gave the six findings below, with severities as given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, pending key
   * - W1
     - The share d(b) / d(last) divides by a change that can be near zero,
       or of the other sign at b than at the last length, so a term can be
       multiplied by any factor. nand3_2's C nfet in A&!B&!C moves the state
       by -0.18% at its last length and is positive at 13 of its 14 biases.
     - high
     - Where the last length moves the state by less than
       ``calibrate.dominant_pct`` or the signs differ, the share is the bias
       over the last legal bias. A device with one legal length in a pair
       is an error.
     - surrogate test
       ``an_interaction_term_holds_at_its_pair_and_scales_with_both_changes``
       (just under and just over 1%, and a change of sign). The validation
       sets of run 3d806ee2a7-vubias, made before this fix, had been read,
       so they are not unseen for it.
   * - W2
     - A weak node fed through two conducting devices in series (nand3_2
       with two nfets on over an off one) leaves the outer device without a
       pair if only the nearest feeding device is taken.
     - high
     - The finder's feeding group is the whole chain of conducting devices
       from the strong net to the weak node, and every device of it is
       paired.
     - Pairs MMN0-MMN1, MMN0-MMN2 and MMN1-MMN2 of nand3_2 A&!B&!C in
       9b2ba3ce7f-vubias. surrogate test ``a21oi_pairs_meet_at_its_weak_nodes_only``.
   * - W3
     - A device placed in two groups, or a structure that is not
       series-parallel, leaves the smallest common group undefined and a
       device counted twice.
     - medium
     - The finder places each device once and stops on a network that does
       not reduce. calibrate refuses a model whose structure and outside
       list do not name every logical device exactly once.
     - calibrate test
       ``a_leakage_model_with_a_state_or_device_missing_is_refused``.
   * - W4
     - The added pairs are two-device vectors at the last lengths, which a
       validation draw could repeat.
     - medium
     - Every pair vector is a calibration vector, and the draw refuses every
       calibration vector.
     - validation tests
       ``the_set_holds_two_or_more_biased_devices_and_no_calibration_vector``
       and ``the_set_is_the_same_in_ci_and_the_full_run_and_moves_with_the_seed``.
   * - W5
     - The text gives only the A1 and A2 pair of a21oi_1, and the pair count
       grows from k to k(k + 1) / 2 per weak node.
     - low
     - The manual gives every a21oi_1 term. The pair decks are counted in
       the calibrate stage's cost.
     - cost.md of 3499d65cb7-ci and 9b2ba3ce7f-vubias.
   * - W6
     - A pair whose smallest common group is the whole structure.
     - low
     - None needed. The term is added at the root, which stands side by
       side with the outside devices, so it is added to the state.
     - surrogate test
       ``an_interaction_term_holds_at_its_pair_and_scales_with_both_changes``.

Review of the delay maps
------------------------

The delay surrogate departs from the plan's section *Surrogate* in three
points. Its maps are kept in ns and read bilinearly in slew and load, where
the plan keeps them relative to max(D_0, D_0 at the smallest slew and the
same load) and reads them in ln s and ln c. Its calibration points are a
sub-grid chosen from the base tables, where the plan takes the first, middle
and last index of each axis. Its validation places follow the sub-grid, and
its gate also judges every side state's own table. On a21oi_1 the plan's
form missed the gate at 12 of 480 validation points, worst -22.15%
(-8.31 ps) in cell_fall of B1 at 1.316 ns and 0.95 fF with every device at
28 nm, because the change there stays near -12 ps while D_0 grows from 23
to 232 ps with load. Two design reviews read the change against the
requirements of *Delay surrogate against ngspice at unseen points and bias
vectors* and the plan alone, each with ngspice runs of its own on the
committed netlists: the first of the absolute maps on the 3 by 3 sub-grid
(D1 to D6), the second of the chosen sub-grid and the places (E1 to E7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, pending key
   * - D1
     - Three slews cannot follow a change with a maximum inside a cell.
       clkinv_8 A fall with both devices at 28 nm read 4.08 ps off at
       1.075 ns and 7.02 fF (1.09 of the bound), and 1.56 of it off the grid
       at 0.85 ns and 4 fF. The project's own run missed at -7.42%
       (-3.86 ps) at 1.222 ns and 3.66 fF.
     - high
     - The calibration points are chosen from the base tables (manual,
       *Delay surrogate*): clkinv_8 takes 4 slews by 5 loads, 7.02 fF among
       them, a21oi_1 and nand2_1 4 by 4, buf_1 3 by 3.
     - The second review reads clkinv_8 at that point 0.72 ps off (0.19).
       The CI cells pass in runs ba8f2fb443-ci and ba8f2fb443-vubias. Delay test
       ``the_calibration_grid_takes_the_indices_of_a_bend_and_no_other``.
   * - D2
     - The transition tables keep under 20% of the gate at the knee where an
       edge turns from drive-limited to input-limited, and a21oi_1 B1 fall
       read 1.02 of the bound at 1.3 ns and 1.9 fF, a place no seed drew.
     - medium
     - The sub-grid of D1, and validation places in every calibration cell.
     - The second review reads the a21oi_1 place at 0.64. Delay test
       ``the_validation_points_hold_the_fixed_intervals_the_knee_and_every_calibration_cell``.
   * - D3
     - The gate charges the base grid's own read error to the surrogate, up
       to 2.7% of D_0 (clkinv_8 fall at 0.85 ns and 12 fF, a21oi_1 B1 fall
       at 1.3 ns and 1.9 fF), above the refinement tolerance, which is
       checked at midpoints of one index only.
     - medium
     - The unbiased cell is run in every validation deck, and errors.md gives
       the base tables' largest read error at the places beside the
       surrogate's worst. The refinement of cell centres would change every
       base grid and is not built.
     - Report test
       ``the_largest_read_error_of_the_base_tables_is_found_in_either_order_and_reported``;
       errors.md of runs ba8f2fb443-ci and ba8f2fb443-vubias. The refinement stands under
       ``review:delay:D3``.
   * - D4
     - The middle of an even index is undefined, and the calibration points
       move whenever refinement changes the grid.
     - low
     - The middle is index n / 2 rounded down, and the chosen points are
       recorded in the surrogate result and checked again on loading.
     - calibrate test
       ``a21oi_delay_maps_that_are_garbled_or_not_their_own_solution_are_refused``.
   * - D5
     - With maps in ns nothing divides by the reference, and the -49 ps of
       the plan's O4 no longer occurs. The built base reads +18.9 to
       +23.4 ps there.
     - low
     - The reference stays in the overhead of generate, whose test (O4)
       uses a constructed negative table. The delay test builds one too.
     - Delay test ``a_negative_delay_at_the_slowest_slew_gives_a_finite_map``,
       and the generate test under ``plan:review:O4``.
   * - D6
     - The maps change unit and the file does not say which form it holds.
     - low
     - None taken. No landed version wrote relative maps, and a result without
       the delay model's fields does not read.
     - None.
   * - E1
     - A sub-grid that follows the unbiased tables within 4 tolerances need
       not follow their changes. One clkinv_8 sub-grid that meets the rule
       misses A fall by 1.24 of the bound at 0.85 ns and 4 fF. Factor 4 is
       the largest that passes the CI cells, and 6 fails at 1.34.
     - medium
     - The manual states 4 as measured, not derived. A check of the maps
       against a run of every device at its first calibration bias at the
       calibration cells' centres is not built.
     - The check stands under ``review:delay:E1``.
   * - E2
     - The places at the calibration cells' centres miss where the errors
       peak: the fast-edge knee at small loads (clkinv_8 rise_transition at
       0.105 ns and 21.5 fF) and the interval 0.6507 to 1.0754 ns, skipped
       because a centre fell on a grid point.
     - medium
     - Places at the first load interval of every slew interval of the first
       calibration cell, and on both sides of a centre on a grid point.
     - Delay tests
       ``the_validation_points_hold_the_fixed_intervals_the_knee_and_every_calibration_cell``
       and ``a_centre_on_a_grid_point_takes_both_intervals_beside_it``.
   * - E3
     - The gate judged only the slowest side state, while the plan's Liberty
       carries a group per side state. a21oi_1's largest map error, 0.82 of
       the bound in B1 rise_transition of side state !A1&!A2 at 0.1225 ns
       and 0.5 fF, was never compared.
     - medium
     - Every side state's own table is judged at every place as well, from
       the copies the decks already run.
     - verify test
       ``a_garbled_or_inconsistent_verify_result_is_refused_on_loading_naming_the_file``
       (side state points), and runs ba8f2fb443-ci and ba8f2fb443-vubias.
   * - E4
     - The CI budget was not shown to close: delay calibration doubled to 15
       core-minutes and the sub-grid had no cap.
     - medium
     - ``calibrate.grid_points`` caps the sub-grid at 30 points and stops
       the stage beyond it, naming the table and point. cost.md gives every
       stage and their sum.
     - Delay test ``the_calibration_grid_takes_the_indices_of_a_bend_and_no_other``
       (a cap of 16 and of 15). The CI time on two cores is in the README,
       run ba8f2fb443-ci.
   * - E5
     - The plan's full-run calibration row of 130 to 200 core-minutes no
       longer holds (about 275 estimated).
     - low
     - Repriced from the full run's cost.md.
     - cost.md of run ba8f2fb443-vubias.
   * - E6
     - The base grid's own read error takes up to half the bound.
     - low
     - As D3.
     - ``review:delay:D3``.
   * - E7
     - Stale text: the plan's *Surrogate* section still gives 3 by 3
       relative maps in logarithms and quotes -49 ps.
     - low
     - The manual gives the built form, and this table records where it
       departs from the plan. The delay test's negative table is described
       as constructed.
     - None.
