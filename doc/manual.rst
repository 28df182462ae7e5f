vubias reference manual
=======================

vubias characterises sky130_fd_sc_hd cells at the tt corner of the sky130A
kit and writes Liberty for them. Each cell is extracted from the kit layout
with Magic, compared with the kit CDL by netgen, and evaluated at switch
level to find its function and timing arcs. Its delay, slew, leakage and pin
capacitance come from the project's own ngspice runs on the extracted
netlist, and no table value is taken from a shipped library. The kit Liberty
supplies the header, the thresholds, the driver waveform and the starting
index grids, and it is the reference the results are compared with. This
release writes the unbiased base library and builds both halves of the
surrogate that will predict the gate-length-biased variants, each checked
against ngspice at bias vectors and points that calibration never ran. The
variants and their stages are listed in ``signoff/pending`` until they are
built.

Every stage is a subcommand of ``vubias`` and passes its results to the
next through files under ``build/``. Each result records the inputs it was
made from, and a stage that reads a result checks those inputs first. Paths
are relative to the working folder, so every command is run from the
project root.

Stages and files
----------------

.. list-table::
   :header-rows: 1
   :widths: 10 22 34 34

   * - Stage
     - Command
     - Reads
     - Writes
   * - kit
     - ``vubias kit``
     - ``sky130.lib.spice`` and ``continuous/models_fet.spice`` of
       ``libs.tech/combined``, the kit Liberty under
       ``libs.ref/sky130_fd_sc_hd/lib``
     - ``build/kit.json``
   * - extract
     - ``vubias extract CELL``
     - the kit layout ``mag/CELL.mag``, the kit CDL, the Magic rc file and
       the netgen setup of sky130A
     - ``tests/cases/CELL.spice`` (committed)
   * - extract check
     - ``vubias extract CELL --check``
     - the same as extract, and ``tests/cases/CELL.spice``
     - nothing, and a difference is an error
   * - logic
     - ``vubias logic CELL``
     - ``build/kit.json``, ``tests/cases/CELL.spice``, the kit CDL
     - ``build/logic/CELL.json``
   * - devices
     - ``vubias devices``
     - ``build/kit.json``, ``tests/cases/*.spice`` and
       ``build/logic/*.json`` of the configured cells
     - ``build/devices.json``
   * - base
     - ``vubias base CELL``
     - ``build/kit.json``, ``build/logic/CELL.json``,
       ``tests/cases/CELL.spice``, ``signoff/vubias.limits.toml``
     - ``build/base/CELL.json``, decks and logs in ``build/runs/``,
       measures in ``build/cache/``
   * - forms
     - ``vubias forms CELL``
     - ``build/kit.json``, ``build/logic/CELL.json``,
       ``tests/cases/CELL.spice``, the kit CDL
     - ``build/forms/CELL.json``
   * - calibrate
     - ``vubias calibrate CELL``
     - ``build/kit.json``, ``build/logic/CELL.json``,
       ``build/base/CELL.json``, ``build/devices.json``,
       ``tests/cases/CELL.spice``, ``signoff/vubias.limits.toml``
     - ``build/surrogate/CELL.json``
   * - verify
     - ``vubias verify CELL``
     - ``build/kit.json``, ``build/logic/CELL.json``,
       ``build/base/CELL.json``, ``build/surrogate/CELL.json``,
       ``tests/cases/CELL.spice``, ``signoff/vubias.limits.toml``
     - ``build/verify/CELL.json``
   * - liberty
     - ``vubias liberty``
     - ``build/kit.json``, ``build/logic/*.json``, ``build/base/*.json``,
       ``tests/cases/*.spice``, ``signoff/vubias.limits.toml``
     - ``build/lib/CORNER/vubias_base.lib``, ``build/netlists/CELL.spice``,
       ``build/liberty.json``
   * - report
     - ``vubias report [--signoff FILE]``
     - ``build/kit.json``, ``build/logic/*.json``, ``build/base/*.json``,
       ``build/devices.json``, ``build/surrogate/*.json``,
       ``build/verify/*.json``, ``build/forms/*.json``,
       ``tests/cases/*.spice``, ``build/cost/*.json``, and the sign-off
       report ``FILE`` when given
     - ``reference.md``, ``cost.md``, ``devices.md``, ``dominant.md``,
       ``sensitivity.md`` and ``errors.md`` in ``reports/RUN/``, and the
       error histograms as pictures in ``build/reports/RUN/``
   * - run
     - ``vubias run``
     - all of the above
     - all of the above, for every configured cell

``--config FILE`` selects a configuration and ``--jobs N`` sets the number
of ngspice workers, which is the core count when it is left out. Without
``--config`` the copy of ``config/vubias.toml`` compiled into the binary is
used, so a change to that file takes effect after a rebuild.
``config/ci.toml`` is the CI sample.

One vubias process at a time works on a build folder. Every command takes
an flock(2) lock on ``build/vubias.lock`` before its stage starts and holds
it until the process ends, and it writes its process id and command line
into that file. A second command on the same folder stops with an error
that names the running one, for example ``build/ is in use by vubias
process 1234 (vubias --config config/ci.toml devices); one process runs per
build folder``. The kernel releases the lock when the holder ends, however
it ends, so a file left by a killed process does not block the next run.
Two processes on one folder would run decks of the same names in the same
run folders and could cache each other's measures.

The extract, logic and base stages refuse a cell that the configuration does
not name. ``vubias run`` reads the kit, then for each cell extracts it when
``tests/cases/CELL.spice`` is missing, or else runs the re-extraction check,
and writes its logic. The devices stage runs next. Then every cell runs its
base stage and, once that ends, its calibrate and verify stages, all cells
at once on one ngspice runner with one pool of workers. A cell whose base,
calibrate or verify stage fails does not keep the others from writing their
results, but the run stops before the liberty stage with every failure
listed. The run ends with the liberty and report stages, and it prints the
wall time of the base, forms, calibrate and verify stages, of the delay
calibration and of the delay validation, and the ngspice core-minutes each
used. A cell whose leakage or delay surrogate misses its validation bound
must stand in ``signoff/pending`` as described in `Verify stage`_, and the
run fails after its reports are written when the list and the results
disagree. Within ``vubias run`` every
result is handed to the next stage in memory and is also written to
``build/``. ``vubias liberty`` and ``vubias report`` run alone read the
results back from ``build/`` with the checks of `Stage results`_.

Configuration
-------------

A configuration is a TOML file. It is checked as it is read, before any
stage runs. Unknown keys are refused, and so is a value that the table does
not accept. A refusal names the key, and for a number its range. Both ends
of a range are included, and a NaN or infinite number lies outside every
range. ``PDK_ROOT`` must be set and must hold the kit named by ``kit.pdk``.

.. list-table::
   :header-rows: 1
   :widths: 18 38 24 20

   * - Key
     - Meaning
     - Accepted
     - Value in ``vubias.toml`` and ``ci.toml``
   * - ``name``
     - Name of the configuration, the last part of the report folder name
     - Not empty, ASCII letters, digits, ``-`` and ``_`` only
     - ``vubias`` and ``ci``
   * - ``cells``
     - Cells characterised, in the order they are written
     - At least one, each once, each beginning with ``kit.library``
       followed by ``__``
     - eight cells, and the four of the CI sample
   * - ``kit.pdk``
     - Process kit folder under ``$PDK_ROOT``
     - Not empty, without ``/`` or white space
     - ``sky130A``
   * - ``kit.library``
     - Standard-cell library of the kit
     - Not empty, without ``/`` or white space
     - ``sky130_fd_sc_hd``
   * - ``kit.corner``
     - Section of ``sky130.lib.spice`` copied into every deck, and the
       corner of the kit Liberty
     - Not empty, without ``/`` or white space
     - ``tt``
   * - ``kit.liberty``
     - Kit Liberty read for the header, functions, grids and reference tables
     - Not empty, without ``/`` or white space
     - ``sky130_fd_sc_hd__tt_025C_1v80.lib``
   * - ``kit.devices``
     - Device types whose model bins are read, as named in
       ``models_fet.spice``
     - At least one, each once
     - ``nfet_01v8``, ``pfet_01v8_hvt``
   * - ``base.refine_pct``
     - A midpoint is added to an index where ngspice departs from the
       straight line between its neighbours by more than this (%)
     - 0.1 to 50
     - 2.0
   * - ``spice.gmin``
     - ``gmin`` of every deck (S), and of the sign-off's simulations
     - 1e-24 to 1e-12
     - 1e-18
   * - ``base.max_index_points``
     - Most points on either index of a cell's tables
     - 2 to 32, a whole number
     - 20
   * - ``base.load_bands``
     - Bands into which the loads of one input slew are split, one arc
       deck each
     - 1 to 8, a whole number
     - 5
   * - ``base.step_share``
     - Ceiling of the transient time step as a share of the fastest output
       transition nearby (see `Arc deck`_)
     - 0.001 to 0.1
     - 0.03
   * - ``base.min_step_ps``
     - Floor of that ceiling, and the ceiling where no transition is known
       yet (ps)
     - 0.1 to 100
     - 2.0
   * - ``base.max_step_ps``
     - Cap of that ceiling (ps)
     - 0.1 to 100, and at least ``base.min_step_ps``
     - 10.0
   * - ``devices.step_nm``
     - Length grid of the device and response tables (nm)
     - 0.5 to 50
     - 2.0
   * - ``devices.r_load_ff``
     - Load that R is measured with (fF)
     - 1 to 1000
     - 20.0
   * - ``devices.vt_gate_volts``
     - Gate voltage of Ivt (V)
     - 0.1 to 1.8
     - 0.6
   * - ``devices.fit_residual_pct``
     - A quadratic fit in L is kept where its worst residual is under this
       (%)
     - 0.01 to 10
     - 1.0
   * - ``calibrate.dominant_pct``
     - A device is leakage-dominant in a state whose leakage its length
       sweep moves by more than this (%)
     - 0.01 to 50
     - 1.0
   * - ``verify.seed``
     - Seed of the validation sets
     - 0 to 9223372036854775807
     - 16180
   * - ``calibrate.grid_tolerances``
     - The delay maps are calibrated on a sub-grid of the base grid from
       which every unbiased table reads within this many arc tolerances
     - 0.5 to 50
     - 4.0
   * - ``calibrate.grid_points``
     - The most calibration points of a cell's delay maps
     - 9 to 400
     - 30
   * - ``verify.vectors``
     - Bias vectors in each cell's validation set
     - 24 to 400
     - 24
   * - ``verify.delay_vectors``
     - The first vectors of the set that the delay validation simulates, at
       most ``verify.vectors``
     - 8 to 400
     - 8

The full configuration holds a21oi_1, nand3_2, mux2i_1, o221ai_1, xnor2_1,
clkinv_8, nand2_1 and buf_1, and the CI sample holds a21oi_1, clkinv_8,
nand2_1 and buf_1, all with the ``sky130_fd_sc_hd__`` prefix.

Stage results
-------------

Every JSON result under ``build/`` is written as
``{"inputs": {...}, "result": {...}}``. ``inputs`` maps the name of each
input to its value when the stage started. A file is named by its path,
relative to the project root when it lies inside it, and given as
``sha256:HEX`` of its contents. A configuration section is given as JSON
text, a limit by the value of the specification's ``[limits]``,
``PDK_ROOT`` as it is set, and ngspice by the version line of
``ngspice -v``. The model files are given as one ``sha256:HEX`` over the
path and digest of every file that the corner's section of
``sky130.lib.spice`` reaches, nested includes too (119 files and 2.9 MB for
tt).

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Result
     - Inputs, in the order they are checked
     - Made by
   * - ``build/kit.json``
     - configuration section ``kit``, ``PDK_ROOT``, ``sky130.lib.spice``,
       ``continuous/models_fet.spice``, the kit Liberty, the model files
     - ``vubias kit``
   * - ``build/logic/CELL.json``
     - ``build/kit.json``, ``tests/cases/CELL.spice``, the kit CDL
     - ``vubias logic CELL``
   * - ``build/base/CELL.json``
     - ``build/kit.json``, ``tests/cases/CELL.spice``,
       ``build/logic/CELL.json``, configuration sections ``spice`` and
       ``base``, limits ``arc_error_pct`` and ``arc_error_ps``, ngspice
     - ``vubias base CELL``
   * - ``build/forms/CELL.json``
     - ``build/kit.json``, ``tests/cases/CELL.spice``,
       ``build/logic/CELL.json``, the kit CDL, configuration sections
       ``spice`` and ``base``, ngspice
     - ``vubias forms CELL``
   * - ``build/devices.json``
     - ``build/kit.json``, ``tests/cases/CELL.spice`` and
       ``build/logic/CELL.json`` of every configured cell, configuration
       sections ``devices`` and ``spice``, ngspice
     - ``vubias devices``
   * - ``build/surrogate/CELL.json``
     - ``build/kit.json``, ``tests/cases/CELL.spice``,
       ``build/logic/CELL.json``, ``build/base/CELL.json``,
       ``build/devices.json``, configuration sections ``spice``, ``base``,
       ``devices`` and ``calibrate``, limits ``arc_error_pct`` and
       ``arc_error_ps``, ngspice
     - ``vubias calibrate CELL``
   * - ``build/verify/CELL.json``
     - ``build/kit.json``, ``tests/cases/CELL.spice``,
       ``build/logic/CELL.json``, ``build/base/CELL.json``,
       ``build/surrogate/CELL.json``, configuration sections ``spice``,
       ``base`` and ``verify``, limits ``arc_error_pct`` and
       ``arc_error_ps``, ngspice
     - ``vubias verify CELL``
   * - ``build/liberty.json``
     - ``build/kit.json``, configuration ``cells``, limit
       ``reference_extracted_pct``, and for each configured cell
       ``tests/cases/CELL.spice``, ``build/logic/CELL.json`` and
       ``build/base/CELL.json``
     - ``vubias liberty``

A stage that reads a result computes each of its inputs as it is now and
compares it with the record. The first difference stops the stage with a
message that names the result, the input and the command that makes the
result again. A stage reads upstream first (``build/kit.json``, then the
logic result, then the base result), so the message names the earliest
stale stage. ``build/liberty.json`` records what the liberty stage wrote,
and no stage reads it.

The base, forms, calibrate and verify results are also checked against the
logic of their cell, because a result with a damaged body still carries a
good record. A base result must hold every state, arc, side state and input
of the logic exactly once, every table on the result's own grid with finite
values, and a positive leakage for every state. A forms result must hold
the none and cdl forms once each, and each of them every state, arc and
side state as a base result does. A calibrate result must hold a response
table for every logical device, taken at exactly the legal lengths that the
kit's model bin and ``devices.step_nm`` give it, the configured
``devices.step_nm`` and ``calibrate.dominant_pct``, and the moves and the
device-level estimate of every state. Its moves, one-step changes and
dominant devices must be those that its responses and the base result give,
and its leakage model must hold each state's structure and interaction pairs
as the logic gives them, each term equal to the one its own pair run gives.
Its delay maps must cover every table of the logic and every device with a
legal bias, on the calibration points that the base tables and the
configured tolerance give, each a and g equal to the solution of its own
changes.
A verify result must hold every state of the logic exactly once in each
vector, with a positive ngspice and a finite surrogate figure, the gate of
`Verify stage`_, and the worst state and verdict that its validation
vectors give. Its validation vectors must be the configured set, drawn again
from ``verify.seed`` and the response tables, in its order, and its steps
those that the set gives. Every surrogate figure must be the surrogate's own
prediction at its vector, and every calibration step the response table's.
Its delay validation must hold the configured vectors and the places that
the seed and the calibration points give, one point of every vector, place,
arc and table in order, each surrogate figure equal to the written table of
its vector read there, the specification's arc tolerance as its gate, and
the worst point and verdict that the points give.
Each of these stages checks its own result
before writing it, every stage that reads one from ``build/`` checks it
again, and the liberty stage also checks the cells that ``vubias run``
hands it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Found
     - Message
   * - Result missing
     - ``RESULT is missing; run `COMMAND```
   * - Result that does not parse
     - ``RESULT cannot be read as a result of this vubias; run `COMMAND```
   * - File input changed
     - ``RESULT was made from another FILE; run `COMMAND```
   * - Configuration section changed
     - ``RESULT was made for KEY = OLD where the configuration now gives
       NEW; run `COMMAND```, with every changed key of the section
   * - Cell list changed
     - ``RESULT was made for another configuration cells (OLD); run
       `COMMAND```
   * - Limit, ``PDK_ROOT`` or ngspice changed
     - ``RESULT was made with NAME OLD, which is now NEW; run `COMMAND```
   * - A model file changed, at any depth
     - ``RESULT was made from other model files; run `COMMAND```
   * - An input that cannot be read now, such as a deleted file
     - ``RESULT was made from NAME, which cannot be read now; run
       `COMMAND```, with the cause below it
   * - Input not recorded
     - ``RESULT does not record its input NAME; run `COMMAND```
   * - Other inputs recorded
     - ``RESULT records other inputs (NAMES) than this stage reads; run
       `COMMAND```
   * - Configured cell not in the kit reading
     - ``CELL is not in build/kit.json; run `vubias kit```
   * - Base, forms, calibrate or verify result without an item of the
       logic, or with one twice
     - ``RESULT does not match the logic of CELL; run `COMMAND```, with the
       item below it, for example ``the leakage of state A&B in the base
       result of CELL is missing``

Two examples::

    build/logic/sky130_fd_sc_hd__nand2_1.json was made from another tests/cases/sky130_fd_sc_hd__nand2_1.spice; run `vubias logic sky130_fd_sc_hd__nand2_1`
    build/kit.json was made for kit.corner = "tt" where the configuration now gives "ss"; run `vubias kit`

Every result, the library, the netlists under ``build/netlists``, the report
and a committed netlist written by ``vubias extract`` are written under a
temporary name beside the target and then renamed over it, so a failed or
killed stage leaves the old file whole. JSON numbers are read back exactly
(serde_json with ``float_roundtrip``), so a value read from ``build/`` or
from the cache equals the value that was written.

Kit reading
-----------

Model lines
~~~~~~~~~~~

The decks do not call ``.lib sky130.lib.spice tt``. The kit stage copies the
section named by ``kit.corner`` from ``sky130.lib.spice`` instead, keeping
its ``.param`` lines and turning each ``.include`` into an absolute path,
and every deck starts with these lines, because the ``.lib`` call is slow to
load. With ngspice-45 on the project machine, an operating point of one nfet
took 4.9 to 6.4 s through the ``.lib`` call and 0.19 to 0.30 s through the
copied lines, one ngspice at a time. Any other line inside the section, an
included file that does not exist, or a section without ``.endl`` is an
error.

Model bins
~~~~~~~~~~

For each of ``kit.devices`` the stage finds the one subcircuit in
``continuous/models_fet.spice`` named after the device (with or without the
``sky130_fd_pr__`` prefix) and reads every ``.model`` inside it. A bin keeps
its number, taken from the model name's suffix, and its ``lmin``, ``lmax``,
``wmin`` and ``wmax`` in um. The conversion shifts the decimal exponent
rather than multiplying, so ``1.5E-7`` becomes exactly 0.15. A bin holds a
device when ``lmin <= l < lmax`` and ``wmin <= w < wmax``, with bounds equal
within 1e-9 of their size counting as equal. The bins are stored in
``build/kit.json``, and the logic stage looks up the bin of every finger.

Liberty header
~~~~~~~~~~~~~~

The kit Liberty must give ``time_unit`` 1ns, ``voltage_unit`` 1V,
``leakage_power_unit`` 1nW and ``capacitive_load_unit`` (1, pf), at least one
``voltage_map`` and exactly one ``normalized_driver_waveform``. Its
``default_operating_conditions`` must begin with ``kit.corner`` and an
underscore (``tt_025C_1v80`` for ``tt``), so a Liberty of another corner
than the copied models is refused. The stage keeps the nominal voltage and
temperature, the eight input, output and slew thresholds,
``slew_derate_from_library``, the ``voltage_map`` entries and the driver
waveform for the decks. It also keeps the items that every written library
copies:

- the attributes ``technology``, ``delay_model``, the six unit attributes,
  ``define``, ``voltage_map``, ``library_features``, ``in_place_swap_mode``,
  the four input and output thresholds, the four slew thresholds,
  ``slew_derate_from_library``, ``nom_process``, ``nom_voltage`` and
  ``nom_temperature``
- every ``default_*`` attribute except the ``default_wire_load*`` ones
- the groups ``operating_conditions``, ``lu_table_template``,
  ``power_lut_template`` and ``normalized_driver_waveform``.

Kit cells
~~~~~~~~~

For each configured cell the stage reads its area, footprint, pg_pins, pins
with their capacitances, limits, function and related supply pins, its
``leakage_power`` states with ``when``, ``cell_leakage_power``, and the four
delay and transition tables of every timing group. Indices missing from a
table are taken from its template. A cell with a bus or bundle is refused.
Every table of a cell must share the indices of its first ``cell_rise``,
which become the cell's starting grid.

The supply pins are recognised by their ``pg_type`` and not by name. The
``pg_type`` decides the rail each one is tied to in the decks and in the
switch-level evaluation, and the ``voltage_map`` named by the pin's
``voltage_name`` must put the pin on that rail. A ``pg_type`` outside the
table is refused.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 20 22

   * - ``pg_type``
     - Pins per cell
     - Rail and ``voltage_map``
     - Switch level
     - Leakage deck source
   * - ``primary_power``
     - exactly one
     - nominal voltage
     - 1
     - first
   * - ``primary_ground``
     - exactly one
     - 0 V
     - 0
     - second
   * - ``nwell``
     - any
     - nominal voltage
     - no part
     - third
   * - ``pwell``
     - any
     - 0 V
     - no part
     - fourth

Extraction
----------

Magic runs in batch (``-dnull -noconsole``) with the kit's
``sky130A.magicrc``, with ``MAGTYPE=mag`` so that a subcell resolves to its
full layout and never to the abstract view. The script loads
``CELL.mag``, flattens it, and extracts it with no resistance and with
capacitance, coupling included. ``ext2spice lvs`` is followed by
``ext2spice cthresh 0`` so that every capacitor is written. Magic ends a
failing script with exit status 0, so a line of its log that starts with
``Error`` fails the extraction. Magic and netgen run without a time limit
and with standard input closed, so that a Tcl error ends the run instead of
waiting at a prompt.

The extracted netlist is then brought to the kit's form:

- Each port of the kit CDL subcircuit must match exactly one layout port
  without regard to case. The layout port is renamed to the kit spelling in
  every element, the ports take the CDL order, and a layout port that the
  CDL lacks is an error.
- The subcircuit is named after the cell.
- The number of fingers of each model must equal the sum of ``m`` times
  ``mult`` in the CDL. netgen merges parallel fingers and would pass a
  different count of equal total width, so this count is checked on its own.
- Magic lists coupling capacitors in a different order on every run, so
  each capacitor's two nets are put in order and the capacitors are sorted
  by net pair and value and renumbered ``C0``, ``C1`` and on.

An extracted transistor must carry ``ad``, ``as``, ``pd`` and ``ps`` and
may carry no parameter beyond these, ``w``, ``l``, ``sa``, ``sb``, ``sd``,
``m`` and ``mult``, because any other parameter would be lost when the
netlist is written into the decks. netgen then compares the netlist as Magic
wrote it, before any geometry is added, with the CDL subcircuit, whose
uniform ``sa``, ``sb`` and ``sd`` are taken out. It runs with the kit's
``sky130A_setup.tcl`` and ``ignore class c`` because the parasitic
capacitors have no schematic counterpart. netgen exits with 0 whatever it
finds, so the extraction passes only when the last ``Final result:`` line
reads ``Circuits match uniquely.`` and no line reports a mismatch, a
property error or a ``delta=``.

The stress geometry is measured on the same ``.mag`` view that Magic
extracts. The layout unit is 0.01 um scaled by the file's ``magscale`` line
(0.005 um for the kit cells). A gate is a connected region of a transistor
layer (``scnmos``, ``scpmoshvt``), and its active area is the diffusion and
diffusion contact of its polarity together with every channel of that
polarity. The channel length runs between the two opposite sides at which
active area abuts the gate. Along the length, ``sa`` and ``sb`` follow the
active area from each gate edge to its end, ``sa`` on the side of lower
coordinate (left for the vertical poly of these cells) and ``sb`` on the
other. The length-of-diffusion terms of BSIM4 are symmetric in ``sa`` and
``sb``, so this choice of side does not change a simulation. Where the
distance varies across the width, the finger takes BSIM4's equivalent for
an irregular active area, the ``s`` for which 1/(s + L/2) equals the mean
of 1/(s(y) + L/2) over the width. ``sd`` is the smallest spacing to another
gate in the same active area on either side, and is left out where there
is none. A gate with active area on one side of its length only, on no two
opposite sides, or over part of its width only, a gate that is not a
rectangle, and a layout with a subcell stop the extraction, named by layer
and position. Over the eight cells ``sa`` and ``sb`` run from 0.254 to
4.885 um, in 74 distinct (type, W, sa, sb) geometries, 57 with mirrored
pairs merged.

Each finger then takes ``sa``, ``sb`` and ``sd`` of its own gate in the
``.mag`` view. ext2spice writes its transistors without positions, so every
finger is matched to a ``device`` record of the ``.ext`` file that Magic
leaves beside the netlist. Only ``msubckt`` records of a transistor model
with exactly two diffusion terminals are read. ext2spice writes the second
terminal as drain and the first as source, and the ``parameters`` line of
every model must map the first terminal's area and perimeter to ``as`` and
``ps`` and the second's to ``ad`` and ``pd``. The port renames above are
applied to the record's nets, and a finger and a record match when model,
drain, gate, source and body nets, ``w``, ``l`` and both terminals' areas
and perimeters agree on the layout grid. Fingers that agree in all of these
are in parallel, and any matching among them gives the same circuit. The
record's position box must lie in exactly one gate of the ``.mag`` view,
and that gate's length and width must equal the record's ``l`` and ``w`` to
half a layout unit. The finger's ``sa``, ``sb`` and ``sd`` are rounded to
0.01 nm, so that the width-weighted figures of an irregular active area
read back as written. The extraction stops, naming the line or the finger,
at a garbled or missing ``.ext`` file, an unknown device kind, a finger
with no record, a record matched twice or to no finger, an ``.ext`` device
at no gate, two records in one gate, or a gate of another size. The
written text must read back as the netlist it was written from. When any
step fails, the scratch folder with the tool logs is kept under the system
temporary folder and named in the error.

The netlists of the configured cells are committed in ``tests/cases/``. The
first line of each is its title line, which names the generator and the
Magic version::

    * extracted by vubias extract from CELL.mag with Magic VERSION, capacitance only, sa, sb and sd from the layout

The re-extraction check extracts the cell again, through netgen, and
compares the result with the committed file. The title line is compared
first, so a different Magic version fails the check. Then come the
subcircuit name and ports, and then every element in its written form, and
the first difference is reported. ``vubias run`` applies this check to every
committed netlist, and ``vubias extract CELL`` overwrites the committed file.

The logic stage and every later stage that reads a committed netlist check
the geometry of its fingers first, so that a hand-edited file is caught
without Magic. Each finger must give ``sa`` and ``sb``, both positive, and
its active area along the length, ``sa + l + sb``, must not be longer than
the cell is wide. The width is the cell's kit Liberty ``area`` over the row
height of sky130_fd_sc_hd (2.72 um), and another library is refused because
its row height is not known. ``sd`` may be absent, because the extraction
gives it only where the active area holds a next gate. A netlist that fails
stops the stage with an error that names the file and the finger. The none
form of `Netlist forms`_, which has no such geometry, is made from the
checked netlist within the forms stage.

Logic
-----

The logic stage reads the committed netlist, the cell's CDL subcircuit and
the output function of the kit Liberty, and writes the cell's inputs,
output, truth table, function, arcs, logical devices, delay-dominant devices
and predicted leakage paths.

Ports
~~~~~

The extracted and CDL ports must be the same set. The pg_pins of the kit
cell are the supplies. The output is the signal port that lies on a
transistor channel. When the CDL has a ``*.PININFO`` line, its one output
must be such a port, and otherwise exactly one such port must exist. The
other signal ports are the inputs, in CDL port order, and a cell may have at
most 12.

Switch-level evaluation
~~~~~~~~~~~~~~~~~~~~~~~

Every input vector is evaluated on the extracted netlist. The
``primary_power`` pin is 1, the ``primary_ground`` pin is 0, and each input
is a source at its value. An nfet conducts with its gate at 1 and a pfet
with its gate at 0. A net reached through conducting channels from a 1
source is 1, one reached from a 0 source is 0, and the passes repeat until
no level changes, so that a later stage sees the gates set by an earlier
one. The evaluation fails when a conducting transistor joins two sources of
unequal value, when a net is reached from both values, when a gate is left
floating, when the levels do not settle, or when the output is driven
neither way. Bulk terminals take no part in the evaluation, and only the
leakage paths below read them.

Function
~~~~~~~~

The kit function is parsed with the Liberty operators and precedence:
``!`` and postfix ``'`` first, then ``^``, then ``&``, ``*`` or a space, then
``|`` or ``+``. It must agree with the switch-level value at every vector,
and a disagreement names the vector. The function written to the library is
the switch-level one, a sum of products found by Quine-McCluskey, with the
essential prime implicants taken first and then the widest remaining ones.

Arcs, side states and senses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A side state of an input pin is a set of values of the other inputs under
which a change of the pin changes the output. Where the output follows the
pin the side state belongs to the pin's ``positive_unate`` arc, and where it
opposes the pin to its ``negative_unate`` arc. A pin has one arc for each
sense that occurs, so a binate pin (both inputs of xnor2_1, S of mux2i_1)
has two. Side states are listed with the first input as the most
significant digit, and each carries a ``when`` string of the other inputs in
port order, such as ``A2&!B1``.

Logical devices
~~~~~~~~~~~~~~~

Fingers of equal polarity, gate net and channel nets form one logical
device, which keeps its finger names, total width and length. Fingers that
share these nets but differ in model or length are an error. The CDL devices
are grouped the same way. Each extracted group must match a CDL group of the
same model, gate, channel nets, length, finger count and total width (equal
within 1e-9 of their size) under one mapping of the internal nets, which is
found by search. The logical device takes the name of the first, in sorted
order, of the CDL devices it stands for, and lists all of them. A group
without a partner, a different count of groups or internal nets, or no
complete mapping is an error.

Every finger of the committed netlist must also lie in exactly one model bin
of its device type, which is its model without the ``sky130_fd_pr__``
prefix. A finger whose device type is not among ``kit.devices``, or whose
length and width are held by no bin or by two, fails the stage.

Delay-dominant devices
~~~~~~~~~~~~~~~~~~~~~~

For every side state of every arc and for both edges of the pin, the
state before and after the edge is evaluated. Every net that drives a gate,
and the output, is a stage, and each stage whose level changes is listed
with two sets of logical devices. The conducting set holds the devices that
conduct after the edge in the component that joins the node to the rail of
its new level. The cut-off set holds the devices of the component that
joined it to its old rail before the edge and are not in the conducting
set, so a device that stays on but leaves the path is listed. In a21oi_1,
B1 rising with A1=1 and A2=0 conducts through the B1 nfet and cuts off the
B1 and A2 pfets, and with A1=0 and A2=0 it cuts off all three pfets.

Predicted leakage paths
~~~~~~~~~~~~~~~~~~~~~~~

Every state is searched for the paths that can leak, by switch level:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Path
     - Rule
   * - channel
     - A chain of off devices from a net at 1 to a net at 0 whose inner nets
       are floating. Off devices between the same two nets form one bundle,
       and a path is a series of bundles from its high end. A conducting
       device whose two terminals both float is kept in the chain, as in a
       stack with an on device in its middle (nand3_2 with only B high).
   * - weak feed
     - A net that reaches its level only through a conducting device of the
       wrong type (an nfet passing a 1 or a pfet passing a 0) is at a weak
       level. The device or chain of devices that passes it is in series
       with the paths that end at that net.
   * - body
     - An off device with a channel terminal at the level opposite its body
       (an nfet terminal at 1, a pfet terminal at 0) leaks from that
       terminal into VNB or VPB.

The paths are combined into the state's series-parallel structure, in which
paths side by side are in parallel, bundles of one path are in series and a
weak feed is in series with the group it feeds. Each logical device is
placed once, so a body path of a device already placed adds nothing to the
structure, while the list of paths keeps it. The predicted leakage-dominant
devices of a state are the devices of its structure. A network that does
not reduce to series and parallel groups stops the stage, as does a search
past 10,000 paths. In a21oi_1 the structure of A1=1, A2=0, B1=0 is
``(MMNB0 | (MMNA0 - MMNA1))``, with ``|`` for side by side and ``-`` for in
series, and that of A1&A2&!B1 is ``(MMPB0 - (MMPA0 | MMPA1))``.

Decks
-----

All decks are filled from the templates in ``templates/``. An unknown or
unfilled field is an error. The arc, pin capacitance and leakage decks are
built and read in ``src/decks/``, which the base, forms and calibrate
stages share. The arc deck and the pin capacitance deck share
``templates/arc.sp``, whose title line takes the deck kind (``arc deck`` or
``pin capacitance deck``), the cell and the input slew. The leakage deck has
``templates/leakage.sp``, whose title line names the deck kind and the cell.
The title line is followed by the copied kit lines, ``.temp`` at the kit's
nominal temperature, the option line and the committed netlist as a
subcircuit. Every control section ends with ``echo vubias-done``. The
supply is the kit's nominal voltage.

Every deck, device decks included, has the option line
``.option gmin=GMIN noopiter`` with ``spice.gmin`` (1e-18 S), and echoes
``$gmin`` back after its analysis. The runner fails a deck whose log gives
another value (within 1e-6 of it), and a misspelt option leaves no such
variable, whose error line fails the deck as well. At ngspice's default
gmin of 1e-12 S the shunt sets the inner node of a stack that only
subthreshold currents hold at DC: nand3_2 C to Y fall with A and B high
read 89.52 ps at 1075 ps and 0.5 fF, against 93.85 ps at every gmin from
1e-16 down, and the shunts added 3 to 11 pW to a21oi_1 states of 0.22 to
2.7 pW. ``noopiter`` starts every operating point with gmin stepping.
Below about 3e-19 S a first plain Newton attempt found pivots under
``pivtol`` at the inner drain nodes of off nfets in 7 of the 24 a21oi_1
response decks, and the deck then failed on the singular matrix message.
With gmin stepping first, those decks ran without it, and at 1e-18 S every
source current lay within 0.09% of its copy's total of the plain run.

Each deck kind has a test that runs one deck at ``spice.gmin`` and at a
hundredth of it and allows no measure to move by more than 0.1%:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Deck
     - Test, deck
     - Scale of a measure
   * - arc
     - ``an_arc_deck_is_converged_in_gmin``, nand3_2 at 1.5 ns and the
       loads of the first band
     - its own size; the settle voltages against the supply
   * - pin capacitance
     - ``a_pin_capacitance_deck_is_converged_in_gmin``, nand3_2
     - as the arc deck
   * - leakage
     - ``a_leakage_deck_is_converged_in_gmin``, a21oi_1, every state
     - the current drawn by its copy from the sources that deliver into it
   * - response
     - ``a_response_deck_is_converged_in_gmin``, a21oi_1, the last deck of
       the B1 pfet (0.174 to 0.178 um)
     - as the leakage deck
   * - R, Ivt and Ion, Cg, Cj, Ioff, S
     - ``every_device_deck_is_converged_in_gmin``, nfet W 0.65 um and pfet
       W 1.0 um at every legal length
     - its own size; Ioff terminals against the largest terminal current
       of the copy; the R deck's start voltage against the supply

A source current is taken against its copy's total because the input
sources and a body at its own source's potential carry round-off alone
(multiples of 2^-56 A). The largest moves seen were 2.1e-6 (arc), 6.9e-5
(leakage), 1.3e-4 (response) and 6.1e-5 (device decks). The smallest state
of the full run, nand3_2 !A&!B&!C at 10.8 fA, is not resolved to 0.1%: its
VPWR current moves by about 0.02 fA (0.2%) between runs that differ in
``gmin`` or in ``reltol`` alike, which is round-off in that current, and
its own test (``the_smallest_leakage_state_is_converged_in_gmin``) holds
it to 2%.

Arc deck
~~~~~~~~

The loads of one input slew are split into bands, and each band is one arc
deck. A deck holds every arc and every side state at the loads of its band
not yet simulated at that slew, as separate copies of the cell. In each copy every pg_pin is tied to the rail of its
``pg_type`` (see `Kit cells`_), the switching pin has its own source, the
side inputs are tied to the rail of their value, and the output drives its
own load capacitor to ground.

Every (arc, side state, load) has two copies, one for each input edge, and
each copy starts from its own DC operating point with the input at the
level before its edge. Measuring the second edge after the first would leave
charge on internal nodes that no device drives: in mux2i_1 with A0 low and S
high, the node between the A0 and S pfets rests at 0.74 V after an earlier
edge and at 0.48 V from DC, and the rise slew of Y from A1 at 87.8 ps and
1.86 fF reads 121.0 ps against 131.8 ps. The edge starts at 0.1 ns and
follows the kit's ``normalized_driver_waveform`` at that slew, interpolated
in the slew, and the ramp is the waveform's time from 0 to the full swing.
The settle window is::

    settle = 0.5 ns + 8 ns * (largest load of the deck / largest kit load of the cell)

The simulation ends one settle window after the ramp, plus 1% of the window.
Once the ramp has ended the input rests at its rail, so only the output's
own step response is left to settle, and the window does not grow with the
slew. Every copy must still rest at its rail at the end.

A load lies in band k (counted from 0) of ``load_bands`` when it is above
the end of band k - 1 and at most ``last / 2^(load_bands - 1 - k)``, where
``last`` is the cell's largest kit load. The five bands of the
configurations end at 1/16, 1/8, 1/4, 1/2 and 1 of ``last``, so a load on
an edge goes into the lower band and a load just past it into the next.
Each deck therefore stops after the settle window of its own largest load,
and small loads are not simulated for as long as the largest.

The time step ceiling of a deck is ``step_share`` of the fastest output
transition, as tabulated, at the nearest point already simulated below the
deck. That point is at the largest simulated slew not above the deck's
slew, and at that slew at the largest simulated load not above the deck's
smallest load. The ceiling is held between ``min_step_ps`` and
``max_step_ps``, and it is ``min_step_ps`` where no such point exists,
which is the case for the first row of the kit grid. Output transitions grow
with slew and load, so the neighbour's transition is normally no faster than
the deck's own. Once a deck has run, the fastest transition of its own
copies is checked. When it calls for a ceiling more than 10% below the one
used, the deck is run again at that ceiling, and a deck that fails the check
a second time stops the stage. The retry deck is the same deck with a
ceiling of a quarter of that value.

The ceiling follows the output because the input ramp is piecewise linear
and is met exactly at its corners, while the measures read the output
between time points. A ceiling of 1% of the ramp (25 ps at 1.5 ns) read
a21oi_1 B1 to Y fall at 0.5 fF 2.9 ps away from a fine step, where the
delay is near zero. The fastest output transition there is about 150 ps, so
the ceiling is now about 4.5 ps.

Against the former decks, which held every load of a slew, ran to the
settle window of the largest load with three ramps more, and stepped at 1%
of the ramp held between 2 and 5 ps, every point of the four a21oi_1 tables of B1 with
A1&!A2 on the kit grid agrees within 0.28 of the tolerance of 0.5% or
0.2 ps (test ``banded_decks_agree_with_one_deck_per_slew``).

Thresholds come from the kit Liberty, and each copy has four measures.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Measure
     - Quantity
     - Taken from
   * - a
     - Delay of the output edge
     - Input crossing its threshold of that edge
       (``input_threshold_pct_rise`` or ``_fall``) to the output crossing
       the output threshold of its edge
   * - b
     - Transition of the output edge
     - Output crossing the two slew thresholds of its edge, the lower one
       first on a rising edge and the upper one first on a falling edge
   * - e
     - Output voltage before the edge
     - Output at the start of the input edge
   * - f
     - Output voltage at the end
     - Output at the end of the settle window

For a ``positive_unate`` arc the rising input gives ``cell_rise`` and
``rise_transition`` and the falling input ``cell_fall`` and
``fall_transition``, and for a ``negative_unate`` arc the other way round.
Delays and transitions are stored in ns, and transitions are divided by
``slew_derate_from_library``. Measure e must lie within 1% of the supply of
the rail the output leaves and f of the rail it moves to. A copy that has
not settled fails the cell.

Leakage deck
~~~~~~~~~~~~

One leakage deck holds a copy of the cell for every input state. Each
pg_pin and each input port of a copy is on its own node with its own source,
so every current is read on its own, and the output is left open. The
pg_pin sources come first, in the order of `Kit cells`_, each at the voltage
of its ``voltage_map``, and an input source is at the supply or at 0 V. The
deck runs one operating point. The current of a source is taken
as the current it delivers into the cell. The leakage power of a state is the sum over the sources of V times I,
in nW, and the currents of every source are kept in
``build/base/CELL.json``. An operating point has no time step, so the retry
repeats the same deck.

Pin capacitance deck
~~~~~~~~~~~~~~~~~~~~

The pin capacitance deck holds two copies for each side state of each arc,
one for each input edge, at the middle slew of the kit's index of the cell
(entry ``n / 2`` of ``n``, counted from 0) and its smallest load, with the
same DC start and settle window as the arc deck, and the time step ceiling
of the arc deck at that slew and load. The charge that
the input source delivers is integrated while the input ramp moves, from 0
to 100% of the swing. Taken over the whole settle window the two edges
would give equal charge by conservation. The capacitance is charge over
swing, in pF. ``rise_capacitance`` and ``fall_capacitance`` of a pin are
each the greatest over all of its side states, of either sense, and
``capacitance`` is their mean. The output of every copy must rest at its
rails as in the arc deck.

Device decks
~~~~~~~~~~~~

The devices stage reads every finger of ``kit.devices`` in the configured
cells' netlists and keys it by its geometry: type, width, drawn length,
``sa`` and ``sb`` with the smaller first, and the junction (``ad``, ``as``,
``pd`` and ``ps`` as the netlist gives them). The junction is in the key
because fingers that share everything else leak differently through their
diffusion, so every finger is measured with its own. BSIM4's
length-of-diffusion terms are symmetric in ``sa`` and ``sb``, so a finger and
its mirror image with the same junction share a geometry. The drain and
source junctions are never exchanged, because the off decks put the drain at
the far rail. ``sd`` is not part of the key, since the models read it only
for ``nf`` above 1, and a finger whose netlist gives no ``sa`` and ``sb``
has a geometry without them. The CI sample holds 31 geometries and the eight
cells 69, against 22 and 57 with the junction left out. Each geometry is
measured at its drawn length and every legal length of that length's bin
(the drawn length plus whole ``devices.step_nm`` steps below ``lmax``, 0.150
to 0.178 um at 2 nm). Every copy is the geometry's finger with the key's
``sa`` and ``sb``, the smaller as ``sa``, and no ``sd``, biased to the copy's
length by the one bias function, so its ``sa``, ``sb``, junction areas and
perimeters move with the length. The decks of a geometry therefore follow
from its key alone and do not depend on which other cells are configured. A
finger with ``m`` other than 1 stops the stage. ``build/devices.json`` and
``devices.md`` list every geometry with the cells and fingers that hold it.
Each geometry has one deck per table with a copy per length, one junction
deck at its drawn length, and each stacked pair one stack deck. Ground is
at the body's rail in every deck, so the pfet decks run between 0 and
-1.8 V. Nodes near 1.8 V above ground only converge to ``reltol`` times
1.8 V, which moved a pfet stack factor by 0.9% between ``reltol`` 1e-3 and
1e-4.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Table
     - Analysis
     - Measurement
   * - R
     - tran
     - The finger, fully on, pulls a ``devices.r_load_ff`` load from the
       opposite rail, set by ``.ic`` and checked at t = 0 within 1e-6 of
       the supply, to half supply. R is that time over C ln 2. The deck
       stops at C times 50 kOhm with 5,000 steps.
   * - Ivt, Ion
     - op
     - Drain current at Vgs = ``devices.vt_gate_volts`` and at Vgs = VDD,
       both with Vds = VDD.
   * - Cg
     - tran
     - Gate charge over a full gate ramp over VDD, source and drain at
       ground for the nfet and at the supply for the pfet.
   * - Cj
     - tran
     - Drain charge over a full drain swing over VDD, gate off and source
       at its rail, at the drawn length. It holds the gate-drain overlap.
   * - Ioff
     - op
     - Vgs = 0 and Vds = VDD. The current of drain, gate, source and body
       is each read on its own source, as delivered into the device.
   * - S
     - op
     - The upper geometry's finger over the lower geometry's finger, both
       off in series between the rails, at every pair of their legal
       lengths. S is the channel current of the stack over that of the
       upper finger alone at its length, in the same deck.

Ioff is the magnitude of the drain current, which is the channel
current and the body current together. The channel current is the current
at the rail-side source, which sits at its body's potential and so carries
no body current. In a stack that is the lower source of an nfet pair and
the upper source of a pfet pair, whose off drain would otherwise add about
1.46 pA of body current to a channel current near 5 fA.

The stacked pairs are the pairs of bundles next to each other in a channel
leak path of any state of a configured cell, each bundle taken at the first
finger of its first device, as the device-level estimate takes it. A pair of
an nfet and a pfet stops the stage, and none of the eight cells has one.

The junction moves the stack factor of fingers that share everything else.
At the drawn length, a21oi_1's A1 pfet (X3) over its B1 pfet gives S 0.1068
with its own junction and 0.1035 with that of nand2_1's A pfet (X0), both at
X3's ``sa`` and ``sb``. Without ``sa`` and ``sb`` the two gave 0.0999 and
0.0913, and the A nfets of the two cells gave 0.0773 and 0.0769.

Response decks
~~~~~~~~~~~~~~

A response deck is a leakage deck whose subcircuits are the cell with one
logical device at one legal length and every other device drawn, each named
``CELL__DEVICE_L0p152`` after its length, with one copy per state. Every
finger of the device takes the new ``l=``, and widths, junction areas and
extracted capacitances stay. A deck holds whole lengths of one device up to
about 200 transistor instances, and the drawn length is in the device's
first deck. A deck that would hold the drawn length alone (one length a
deck, as in o221ai_1) is the base stage's own leakage deck, which the cache
serves. Expanding the kit's transistor models takes most of an
operating-point deck's time and grows faster than the instances in it
(about 19 s for 720 instances of a21oi_1 in one deck, 3 s for 192), which
is why decks are kept small. The base stage's leakage deck is built by the
same code and its text is unchanged
(``tests/cases/sky130_fd_sc_hd__a21oi_1.leakage.sp``).

Runner
------

The runner simulates a list of decks on a pool of workers and returns their
measures in the order of the list. A deck that stands in the list more than
once, with the same retry and measures, is simulated once and its measures
are returned at each place. Each worker has its own run folder,
``build/runs/wN``, which holds a ``.spiceinit`` with ``set num_threads=1``
so that each ngspice uses one core. A deck is written there as ``NAME.sp``
and run as ``ngspice -b NAME.sp`` with its output in ``NAME.log``. In the
name, any character other than a letter, a digit, ``.``, ``-`` or ``_``
becomes ``_``. A name longer than 64 characters, such as that of a device
deck that lists every length of a fine step, is cut to 64 and followed by
``-`` and the first 16 hex digits of the SHA-256 of the whole job name, so
every file name stays under the 255-byte limit and names that differ past
the cut still differ. ngspice missing from PATH stops the stage. Each ngspice is
started with the Linux parent-death signal set to SIGKILL, so its simulation
ends with the vubias that started it, whether that ends by an error, a panic
or a kill by its process id alone. Magic and netgen are started the same
way. No environment variable whose name begins with ``SPICE_`` or
``NGSPICE_`` is passed on to ngspice, and the ``.spiceinit`` of the run
folder takes precedence over any other init file.

A log is read by these rules, with measure names matched without regard to
case:

- The log must hold the ``vubias-done`` line, or else it counts as
  truncated.
- The deck is written with ``echo vubias-key KEY`` just before its
  ``echo vubias-done`` line, where KEY is its cache key. A log that holds
  ``vubias-done`` must hold exactly one ``vubias-key`` line, with that key.
  A log of another key shows that the deck or its log was written over, and
  it fails the deck. A deck without the ``echo vubias-done`` line fails
  before ngspice is started.
- A message of no convergence fails the deck: a singular matrix, a time
  step too small, failed gmin or source stepping, an aborted analysis, a
  failed solution, an iteration limit reached, too many iterations without
  convergence, or non-convergence of a node.
- A failed measure in any of ngspice's three wordings fails the deck, even
  one the caller did not ask for.
- Any other line whose first word is ``Error`` or that holds
  ``fatal error`` fails the deck, and so does every line that begins with
  ``Warning``. The decks' own logs hold no warning at all. ``Error: Could
  not find include file NAME`` is reported as ngspice could not find the
  include file NAME.
- Every expected measure must appear exactly once with a finite number.
- A non-zero exit status, or none, fails the deck.

The message names the problem and quotes the log line. It names at most
three measure problems and counts the rest, so a deck that stopped early
leads with its cause. For example
``.option gmin=NaN`` makes ngspice print ``Error: bad type given for option
gmin`` and go on at its default gmin, which gives leakage 2.2 to 190 times
too high, and the deck now fails on that line. A failed deck is run once
more as ``NAME-retry.sp`` from its retry text, and a second failure stops
the stage with both deck paths and both errors.

Measures are cached in ``build/cache/KEY.json``. The key is the SHA-256 of
the deck text without its key line, the version line of ``ngspice -v`` with the path and digest
of the program, the text of the run folders' ``.spiceinit``, and the path
and contents of every file that ngspice reads for the deck. Those files are
found by following every ``.include`` line and every ``.lib FILE SECTION``
line, in the deck and in each file it reaches. As in ngspice 45, a relative
name is taken from the run folder when a file of that name is there, and
otherwise from the folder of the file that holds the line. In a file entered
by ``.lib`` only the named section is followed. A file that does not exist at
any depth stops the stage with its name, the path looked for and the file
that includes it. Included files are read once per runner, so they must not
change during a run. An entry is
first written under a temporary name and then renamed, so a killed run
leaves no partial entry. An entry that cannot be parsed or lacks a finite
value for an expected measure is deleted and its deck simulated again. The
result of a retry is filed under the key of the first deck, and a failed
deck is never stored.

Index refinement
----------------

A cell's tables start on the kit grid of that cell, and every arc deck of
that grid is simulated, one slew at a time from the smallest so that each
row takes its time step ceiling from the row below. Each pass then simulates the midpoint of every
interval of both indices, at every point of the other index. The departure
at a midpoint is the largest, over the points of the other index, every
copy of the deck and the four quantities, of the distance between the
ngspice value and the mean of its two neighbours, in units of the
specification's arc tolerance (``arc_error_pct`` of the value or
``arc_error_ps``, whichever is larger). Midpoints whose departure exceeds
``refine_pct / arc_error_pct`` of that tolerance are added until the index
holds ``max_index_points``, the largest departures first. With the
configured 2% against 5% or 2 ps, a midpoint departs past 2% of its value
or 0.8 ps, whichever is larger. A threshold relative to the value alone
never settles at the zero crossing of a delay: a21oi_1 B1 to Y fall passes
through zero at slow slews and small loads, and at a cap of 20 its load
index filled up at 0.5 to 0.6 fF with a midpoint still 32% off. Both indices may
grow in one pass, after which the new crossings are simulated and the next
pass looks at the new intervals. The decks of a pass run together, because
every midpoint has a simulated point below it. Refinement ends when a pass adds no point.
Every kit point stays in the grid, and a point already simulated is never
simulated again.

The midpoints of an index that holds ``max_index_points`` are still
simulated and checked in every pass. When refinement ends, every midpoint
whose departure still exceeds the threshold is kept in the base result
(``capped``, with its index, its departure relative to the value and in
units of the arc tolerance), printed by the stage, and listed in the
Refinement section of reference.md. The cap of 20 points is
set so that every table of the full run finishes under it. At the former
cap of 12 the slew index of mux2i_1, nand2_1, nand3_2 and xnor2_1 was full
while the last slew interval, 1.075 to 1.5 ns, had no midpoint, and
nand3_2 C to Y fall at 1369 ps and 0.82 fF read 83.02 ps in the table
against 88.49 ps in ngspice. Test
``points_between_the_grid_agree_with_single_copy_decks`` refines nand3_2 and
compares every table of every side state with a single-copy deck at that
point and at the middle of the last interval of both indices, within the
specification's arc tolerance.

Netlist forms
-------------

The forms stage simulates two further forms of each extracted netlist, so
that the kit comparison can be given with and without stress geometry.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Form
     - Netlist
   * - none
     - every finger without ``sa``, ``sb`` and ``sd``
   * - cdl
     - every finger with the ``sa``, ``sb`` and ``sd`` of the kit CDL device
       that its logical device is named after, read from the cell's CDL
       subcircuit as the logic stage reads it
   * - layout
     - the committed netlist as extracted, which is the project's model;
       its figures are the base result, so it is not simulated again

A finger in no logical device, a logical device whose name is no device of
the CDL subcircuit, and a CDL device without ``sa`` and ``sb`` each stop
the stage with the finger or device named. Each of the none and cdl forms
runs the arc decks of the kit's own grid, with the load bands and time step
ceilings of the base stage and every side state, and the leakage deck of
every state. Nothing is refined. A failed deck fails the stage, as in base.
The grid runs one slew at a time, because each deck's time step is taken
from the transitions at the slew below, so the two forms run side by side,
and in ``vubias run`` the stage runs beside the cell's base and calibrate
stages on the same ngspice workers. Its cost is recorded as ``forms``.

Device tables
-------------

For each geometry, ln Ioff, ln Ivt and R are fitted as quadratics in L by
least squares (nalgebra, in L centred and scaled, coefficients stored in
um). A fit is kept when its worst residual over the table, taken on the
quantity itself, is under ``devices.fit_residual_pct``, and ``devices.md``
gives every fit with its use. The device-level estimate looks up each
finger by its own geometry. It reads the terminal currents of Ioff from the
table, linear in L, and S of the pair's geometries, bilinear in the two
lengths. There is no interpolation between widths or geometries. A geometry
or stacked pair that was not measured, a length outside the measured range,
a type without tables and fewer than three legal lengths are errors that
name the geometry, the value and the range.

Response tables and leakage-dominant devices
--------------------------------------------

``vubias calibrate CELL`` reads the base result for each state's leakage
P_0 and runs the response decks. For every logical device and state it
keeps the leakage power at every legal length, with the current of each
source. The move of a device in a state is the difference between its
greatest and least power over the legal lengths, over the state's power
with every device drawn, in percent. The measured leakage-dominant devices
of a state are those whose move is over ``calibrate.dominant_pct``, largest
first. The stage also records the power change for one grid step on each
device, and the all-drawn power beside the base stage's, whose largest
relative difference it prints (1.5e-4 for a21oi_1 and 3.6e-3 for nand2_1,
whose smallest state leaks 17.5 fW). Neither figure is gated.

Device-level estimate
~~~~~~~~~~~~~~~~~~~~~

The estimate of a state is the paper's model over the predicted paths, at
VDD = ``nom_voltage``. A path of one bundle leaks the channel current of
its devices, a stack the upper bundle's channel current times the stack
factor of each pair going down (the first finger of a bundle standing for
it), and a body path the body current of its device. Each path is taken at
Vds = VDD, so a state with a weak internal node is expected to read high,
and the report marks those states. The estimate ranks the devices by the
power of the paths through them and is compared with the base stage's
leakage. It is reported and not gated.

Leakage surrogate
~~~~~~~~~~~~~~~~~

The surrogate predicts the leakage of every state under a bias vector b,
which gives each logical device a bias in nm above its drawn length, from
the response tables and the base stage's unbiased leakage P_0::

    P_b(q) = P_0(q) (1 + D_q(b))
    d_qi(b) = P(q; device i alone at L_i + b_i) / P(q; every device drawn) - 1

Both powers of d_qi come from device i's own response table. D_q combines the
d_qi over the series-parallel structure that the logic stage gives for the
state (see `Predicted leakage paths`_). Members side by side add their
changes, and members in series multiply as (1 + d). Devices outside the
structure are placed side by side with it, so each device is counted once.
No path's share of the state is used.

A conducting device that sets a node at a weak level stands in series with
the group it feeds, and every device of that group shares the node's
voltage. For every state with such a node, calibrate runs each pair among
the feeding device and the devices of the fed group with both at their last
legal lengths. The pair's term is its measured change less the combined
single-device changes, and it is added to the smallest group of the
structure that holds both devices. The pairs are chosen from the structure
alone. In a21oi_1 A1&A2&!B1 the A1 and A2 pfets share the node that the on
B1 pfet holds at 0.40 V. Their pair term is -3.9% of the state, which the
parallel group takes before it is multiplied by the B1 pfet's change, and
the B1 pfet's terms with the A1 and A2 pfets are +0.4% and -0.2%.

At another vector each term is multiplied by a share of each of its two
devices, d_qi(b_i) / d_qi(last). Where the device's change at its last
legal length is under ``calibrate.dominant_pct`` of the state, or has the
other sign than its change at b_i, the share is b_i over the last legal
bias instead, because a ratio of two small changes, or one across a change
of sign, can take any size. nand3_2's C nfet in A&!B&!C is such a device,
whose change is -0.18% at its last length and positive at 13 of its 14
legal biases.

A bias must be a whole number of ``devices.step_nm`` steps at or above zero
and at or below the device's last legal length. Any other bias is refused
with an error that names the device, and no bias is clamped. The one bias
function, which writes every biased netlist, applies the same rule to every
finger from the kit's model bin of its drawn length, so a bias of 30 nm or
3 nm on a finger drawn at 0.150 um is refused with its legal range (0 to
28 nm in 2 nm steps, l = 0.15 to 0.178 um). The change of
an input pin's capacitance is the change of Cg of every device whose gate
it drives, summed over their fingers from the device tables.

Delay surrogate
~~~~~~~~~~~~~~~

The delay half predicts every delay and slew table of the cell under a bias
vector b from the base stage's tables D_0, on the base grid, as the Liberty
would carry them::

    D_b(s, c) = D_0(s, c) + sum over devices i of ( a_Ti(s, c) r_i(b_i) + g_Ti(s, c) v_i(b_i) )
    r_i(b) = R_i(L_i + b) / R_i(L_i) - 1
    v_i(b) = Ivt_i(L_i + b) / Ivt_i(L_i) - 1

A table T is one arc, output edge and side state, delay or slew, so every
side state has maps of its own. R_i and Ivt_i are those of the device's
fingers in parallel, from the device tables (conductances and currents
added). r carries the drive in strong inversion and v the switching point
under slow edges, where the nfet's reverse short-channel effect makes a
longer device faster. The sum runs over every device with a legal bias.

calibrate runs each such device alone at two biases, about half its last
legal length and the last (14 and 28 nm on this kit), at every calibration
point, in arc decks of the base stage's kind. Each deck holds an unbiased
copy beside the biased ones, so every change is taken between copies that
share their time steps. At each point the two changes give a and g by
solving the two equations, and a pair of biases whose r and v are nearly
proportional stops the stage as a singular system. a and g are kept in ns
and read between calibration points bilinearly in slew and load. A bias
moves a delay through the drive, by a change of R times the load, and
through the switching point, by a change of its share of the input ramp, so
both terms are near linear in their own axis. The maps are not divided by
the table's own delay, which near the slow edges grows with load and slew
in ways the change does not follow (see *Design review*, review of the delay
maps).

The calibration points are a sub-grid of the base grid. It starts from the
first, middle (index n / 2, rounded down, counted from 0) and last index of
each axis. While some unbiased table of the cell, read bilinearly from the
sub-grid points alone, misses its own value at a grid point by more than
``calibrate.grid_tolerances`` times the specification's arc tolerance (5% or
2 ps), the index of the worst point's slew or load is added, whichever
leaves the smaller worst miss, the slew on a tie. A cell that would need
more than ``calibrate.grid_points`` points stops the stage, naming the table
and point. The factor 4 is measured, not derived. It is the largest value
at which the maps of the CI sample followed ngspice at every grid point and
interval centre of the project's second review of the delay maps, with
about 12% to spare, and a sub-grid that follows a table within it does not
follow the table's changes by construction. With the default of 4 the
sub-grids are:

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Cell
     - Slews (ns)
     - Loads (fF)
   * - a21oi_1
     - 0.01, 0.2024, 0.8631, 1.5
     - 0.5, 2.65, 10.05, 74.17
   * - clkinv_8
     - 0.01, 0.2024, 0.6507, 1.5
     - 0.5, 7.02, 98.45, 368.81, 1381.54
   * - nand2_1
     - 0.01, 0.2024, 0.6507, 1.5
     - 0.5, 3.47, 16.58, 166.64
   * - buf_1
     - 0.01, 0.2823, 1.5
     - 0.5, 8.06, 130.01

The maps, the calibration points, the biases and the basis r and v of every
device at every legal length are written into ``build/surrogate/CELL.json``
beside the leakage model, with every change the maps were solved from. Pin
capacitance under a bias is the base stage's figure with the Cg change of
every device the pin drives.

Verify stage
------------

``vubias verify CELL`` draws the cell's validation set, simulates every
state of every vector in leakage decks of the base stage's kind (one
subcircuit per vector, every source of every copy on its own), and compares
each state with the surrogate. The set is drawn by ChaCha8 from a seed made
of ``verify.seed`` and the cell's name, so a cell has the same set in every
configuration that holds it. It has ``verify.vectors`` bias vectors, named
v01 onwards. v01 biases every device that has more than one legal length to
its last legal length, and each further vector biases two or more such
devices, each by a whole number of grid steps. No vector repeats, and none
equals a calibration vector (a single device at any legal length, or an
interaction pair at its last lengths).

A state passes when the surrogate is within 5% of ngspice, or within
0.01 pA as a supply current (the power error over VDD) where that is
larger. The 5% is the specification's leakage bound for the surrogate. The floor is
the project's, tighter than the specification's 10 pA, because every state
of these cells lies below 10 pA and that floor would pass a prediction of
zero. A cell passes when every state of every vector of its set passes.
The result gives the worst state, the one furthest past its bound as a
share of it, with its error in percent and in pA.

The configured sets were read while two rules of the surrogate were
settled, the pairs among the devices of a fed group and the share by bias
(see `Leakage surrogate`_), so they are not unseen for those rules. A run
with another ``verify.seed`` draws sets that no rule was chosen on, and its
result is a score.

The verify stage also steps each device one grid step up, alone and all
together, from the unbiased cell and from four validation vectors (v02 to
v05), for ``sensitivity.md``. At the unbiased cell a single device's step
is a row of its response table, which is calibration data. These vectors
are reported and not gated.

The delay validation takes the first ``verify.delay_vectors`` vectors of
the set (v01 to v08), so it shares the leakage set's seed and its rule that
every vector biases two or more devices and none is a calibration vector.
Every vector is simulated at every validation place in every side state, in
arc decks of the base stage's kind that also hold the unbiased cell. The
places lie off the grid in both axes, each a quarter to three quarters of
the way through its slew and load interval, drawn from ``verify.seed`` and
the cell's name:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Place
     - Intervals
   * - Slow edge, smallest load
     - the last slew interval and the first load interval
   * - Slow edge, second load
     - the last slew interval and the second load interval
   * - Fast edge, smallest load
     - the first interval of both axes
   * - Fast-edge knee
     - the first load interval of every slew interval inside the first
       calibration cell in slew, where slew tables bend most
   * - Calibration cells
     - for every cell of the calibration sub-grid, the grid intervals that
       hold the cell's centre, or both intervals beside it where the centre
       is a grid point

A place that an earlier row already holds is not taken twice. At each
place the surrogate's tables of the vector are taken as the Liberty carries
them today (the slowest side state at every grid point) and read
bilinearly, as OpenSTA reads a table, and compared with ngspice in the
slowest side state there. Every side state's own predicted table is also
read there and compared with ngspice in that side state, since the Liberty
will carry one timing group per side state. This costs no simulation,
because every side state is simulated at every place. A point passes when
the error is within the specification's arc tolerance, 5% of the ngspice
figure or 2 ps, whichever is larger, and a cell passes when every point of
every table, written and per side state, passes. The worst point is the one furthest past its bound as a share of
it. The base tables are read at the same places against the unbiased copy.
That read error belongs to the written grid, which is refined to 2% or
0.8 ps at midpoints of one index only, and the gate counts it against the
surrogate. It is reported beside the surrogate's error and not gated. The
verify result also gives the surrogate's pin capacitance of every input at
each vector.

A cell that misses the leakage gate stands in ``signoff/pending`` under the
key ``validation:leakage:CELL`` with its worst error, state and vector, and
one that misses the delay gate under ``validation:delay:CELL`` with its worst
error, table, point and vector. No variant of such a cell may be written.
``vubias run`` fails when a cell misses without its row or passes with it.

Liberty
-------

The liberty stage writes ``build/lib/CORNER/vubias_base.lib``
(``build/lib/tt/`` at ``tt``), library ``vubias_base``. The file opens with
a comment naming the run, and the library holds the copied header items,
then one ``lu_table_template`` named ``vubias_del_N_M`` for every grid size
in use (N slews by M loads, with variables ``input_net_transition`` and
``total_output_net_capacitance`` and placeholder indices), then the cells in
configuration order. Each table carries its own ``index_1`` and
``index_2``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - ``area``, ``cell_footprint``
     - From the kit
   * - ``leakage_power``
     - One group per input state, with ``value`` and ``when`` (every input,
       in port order)
   * - ``cell_leakage_power``
     - Mean of the ``leakage_power`` values
   * - ``pg_pin``
     - From the kit, with ``pg_type``, ``related_bias_pin`` and
       ``voltage_name``
   * - input ``pin``
     - ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` from
       the pin capacitance deck, ``max_transition`` the largest slew of the
       grid
   * - output ``pin``
     - ``function`` from the logic stage, ``max_capacitance`` the largest
       load of the grid, ``max_transition`` the larger of the largest slew
       and the largest written transition
   * - ``related_power_pin``, ``related_ground_pin``
     - From the kit pin
   * - ``timing``
     - One group per related pin and sense, with ``related_pin``,
       ``timing_sense``, ``cell_rise``, ``cell_fall``, ``rise_transition``
       and ``fall_transition``

Each timing group holds, at every grid point, the slowest of the arc's side
states, so a table may take its values from several side states. The groups
carry no ``when``. A kit pin that is neither a characterised input nor the
output is an error.

Before the library is written, its text is parsed back and each written
cell is compared with the stage results it was made from. Numbers are
written in the shortest text that reads back as the same value, so the
values must be equal and not merely close. The first difference stops the
stage before the library or any netlist is written.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Read back
     - Must hold
   * - ``cell``
     - One group for each written cell
   * - ``leakage_power``
     - One group per characterised state, no ``when`` twice, and the value
       of each state under its own ``when``
   * - ``cell_leakage_power``
     - The mean of the characterised states
   * - Input pins
     - ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` as
       characterised
   * - Timing groups of the output
     - One per arc, in the order of the arcs, each with the arc's
       ``related_pin`` and ``timing_sense``
   * - Tables of each timing group
     - ``index_1``, ``index_2`` and ``values`` of the slowest side state

For each written cell the stage also writes ``CELL.spice``, the committed
netlist with its subcircuit named after the Liberty cell and a title line
saying that ``vubias liberty`` wrote it. The sign-off simulates these
netlists. They are written into ``build/netlists.new``, then the library is
written, and only then does that folder replace ``build/netlists``, so a
cell left out of the library leaves no netlist behind. The stage ends by
writing ``build/liberty.json`` with the library name, its path, the written
cells and the left-out cells with their reasons.

Each cell is judged on its own against the specification's
``reference_extracted_pct``, read from ``[limits]`` in
``signoff/vubias.limits.toml``: the median relative error of its written
delay and slew tables against the kit's tables at the kit's own grid points,
which the refined tables keep. A cell over the limit is left out of the
library and of ``build/netlists``, and it is named with its median on the
error output and in ``build/liberty.json``. If every cell is left out the
stage fails. A left-out cell stands in ``signoff/pending`` as
``vubias:liberty:CELL/tt/present`` with its measured error, and the
sign-off's liberty check is open on it until it passes.

Reference report
----------------

``vubias report`` writes ``reports/RUN/reference.md``. RUN is the short
commit of ``HEAD``, then ``-dirty`` when tracked files differ from it, then
the configuration name. Errors are relative to the kit's tt Liberty
for the slowest side state that the library holds, and only the kit's timing
groups of the same related pin and sense are compared. A cell's median is
taken at the kit's grid points, and the report gives beside it the median at
every written point against the kit's table interpolated there, which is how
the sign-off takes its ``kit_median_error_tt_extracted_pct``. The median of
an even count is the mean of the two middle values. A median of no value, a
value that is not finite, or a kit figure of zero that an error or ratio
would divide by stops the report with the cell and item, so no report
prints NaN or infinity.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Content
   * - Opening
     - Run name, configuration, corner, voltage and temperature, and the
       median and worst error of every delay and slew point at the kit's
       grid points, with the median at every written point
   * - Sign-off
     - Only with ``--signoff FILE``, the ``report.json`` of a finished
       sign-off run: its verdict, ``kit_median_error_tt_extracted_pct``,
       the number of arcs items and the worst arcs error
   * - Cells
     - Cell, number of tables compared, median error, worst error, median
       at every written point
   * - Arcs
     - Cell, pin, sense, table, median and worst error, or "no kit table"
   * - Leakage per state
     - Cell, state, ngspice and kit leakage in nW, and their ratio, or "not
       in the kit"
   * - Netlist forms
     - The kit median of each cell in the none, cdl and layout forms, the
       kit audit of each cell, and per cell every state's kit leakage and
       each form's leakage with its ratio to the kit

Leakage is compared and not gated. Kit states are matched whatever the order
of their literals. The kit median of a form is taken as a cell's median
above, at the kit's grid points over the slowest side state.

The kit audit looks for states whose kit values appear written under each
other's ``when``. States i and j with kit leakage k and ours o (the layout
form) are named as a pair when |ln(o_i/k_j)| < |ln(o_i/k_i)| - ln 3 and
|ln(o_j/k_i)| < |ln(o_j/k_j)| - ln 3, that is when exchanging the kit values
brings both ratios nearer 1 by more than a factor of 3. A cell without such
a pair is listed with "no pair". A state that the kit does not give, or a
value that is not a positive number, stops the report with the state
named.

Cost report
-----------

The runner counts, for each caller, the distinct decks it was given (a deck
given twice in one call runs once and counts once), their copies,
the decks served from the cache, and the seconds that ngspice processes
ran, one core each. A deck served from the cache adds no time. Every stage
writes what it took to ``build/cost/STAGE.json``, or to
``build/cost/STAGE-CELL.json`` for the stages run per cell (extract, logic,
base, forms, calibrate, the delay calibration, verify and the delay
validation). A record holds those counts, the configuration name, the
run, the start as Unix time, the wall seconds and the number of workers. The
run is the vubias process that wrote the record, given by the nanosecond it
started and its pid, so ``vubias run`` makes one run and each stage command
its own. A record replaces the last one of its stage and cell, and files of
an earlier run stay where a later run did not reach. Records are not stage
results, so a rerun from the cache changes no input of a later stage.

``vubias report`` writes ``reports/RUN/cost.md`` from the records of the
newest run of the configuration, the one that started last, and names that
run and its start in UTC. Records of earlier runs are counted but never
summed. It has one row per stage, in the order kit, extract, logic, devices,
base, forms, calibrate, delay calibration, verify, delay validation, liberty,
with the decks, copies, cache hits and ngspice core-minutes summed over the
configured cells, the wall seconds from the first start to the last end of
the stage's records, the most workers, and the cells that have no record in
the run, and a last row sums every stage. The delay calibration is the part
of calibrate that runs the delay maps' decks, and the delay validation the
part of verify that runs the delay validation's decks, each with a record of
its own. Five more tables give the base stage, the calibrate stage, the delay
calibration, the verify stage and the delay validation by cell. A record that does not parse, or that lacks a
field such as the run of an older vubias, stops the report with its path.

When stderr is not a terminal, as in CI, every stage that runs a deck
prints one line as it ends (one per cell for base, forms, calibrate, the
delay calibration, verify and the delay validation), with the decks run, the
cache hits, the ngspice core-seconds and the wall seconds, and ``vubias
run`` prints each of those stages whole after the last cell.

Device and dominance reports
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Report
     - Content
   * - ``devices.md``
     - Every device table by type and width, with Cj, the stack factor at
       the corners of its length grid, each fit's coefficients and worst
       residual and whether it is kept, and every width whose Ioff rises
       with L, with the lengths where it does
   * - ``dominant.md``
     - A summary per cell of the states whose predicted and measured
       leakage-dominant sets differ and of the estimate's median and worst
       error, then per cell the delay-dominant devices of every side state
       and output edge, and per state the predicted structure, the
       predicted and measured sets, the estimate beside ngspice and the
       weak nodes
   * - ``sensitivity.md``
     - Per cell and base (the unbiased cell and four validation vectors),
       the change of every state for one grid step up on each device alone
       and on every device together, as ngspice / surrogate / difference in
       percent and points, calibration data marked c, and a summary of the
       largest difference per cell
   * - ``errors.md``
     - Per cell, the number of validated states, the worst state with its
       error in percent and pA, its vector, the bound and the result, then
       text histograms of the signed leakage error of every validated state
       for the library and each cell, in 0.5-point bins from -5% to +5%.
       Then per cell the delay validation's points, its worst delay point
       and worst slew point with their error in percent and ps, table,
       place and vector, and its result, the largest read error of the
       base tables at the same places, and histograms of the delay and the
       slew error for the library and each cell in the same bins. The same
       histograms are drawn as SVG pictures in ``build/reports/RUN/``, which
       are not committed

Sets are compared as sets, in any order.

``build/devices.json`` records the ``devices`` section of the configuration,
VDD and the gmin of the off-current and stack decks that its tables were
measured with, and ``build/surrogate/CELL.json`` records the grid step,
``calibrate.dominant_pct`` and VDD of its response tables. The reports take
these figures from the results. ``dominant.md`` and ``sensitivity.md`` give
them once for all cells, so response tables that differ in one of them stop
the report with both cells named.

Source layout
-------------

The stages come in the order kit, extract, logic, devices, base, forms,
calibrate, verify, liberty, report. A stage module uses the result types of the stages above it and never calls a
stage below it, and no module depends on itself through others.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Module
     - Contents
   * - ``src/main.rs``
     - Command line
   * - ``src/config.rs``
     - Configuration and its checks (``Config::check``, ``RANGES``)
   * - ``src/plumbing.rs``
     - Paths, writing under a temporary name, stamped results and the check
       of their inputs, the cell check, the run name, and the
       specification's limits, read once per command
   * - ``src/pipeline.rs``
     - ``vubias run``
   * - ``src/cost.rs``
     - Cost records of the stages
   * - ``src/stages/``
     - One module per stage: ``kit``, ``extract``, ``logic``, ``devices``,
       ``base``, ``forms``, ``calibrate``, ``verify``, ``liberty``,
       ``report`` (with ``report/devices`` for the device and dominance
       reports and ``report/leakage`` for the sensitivity and error
       reports), and the modules they share: ``switch`` (switch-level
       types), ``dominant`` (the dominant-device finder of logic),
       ``estimate`` (the device-level estimate of calibrate), ``geometry``
       (the stress geometry of extract), ``surrogate`` (the surrogate's
       model and prediction) and ``validation`` (the validation set). The
       test modules ``testing`` (a cell's fixture) and ``stress`` (the
       hand calculation of the stress threshold shift) sit beside them
   * - ``src/decks/``
     - The benches that more than one stage builds: the arc and pin
       capacitance decks with their load bands and time steps (``arc``)
       and the leakage deck (``leakage``)
   * - ``src/fit.rs``
     - Least-squares quadratics and the search of a place on a grid
   * - ``src/spice/``
     - Deck templates (``deck``), runner, log parser (``log``), cache, the
       files a deck reads (``include``), netlists and the one bias function
       with each finger's legal range (``netlist``)
   * - ``src/liberty/``
     - Liberty values and groups (``mod``), ``parser``, ``writer``,
       function expressions (``function``), lookup tables and the four
       table kinds (``table``)

CI and sign-off
---------------

CI runs ``.ci/run`` in a clean clone with an empty HOME. The script sets
``RUSTUP_HOME``, ``PATH``, ``PDK_ROOT`` (``/opt/pdk`` unless set), ``HOME``
and ``TMPDIR`` and hands over to ``tests/run``, which does the following:

1. It fails at once when cargo, ngspice, magic, netgen or signoff is not on
   PATH, or when ``$PDK_ROOT`` does not hold sky130A.
2. ``cargo build --release --locked`` and ``cargo test --release
   --locked``.
3. ``vubias run --config config/ci.toml``, with its wall time.
4. ``signoff run signoff/vubias.toml``, with its wall time and exit status.
   A last line other than SIGNOFF PASS or SIGNOFF OPEN counts as a failure.
5. ``vubias --config config/ci.toml report --signoff
   build/signoff/vubias/report.json``, which adds the sign-off's figures to
   the run's report.
6. It prints ``signoff/pending`` and fails when a row whose key names an
   accuracy check stands there (``NAME:arcs``, ``NAME:reference`` or
   ``accuracy:``), unless its reason begins with ``tool:``.
7. It exits with the status of signoff, or with 1 when step 4 counted a
   failure.

``signoff`` is the project's sign-off tool. It simulates the written
library again on the netlists of ``build/netlists`` and compares it with the
kit. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in ``signoff/pending`` with
its reason. It exits with 0, so CI passes on it, and no release is made while
the list holds a row.

``signoff/vubias.toml`` is of kind ``models`` for kit ``sky130hd``, with
corner tt at 1.8 V and 25 C, the libraries ``build/lib/tt/*.lib``, the
cells of the CI sample and the netlist ``build/netlists/{cell}.spice``. Its
limits are the specification's. ``signoff/vubias_full.toml`` (name
``vubias-full``) holds the same kit, corner and limits for the eight cells
of the full configuration, and it plants no fault.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Limit
     - Meaning
     - Value
   * - ``reference_extracted_pct``
     - Median error of delays and slews against the kit tables, extracted
       netlists (%)
     - 10
   * - ``reference_plain_pct``
     - The same for netlists without parasitics (%)
     - 10
   * - ``arc_error_pct``, ``arc_error_ps``
     - A delay or slew table against ngspice at a grid point and between
       points, whichever bound is looser
     - 5%, 2 ps

The sign-off also plants each ``[[fault]]`` of ``signoff/vubias.toml`` in a
copy of the project. ``tests/faults/swapped_when.patch`` makes the writer put
two leakage states of each cell under each other's ``when`` (for a21oi_1,
A1&A2&!B1 and A1&A2&B1). The copy is rebuilt and ``vubias liberty`` runs on
the CI sample's base results, whose round trip must stop with
"sky130_fd_sc_hd__a21oi_1: state A1&A2&!B1 reads back".

A row of ``signoff/pending`` is a key and its reason. The rows of this
release name the plan's budget for the full run, the later stages and reports, the variant classes, the three fault
cases of the plan that need later stages, state-dependent timing groups, and
the findings and second-review cases of *Design review* whose tests belong
to a later stage.

Results
-------

A run is named by its commit and configuration, and its report is
``reports/RUN/reference.md``. The kit median error of a library is the
sign-off's ``kit_median_error_tt_extracted_pct``. The worst arcs error is
the largest departure of a written table from the sign-off's fresh ngspice
run over its arcs items, against the slowest side state for a delay and
against the span of the side states for a slew.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 30 18

   * - Run
     - Cells written
     - Kit median error
     - Worst arcs error
     - Verdict
   * - bbb7043df4-ci
     - 3 of 4
     - 6.75%
     - 1.43% (1.38 ps), nand2_1 A to Y rise slew between grid points
     - SIGNOFF OPEN, buf_1 left out
   * - 696b30ab3a-ci
     - 4 of 4
     - 5.99%
     - 1.86% (1.89 ps), nand2_1 A to Y rise slew between grid points
     - SIGNOFF PASS
   * - 9d4b638fd1-vubias
     - 7 of 8
     - 5.22%
     - 2.22% (14.30 ps), o221ai_1 C1 to Y fall delay
     - SIGNOFF OPEN, buf_1 left out
   * - 8c687ee2df-vubias
     - 8 of 8
     - 3.71%
     - 2.57% (17.43 ps), o221ai_1 C1 to Y fall delay
     - SIGNOFF PASS

Every run has every deck at gmin 1e-18 S. The runs bbb7043df4-ci and
9d4b638fd1-vubias had no ``sa``, ``sb`` or ``sd`` on any finger, and the
two later runs have the layout's. The kit median error of each cell at the
kit's grid points is given below for the three netlist forms of run
8c687ee2df-vubias, whose none form equals the netlists of run
9d4b638fd1-vubias. The four cells of the CI sample give the same figures in
run 696b30ab3a-ci.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Form
     - a21oi_1
     - nand3_2
     - mux2i_1
     - o221ai_1
     - xnor2_1
     - clkinv_8
     - nand2_1
     - buf_1
   * - none
     - 6.11%
     - 5.23%
     - 6.20%
     - 5.78%
     - 1.79%
     - 8.72%
     - 8.95%
     - 10.13%
   * - cdl
     - 5.79%
     - 2.79%
     - 5.42%
     - 3.78%
     - 7.51%
     - 11.69%
     - 6.80%
     - 4.30%
   * - layout
     - 2.74%
     - 2.82%
     - 2.71%
     - 3.34%
     - 2.77%
     - 8.54%
     - 9.48%
     - 6.82%

The layout's form is the model, so every cell is written, buf_1 for the
first time. The kit audit names one pair of states, a21oi_1's A1&A2&!B1
and A1&A2&B1, whose kit values match ours better exchanged.

The base stage of the full run took 174.7 ngspice core-minutes and 1,683 s
on 8 workers from an empty cache (run 8c687ee2df-vubias), o221ai_1 116.2 of
them, and 198.0 and 1,879 s without the stress geometry (run
9d4b638fd1-vubias). The arc decks by load band had brought it from 398.5 core-minutes and
3,744 s to 117.0 and 1,158 s (runs e037623e35 and 362641620a-vubias, one
sitting), with the former refinement threshold and cap. Against the
decks of one slew, the largest difference at a common
point of a21oi_1 and o221ai_1 in the full run was 0.61 of the tolerance of
0.5% or 0.2 ps (a21oi_1 A1 fall transition with A2&!B1 at 0.282 ns and
0.5 fF, 0.185 ps), and every grid was the same. In xnor2_1, mux2i_1 and
buf_1, 37 output transitions at slews of 0.28 to 1.08 ns and loads up to
3.2 fF moved by more, up to 0.40 ps. There the former step of 5 ps was the
coarse one: against a deck at 0.25 ps the new xnor2_1 deck at 0.47 ns and
0.5 fF is within 0.084 ps at every copy, and buf_1's rise transition there
reads 31.50 ps now, 31.86 ps before and 31.46 ps at 0.25 ps.
