Design review
=============

The plan was reviewed before any design work, and a second reading of the plan added five cases. After the first cell was built, its figures were probed on the extracted layout and the bias contract of the plan was reviewed, which added findings 14 to 18 and two rows of the specification. The bias cell's unit current was then run over the kit's mismatch models, and the driver's plan was reviewed against the bias cell as built, which added findings 19 to 24 and the row bias_iref_mc. A review of the CI budget and the library arrays added findings 25 to 29, and the standby repairs findings 30 and 31. This table keeps every finding with its failing case, severity, fix and the test or run that covers it. A finding whose part is not built yet names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Enable level shifters have no off default
     - A cross-coupled shifter held its output at 3.30 V for 58 µs after vdd and en fell, and could power up enabled with vdd absent.
     - high
     - Every enable into iovdd is gated by the vdd-present detector ``bp_vdd_ok`` (trip between 0.65 V and 0.99 V, no static current in standby). In ``bp_term`` the shifter is a full latch and is reset while vdd is absent, and the detector's pull-up is armed by the gate drive, not by the shifter's complement output.
     - spec row term_vdd_loss (bench ``term_pwrseq``: vdd lost while enabled, iovdd ramped in 10 ns and 1 ms with vdd at 0 V); ``tests/test_vdd_rise.py`` (vdd rising with en high closes the gate at ss and tt, and a detector armed by the shifter's complement stays latched off)
   * - 2
     - Common-mode sense resistors stay across the pads in standby
     - 2 × 10 kΩ across the pads draw 150 µA at opposite rails.
     - high
     - The sense resistors connect through sg13_hv NMOS switches that open in standby.
     - spec row tx_pad_leak (pads at opposite rails in both polarities and at 3.6 V with iovdd 3.0 V), met on the driver's schematic through ``signoff/bp_lvds_tx.toml`` and pending until the driver joins the library's sign-off (``bondpitch:spec:tx_pad_leak``)
   * - 3
     - The planted inverted tail switch is invisible to the standby row
     - An inverted bottom-source switch leaves iovdd at 18 nA, so the fault is not caught.
     - high
     - The fault was to be planted on the error amplifier's tail. Finding 21 showed that this cannot fail the standby row either, and moved it to the driver's cut.
     - see finding 21
   * - 4
     - No corner runs the worst standby or the weakest level shift
     - Off sg13_lv NMOS leaks 13.4 nA/µm at ff 125 °C against 0.49 nA/µm at ss 125 °C.
     - high
     - Leakage rows run at 25 °C and 125 °C, timing rows at −40 °C, and ``make corners`` adds ff, sf, fs and ss at −40 °C. Off sg13_lv width is budgeted at 40 µm a cell (``bp_term`` holds 0.5 µm).
     - spec rows term_standby_iovdd, term_standby_vdd and term_pad_leak at 25 °C and 125 °C
   * - 5
     - Pads back-drive through pad-side PMOS devices
     - A 100 µm bridge PMOS drew 323 µA with the pad at 3.6 V and iovdd 3.0 V.
     - medium
     - Pad-side PMOS sit in an n-well of their own tied to the switched node. In ``bp_term`` the gate's two PMOS share a well tied to their middle node.
     - spec rows term_pad_leak (both pads at 3.6 V with iovdd 3.0 V) and term_pad_off
   * - 6
     - The CI budget leaves out characterisation
     - 576 transients would add about 24 minutes on 2 cores.
     - high
     - Small tables, explicit maximum steps, the datasheet read from signoff's values, faults rebuilding one cell, and a timed run on two cores.
     - ``doc/ci_budget.md``: a timed run of the steps of ``make test`` on two cores took 34.5 minutes (clean clone of commit 35f846f)
   * - 7
     - The termination fails at ss and at high common mode
     - A 100/200 µm gate read 125.6 Ω at ss, and a 230/460 µm gate 120.6 Ω at 1.8 to 2.1 V.
     - high
     - The PMOS sit in a well tied to their middle node, the gate is below 10 Ω at tt, the resistors total 92.7 Ω at tt and are centred between ff at −40 °C and ss at 125 °C, and term_r is run over the whole common-mode range.
     - spec row term_r at 0.05, 1.2, 1.8 and 2.35 V; ``tests/test_term_hand.py`` (rppd sheet and head resistance plus the gate)
   * - 8
     - The common-mode reference drifts across cells
     - An uncascoded mirror moves the common mode by 43 mV over iovdd, and small devices give ±71 mV at 3σ.
     - medium
     - Cascoded mirrors of at least 60 µm² a device, rows at iovdd 3.0 V and 3.6 V and over 30 mismatch samples.
     - spec row tx_vos at iovdd 3.0, 3.3 and 3.6 V, met on the driver's schematic through ``signoff/bp_lvds_tx.toml`` and pending until the driver joins the library's sign-off (``bondpitch:spec:tx_vos``); ``make tx-budget`` and ``cells/bp_lvds_tx/budget.md`` (30 samples a group); the row tx_vos_mc belongs to part 2 of the driver (``bondpitch:spec:tx_vos_mc``)
   * - 9
     - Both level-shift stages have narrow sizing windows at ss
     - The c2p up-shifter never passes a single 1 ns bit at 4:1, and the down-shift inverter gives 129.5 % pulse width.
     - medium
     - Contention-relieved up-shifter, symmetric down-shifter, a budget per stage and a driver pulse-width row.
     - not built yet: ``bondpitch:spec:tx_pw``, ``bondpitch:spec:rx_pw``
   * - 10
     - Liberty without the pad pins stops signoff's rig
     - A receiver whose pads are not in Liberty stops the rig.
     - high
     - Every signal port is in Liberty. ``bp_term`` lists its pads with their capacitance.
     - signoff liberty on ``bp_term``; the receiver's logic and arcs are not built yet (``plan:cell:bp_lvds_rx``)
   * - 11
     - Cells are row cells by default
     - A row cell needs an OpenROAD block for the routed check.
     - high
     - Every cell is a block (``row = false``). Abutment is signed off on listed array cells.
     - signoff drc and lvs on ``bp_term_abut`` and ``bp_term_kit``
   * - 12
     - Kit pad cells put front-end shapes across the shared edge
     - A p+ tie 0.3 µm from the edge fails NW.f next to IOPadIn.
     - medium
     - The frame reader takes edge bands from the kit GDS and keeps every cell out of them.
     - ``tests/test_frame.py``; signoff drc on ``bp_term_kit``
   * - 13
     - A lowered rule may not bind
     - Gat.b never binds between contacted gates.
     - medium
     - The fault lowers Cnt.f by one grid step, and the compactor spaces contacted gates at the minimum.
     - ``[[fault]]`` rule_lowered, which must fail drc

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - No pad has ESD protection
     - A 2 kV discharge into a pad has no safe path, and the pad-side gates break.
     - high
     - Not fixed yet. Every pad cell needs a diode from iovss, a clamp to iovss that stays off at 3.6 V, and series resistance to receiver gates, within the leakage rows. The rule is written into the README's rules for the planned cells.
     - ``plan:esd`` in ``signoff/pending``
   * - 2
     - No pull-up that the pad rules allow can work in ``bp_predrv``
     - An NMOS pull-up has 0.4 V of drive at the 4 mA point, and a PMOS with its well on the pad shorts iovdd to a low pad.
     - medium
     - ``bp_predrv`` needs a PMOS whose well and off-state gate follow the higher of iovdd and the pad. The rule is written into the README's rules for the planned cells.
     - not built yet: ``plan:cell:bp_predrv``
   * - 3
     - The switched-off termination conducts through its PMOS well in one polarity
     - With one PMOS whose well is on the padn side, en low, padp at 3.3 V and padn at 0 V, the gate drew 12.5 mA from padp at tt, and 0.4 nA with the pads exchanged (schematic, ``tests/test_review_cases.py``). The case held.
     - high
     - ``bp_term`` uses two series PMOS in one n-well tied to their shared node, and ``term_standby`` runs opposite rails in both polarities.
     - spec row term_pad_leak; ``tests/test_review_cases.py`` keeps the rejected gate
   * - 4
     - ``p2c`` floats in standby
     - A core gate on a floating ``p2c`` draws tens of µA.
     - medium
     - Receivers hold ``p2c`` low while en is low, and only the pads are high-impedance.
     - not built yet: ``plan:cell:bp_lvds_rx``
   * - 5
     - Receiver speed is tested at one common mode
     - One input pair alone drives the load at 0.05 V and 2.35 V.
     - medium
     - The rx_pw bench sends a single one and a single zero at 0.05, 1.2 and 2.35 V and prints the width furthest from 100 %.
     - not built yet: ``bondpitch:spec:rx_pw``

First cell and bias contract
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 14
     - The termination meets term_r only without wire resistance
     - ``bp_term`` at 1cf7c5f read 96.9 Ω at tt and 110.0 Ω at ss with capacitance only, and 118.7 Ω and 131.3 Ω with wire resistance. The rppd heads were not the cause. The gate's 40 NMOS fingers were collected by Metal2 tracks 0.21 µm wide running along the strip.
     - high
     - ``bp_term`` and ``bp_term_abut`` are signed off with ``parasitics = "rc"``. The gate was laid out again with its nets combed: every source and drain is strapped over its finger by a Metal2 band with Via1 arrays, and the bands meet Metal3 spines between the resistors and the gate. The wiring share is held to 6 Ω at tt. ``bp_term_kit`` stays on capacitance only, because Magic's resistance extraction crashes on it (``plan:rc:bp_term_kit``).
     - spec row term_r on the resistive netlist (86.2 Ω to 113.9 Ω over every corner in ``doc/datasheet.md``); ``make rc-check`` at 35f846f (wiring share 3.3 Ω at tt) and ``tests/test_rc_check.py``; ``make density`` and ``tests/test_density.py`` for the current density of the path
   * - 15
     - A consumer that wakes or sleeps disturbs every live consumer on the bias line
     - A second driver cutting its tail at the unit gates dropped a live driver's tail from 3.55 mA to 0.20 mA for 180 ns, and every row still passed, because no bench had two consumers.
     - high
     - One unit gate per consumer, a local diode, a cut in series with the unit gate's drain (finding 20 corrected the first fix, which cut after the diode), and a bias line decoupled in the bias cell. ``bp_term`` has no device on the bias line. ``bp_bias`` decouples its line with 900 µm² of sg13_hv NMOS gate, sized with two consumer stand-ins on one line (``benches/bias_share.sp``, ``python -m bondpitch.bench.share``, table in ``cells/bp_bias/README.md``). The live unit stays within 1.5 % at every corner of that table. The first schematic had 2000 µm², which did not fit one pitch.
     - ``bias_share`` run on the schematic and the extracted netlist of ``bp_bias``; the driver's own row is not built yet (``bondpitch:spec:tx_share``)
   * - 16
     - bias_start never starts the core from standby
     - A start-up that fires on the iovdd edge left the core at 0.05 nA when en rose with iovdd settled.
     - high
     - bias_start adds en rising with iovdd settled at 3.0 and 3.6 V and vdd rising after iovdd. The start-up of ``bp_bias`` senses the bias line itself, so it acts on every start whatever the supply order.
     - spec row bias_start on the extracted layout of ``bp_bias`` (six starts at tt and ss, −40 and 125 °C) and in ``make corners``; ``tests/test_bias_start.py``
   * - 17
     - bias_start as a 0/1 flag passes a core that never starts
     - A core with no start-up read 89.1 pA at 10 µs and 84.9 pA at 100 µs, within 10 % of its own end value.
     - medium
     - bias_start is the unit current in µA 10 µs after each start, held to 40 to 60 µA.
     - spec row bias_start; the fault ``bias_no_start`` in ``signoff/bondpitch.toml`` removes the start-up device from a copy of the schematic and the layout, and ``tests/test_bias_start.py`` from copies of the schematic and the extracted netlist; the six starts then read under 0.1 µA
   * - 18
     - Enable timing assumes a live bias line
     - A driver enabled together with the bias cell can miss its tail for the 10 µs that bias_start allows.
     - medium
     - The bias cell's en rises at least 10 µs before any consumer's en, stated in the datasheet and the bias cell's README.
     - ``cells/bp_bias/README.md`` and ``doc/datasheet.md`` state the rule, the datasheet from the ``[datasheet]`` notes of ``cells/bp_bias/cell.toml`` (``tests/test_datasheet.py``)

Bias spread, consumer cut and the driver
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 19
     - The bias current spreads 9 % from mismatch alone
     - ``signoff sim signoff/bondpitch.toml bias_dc --corner tt --samples 100`` on the extracted bias cell at 25e6814 gave 39.4 µA to 59.1 µA, σ 4.41 µA, with an amplifier offset of σ 13.1 mV that V_BG carries about nine times. Over 30 samples σ / mean read 0.0848, and one sample fell under bias_iref's 40 µA.
     - high
     - ``bp_bias`` was resized for mismatch. The amplifier pair is eight 4 µm × 4 µm fingers a side and its loads two 4 µm × 8 µm fingers a side, both in common centroid with dummies, and the compensation grew to 27 fingers to keep the loop's step response free of a dip. The cell takes two pitches. ``make bias-budget`` splits the spread among device groups (``cells/bp_bias/budget.md``), and ``tests/test_budget.py`` holds the amplifier's offset from the samples within a factor of 1.5 of a Pelgrom figure from the kit's mismatch parameters.
     - spec row bias_iref_mc on the extracted layout (30 samples at tt); ``tests/test_budget.py``; ``tests/test_bias_start.py`` for the loop's step response at ss −40 °C and ff 125 °C
   * - 20
     - A cut after the local diode leaves the unit current on in standby
     - With the line live and the consumer's ``en`` low, a unit gate whose drain still feeds the local PMOS diode draws 45 µA to 57 µA from iovdd at every corner. The bias cell's README allowed a cut after the diode, and the fix of finding 15 said so.
     - high
     - The consumer's one cut is an sg13_hv NMOS in series between its unit gate's drain and its local diode, with the diode's gate pulled to iovdd while ``en`` is low. The bias cell's README states the rule.
     - ``cells/bp_bias/README.md``; spec row tx_standby_iovdd with the line live, met on the driver's schematic through ``signoff/bp_lvds_tx.toml`` and pending until the driver joins the library's sign-off (``bondpitch:spec:tx_standby_iovdd``); the CML driver's and receivers' rows, which are not built yet (``cml_standby_iovdd``, ``rx_standby_iovdd``)
   * - 22
     - The first copy of the bias current follows iovdd
     - The unit gate's drain sits at iovdd less the local diode's source-gate voltage, so its current rises from its value at a 1.2 V drain as iovdd rises.
     - medium
     - The series device of finding 20 is made the unit gate's cascode, holding the drain near 1.1 V at every iovdd. The bias cell's README states the rule and gives the unit current at 1.2, 1.6 and 2.6 V of drain.
     - ``benches/bias_drain.sp`` on the extracted bias cell (the README's figures); spec row tx_vos at iovdd 3.0, 3.3 and 3.6 V, met on the driver's schematic with the common mode 0.2 mV apart over iovdd at tt and 0.5 mV at ss, and pending until the driver joins the library's sign-off (``bondpitch:spec:tx_vos``)
   * - 21
     - The planted fault on the error amplifier's tail cannot fail the standby row
     - Every tail of the driver is a copy of its local diode, so with the unit branch cut in standby the amplifier's tail is off whatever its own switch does. A switch of 0.3 µm × 0.45 µm in series with the amplifier's tail, gated by the inverted enable (``tests/cases/tx_amp_tail_inverted_enable.patch``), left iovdd in standby at 0.00021 µA at tt and 0.0075 µA at ss and 125 °C, as without the patch, and with ``en`` high put the common mode at 1.939 V at tt and 1.629 V at ss, so only tx_vos failed.
     - high
     - The fault is planted on the driver's current switch, the cut at the unit gate's drain. ``tests/faults/tx_tail_inverted_enable.patch`` gives its start-up pull-up and its standby pull-down the enable in place of its complement, so the cut conducts in standby and the unit current flows from iovdd. The local diode's gate is still pulled to iovdd, so the tails themselves stay off. With ``en`` high the driver then has no tail.
     - ``[[fault]]`` tx_tail_inverted_enable of ``signoff/bp_lvds_tx.toml``, caught by spec:tx_standby_iovdd with 49.13 µA at tt and 25 °C on the driver's schematic (``plan:fault:tx_tail_inverted_enable`` until the driver joins the library's sign-off)
   * - 23
     - The common-mode budget leaves little for the driver
     - The common mode is the unit current times an rppd resistor and carries the bias cell's spread one to one. At 2 % σ of the unit current that alone is 25 mV σ, and the driver's unit gate against the line's diode adds about 12 mV σ.
     - medium
     - The driver's README budgets the common mode over its sources, each from 30 samples with mismatch on that group alone and beside a Pelgrom figure from the kit's parameters. The error amplifier's pair (8 µm × 5 µm a device) and loads (8 µm × 4 µm) take 3.57 mV σ, inside the allowance of about 10 mV, and the reference copy 6.60 mV against about 6 mV. With every instance on, the common mode is 1.2406 V ± 54.3 mV at 3σ on the schematic.
     - ``make tx-budget`` and ``cells/bp_lvds_tx/budget.md``; ``tests/test_tx_budget.py`` (each hand figure within a factor of 1.5 of its samples); spec row tx_vos_mc, built with part 2 of the driver (``bondpitch:spec:tx_vos_mc``)
   * - 24
     - The upper H-bridge switches have less gate drive than the plan said
     - At ss, iovdd 3.0 V, a common mode of 1.375 V and VOD 454 mV the high pad sits at 1.602 V, so an upper switch has Vgs 1.40 V with 1.6 V of source-body bias, and a 200 µm switch carries only 2.88 mA at Vds 0.2 V at ss and 125 °C.
     - medium
     - The upper switches are 32 fingers of 10 µm × 0.45 µm (320 µm), and each of the four switches has its own pre-driver whose last pull-down is narrowed (to half for the upper switches and a quarter for the lower), so that a switch turns on before its partner turns off.
     - ``tests/test_tx_hand.py`` drives the upper switch alone at ss and 125 °C with Vgs 1.40 V, 1.6 V of source-body bias and 0.2 V across it, and holds its current above tx_tail's 4.54 mA; the make-before-break transient and its common-mode peak belong to part 2 of the driver (``bondpitch:spec:tx_eye``)

CI budget and library arrays
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 25
     - One bias cell cannot feed a row in which bias cells abut
     - In the tt ``line_abut_dc`` deck the shared line sat at 56 mV with one of six bias cells enabled and at 143 mV with two, and a consumer's unit gate carried 1.5 pA and 4.3 pA.
     - high
     - Every bias cell of ``bp_row`` is enabled in its bench. Bias cells that share a line must share their enable, which the datasheet states from the ``[datasheet]`` notes of ``cells/bp_bias/cell.toml``. The row's bench keeps the per-core figure and the every-en-low figures of ``line_abut_dc``.
     - spec rows row_iref, row_core and row_off on ``bp_row`` (bench ``row_dc``); ``tests/test_datasheet.py``
   * - 26
     - A kit row with one neighbour per cell loses three of four kit junctions
     - The left strip of ``sg13g2_IOPadIn`` has NWell 1.04 µm and pSD 1.24 µm inside its edge, which the right strip lacks, so a cell's NWell on another net 0.5 µm from its edge is clean beside one strip and fails NW.b1 beside the other.
     - high
     - ``bp_kit_row`` holds every cell between kit pad cells and fillers, each consumer on its own bias port. The plan's group (pad cell, cell, filler, pad cell, filler, cell flipped, pad cell) turns only the left side of a cell to the pad cell, so the row holds each cell three times: plain between two pad cells, and twice flipped between a pad cell and a pair of fillers, whose two sides are mirror images in every layer but the pin layers. Each side of each cell meets both strips of the pad cell and the filler, with three copies and two pad cells a cell instead of the four copies and four pad cells that the plan's group and its mirror would take.
     - signoff drc and lvs on ``bp_kit_row``; spec rows kit_row_r, kit_row_iref and kit_row_off; ``tests/test_arrays.py`` (each side of each cell meets both strips of the pad cell and the filler, the plan's group alone leaves the right side away from the pad cell, the filler's sides are mirror images in the kit's GDS, and no two cells stand across one filler)
   * - 27
     - Parallel unit tests race on the DRC tiles
     - Under pytest-xdist every worker built the same tiles and ran the deck, and one worker removed the other's reports mid-run.
     - high
     - ``make drc-tiles`` builds the test cells and runs the kit DRC on both tiles once, before pytest, and writes a record of each tile to ``build/drctile/``. The tests only read those records. pytest runs with one worker for each core that the process may use.
     - the unit tests under pytest-xdist in the ``.ci/run`` of ``doc/ci_budget.md``; ``tests/test_drc_tile.py`` (a missing, unreadable or stale record fails every test of its tile, an unbuilt case only its own tests); ``tests/test_workers.py``
   * - 28
     - Reading every signoff-simulated figure from values.csv leaves the corner runner unchecked
     - A corner runner pointed at the capacitance-only netlist read term_r 93.48 Ω against 96.74 Ω, which only a test that simulates through the runner sees.
     - high
     - One point per path of the corner runner that signoff also simulates is run again through the runner and held within 0.5 % of signoff's figure. Other figures that signoff simulates at the same corner on the same netlist are read from its ``spec/values.csv`` or left to signoff, and the test that repeated bias_start at tt 25 °C on the extracted bias cell was removed, its planted copy moved to signoff's tt 125 °C point.
     - ``tests/test_corners.py``: term_r at tt and 1.2 V through the runner's plain path and bias_iref at tt, 125 °C and iovdd 3.3 V through its swept path, each within 0.5 % of signoff's ``spec/values.csv``
   * - 29
     - Layout faults re-run their check on every layout
     - ``rule_lowered`` re-ran drc on six layouts (426.8 s) and ``stick_crossing_dropped`` lvs on six (161.3 s).
     - high
     - Each layout fault names the cell that it damages (``fails = "drc:bp_term"`` and ``"lvs:bp_term"``), and each was still caught for the same reason. A timed run at 8866db5 showed that signoff then judges that item alone but still runs the check on every layout (drc 5 of 6 items, lvs 11 of 12), so the budget counts a layout fault at the cost of its check on every layout. The two library arrays replace four, which leaves four layouts.
     - ``[[fault]]`` entries rule_lowered and stick_crossing_dropped; the timed fault run and the per-part table of ``doc/ci_budget.md``

Standby repairs
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 30
     - A pad above iovdd turns on bp_term's off gate
     - padp 3.6 V, padn 0 V, iovdd 3.0 V, en low
     - high
     - PMOS gates on ``pgate``, the higher of iovdd and ``well``
     - term_pad_leak's two new term_standby cases; ``tests/test_term_unpowered.py``
   * - 31
     - A slow loss of vdd leaves the enable on
     - vdd falling in 100 µs with ``en`` following: 417 µA at tt
     - high
     - shifter reset from ``lost_q``; keeper outholds the pull-up
     - slow cases of the pwrseq benches; ``tests/test_vdd_fall.py``
