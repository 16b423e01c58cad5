# bp_lvds_tx

The LVDS driver steers a tail of about 3.5 mA through an H-bridge of four sg13_hv NMOS switches into the 100 Ω load between `padp` and `padn`. A common-mode loop holds the pads' mean at the bias current times an rppd resistor matched to the bias cell's, about 1.24 V. With `c2p` high, `padp` is the high pad. With `en` low, every tail and bias branch is cut and both pads are high-impedance.

The cell has a schematic and benches but no layout yet. Every figure below comes from the schematic netlist (`build/bp_lvds_tx/bp_lvds_tx.spice`), written by `cells/bp_lvds_tx/schematic.py`, with the schematic netlist of `bp_bias` in the fixture.

## Ports

| port | domain | function |
|---|---|---|
| iovdd | 3.3 V | supply of the sources, bridge, loop, shifters and pre-drivers |
| iovss | 0 V | substrate and every NMOS body |
| vdd | 1.2 V | supply of the two input inverters, sensed by the detector |
| vss | 0 V | sources of the sg13_lv NMOS only |
| padp, padn | pad | driver outputs, three-state |
| c2p | 1.2 V | data, `padp` high when `c2p` is high |
| en | 1.2 V | runs the driver when high |
| bias | 1.02 to 1.09 V | bias line of `bp_bias`, one unit gate |

## Design

### Bias input and standby cut

The driver puts one unit gate (`bias_unit()`, two 5 µm fingers 2 µm long) on the bias line. Its drain is cascoded by `cut`, an sg13_hv NMOS that is also the driver's one standby cut, and `cut` feeds the local PMOS diode. The gate of `cut` sits one unit-like gate (`unit_copy`) and one cut-like gate (`cut_copy`) above iovss, fed by a copy of the diode current, so the unit drain stays at the gate voltage of a unit carrying its own current, about 1.06 V at every iovdd. That bias loop feeds itself, so a weak PMOS (`cut_start`, 0.3 µm × 20 µm) pulls the cut gate up while `en` is high to start it. With `en` low, `off_cut` pulls the cut gate to iovss and `park_diode` pulls the diode's gate to iovdd, so neither the unit current nor any copy of the diode flows.

### Sources

The local diode (`diode_main`, nine fingers of 10 µm × 1 µm, 90 µm²) is a wide-swing cascoded PMOS diode, and every PMOS copy is made of the same finger. The cascode gate `cascode_p` comes from a small PMOS diode into twenty rppd segments and a switch, which keeps the diode's source-drain voltage near 0.35 V and does not depend on the mirror, so the mirror cannot start in a state with its cascodes off.

The upper source is 630 fingers against the diode's nine, 70 times the unit current, with a cascode of the same size. The lower source has a fixed part and a trim. A cascoded copy of the diode feeds a wide-swing NMOS diode of six fingers of 10 µm × 1 µm (`bottom_diode`), and `bottom_main` copies it 63 times under a cascode (`bottom_cascode`) whose gate comes from a long NMOS diode. The trim device `trim_out` adds the rest of the current into the same cascode, set by the error amplifier, so the loop pulls the lower source onto the upper one. The local diode, both sources, the feed of the lower diode and the reference copy have at least 60 µm² of gate each. The small copies for the amplifier's tail and the NMOS cascode gate have 20 µm².

### H-bridge and pre-driver

The upper switches are 32 fingers of 10 µm × 0.45 µm, sized for the 4.54 mA of tx_tail's maximum at Vgs 1.40 V with 1.6 V of source-body bias at ss and 125 °C (see Figures). The lower switches have 2 V of gate drive or more and are half that width. Each switch has its own pre-driver, a NOR of the data and `en_hb` followed by two inverters, so every switch gate is low in standby. The chain's sizes are those of the sizing front end's "Pre-driver first stage" in the sizing report: a first stage of Wn 1.00 µm and Wp 3.32 µm, three stages at an effort of 4.07 to the 320 µm gate of an upper switch, so the stages are 1.00 / 3.32, 4.07 / 13.5 and 16.6 / 55.0 µm, all 0.45 µm long. The NOR doubles the PMOS of its first stage. The last stage's pull-down is narrowed to half for the upper switches and to a quarter for the lower switches, so that a switch turns on faster than its partner turns off (make-before-break). The transient that shows the overlap belongs to part 2.

`c2p` is inverted on vdd and shifted to iovdd by a second `bp_ls_up`, reset by the same detector output (`lost_q`) as the enable's shifter, so the data latch also comes up low without vdd.

### Other corners

The same deck ran at six more corners through the project's runner, on both schematic netlists joined as the loop-gain script joins them (`fixture()` of `bondpitch.bench.cmloop`, written to `build/bench/tx_fixture.spice`): `python -m bondpitch.bench.run benches/tx_dc.sp --netlist build/bench/tx_fixture.spice --corner ff@-40 --corner ff@125 --corner sf@-40 --corner fs@-40 --corner ss@-40 --corner tt@125 --at vddio=3.0,3.6 -j 4` at 86c9934 (2026-12-21 03:21 to 03:26 UTC). Every run found its operating point, and both data states read the same figures. These are not `make corners`, which leaves the driver out while its runner takes one netlist a run.

| corner | vod_mv | vos_v | tail_ma |
|---|---|---|---|
| ff −40 °C | 378.28 to 378.43 | 1.2308 to 1.2309 | 3.8028 to 3.8044 |
| ff 125 °C | 378.24 to 378.36 | 1.2634 to 1.2640 | 3.8015 to 3.8030 |
| sf −40 °C | 340.19 to 340.33 | 1.2264 to 1.2265 | 3.4181 to 3.4196 |
| fs −40 °C | 340.25 to 340.38 | 1.2265 | 3.4187 to 3.4202 |
| ss −40 °C | 309.35 to 309.48 | 1.2238 | 3.1069 to 3.1084 |
| tt 125 °C | 339.63 to 339.74 | 1.2573 to 1.2578 | 3.4118 to 3.4131 |

### Hand calculations

`tests/test_tx_hand.py` runs tx_dc and bias_dc at tt on the schematic netlists and compares two figures with hand figures, each within 5 %. The tail is compared with the unit current of bias_dc (a unit gate with its drain at 1.2 V) times the width ratio of `top_main` to `diode_main` read from the netlist. The swing is compared with the tail times 100 Ω in parallel with the six sense segments, whose resistance comes from the kit's rppd sheet and head resistance as in the termination's hand calculation. The test leaves out the sense switches. In the pytest run at 10d6ab0 (`taskset -c 2,3 .venv/bin/python -m pytest -p no:xdist -s tests/test_tx_hand.py`, 2026-12-21 03:18 to 03:20 UTC) the figures were these.

| figure | hand | bench | difference |
|---|---|---|---|
| tail | 49.221 µA × 70 = 3.4455 mA | 3.4330 mA | −0.36 % |
| swing | 3.4330 mA × 99.522 Ω = 341.66 mV (sense 20.812 kΩ) | 341.69 mV | +0.01 % |

The tail reads a little low because the driver's unit drain sits at about 1.06 V, not the 1.2 V of bias_dc. The bench's own sense resistance (21.15 kΩ at tt and 3.3 V) lies 0.33 kΩ above the hand figure, which covers the two switches and the terms of the rppd model that the hand figure leaves out, and moves the swing by under 0.01 %. The band edges are tested at 0.99 and 1.01 times the 5 % tolerance on both sides, with a factor of 2 either way.

The same run drives the upper switch alone, as the netlist sizes it, at ss and 125 °C with its gate at 3.0 V, its source at 1.6 V (Vgs 1.40 V, source-body 1.6 V) and 0.2 V across it (`tests/cases/tx_upper_switch.sp`). It carries 4.602 mA, above the 4.54 mA of tx_tail's maximum, as finding 24 of the design review asks.

### Common-mode loop

Two sense resistors of three rppd segments each (1 µm × 13.15 µm, the bias cell's segment) join the pads through sg13_hv NMOS switches (`sense_switch_p`, `sense_switch_n`) that `en_h` opens in standby. Their middle (`cm`) drives one gate of a PMOS pair of 8 µm × 5 µm devices. The other gate takes the reference, a cascoded copy of the diode (eleven fingers against nine) into six rppd segments of the same size. Because the bias current is a bandgap voltage over rppd, the reference is a ratio of rppd resistors times that voltage and does not follow the rppd corner.

The pair runs on 11 µA into an NMOS mirror of 8 µm × 4 µm devices, and its output drives the gate of `trim_out` directly. The pair is long rather than degenerated, which keeps its transconductance low without rppd at 2.5 V, where the kit's rppd model warned that its voltage to the body exceeded vmax. The low transconductance keeps the loop slow against the pads. The loop has two integrators, the amplifier output and the pads' capacitance, so the compensation is a series resistor of twelve segments and an 8-finger 10 µm × 10 µm NMOS gate capacitor on the amplifier output (`compensate`), whose zero sets the phase margin.

### Enable and standby

`en` goes through the shared enable block (`add_enable` of `cells/common/`, `bp_ls_up` with `bp_vdd_ok`), as in `bp_term`. With `en_h` low, the cut gate, the lower diode, the NMOS cascode gate and the trim gate are pulled to iovss, the diode and the PMOS cascode gate are pulled to iovdd, the cascode bias branch is switched off, the sense switches open and all four bridge switches are off. The pads then meet only NMOS drains, whose bodies are iovss, so neither pad has a diode or channel path to iovdd.

## Devices

Widths and lengths are in µm. Every MOS is sg13_hv unless named otherwise. The shifters and the detector are those of `cells/common/` (see the `bp_term` README).

| device | kind | finger w | l | fingers | function |
|---|---|---|---|---|---|
| unit_gate | nmos | 5 | 2 | 2 | the unit gate on the bias line |
| cut | nmos | 10 | 1 | 2 | unit drain cascode and standby cut |
| cut_feed | pmos | 10 | 1 | 9 | copy of the diode into the cut gate bias |
| cut_copy, unit_copy | nmos | 10, 5 | 1, 2 | 2 | cut gate bias, one cut and one unit |
| cut_start | pmos | 0.3 | 20 | 1 | start of the cut gate bias |
| diode_main, diode_cascode | pmos | 10 | 1 | 9 | local diode, wide-swing |
| cascode_p_diode | pmos | 2 | 1 | 2 | PMOS cascode gate |
| r_cascode_p_* | rppd | 1 | 13.15 | 20 in series | PMOS cascode gate current |
| cascode_p_switch | nmos | 2 | 0.45 | 1 | cut of the cascode bias |
| top_main, top_cascode | pmos | 10 | 1 | 630 | upper source |
| bottom_feed, bottom_feed_cascode | pmos | 10 | 1 | 9 | copy into the lower diode |
| bottom_diode | nmos | 10 | 1 | 6 | lower diode |
| bottom_diode_cascode | nmos | 10 | 0.5 | 6 | lower diode cascode |
| bottom_main | nmos | 10 | 1 | 378 | lower source, fixed part |
| bottom_cascode | nmos | 10 | 0.5 | 420 | lower source cascode |
| cascode_n_feed | pmos | 10 | 1 | 2 | copy into the NMOS cascode gate |
| cascode_n_diode | nmos | 1 | 2 | 1 | NMOS cascode gate |
| upper_p, upper_n | nmos | 10 | 0.45 | 32 | upper bridge switches |
| lower_p, lower_n | nmos | 10 | 0.45 | 16 | lower bridge switches |
| sense_switch_p, sense_switch_n | nmos | 10 | 0.45 | 1 | sense switches |
| r_sense_p_*, r_sense_n_* | rppd | 1 | 13.15 | 3 in series each | sense resistors |
| reference_main, reference_cascode | pmos | 10 | 1 | 11 | reference copy |
| r_reference_* | rppd | 1 | 13.15 | 6 in series | reference resistor |
| amp_source | pmos | 10 | 1 | 2 | amplifier tail |
| pair_sense, pair_ref | pmos | 4 | 5 | 2 | amplifier pair |
| load_dump, load_trim | nmos | 4 | 4 | 2 | amplifier mirror |
| r_compensate_* | rppd | 1 | 13.15 | 12 in series | compensation zero |
| compensate | nmos capacitor | 10 | 10 | 8 | compensation |
| trim_out | nmos | 6.5 | 0.5 | 4 | lower source, trim |
| park_diode, park_cascode_p | pmos | 1 | 0.45 | 1 | standby pull-ups |
| off_cut, off_bottom, off_cascode_n, off_trim | nmos | 1 | 0.45 | 1 | standby pull-downs |
| drive_*_nor_p_data, drive_*_nor_p_en | pmos | 6.64 | 0.45 | 1 | pre-driver NOR, four of each |
| drive_*_nor_n_data, drive_*_nor_n_en | nmos | 1 | 0.45 | 1 | pre-driver NOR |
| drive_*_two_p, drive_*_two_n | pmos, nmos | 6.75, 4.07 | 0.45 | 2, 1 | pre-driver second stage |
| drive_*_three_p | pmos | 9.17 | 0.45 | 6 | pre-driver last stage |
| drive_up_*_three_n, drive_down_*_three_n | nmos | 8.3, 4.15 | 0.45 | 1 | pre-driver last stage, narrowed |
| nand_*, drive_p, drive_n | pmos, nmos | 5, 5, 2.5 | 0.45 | 1 | enable NAND and `en_h` |
| c2p_inv_p, en_inv_p | sg13_lv pmos | 0.5 | 0.13 | 1 | `c2p_b`, `en_b` |
| c2p_inv_n, en_inv_n | sg13_lv nmos | 0.3 | 0.13 | 1 | `c2p_b`, `en_b` |

The only sg13_lv devices are the two input inverters, 1.6 µm of width in all.

## Figures

Every figure in this section comes from the schematic netlists, with `PDK_ROOT=/opt/pdk` and one ngspice thread a run.

### Operating point

tx_dc finds its first operating point by a transient of 10 µs in steps of 5 ns with the supplies ramped in 2 µs (`optran 0 0 0 5n 10u 2u`), because Newton, gmin and source stepping fail on this fixture at iovdd 3.0 V and Newton alone found a state without tail current. It then sweeps the load (100 Ω and 50 Ω) inside a sweep of the data from vdd to 0 in tenths of vdd, so that every later point starts from the one before and the transient runs once. The deck adds 10 TΩ from every node to ground (`rshunt=1e13`) against singular matrices at the fixture's pnp dummies and at nodes between open switches, and runs with reltol 1e-5, because its tail reads a difference of two load currents 0.25 % apart. It keeps the default solver, because KLU stopped on a singular matrix in the extracted bias cell. A transient of 5 µs or 8 µs in place of 10 µs left the state unsettled, so that the sweep's points fell back to a transient each, and steps of 10 ns stopped on a time step too small. Steps of 5 ns read the figures of 2 ns steps within 3e-5 at tt and iovdd 3.0 V (3.4322 mA against 3.43217 mA) and at ss and tt with iovdd 3.0 and 3.6 V, in about half the time.

On the fixture of signoff's run at 3ccadcc (schematic driver, extracted bias cell) at tt and iovdd 3.0 V, the sweep with steps of 2 ns read 341.621 mV, 1.24161 V and 3.43217 mA in 73 s on one core, and the four separate operating points of the earlier deck, each by its own transient on the default solver, read 341.621 mV, 1.24161 V and 3.43225 mA in 294 s. The earlier deck on KLU did not find an operating point on that fixture.

tx_standby keeps the default solver with rshunt. In tx_standby at tt and 25 °C, rshunt of 1e12 Ω read iovdd_ua 1.09 nA and 1e13 Ω read 0.21 nA, so the figures below include at most about 0.1 nA from it. Each pad is swept from 0 V to iovdd for the cases at opposite rails, because a fresh operating point there failed gmin and source stepping with the extracted bias cell at ss and 25 °C, and the transient that followed read 1.33 µA of pad current that was still settling.

### Rows of the specification

`signoff sim signoff/bondpitch.toml tx_dc --corner tt --schematic --samples 0 -j 2` and the same with `--corner ss --out build/signoff/sim_tx_dc_ss` ran at 676de0e (2026-12-21 03:07 to 03:10 UTC). `signoff sim signoff/bondpitch.toml tx_standby --corner tt --schematic --samples 0 -j 2` and the same with `--corner ss --out build/signoff/sim_tx_standby_ss` ran at 9c95cff (03:11 to 03:12 UTC), whose cell and benches equal those of 676de0e. Every row that these benches decide was met on the schematic at both corners. `--samples 0` leaves out tx_vos_mc, which part 2 builds.

| row | limit | tt | ss |
|---|---|---|---|
| tx_vod | 247 to 454 mV | 341.62 to 341.75 mV | 309.09 to 309.18 mV |
| tx_dvod | at most 50 mV | 0 mV | 0 mV |
| tx_vos | 1.125 to 1.375 V | 1.2414 to 1.2416 V | 1.2561 to 1.2565 V |
| tx_dvos | at most 50 mV | 0 mV | 0 mV |
| tx_tail | 2.47 to 4.54 mA | 3.4322 to 3.4337 mA | 3.1037 to 3.1048 mA |
| tx_standby_iovdd | at most 1 µA | 0.017 µA (125 °C) | 0.0075 µA (125 °C) |
| tx_standby_vdd | at most 1 µA | 0.0031 µA (125 °C) | 0.00042 µA (125 °C) |
| tx_pad_leak | at most 1 µA | 0.0090 µA (125 °C) | 0.0020 µA (125 °C) |
| tx_pad_off | at most 1 µA | 0.000013 µA | 0.0019 µA |

The ranges of tx_vod, tx_vos and tx_tail run over iovdd 3.0, 3.3 and 3.6 V and both data states. The common mode moves by 0.2 mV at tt and 0.4 mV at ss over iovdd. The schematic is symmetric, so both data states read the same figures and dvod_mv and dvos_mv read 0. The tail and swing are about 10 % lower at ss, because the bias cell's unit current is about 9 % lower there (see the bias cell's README, Rows of the specification). The bench also prints the sense resistance that its two loads give, 21.07 to 21.30 kΩ at tt and 23.77 to 24.14 kΩ at ss.

The standby figures are the greatest of each row over 25 °C and 125 °C.

tx_share and tx_vdd_loss are decided by their own benches (below). tx_vos_mc belongs to part 2, and tx_eye and tx_pw fail on the schematic (see Status). Every driver row stays in `signoff/pending` (see Status).

### Bias-line sharing and power sequence

`benches/tx_share.sp` puts the bias cell and two drivers on one bias line and one iovdd. The live driver runs with `c2p` high into 100 Ω through a probe. The second driver, with its own 100 Ω, is in standby at the operating point, wakes at 1 µs and goes back to standby at 3 µs, with 1 ns edges on its `en`. The transient runs for 5.52 µs with a step limit of 10 ns (552 points). At 4.5 µs a second 100 Ω joins the live load, and the sense conductance is taken from the load current and swing averaged over 50 ns before the change and 1 µs after it, in place of tx_dc's two operating points. The deck prints `tail_ma` twice, the least and the greatest of the load current plus the swing times that conductance from 0 to 4.5 µs, and `sense_kohm`.

`benches/tx_pwrseq.sp` gives the bias cell its own iovdd, vdd and `en`. The driver runs into 100 Ω with `c2p` high until vdd, `en` and `c2p` fall together in 10 ns at 2 µs, while the bias cell stays up, so that the line stays live and only the driver's own cut can stop its tails. Then vdd and `en` fall together in 100 µs with `c2p` low. The driver's iovdd is then ramped from 0 V in 10 ns and in 1 ms with vdd, `en` and `c2p` at 0 V. The bias cell's iovdd ramps with it and its vdd and `en` stay at 0 V, as in a ring that powers up before its core, so the line sits at iovss. The deck prints `iovdd_ua` five times, each an average of the driver's iovdd current: over the 50 ns that end 1 µs after vdd has fallen in 10 ns, the same after the 100 µs fall, over the 50 ns that end 1 µs after the 10 ns ramp, over the middle 0.1 ms of the 1 ms ramp, and over the 0.5 µs that end 1 µs after that ramp. It reports an error when the load current was under 2 mA before either fall or above 1 µA at the first reading. A driver left on after the slow fall shows in its reading.

Both decks find their operating points by tx_dc's ramped transient, run for 5 µs in place of 10 µs, on the default solver. tx_share keeps tx_dc's rshunt of 1e13 Ω, without which it read the same tails within 1e-5 at tt and ss. KLU failed the operating point of its two-driver fixture both with the second driver in standby and with it awake. The runs below used `python -m bondpitch.bench.run benches/tx_share.sp --netlist build/bench/tx_fixture.spice` with the `optran` line changed, one core a run. The first two rows ran side by side on the deck of f024c3a (2026-12-21 05:46 to 05:51 UTC), the others one at a time on drafts of that deck with the same circuit, while the other core was busy.

| optran step, length, ramp | tt tails (mA) | ss tails (mA) | time, tt and ss |
|---|---|---|---|
| 2 ns, 10 µs, 2 µs (tx_dc) | 3.42357 to 3.43990 | 3.09584 to 3.10800 | 79 s, 73 s |
| 2 ns, 5 µs, 2 µs (tx_share) | 3.42358 to 3.43992 | 3.09586 to 3.10803 | 51 s, 51 s |
| 2 ns, 4 µs, 2 µs | 3.42358 to 3.43993 | 3.09586 to 3.10805 | 45 s, 47 s |
| 20 ns, 10 µs, 2 µs | 3.42357 to 3.43990 | time step too small | 46 s |
| 50 ns, 10 µs, 2 µs | time step too small | not run | |
| 100 ns, 10 µs, 2 µs | 3.42357 to 3.43989 | not run | 34 s |

The 5 µs transient is the shortest whose tails stay within 1e-5 of the 10 µs one at both corners. Coarser steps are left out, because they fail at one corner or another with no order in the step size. A 2 ns step limit in the main transient read the same tails within 1e-5 at tt and ss.

tx_pwrseq runs without rshunt, and its 1 ms ramp is integrated by Gear's method. Note that `signoff run` puts the extracted netlist of `bp_bias` into the fixture, and `signoff sim --schematic` its schematic. With rshunt, the 1 ms ramp stopped on a time step too small at 164 µs to 195 µs at tt (iovdd at 0.54 V to 0.64 V), in the bias cell's pnp array and core, in ten of the thirteen settings of solver, integration method, step limit, Newton limit, operating-point transient and bias line that were tried on the schematic, and in every one tried with the extracted bias cell. With that netlist, KLU failed the first operating point at tt and ss, and the trapezoidal rule without rshunt stopped at 193 µs at tt. The circuit of bb3c01c's deck ran through the runner on both fixtures, one core a run (2026-12-21 06:25 to 06:32 UTC). The extracted netlist of `bp_bias` came from a sign-off run at 3ccadcc, whose bias cell is that of bb3c01c.

| bias cell | tt readings (µA) | ss readings (µA) | time, tt and ss |
|---|---|---|---|
| schematic | 0.00357, 0.00057, 0.00280, 0.00015 | 0.0315, 0.0118, 0.0085, 0.0079 | 116 s, 83 s |
| extracted | 0.00357, 0.00060, 0.00280, 0.00015 | 0.0315, 0.0139, 0.0085, 0.0079 | 123 s, 136 s |

The ramp has run in these four runs alone, so it may fail again on another netlist.

`signoff sim signoff/bondpitch.toml tx_share tx_pwrseq --corner tt --schematic --samples 0 -j 2 --out build/signoff/sim_tx_bench3_tt` and the same with `--corner ss --out build/signoff/sim_tx_bench3_ss` ran at bb3c01c on two cores (2026-12-21 06:32 to 06:34 UTC), with that commit's deck, which lost vdd in 10 ns only. tx_share was met on the schematic at both corners. The slow loss of vdd (below) gives tx_vdd_loss with the present deck.

| row | limit | tt | ss |
|---|---|---|---|
| tx_share | 2.47 to 4.54 mA | 3.4236 to 3.4399 mA | 3.0959 to 3.1080 mA |
| tx_vdd_loss, 10 ns fall and the iovdd ramps alone | at most 1 µA | 0.0036 µA | 0.031 µA |

| tx_pwrseq reading | tt (µA) | ss (µA) |
|---|---|---|
| 1 µs after vdd falls | 0.00357 | 0.0315 |
| 1 µs after the 10 ns ramp | 0.00057 | 0.0118 |
| middle of the 1 ms ramp | 0.00280 | 0.0085 |
| 1 µs after the 1 ms ramp | 0.00015 | 0.0079 |

The same command without `--schematic`, which puts the extracted netlist of `bp_bias` into the fixture as `signoff run` does, ran at 71ed423 (2026-12-21 06:36 to 06:40 UTC, `--out build/signoff/sim_tx_bench4_tt` and `sim_tx_bench4_ss`), whose decks are those of bb3c01c. tx_share read 3.4238 to 3.4399 mA at tt and 3.0960 to 3.1080 mA at ss, and the four readings of that deck's tx_pwrseq at most 0.0036 µA at tt and 0.031 µA at ss.

### The slow loss of vdd

With vdd and `en` falling in 100 µs and `c2p` low, the enable block trips as in `bp_term` (see its README, Vdd-present detector) and the driver's tails are cut. `signoff sim signoff/bp_lvds_tx.toml tx_pwrseq --corner tt,ss --samples 0 -j 2 --out build/signoff/sim_tx_slow`, which puts the extracted netlist of `bp_bias` into the fixture, ran on the circuit of a9de6f0 (2026-12-21 22:52 UTC). 1 µs after vdd reached 0 V the driver's iovdd read 0.00066 µA at tt and 0.0080 µA at ss, and the other four readings were at most 0.024 µA at tt and 0.014 µA at ss. tx_vdd_loss is therefore met on the schematic at both corners, and stays in `signoff/pending` until the driver joins the library's sign-off (see Status).

The slow fall holds a step limit of 10 ns. With the extracted bias cell in the fixture it stopped on a time step too small as the detector tripped, at ss with 200 ns steps and at tt with 20 ns steps, also with Gear's method, while 10 ns and 50 ns steps ran at both corners (ngspice on the run folders of that command, with the slow fall's `tran` line changed).

`make corners` stops at the driver since the slow-fall repair of a9de6f0. At ss −40 °C tx_standby's operating points with both pads at 0 V and with both at iovdd failed gmin and source stepping, also with gmin at 1e-11 (make corners on the circuit of a9de6f0, 2026-12-21 23:09 UTC). The datasheet therefore keeps the driver's figures at the other corners from make corners of 4731a48, whose enable block is the one before the repair.

The second driver's wake and sleep spread the live tail over 0.48 % of its value at tt and 0.39 % at ss. tx_share reads a sense resistance of 21.15 kΩ at tt and 24.18 kΩ at ss, against tx_dc's 21.07 to 21.30 kΩ and 23.77 to 24.14 kΩ over iovdd and both data states. The 0.04 kΩ above tx_dc's range at ss moves the tail by under 1e-5. Both rows stay in `signoff/pending` until the layout is drawn.

### Common-mode loop

`make cmloop` (`python -m bondpitch.bench.cmloop`) writes a copy of the schematic netlists in which the sense gate of the amplifier (`pair_sense`) sits on a port of its own, `cm_loop`, and runs `benches/tx_cmloop.sp` on it. The deck puts a voltage source and a current source between `cm` and `cm_loop` and gives Middlebrook's loop gain from the two AC runs, with 100 Ω between the pads and 2 pF or 0.5 pF from each pad to ground. The run of 160e932 (`taskset -c 6,7`, `-j 2`, 2026-12-21 03:15 to 03:17 UTC) printed the table below and a DC loop gain of 89.2 dB at tt and 89.8 dB at ss. The script fails when any phase margin is under 45°.

| corner | pad capacitance | unity gain | phase margin | voltage injection alone |
|---|---|---|---|---|
| tt | 2 pF | 8.79 MHz | 75.3° | 76.6° |
| tt | 0.5 pF | 10.3 MHz | 77.8° | 79.7° |
| ss | 2 pF | 5.95 MHz | 74.3° | 75.2° |
| ss | 0.5 pF | 6.89 MHz | 77.9° | 79.1° |

The unity-gain frequency moves little with the pad capacitance, because the bridge's own capacitance on the pads dominates. The margin from the voltage injection alone is 1° to 2° higher, because it leaves out the current that the amplifier's gate draws from the sense network. An earlier run with five compensation segments in place of twelve (the schematic of 284a75d, with a draft of the deck) read 46.2° at tt with 2 pF, which is why the resistor was raised.

### Common-mode budget

The loop holds `cm` at the reference, so the common mode is the reference voltage plus the amplifier's input offset. The reference is the local diode's current times 11/9 times six rppd segments. Every source of the unit current (the bias cell, the driver's unit gate) moves the common mode by the same fraction as the current, and so do the local diode and the reference copy. The reference resistor moves it by its own fraction, and the offset of the amplifier's pair and loads adds to it directly. The tail sources and the H-bridge move the swing and the tail but not the common mode, because the loop trims the lower source onto the upper one.

`make tx-budget` (`python -m bondpitch.bench.tx_budget`) puts the kit's mismatch on one group of instances at a time and runs 30 samples of `benches/tx_cm.sp` for each group, for every instance together and for the amplifier's pair and loads together, at tt and 25 °C with seeds 1 to 30. The groups are listed in `cells/bp_lvds_tx/budget.toml`. Mismatch is switched off elsewhere by `mm_ok=0`, and the bias cell of the fixture is given a copy of its own subcircuits, because the driver places the same shifter and detector. The script writes the table "bp_lvds_tx common-mode budget" with the σ of `vos_v`, `vod_mv` and `tail_ma` of each group, and a hand figure beside the groups that have one. It fails when a hand figure and its samples differ by more than a factor of 1.5, when a sample's tail is more than 20 % from the nominal, or when a group's samples all read the same (the compensation, which carries no DC current, must read the same).

The deck reads one data state (`c2p` high) at iovdd 3.3 V and takes the tail as the drain current of `top_cascode`. Its nominal run finds the operating point by the same ramped transient as tx_dc and writes every node voltage. Each sample then starts from those voltages as node sets and skips the transient. One sample takes 1.0 s on one core, against 20 s with the transient and 98 s for one run of tx_dc, which finds four operating points (`python -m bondpitch.bench.run benches/tx_dc.sp --netlist build/bench/tx_fixture.spice --corner tt -j 1` at 9f04178, one corner and iovdd). Samples 1 and 2 with every instance on are run again with the transient, and must agree within 0.1 mV of common mode, 0.1 mV of swing and 0.1 % of tail (they differed by 8.9 µV).

The hand figures come from the kit's mismatch parameters and the nominal operating point. A copy (unit gate, local diode, reference copy) moves the common mode by gm/I times σVt, with the mobility term and the kit's 3 nm of width and length added, times the common mode. Only the devices with their source on a rail are counted, not the cascodes. The reference resistor's figure takes the sheet, width and length terms of the kit's rppd card over six segments. The pair's and loads' figures are their Pelgrom offsets, with the loads referred to the input by their gm over the pair's.

The run at 9cd1520 (`taskset -c 7 make tx-budget`, 2026-12-21 06:10 to 06:21 UTC) wrote `cells/bp_lvds_tx/budget.md` and gave the figures below. The groups that are left out (the amplifier's tail, the sense resistors and switches, the tail sources, the unit drain cascode, the cascode bias, the compensation, the bridge and the logic) add under 0.4 mV each.

| source | allowance of finding 23 | σ vos, samples | σ vos, hand |
|---|---|---|---|
| bias cell | 25 mV (2 % of the unit current) | 13.03 mV | |
| unit gate | 12.4 mV, with the line's diode | 9.93 mV | 9.13 mV |
| local diode | | 6.99 mV | 6.58 mV |
| reference copy | about 6 mV | 6.60 mV | 6.16 mV |
| reference resistor | | 2.53 mV | 2.54 mV |
| error amplifier pair and loads | about 10 mV | 3.57 mV | 3.51 mV |
| every instance | | 18.10 mV | |

With every instance on, the common mode reads 1.2406 V ± 54.3 mV at 3σ (1.1863 to 1.2949 V), inside the 1.125 to 1.375 V of row tx_vos_mc. The amplifier, the local diode, the reference copy and the resistor together take 10.5 mV, against the 21.6 mV that finding 23 leaves them after the mean shift at ss and 125 °C. In the unit gate's samples, σ / mean of the tail and of the swing are both 0.0080, against the hand figure's 0.0074. The row tx_vos_mc itself is run by signoff on tx_dc and belongs to part 2.

The amplifier's pair (8 µm × 5 µm a device) and loads (8 µm × 4 µm) take 3.57 mV, well inside the allowance of about 10 mV, with the loads giving 2.73 mV and the pair 0.93 mV. A pair and loads cut to a finger of 1.5 µm (pair 1.8 µm long, loads 1.5 µm) read 9.52 mV in the same script at fe9c4ee, and 22.71 mV with every instance on. That only spends margin, so the devices were left at their first size. The reference copy reads 6.6 mV against its allowance of about 6 mV and is left at eleven fingers of the diode's finger, because the whole budget has room for it. One run of `benches/tx_cm.sp` with the transient (`taskset -c 7 .venv/bin/python -m bondpitch.bench.run benches/tx_cm.sp --netlist build/tx_budget/tx_fixture.spice --corner tt -j 1` at 74c0416) took 20.1 s and read the same swing and tail as tx_dc at tt and 3.3 V to the printed digits.
## Liberty and make corners

### Pin capacitance

`make characterise` characterises the driver on its schematic netlist, because it has no layout in the library, and writes it into `lib/bp_lvds_tx_tt.lib` and `lib/bp_lvds_tx_ss.lib`, apart from the library's own Liberty files, which hold only the cells that the library's sign-off checks. The deck `bondpitch/bench/decks/pin_cap_bp_lvds_tx.sp` holds `en` low while the pads step from 1.1 to 1.3 V, the line from 0.95 to 1.15 V and `c2p` from 0 to vdd, each in 1 ns, and then raises `en`. Each capacitance is the charge into the pin over its swing. The pads are three-state outputs whose function follows `c2p` (`padn` its complement) and whose three-state condition is `!en`. The figures below are those of the Liberty files committed at 91f90bd (then inside the library's files), written by `taskset -c 1 make characterise` on the tree of that commit (2026-12-21 05:22 UTC).

| pin | tt (pF) | ss (pF) |
|---|---|---|
| padp | 0.19119 | 0.19518 |
| padn | 0.19119 | 0.19517 |
| c2p | 0.01119 | 0.01056 |
| en | 0.01112 | 0.01050 |
| bias | 0.08687 | 0.08217 |

`tests/test_tx_pin_cap.py` compares the tt figures with small-signal AC runs on the same netlist (`tests/cases/tx_pin_cap_ac.sp`). In its run on the tree of 91f90bd (`taskset -c 1 .venv/bin/python -m pytest -p no:xdist -s tests/test_tx_pin_cap.py`) the pads read 0.19119 pF and the line 0.08683 pF at 1 MHz, within 0.05 % of the charge figures, against a tolerance of 10 %. The AC capacitance of `c2p` and `en` averaged over 0 to vdd is 8.86 fF each, so the charge figures are 1.26 times the average, inside the band of 0.75 to 1.5. The charge figure includes what the level shifter couples back into the pin when it snaps over, which the AC samples miss. The AC sweep of `en` holds the line at iovss, because with the line live the operating point failed source stepping once `en` passed 0.7 vdd, where the driver starts. Since the slow-fall repair of a9de6f0 the sample of `en` at 0.6 vdd lies at the enable shifter's switching point and reads 77 fF against 9.3 fF before, so the average of `en` is 15.6 fF and the ratio 0.71 (a run of the test's deck on the schematic netlists of e79691f and a9de6f0, 2026-12-21 23:25 UTC). The test keeps that comparison as a listed miss, and the Liberty figure of `en`, 11.11 fF by charge, is unchanged.

The arcs from `c2p` and `en` and the `specify` block of the Verilog model belong to part 2 and stand in `signoff/pending`.

### Other corners through make corners

`make corners` runs tx_dc and tx_standby on the driver's schematic netlist joined with the schematic netlist of `bp_bias` by `fixture()` of `bondpitch.bench.cmloop`, taking the benches from `signoff/bp_lvds_tx.toml` (`--config signoff/bp_lvds_tx.toml --bench tx_dc --bench tx_standby`). The figures below come from `taskset -c 1 .venv/bin/python -m bondpitch.bench.corners --fixtured bp_lvds_tx --out build/corners_tx -j 1`, the driver's part of `make corners`, at a295d71 (2026-12-21 05:16 to 05:58 UTC). tx_vod and tx_tail are read at the corner's own iovdd and tx_vos at 3.0, 3.3 and 3.6 V, and each range covers both data states. Every run found its operating point, and dvod_mv and dvos_mv read 0 at every corner.

| corner | tx_vod (mV) | tx_vos (V) | tx_tail (mA) | standby iovdd (µA) | standby vdd (µA) |
|---|---|---|---|---|---|
| ff −40 °C | 378.4 | 1.231 | 3.804 | 0.0011 | 0.000061 |
| ff 125 °C | 378.4 | 1.263 to 1.264 | 3.803 | 0.04814 | 0.0201 |
| sf −40 °C | 340.3 | 1.226 to 1.227 | 3.419 | 0.00019 | 0.000021 |
| fs −40 °C | 340.3 | 1.226 | 3.419 | 0.000098 | 0.0000080 |
| ss −40 °C | 309.4 | 1.224 | 3.107 | 0.000088 | 0.0000033 |
| tt 125 °C | | | | 0.01662 | 0.003127 |
| ss 125 °C | | | | 0.007508 | 0.0004173 |

The worst pad currents of the same run were 0.0415 µA (tx_pad_leak) and 0.0238 µA (tx_pad_off), both at ff and 125 °C. The run took 30.3 minutes of processor time on one core (41.9 minutes of wall time while other runs shared the core), of which each tx_dc run took about 2 minutes.

`tests/test_corners.py` runs tx_dc at tt through this path and holds tx_vod, tx_vos and tx_tail within 0.5 % of signoff's schematic figures. On the tree of 7baa5f6, against `signoff sim signoff/bondpitch.toml tx_dc --corner tt --schematic --samples 0 --at vddio=3.3`, the runner read 341.685 mV, 1.24137 V and 3.43301 mA, the same six digits as signoff.

With the decks of 988632a, tx_dc and tx_standby also run with the extracted `bp_bias` in the fixture, as a whole sign-off runs them. `signoff sim signoff/bondpitch.toml tx_dc --corner tt --samples 0 -j 2` and the same at ss, then tx_standby the same way (`taskset -c 4,5`, 2026-12-21 06:57 to 07:12 UTC, on the decks that 988632a commits), met every row on the driver's schematic at both corners: tx_vod 341.62 to 341.75 mV at tt and 309.08 to 309.18 mV at ss, tx_vos 1.2414 to 1.2416 V and 1.2560 to 1.2565 V, tx_tail 3.4322 to 3.4337 mA and 3.1035 to 3.1048 mA, dvod_mv and dvos_mv under 0.03 mV, and the greatest standby figures at 125 °C of 0.0166 µA (iovdd), 0.0031 µA (vdd), 0.0090 µA (pad) at tt and 0.0075, 0.00042 and 0.0020 µA at ss. No operating point fell back to a transient in tx_standby. The earlier decks did not run on that fixture. tx_dc stopped on a time step too small at every setting, and tx_standby read 1.327 µA of pad current at ss and 25 °C from a transient that had not settled (`signoff run signoff/bondpitch.toml --only spec -j 1` at 0cf9f98). The corner runner still takes the schematic netlist of `bp_bias`.

## Status

The schematic, the Liberty pin capacitances, the CDL and Verilog views, tx_dc, tx_standby, tx_share and tx_pwrseq, the loop-gain run, the common-mode budget and the fault `tx_tail_inverted_enable` are built, and every row that these benches decide is met on the schematic at tt and ss. The commands above that name `signoff/bondpitch.toml` ran while the driver's entries stood in that file. They now stand in `signoff/bp_lvds_tx.toml`, which includes the library's file, so the same runs are made with `signoff sim signoff/bp_lvds_tx.toml BENCH`.

The library's sign-off leaves the driver out, and every driver row stands in `signoff/pending`. A `.ci/run` of c073118 on two cores, with the driver judged on its schematic, stopped after the sign-off at 52.4 minutes, before the unit tests, against 27.7 minutes for the whole run of 76893e9 without the driver. The driver added 38 runs of tx_dc (30 of them the mismatch samples of tx_vos_mc, which gave no value, because the deck prints vos_v once for each data state), six of tx_standby, two each of tx_share and tx_pwrseq, and its fault. A first layout was drawn, clean in the kit's DRC and LVS with the driver in both arrays, but on its extraction with wire resistance tx_dc did not finish in 5 minutes a run, and the arrays' benches found no operating point with the driver in them, so it is not in the library yet.

Part 2 builds the transient rows (tx_eye, tx_pw), the arcs from `c2p` and `en`, the `specify` block of the model and the row tx_vos_mc. The driver does not carry data yet. Its data shifter leaves both outputs low after each edge, which shorts the bridge, so tx_eye and tx_pw fail.
