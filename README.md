# bondpitch_synth

bondpitch_synth builds differential I/O cells for IHP SG13G2 that drop into an sg13g2_io pad ring. You describe each cell by an Hdl21 module and a stick diagram. The tool reads the design rules and the pad frame from the process kit, compacts and routes the sticks into a layout, and writes the GDS, LEF, CDL, Verilog and Liberty views. The kit's own verification, run through the `signoff` command, decides whether a cell is finished.

The first cells are `bp_term`, a switchable 100 Ω differential termination two pad pitches wide (160 µm by 180 µm), and `bp_bias`, the bandgap-referenced bias cell of the ring, also two pitches wide. The rest of the LVDS link is listed in `signoff/pending` until it is built.

## Getting started

You need a machine with the tools below on `PATH` and the kit under `$PDK_ROOT` (default `/opt/pdk`). Two commands do all the set-up on a fresh clone:

```
make          # builds the library: every cell, the abutment arrays and views under build/
make test     # unit tests, rebuild, extraction, characterisation and the whole sign-off
```

Both create the two Python venvs they need (`.venv` for the tool, `.venv-hdl21` for Hdl21, which pins its own dependencies).

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC and LVS, extraction, LEF, Liberty, the specification rows, rebuilt views and faults |
| python3.11 | the tool and its tests |
| ngspice 45 | benches and characterisation |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff`, and the `klayout` Python module |
| Yosys, OpenSTA, Icarus Verilog | reading the Liberty and Verilog views in the tests |

`signoff run signoff/bondpitch.toml` prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` with its reason, which is the state of the library while cells of the plan are missing. No release is made while `signoff/pending` holds a row.

The Python packages come from PyPI: klayout, gdstk, numpy, scipy and pytest for the tool, and hdl21 7.0.0 with ihp-hdl21 7.0.0 for the schematics. Every package that the plan names is served, so no replacement was needed.

## Flow

| step | input | output | code |
|---|---|---|---|
| schematic | `cells/NAME/schematic.py` | `build/NAME/NAME.spice`, `cdl/NAME.cdl` | Hdl21 in `.venv-hdl21` |
| rules | the kit's KLayout rule table | a `Rules` object on the 5 nm grid | `bondpitch/kit/rules.py` |
| frame | the sg13g2_io LEF and the side strips of its GDS | pitch, height, ring tracks, pad and core pins, side keep-outs | `bondpitch/kit/frame.py` |
| sticks | `cells/NAME/NAME.stick` | blocks of strips | `bondpitch/stick/` |
| compaction | blocks, rules | devices, taps, wells and Metal1 terminals at minimum legal spacing | `bondpitch/layout/compact.py` |
| frame drawing | frame, rules | rails, bias track, pad and core pins | `bondpitch/layout/frame.py` |
| routing | terminals, bands, frame anchors | combs, Metal1 stubs, Metal2 tracks, Metal3 risers, Metal4 trunks and the via stacks to the rails | `bondpitch/layout/route.py` |
| layout | all of the above | `build/gds/NAME.gds` | `bondpitch/layout/write.py` |
| arrays | `cells/library.toml`, the cells and the kit's pad cells | `build/gds/bp_row.gds`, `build/gds/bp_kit_row.gds`, and a check of `benches/row_dc.sp` and `benches/kit_row_dc.sp` | `bondpitch/layout/arrays.py`, `bondpitch/bench/arrays.py` |
| views | layout, cell description | LEF, Verilog | `bondpitch/views/` |
| extraction | layout, schematic | `build/extracted/NAME.spice` | `signoff extract` |
| characterisation | extracted netlist | Liberty per sign-off corner | `bondpitch/bench/characterise.py` |
| sign-off | everything above | verdict, `build/signoff/bondpitch/spec/values.csv` | `signoff run signoff/bondpitch.toml` |

Nothing in the flow is typed in by hand. A rule, layer, macro or pin that the kit does not provide stops the build with an error that names it.

The router uses Metal1 and Metal2 inside each block and Metal3 and Metal4 between blocks and to the frame. Metal3 and Metal4 are free because the library carries its rails on Metal5, TopMetal1 and TopMetal2 only. Nets that carry the link current are combed. Each of their contacts gets Metal1 wide enough for Via1, a Metal2 band over every strip that holds them collects those contacts with Via1 arrays, and the bands run out to a Metal3 spine between the blocks, joined by one Via2 array for each run of bands. A spine that crosses its pad runs down onto the pad pin. The spine's width is the net's entry in the `[wide]` table of the cell's `cell.toml`. A combed net reaches only pads, so a net that also has a channel track or a core pin stops the build. Other nets listed in `[wide]` get risers and trunks of that width, rows of vias at every landing, and a row of Via1 across each of their terminals.

### Stick diagrams

A stick file is plain text, with one block of strips at a time:

```
block gate_n at 59.5 8
strip n hv_nmos w=10u l=0.45u
n: | side_p {[en_h] side_n [en_h] side_p}*20 |
comb side_p left
comb side_n right
```

A bare name is a diffusion contact on that net, `[net]` is a poly crossing with its gate net, `~` is diffusion without a contact, `|` ends the diffusion and `.` leaves a column without diffusion. A group in braces followed by `*N` is written out N times. A line `comb NET left` (or `right`) combs the net in that block. Its band takes a share of each strip's height, the first comb line lowest, and runs out of the block on that side to the net's spine. A line `track m2 N NET` puts the net on Metal2 track N of every channel it reaches. Strip kinds are `hv_nmos`, `hv_pmos`, `lv_nmos`, `lv_pmos`, `rppd` and `pnp_mpa`. A PMOS strip takes `well=NET`, and a resistor strip takes `head=W`, the Metal1 width over each of its heads. Taps are added along every strip, and each block is placed with its lower left corner at the given point in µm. A line `use ../common/bp_vdd_ok.stick at 100 125 arm_b=en_hb` places every block of another stick file at that point, with its ports renamed to the nets of the cell. The level shifter and the vdd-present detector are kept in `cells/common/` in this way, so that later cells reuse them.

A `pnp_mpa` strip draws an array of the kit's pnpMPA, a vertical PNP whose collector is the substrate. It takes the emitter size and the base net, and each of its row lines adds a row of units to the array, the first line lowest:

```
block bg at 20 60
strip q pnp_mpa w=1u l=2u base=vb
q: vb vb vb vb vb
q: vb e2 e2 e2 vb
q: vb e2 e1 e2 vb
q: vb e2 e2 e2 vb
q: vb vb vb vb vb
centroid e1 e2
```

Each name is a unit with its emitter on that net, and `.` leaves a site empty. A unit whose emitter is on the base net, or on any other net you name, is a dummy. The units share one n-well, which is their base, with ntap columns between the columns of units and at both ends. A ptap ring on `iovss` around the well takes the collector current. A line `centroid e1 e2` makes the compactor check that the units of the named nets share one centroid, and the build stops with the line number where they do not. The strip must be the only strip of its block, and its block takes no `comb` or `track` lines.

Use 1 µm by 2 µm emitters. The kit's ngspice model of pnpMPA takes only the emitter area `a`, whose default is 2 µm², and ignores `w` and `l`, so `pnp_mpa()` in `cells/common/devices.py` refuses any other size. Note that the kit's PCell defaults to a 0.7 µm wide emitter. Magic extracts each unit as `pnpMPA a=2p p=6u`, and `signoff` compares the area with the schematic's, so one unit matches `xq1 iovss vb e1 pnpMPA w=1u l=2u m=1` and the dummies must be in the schematic too. Magic takes a p+ island as an emitter only over an nBuLay that is narrower than 2.28 µm one way, and it loses an emitter whose base area (the emitter grown by 1.05 µm) touches another one. The compactor reads both values from the kit's Magic technology, draws nBuLay over each emitter and keeps the emitters more than 2.1 µm apart.

#### Capacitor strips

An `hv_ncap` strip draws a thick-oxide NMOS capacitor. Every diffusion contact of its row carries the plate net and every gate carries the other plate, so the row below decouples `bias` to `iovss` with two gates 8 µm long. An `hv_pcap` strip is the PMOS counterpart, and its n-well is tied to its plate. The parser refuses a capacitor row with two plate nets, two gate nets or its gate on the plate.

```
strip c hv_ncap w=5u l=8u
c: | iovss [bias] iovss [bias] iovss |
```

In the schematic, `hv_ncap(finger, length, fingers)` and `hv_pcap` from `cells/common/devices.py` return the kit's `sg13_hv_nmos` and `sg13_hv_pmos`, whose drain, source and body you put on the plate, as in `hv_ncap(5.0, 8.0, fingers=2)(d=iovss, g=bias, s=iovss, b=iovss)`. The helpers accept gates up to 10 µm long. Note that taps stand only at the two ends of a strip, so LU.b (20 µm) limits its length. Four gates of 9.44 µm are the most that fit on one strip, and a capacitor of tens of pF takes many strips or blocks.

#### Matched groups

A line `match NET NET ... centroid` or `match NET NET ... interdigitated`, with an optional `dummy=NET`, states that the named devices of the block are matched. You still write the order in the rows, and the compactor checks it on the drawn columns. A gate belongs to a named net when its gate or one of its diffusion contacts carries it, and a resistor segment belongs to it when one of its heads does. Devices that share one gate net, such as the two sides of a current mirror, are told apart by their drains: with `by=diffusion` a gate belongs to a named net only through its diffusion contacts. The block keeps its written column order, because the usual chaining of diffusion segments would regroup the devices.

```
block pair at 6 6
strip n hv_nmos w=2u l=1u
n: | iovss [iovss] iovss [g] da [g] iovss {[g] db [g] iovss}*2 [g] da [g] iovss [iovss] iovss |
match da db centroid dummy=iovss

block res at 6 6
strip r rppd w=1u l=4u
r: | iovss ~ iovss | {| a1 ~ a2 | | b1 ~ b2 |}*2 | iovss ~ iovss |
match a1 b1 interdigitated dummy=iovss

block load at 6 6
strip n hv_nmos w=2u l=8u
n: | iovss [iovss] mirror [mirror] iovss [mirror] amp [mirror] iovss [mirror] mirror [iovss] iovss |
match mirror amp centroid dummy=iovss by=diffusion
```

| order | the compactor refuses the block when |
|---|---|
| either | the named nets differ in their count of gates or segments, or lie on strips of different kind or size |
| `centroid` | their centroids lie apart in x, or in y over stacked strips |
| `interdigitated` | a row does not cycle through the nets in groups of one size, at least two groups of each net |
| `dummy=NET` | a row has no dummy right beside the group at either end. A MOS dummy is a gate on NET that shares the group's diffusion and has a contact on NET. A resistor dummy is a segment with both heads on NET. |

Every refusal names the file and line of the `match` line. Keep a MOS dummy shorted, with its gate and both contacts on NET as above, because LVS drops shorted dummies and the schematic then needs no dummy device.

`python -m bondpitch.layout.standalone FILE.stick OUT.gds` builds a stick file alone, routed through its own channels and labelled on Metal2. The test arrays in `tests/cases/` (`cap_case`, `pair_case` and `rppd_case`) are built in this way, run through the kit's DRC deck and extracted with `signoff extract tests/cases/matched_extract.toml` against the schematics that `tests/cases/matched_schematics.py` writes. Note that an array of resistors alone has no substrate tap. Magic extracts the bodies of `rppd_case` on `untied_substrate`, and the match with its schematic, whose bodies are on `iovss`, still passes, so this check does not see a missing tap.

## Views

| view | committed | generator |
|---|---|---|
| LEF | `lef/NAME.lef` | `bondpitch.build` |
| CDL | `cdl/NAME.cdl` | `cells/NAME/schematic.py` through `bondpitch.build` |
| Verilog | `verilog/NAME.v` | `bondpitch.build` |
| Liberty | `lib/bondpitch_tt.lib`, `lib/bondpitch_ss.lib` | `bondpitch.bench.characterise` |

Every committed view names its generator in its header, and `signoff` compares it with the one just built. After a change, `make views` copies the built views over the committed ones. The LEF uses `CLASS PAD INOUT` on `SITE sg13g2_ioSite`, so you must read the kit's `sg13g2_io.lef` before it.

A cell without layout is characterised on its schematic netlist. The driver's pads are three-state outputs whose capacitance is measured with `en` low, whose function follows `c2p` and whose three-state condition is `!en`, all taken from the `[model]` table of its `cell.toml`. Its stated swing stands as `levels` in its `[[cell]]` entry of `signoff/bp_lvds_tx.toml`, half of tx_vod's least swing on either side of the middle of tx_vos's window. A cell without layout is written to a Liberty file of its own (`lib/bp_lvds_tx_tt.lib`, `lib/bp_lvds_tx_ss.lib`), because the library's sign-off checks that its Liberty holds only the cells of its library. Its arcs from `c2p` and `en` and the `specify` block of its model come with the driver's transient benches and stand in `signoff/pending` until then.

The Verilog model is written from the `[model]` table of the cell's `cell.toml`, which gives one of the two kinds below. The behaviour stands inside `` `ifndef SYNTHESIS``, so synthesis sees every cell as a black box.

| kind | keys | model |
|---|---|---|
| `switch` | `enable`, `pins` (two inout pins) | the two pins are joined by an `rtranif1` while `enable` is 1 |
| `drive` | `enable`, `pin` (an output), `high` and `low` (0 or 1) | `pin` is driven to `high` while `enable` is 1, to `low` while it is 0, and to x while it is x or z |

The `enable` pin must be an input. A missing table or key, an unknown key or kind, a pin that is not in `[pins]` and any other level stop the build with the cell's name. A cell without layout gets its CDL and its model from `make schematic`, and `make views` copies both.

## Cells

| cell | pitches | function | state |
|---|---|---|---|
| `bp_term` | 2 | switchable differential termination between `padp` and `padn` | built; drc, lvs and every specification row of the cell pass on the extraction with wire resistance, and its termination passes in both library arrays |
| `bp_bias` | 2 | bandgap-referenced current for the ring, on the bias line, with power-down | built; drc and lvs pass, every bias row passes on the extracted layout, and its cores and lines pass in both library arrays |

`cells/bp_term/README.md` describes the termination's circuit, its sizes and its detector. `cells/bp_bias/README.md` describes the bias core, its start-up, the unit gate that every consumer puts on the line and the rules for using it. `doc/design_review.rst` keeps the findings of the plan's reviews, `doc/ci_budget.md` the measured CI time, `doc/solver.md` the choice of ngspice's solver and step limits for every bench, and `doc/datasheet.md` the figures over every corner that was run.

The plan's other cells are not built yet and stand in `signoff/pending`. These rules from the second review of the plan bind them:

| cell | rule |
|---|---|
| every pad cell | Each pad gets ESD protection: a diode from iovss, a clamp to iovss that stays off at 3.6 V, and series resistance to receiver gates, inside the leakage rows. |
| `bp_predrv` | The pull-up is a PMOS whose n-well and off-state gate both follow the higher of iovdd and the pad. |
| `bp_lvds_rx`, `bp_lvds_rx_t`, `bp_lvds_rx_hys`, `bp_failsafe` | `p2c` is held low while en is low. Only the pads are high-impedance, in the Verilog and Liberty views too. |
| `bp_lvds_rx_t` | The rx_pw bench sends a single one and a single zero at common modes 0.05, 1.2 and 2.35 V and prints the width furthest from 100 %. |

### bp_lvds_tx beside TIA/EIA-644-A and the kit's output pad

The driver `bp_lvds_tx` has a schematic, benches and Liberty pins but no layout in the library yet, so its figures come from its schematic netlist with the schematic netlist of `bp_bias` in the fixture. The library's sign-off leaves the driver out, because its benches made the sign-off of a two-core CI run about 30 minutes longer on the schematic (`doc/ci_budget.md`), and `signoff/bp_lvds_tx.toml`, which includes `signoff/bondpitch.toml` and adds the driver's cell, benches and fault, runs its rows with `signoff sim signoff/bp_lvds_tx.toml BENCH --schematic`. Every driver row stands in `signoff/pending`. The DC limits of its rows are those of TIA/EIA-644-A, Electrical Characteristics of Low Voltage Differential Signaling (LVDS) Interface Circuits. The driver's column gives the least and greatest value over tt (`signoff sim signoff/bondpitch.toml tx_dc --corner tt --schematic --samples 0 --at vddio=3.3` on the tree of 7baa5f6, when the driver's entries stood in that file) and the seven corners of `make corners` (at a295d71; the datasheet's own table comes from the `make corners` run that it names). The kit's `sg13g2_IOPadOut4mA` is a single-ended output without enable, so its leakage is that of a driving output, while the driver's figure is its standby current with `en` low.

| figure | TIA/EIA-644-A | bp_lvds_tx | sg13g2_IOPadOut4mA |
|---|---|---|---|
| VOD | 247 to 454 mV | 309.4 to 378.4 mV | |
| VOS | 1.125 to 1.375 V | 1.224 to 1.264 V | |
| ΔVOD | at most 50 mV | 0 mV | |
| ΔVOS | at most 50 mV | 0 mV | |
| area | | open until its LEF exists | 14400 µm² |
| iovdd current, ff −40 °C | | 0.0011 µA in standby | 0.000098 µA |
| vdd current, ff −40 °C | | 0.000061 µA in standby | 0.0010 µA |
| worst iovdd standby | | 0.048 µA at ff 125 °C | |
| worst vdd standby | | 0.020 µA at ff 125 °C | |

The kit cell's area comes from its LEF and its leakage from its Liberty at the same supplies and temperature (`sg13g2_io_fast_1p32V_3p6V_m40C`, the greatest state of each supply over the supply's voltage), both read by `bondpitch.views.datasheet`. The kit has no library at ff and 125 °C, where the driver's standby is greatest. The datasheet states the same comparison at every corner that the kit covers.

### Abutment

Abutment is signed off on two array cells that hold every cell of the library. They are listed in `signoff/bondpitch.toml` like any other cell, and the schematic of the kit row includes the kit's CDL.

| array | slots, left to right | bias line |
|---|---|---|
| `bp_row` | for each cell in turn: the cell flipped, plain, plain and flipped; then the first cell flipped once more | one `bias` port, joined by abutment |
| `bp_kit_row` | `sg13g2_IOPadIn`, then for each cell in turn: the cell, `sg13g2_IOPadIn`, the cell flipped, two `sg13g2_Filler200`, the cell flipped, `sg13g2_IOPadIn` | a port of each cell's own (`bias1_bias`), because the kit cells carry no bias track |

In `bp_row` each cell meets itself left side to left side, right to left and right to right. The last copy of each cell puts its left side against the right side of the next cell in the list, and the closing copy of the first cell meets the left side of the last cell, so both sides of every cell meet another cell of the library. In `bp_kit_row` each side of each cell meets both edge strips of `sg13g2_IOPadIn`, whose shapes differ, and `sg13g2_Filler200`. The plain copy turns the left side of the cell to the right strip of the pad cell and its right side to the left strip, and the two flipped copies turn the right side to the right strip and the left side to the left strip, each with a filler on its other side. The two sides of the filler are mirror images of each other in every layer but the pin layers, which a unit test reads from the kit's GDS, so one filler junction on each side of a cell stands for both. The plan's group (pad cell, cell, filler, pad cell, filler, cell flipped, pad cell) turns only the left side of a cell to the pad cell, so a shape near the right edge would never be checked beside `sg13g2_IOPadIn`. This row covers every junction with three copies of each cell and two pad cells, where the plan's group and its mirror would take four copies and four pad cells. The two flipped copies stand across a pair of fillers, whose 2 µm keep their bias tracks at the spacing that TM2.b needs.

Two cells of the library must never be placed across a single `sg13g2_Filler200`. Their TopMetal2 bias tracks would then be 1 µm apart, where TM2.b needs 2 µm.

Both arrays keep capacitance-only extraction, because abutment joins only the rails and the bias track. `bp_term` signs off its own pad-to-device wiring on the netlist extracted with wire resistance.

The library is described in `cells/library.toml`, which `make`, `make extract` and `make characterise` also read for their cell list:

```
cells = ["bp_term", "bp_bias"]

[row]
name = "bp_row"
deck = "benches/row_dc.sp"

[kit_row]
name = "bp_kit_row"
deck = "benches/kit_row_dc.sp"
```

| key | value |
|---|---|
| `cells` | every cell with a layout, in the order that the arrays hold them, each `bp_` and lower-case words joined by `_`, each described by `cells/NAME/cell.toml` |
| `row`, `kit_row` | a table of `name`, the array cell's name, which no cell and not the other array may take, and `deck`, its bench (`benches/NAME.sp`) |

Each slot is tagged with its cell's name without `bp_` and a count, so the array's ports read `term2_padp` and `iopad3_pad` and its instances `xterm2`. A bench probes a cell's inner nets by that instance name (`v(xdut.xbias2.side_b)`), which does not depend on how Magic numbers the instances. A slot's width and pins come from `pitches` and `[pins]` of its `cell.toml`. A cell whose `bias` pin is an output is a bias cell, and a cell whose `bias` pin is an input is a consumer.

The two benches are written from the description by `bondpitch.bench.arrays` and committed with that generator named in their header. `make library` stops when a committed bench differs from the one written now, and `make decks` writes both again.

| bench | every en high | every en low | rows |
|---|---|---|---|
| `row_dc` | differential resistance of each termination at 1.2 V common mode, bandgap voltage of each bias core over that of a lone `bp_bias`, current of one consumer's unit gate on the shared line | current of that unit gate and the line voltage | `row_r`, `row_core`, `row_iref`, `row_off` |
| `kit_row_dc` | differential resistance of each termination, current of one unit gate on each bias cell's own line, with each consumer's bias port held at 0.9 V | current of each unit gate and each line's voltage | `kit_row_r`, `kit_row_iref`, `kit_row_off` |

Every bias cell in `bp_row` is enabled, because bias cells that share a line must share their enable. A bias cell with `en` low pulls the shared line to iovss.

Both benches shunt every node to ground through 1 TΩ (`.option rshunt=1e12`), which adds 1.2 pA to a unit drain current. Without it, the default solver's operating point of `kit_row_dc` with every enable low failed gmin and source stepping at tt and fell back to a transient (`signoff sim` at commit 48e90bd). Both benches use the KLU solver (`.option klu`), because every figure agreed with the default solver's to six digits at tt and ss (`signoff sim` of each bench on one core, decks of commit 2f2f67a with and without the option).

In the whole `signoff run signoff/bondpitch.toml` of a clean clone of commit 3502ed1 (a `.ci/run` listed in `doc/ci_budget.md`), drc, lvs and pex of both arrays passed and their rows read:

| row | cells read | tt | ss |
|---|---|---|---|
| `row_r` | 5 terminations | 93.485 Ω | 106.975 Ω |
| `row_core` | 4 bias cores | 1.000 | 1.000 |
| `row_iref` | the shared line | 49.891 µA | 45.237 µA |
| `row_off` | the shared line | 1.27 pA | 26.0 pA |
| `kit_row_r` | 3 terminations | 93.485 Ω | 106.975 Ω |
| `kit_row_iref` | 3 lines | 49.891 µA | 45.237 µA |
| `kit_row_off` | 3 lines | 1.27 pA | 26.0 pA |

Each row read the same value in every cell of its array, to the six digits that the bench prints.

To add a cell, you put it in `cells`, give it a reading in `READINGS` of `bondpitch/bench/arrays.py` (a termination or a bias cell, or a new kind), run `make decks`, and copy the arrays' new port lists into `signoff/bondpitch.toml`. A unit test compares those port lists with the description. A missing or unknown key, a value of the wrong kind, a cell name of another form or without a description, a cell listed twice, an array named like a cell or like the other array, two arrays on one deck, a `bias` pin that is neither an input nor an output, a tag taken by two slots, a cell that the bench has no reading for, and a cell that the run does not build stop the build with the name of the description, the cell or the array.

## Tests

`make test` rebuilds every cell, extracts and characterises it while the kit DRC runs on the test cells (`make drc-tiles`) beside it, then runs `signoff run signoff/bondpitch.toml` whole and then the unit tests. `.ci/run` installs what it uses, runs `make test` with an empty HOME and prints `signoff/pending`.

The unit tests run in parallel with pytest-xdist, one worker for each core that the process may use. `-n auto` takes that count from the process's CPU affinity, so `taskset -c 0,1 make unit` runs two workers. Every test writes under its own `tmp_path`, except the extraction tests, each of which writes only the files of its own case. A unit test simulates only what signoff does not: copies with a planted fault, points of a hand calculation, and one point of each path of the corner runner (`make corners`) that signoff also simulates, which must lie within 0.5 % of signoff's figure. A test that needs a figure that signoff simulated at the same corner on the same netlist reads it from signoff's `build/signoff/bondpitch/spec/values.csv` through `signoff_values` in `tests/conftest.py`. The pin capacitance test likewise reads the charge figures of `padp` and `en` from the Liberty file that characterisation wrote (`build/lib/bondpitch_tt.lib`) and refuses one that is older than the extracted netlist. The driver's test does the same for its five signal pins on its schematic netlist. `make unit` alone therefore needs `make characterise`, which also extracts, and a sign-off run first.

Other targets:

| target | does |
|---|---|
| `make unit` | runs the kit DRC on the test cells and the unit tests, without the rebuild and sign-off |
| `make drc-tiles` | builds the test cells and runs the kit DRC once on their tile |
| `make cell CELL=NAME` | rebuilds one cell without the arrays, as the faults do |
| `make decks` | writes the array benches again from `cells/library.toml` |
| `make schematic CELL=NAME` | writes the schematic netlist, CDL and Verilog model of a cell that has no layout yet |
| `make corners` | runs the benches at the corners that CI leaves out, a cell whose benches hold `bp_bias` (`FIXTURED` in the Makefile) on its schematic netlist joined with that of `bp_bias`, into `build/corners_term`, `build/corners_bias` and `build/corners_tx`; `bp_term` without term_pwrseq, whose 1 ms ramp stops on a time step too small at ff −40 °C on some extractions. Since a9de6f0 it stops at the driver's tx_standby at ss −40 °C (`bp_lvds_tx` README, The slow loss of vdd) |
| `make datasheet` | writes `doc/datasheet.md` from signoff's values and the corner runs, a cell without layout from its schematic figures |
| `make rc-check` | extracts `bp_term` again with capacitance only and reports the wiring share of term_r, which must stay within 6 Ω at tt |
| `make density` | rates every element of the `bp_term` termination path against the kit's DC current limits at the largest tail current |
| `make detector` | trip points of the vdd-present detector and the enable delay at nine corners |
| `make bias-share` | the bias line's deviation with two consumers, one toggling, for five sizes of the line's decoupling, the built one (9 fingers) among them |
| `make bias-budget` | the bias cell's mismatch spread by device group over 30 samples at tt, with the amplifier's Pelgrom offset beside it |
| `make fits` | fits k, V_T, λ, the subthreshold slope factor and the gate capacitance of the sg13_lv and sg13_hv devices at tt, ss and ff to ngspice sweeps, and writes `bondpitch/sizing/fits.toml` |
| `make sizing` | sizes the receiver's chain inverter and the pre-driver's first stage from the fits, compares the model with ngspice and runs the off-current study, and writes `doc/sizing_report.md` |
| `make views` | copies the built views over the committed ones |

### Kit DRC in the unit tests

The kit's DRC deck runs once, on the tile `bp_drc_cases`, which holds every generated test cell. The cells that must pass the deck and the cells with a planted fault are placed side by side in it, 40 µm apart, which is twice the reach of LU.a. `make drc-tiles` builds the cells and the tile, runs the deck on it and writes the tile, its report and a record of its markers to `build/drctile/`. Most of the deck's time is the start-up of its tables, whatever the size of the layout, so one tile of every cell costs one run. `make unit` and `make test` run it before pytest, and the tests only read the record. The deck is not run from a session fixture, because pytest-xdist runs such a fixture once in every worker, and the workers would then delete each other's reports. A test reads the markers that lie whole inside its own cell's box, which reaches 10 µm beyond the cell.

| group | cell | expected markers |
|---|---|---|
| clean | `bp_hvpair`, `bp_lvpair`, `bp_res`, `bp_mixed`, `bp_cap_case`, `bp_pair_case`, `bp_rppd_case`, `pnp_array`, `pnp_pair`, `bp_routetest`, `bp_frametest` | none |
| planted | `bp_pair_nudged` (a dummy gate one grid step into Cnt.f) | Cnt.f only |
| planted | `pnp_pair_close` (two base wells 1795 nm apart) | exactly one NW.b1 |

A marker that lies in no box or on two, a table of the deck that does not complete, and a report or record that is missing or cannot be read fail every test of the tile, clean and planted alike. A cell that cannot be built fails only its own tests. The record holds a digest of the files that the cells are built from (`SOURCES` in `tests/drc_cases.py`), and the tests refuse a record of other files. After a change, run `make drc-tiles` again before you run pytest alone. To add a case, you add its builder to `CLEAN` or `PLANTED` in `tests/drc_cases.py` and look its markers up with `clean_tile.of(name)` or `planted_tile.of(name)`. Both fixtures read the same record, and each answers only for the cases of its own group.
