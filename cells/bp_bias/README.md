# bp_bias

The bias cell makes a bandgap-referenced current on iovdd and puts the gate voltage of an NMOS mirror on the bias line. Every other cell of the ring takes its currents from that line. With `en` high, one unit gate on the line carries 50 µA with its drain at 1.2 V. With `en` low or vdd absent, the core and its start-up are off and the line is pulled to iovss.

The figures below come from two netlists, which every run names. The schematic netlist (`build/bp_bias/bp_bias.spice`) is written by `cells/bp_bias/schematic.py`. The extracted netlist (`build/extracted/bp_bias.spice`) is written from the layout by `signoff extract signoff/bondpitch.toml bp_bias`, with capacitance only.

## Ports

| port | domain | function |
|---|---|---|
| iovdd | 3.3 V | supply of the core, start-up, shifter and detector |
| iovss | 0 V | substrate, every NMOS body, pnp collectors and the line's return |
| vdd | 1.2 V | supply of the input inverter and of the start-up sense PMOS, sensed by the detector |
| vss | 0 V | source of the sg13_lv NMOS only |
| en | 1.2 V | runs the core when high |
| bias | 1.01 to 1.09 V | bias line, the gate voltage of the unit mirror |

## Using the bias line

The unit gate is an sg13_hv NMOS of two 5 µm fingers with a 2 µm gate length (`bias_unit()` in `cells/common/devices.py`), with its source on iovss. A consumer must follow these rules.

- Put exactly one unit gate on the line and copy its drain current into a local PMOS diode on iovdd. Make every tail from that diode.
- Cut the consumer's own currents with its own `en` by one sg13_hv NMOS in series between the unit gate's drain and the local diode, with its gate pulled to iovss while `en` is low. Pull the local diode's gate to iovdd at the same time, so that no copy of the diode conducts. A cut after the diode does not serve, because the unit gate would still draw its 40 to 60 µA from iovdd through the diode in standby.
- Make that series device the cascode of the unit gate, with its gate biased while `en` is high so that the unit drain sits near 1.1 V at every iovdd. An uncascoded unit drain sits at iovdd less the diode's source-gate voltage and its current follows iovdd (see Figures, Unit drain).
- Never switch, load or pull the line itself.
- Raise the bias cell's `en` at least 10 µs before any consumer's `en`. The consumers' enable arcs are characterised with the line live, and bias_start allows the line 10 µs to settle.
- Give each side of a pad ring its own bias cell, because the kit's `sg13g2_Corner` covers TopMetal2 whole and the line cannot pass it.
- Drive every bias cell that shares a line by abutment from one enable. A bias cell with `en` low pulls the shared line to iovss.

## Design

The core is a current-mode bandgap. A PMOS mirror drives two sides. `side_a` feeds one pnpMPA unit and a shunt rppd to iovss. `side_b` feeds eight pnpMPA units through the PTAT resistor and an equal shunt. An amplifier forces `side_a` and `side_b` to one voltage through the NMOS `drive`, which sets the mirror's input current. The side current is then

I_b = V_BG / R_shunt, with V_BG = V_b + (R_shunt / R_ptat) (V_b − V_e),

where V_e is the emitter voltage of the eight-unit pnp. Each shunt is sixteen rppd segments of 1 µm × 13.15 µm in series and the PTAT resistor is two such segments, so the ratio is exactly 8 and the resistors match by construction. The ratio was chosen, before the amplifier was resized, so that the bandgap voltage rises with temperature about as fast as the rppd's resistance (170 ppm/K in the kit's model). On the resized design, V_BG at tt rises from 1.336 V at −40 °C to 1.369 V at 125 °C, about 150 ppm/K, so the current falls by 0.25 % over that range. In the bias_dc run on the extracted netlist (see Figures), the unit current at tt read 49.03 µA at −40 °C and 48.91 to 48.92 µA at 125 °C over iovdd 3.0 and 3.6 V. A segment of 13.15 µm carries the same two heads as one of twice its length, so the shunt has 1 % more resistance than eight segments of 26.3 µm and the current is about 1 % lower. The output mirror has twice the width of `side_b`'s and drives the output diode `line`, which is one unit gate. The unit gates of the consumers copy that diode.

`side_a` takes six mirror units against five on `side_b`. Below the point where the pnp diodes conduct, the shunts carry all current and the two sides would sit at one voltage, where the amplifier has no defined output. The extra unit lifts `side_a` above `side_b` there, so the amplifier always raises the current until the diodes take over. In regulation the amplifier then holds `side_a` 0.14 mV to 0.25 mV below `side_b` (see Figures). The resistor ratio was chosen when the amplifier was two 1 µm × 4 µm fingers a side. That amplifier held `side_a` 1.6 mV to 3.4 mV below `side_b` (bias_dc at 8c25560), an offset that grew with temperature much as the pnp voltage difference does and entered V_BG nine times over. The resized amplifier has about a tenth of that offset, so V_BG at tt rises by 33 mV from −40 °C to 125 °C against 45 mV before, and the current now falls slightly with temperature. The ratio was left at 8.

The amplifier is an sg13_hv PMOS pair of eight 4 µm × 4 µm fingers a side into an NMOS mirror of two 4 µm × 8 µm fingers a side, with its tail from the PMOS mirror. The offset of this amplifier enters V_BG multiplied by about nine (1 + R_shunt / R_ptat), so the pair and the loads are sized for mismatch (see Mismatch). The loads are long, because their share of the input-referred offset falls with their gate length, and the pair is wide, because its own share falls with its area and its gm reduces the loads' share. Eight off PMOS fingers with their drains on `mirror` are the pair's end dummies, and four off NMOS fingers, two on `mirror` and two on `amp`, are the loads'. A 27-finger 10 µm × 10 µm NMOS gate capacitor on the amplifier output (`compensate`) sets the dominant pole. `benches/bias_step.sp` pushes 1 µA into the amplifier output for 200 ns once the core has settled. The unit current rises by 9.1 % to 11.2 % and returns with no dip under its settled value (see Figures, Loop recovery). In the run of `pytest -s tests/test_bias_hand.py tests/test_bias_start.py` at ff63ba3 (2026-12-21 01:59 UTC), a copy of the schematic netlist without `compensate` rose by 1454.8 % and dipped by 96.21 % at ff 125 °C.

### Start-up

The sense pair `sense_p` and `sense_n` is an inverter of the line on vdd. While the line is low, `kick` is at vdd and `kick_n` draws current from the PMOS pair `kick_in` and `kick_out`, which charge the amplifier output until `drive` conducts. The line then rises, `sense_n` pulls `kick` low and the start-up is off. With the line up, `sense_p` sees a gate drive of vdd less the line, at most 0.31 V (ff 125 °C, vdd 1.32 V), well under its threshold, and `kick` stays within 0.02 mV of iovss (see Figures, Operating point), so `kick_n` is off once the core runs. Because the start-up senses the line and not a supply edge, it acts on every start: iovdd ramps with `en` high, `en` rising with iovdd settled, and vdd rising after iovdd. `kick_en` opens the path while `en` is low.

Without `kick_out`, the core stays at zero current. In the same pytest run, every start of `benches/bias_start.sp` read within 0.021 µA of zero on a copy of the schematic netlist without `xkick_out` (tt 25 °C and ss 125 °C), and the unplanted schematic netlist read 44.51 to 44.53 µA at every start (ss −40 °C). The test of a copy of the extracted netlist without the device that has `kick_out`'s terminals (tt 125 °C) failed in that run before it simulated, because it takes signoff's own bias_start values at that corner as its control and no `signoff run` had been made for these runs. Its last figure, under 0.004 µA at tt 25 °C, was read before the resize (pytest at efbd092).

Every start reaches 90 % of its current within 1.98 µs of the end of its edge, at every corner of signoff and `make corners` (the 10 ns iovdd ramp to 3.0 V at ss 125 °C is the slowest, at 1.971 µs). The bp_bias start times document gives the six start times at each corner and iovdd, with their runs.

The start-up charges the amplifier output rather than pulling the mirror gate. A pull on the mirror gate would raise the line through `mirror_out` while the amplifier output, slowed by `compensate`, is still below the threshold of `drive`, so the sense would release a core that cannot hold its own current.

### Enable and standby

`en` is inverted on vdd and shifted to iovdd by `bp_ls_up`, and `bp_vdd_ok` watches vdd, as in `bp_term`. The enable is `en_hb = not (en_q and ok)`, with `en_h` its inverse. With `en_h` low, `off_gate` holds the mirror gate at iovdd, `off_amp` holds the amplifier output at iovss, `off_line` pulls the line to iovss and `kick_en` opens the start-up. No branch from iovdd to iovss then conducts. A slow loss of vdd opens the enable as a fast one does (see the `bp_term` README, Vdd-present detector). bias_pwrseq loses vdd in 100 µs with `en` following it and reads 0.000046 µA at tt and 0.0022 µA at ss 1 µs after vdd reaches 0 V on the extracted netlist (`signoff run` on the circuit and layout of a9de6f0, 2026-12-21 22:51 UTC).

### Decoupling

`decouple`, nine fingers of 10 µm × 10 µm sg13_hv NMOS gate on the line (900 µm² of gate), holds the line against a consumer that wakes or sleeps. The decoupling was cut from twenty fingers to nine so that the cell fitted one pitch, and it stayed at nine when the amplifier took a second pitch (see Layout). The size was studied with `benches/bias_share.sp`, which puts two consumer stand-ins on the line (a unit gate switched into a local diode each) and toggles the second one's `en` while the first is live. `python -m bondpitch.bench.share` rewrites the finger count in a copy of the schematic netlist. The table gives the live unit's lowest and highest deviation from its settled current. `make bias-share` (2026-12-21 01:44 UTC, ff63ba3) stopped at its first failed run, 0 fingers at ss −40 °C, whose operating point failed gmin and source stepping, which the bench runner counts as an error. The rows on the schematic were then run as two parts of the same study, `python -m bondpitch.bench.share --fingers 5 --fingers 9 --fingers 10 --fingers 20 -j 2` (2026-12-21 02:03 UTC) and `python -m bondpitch.bench.share --fingers 0 --corner tt@25 --corner ss@125 --corner ff@125 --corner sf@-40 -j 2` (02:11 UTC), both at abad3f3. The extracted row comes from `python -m bondpitch.bench.run benches/bias_share.sp --netlist build/extracted/bp_bias.spice` at the same five corners with `-j 2` (2026-12-21 01:32 UTC, ff63ba3).

| decoupling fingers | tt 25 °C | ss −40 °C | ss 125 °C | ff 125 °C | sf −40 °C |
|---|---|---|---|---|---|
| 0 | −9.01 / +10.02 % | no figure, see below | −7.59 / +8.71 % | −8.31 / +9.49 % | −9.89 / +11.10 % |
| 5 | −2.16 / +2.22 % | −2.19 / +2.28 % | −1.81 / +1.86 % | −2.00 / +2.07 % | −2.33 / +2.41 % |
| 9, as built | −1.37 / +1.40 % | −1.39 / +1.46 % | −1.16 / +1.21 % | −1.28 / +1.30 % | −1.50 / +1.50 % |
| 9, extracted | −1.32 / +1.34 % | −1.34 / +1.36 % | −1.10 / +1.13 % | −1.23 / +1.25 % | −1.43 / +1.45 % |
| 10 | −1.26 / +1.28 % | −1.28 / +1.35 % | −1.06 / +1.12 % | −1.18 / +1.19 % | −1.37 / +1.39 % |
| 20 | −0.70 / +0.71 % | −0.72 / +0.78 % | −0.60 / +0.63 % | −0.68 / +0.67 % | −0.77 / +0.79 % |

At the built nine fingers, the live unit stays within 1.51 % of its settled current at every corner on the schematic netlist (sf −40 °C is the largest) and within 1.46 % on the extracted netlist. The deviation follows the inverse of the line's capacitance, because the charge that a unit gate moves when its drain swings is fixed. At tt, the lowest deviations of the 10- and 20-finger rows fit 1 / (C_0 + n C_finger) with C_0 equal to 2.6 fingers, which predicts −1.37 % at nine fingers, as read. The extracted netlist deviates about 4 % less, because the wiring adds capacitance to the line. The row without decoupling has no figure at ss −40 °C, because that run stopped on its operating point as described above.

## Layout

The cell is two pad pitches wide (160 µm × 180 µm) and is drawn from `cells/bp_bias/bp_bias.stick`. The left pitch holds the core as it was first drawn in one pitch, and the right pitch holds the amplifier and most of its compensation, which outgrew it when the amplifier was sized for mismatch. The pnp array is 3 × 3 units, with the `side_a` unit in the centre of the eight `side_b` units, in a ring of 16 dummy units. The core resistors stand in 17 rows, and each row holds two matched segments between a dummy segment at either end. Rows of the shunts carry one segment of each side, in swapped order from one row to the next, so every pair of rows is in common centroid. The last row holds the two PTAT segments. The PMOS mirror is placed in four strips. The amplifier pair stands in four strips of `side_a`, `side_b`, `side_b`, `side_a`, each between two dummies, because a longer strip would put its middle past LU.a from the taps at its ends, and strips that share a contact channel must agree column by column. The loads are cross-coupled over two strips (`mirror`, `amp` over `amp`, `mirror`), with the match taken on their drains (`by=diffusion`), because both share the gate net `mirror`. The decoupling and the compensation are placed in strips of three 10 µm × 10 µm gates, because a fourth gate would put the middle of a strip past LU.b from its taps at the two ends.

## Devices

Widths and lengths are in µm. Every MOS is sg13_hv unless named otherwise.

| device | kind | finger w | l | fingers | function |
|---|---|---|---|---|---|
| mirror_in | pmos | 8 | 4 | 5 | mirror input, driven by `drive` |
| mirror_a | pmos | 8 | 4 | 6 | `side_a` |
| mirror_b | pmos | 8 | 4 | 5 | `side_b` |
| mirror_out | pmos | 8 | 4 | 10 | output, twice `side_b` |
| mirror_tail | pmos | 8 | 4 | 2 | amplifier tail |
| drive | nmos | 10 | 2 | 2 | mirror input, gate on the amplifier output |
| q_a | pnpMPA | 1 × 2 emitter | | 1 | `side_a` diode |
| q_b | pnpMPA | 1 × 2 emitter | | 8 | `side_b` diode |
| q_dummy | pnpMPA | 1 × 2 emitter | | 16 | ring of dummies, emitter on iovss |
| r_ptat_* | rppd | 1 | 13.15 | 2 in series | PTAT resistor |
| r_side_a_*, r_side_b_* | rppd | 1 | 13.15 | 16 in series each | shunts |
| amp_a, amp_b | pmos | 4 | 4 | 8 | amplifier pair |
| amp_dummy | pmos | 4 | 4 | 8 | end dummies of the pair, gate and source on iovdd, drain on `mirror` |
| load_a, load_b | nmos | 4 | 8 | 2 | amplifier mirror load |
| load_dummy_a, load_dummy_b | nmos | 4 | 8 | 2 | end dummies of the loads, gate and source on iovss, drain on `mirror` and `amp` |
| compensate | nmos capacitor | 10 | 10 | 27 | amplifier output |
| line | nmos | 5 | 2 | 2 | output diode, one unit gate |
| decouple | nmos capacitor | 10 | 10 | 9 | bias line |
| sense_p | pmos, well on vdd | 0.3 | 2 | 1 | start-up sense |
| sense_n | nmos | 1 | 1 | 1 | start-up sense |
| kick_n | nmos | 0.3 | 1 | 1 | start-up current |
| kick_en | nmos | 1 | 0.45 | 1 | start-up enable |
| kick_in, kick_out | pmos | 2 | 1 | 1 | start-up mirror into the amplifier output |
| off_gate | pmos | 1 | 0.45 | 1 | power-down of the mirror gate |
| off_amp, off_line | nmos | 1 | 0.45 | 1 | power-down of the amplifier output and the line |
| nand_p_q, nand_p_ok | pmos | 2 | 0.45 | 1 | enable NAND |
| nand_n_q, nand_n_ok | nmos | 2 | 0.45 | 1 | enable NAND |
| drive_p, drive_n | pmos, nmos | 2, 1 | 0.45 | 1 | `en_h` |
| en_inv_p, en_inv_n | sg13_lv pmos, nmos | 0.5, 0.3 | 0.13 | 1 | `en_b` |

The kit's pnpMPA model takes its emitter area from its `a` and `p` parameters and ignores `w` and `l`, so every unit is the 1 µm × 2 µm default and a larger pnp is made of units in parallel. The only sg13_lv devices are the input inverter.

## Figures

Every simulated figure in this section, apart from the hand calculation, comes from `python -m bondpitch.bench.run` (`PDK_ROOT=/opt/pdk`), with one ngspice thread a run and at most two runs at once. `NETLIST` stands for either netlist.

### Operating point

The table comes from the extracted netlist, over iovdd 3.0 and 3.6 V (`benches/bias_dc.sp --netlist NETLIST --corner tt@-40 --corner tt@125` and so on for ss, ff, sf and fs, `--at vddio=3.0,3.6 -j 2`, 2026-12-21 01:05 UTC on both netlists, ff63ba3). The schematic netlist gave the same figures within 0.0013 µA and 0.003 mV in the same run, both largest at ff 125 °C. V_BG is side_b's voltage plus eight times the voltage across the PTAT resistor, and the offset is `side_a` less `side_b`.

| corner | unit current (µA) | V_BG (V) | line (V) | offset (mV) | kick (mV) |
|---|---|---|---|---|---|
| tt −40 °C | 49.03 | 1.336 | 1.054 | −0.154 to −0.149 | under 0.001 |
| tt 125 °C | 48.91 to 48.92 | 1.369 | 1.042 | −0.232 | 0.001 |
| ss −40 °C | 44.52 | 1.333 | 1.091 | −0.145 to −0.141 | under 0.001 |
| ss 125 °C | 44.46 | 1.368 | 1.073 | −0.217 to −0.216 | under 0.001 |
| ff −40 °C | 54.60 | 1.341 | 1.017 | −0.166 to −0.160 | under 0.001 |
| ff 125 °C | 54.54 | 1.376 | 1.012 | −0.252 | 0.019 |
| sf −40 °C | 48.98 to 48.99 | 1.336 | 1.082 | −0.152 to −0.147 | under 0.001 |
| sf 125 °C | 48.87 | 1.369 | 1.070 | −0.229 to −0.228 | 0.001 |
| fs −40 °C | 49.08 | 1.336 | 1.026 | −0.156 to −0.151 | under 0.001 |
| fs 125 °C | 48.96 | 1.369 | 1.013 | −0.237 to −0.236 | 0.001 |

### Unit drain

`benches/bias_drain.sp` holds one unit gate's drain at 1.2 V, the level of the consumer's cascode, and then at 1.6 V and 2.6 V, where an uncascoded unit drain sits below a local PMOS diode at iovdd 3.0 V and 3.6 V. On the extracted netlist at tt 25 °C (`benches/bias_drain.sp --netlist build/extracted/bp_bias.spice --corner tt`, 2026-12-21 01:20 UTC, ff63ba3), the unit current read 49.22 µA at 1.2 V, 49.68 µA at 1.6 V and 50.63 µA at 2.6 V, a rise of 2.9 % from 1.2 V to 2.6 V.

### Loop recovery

`benches/bias_step.sp` ran at the same ten corners on both netlists (`--corner tt@-40` and so on, `-j 2`, 2026-12-21 01:05 UTC on the schematic and 01:08 UTC on the extracted netlist, ff63ba3). The table gives the rise of the unit current during the step. After the step, the current never fell more than 0.0004 % under its settled value, and it ended within 0.0004 % of it.

| corner | step, schematic (%) | step, extracted (%) |
|---|---|---|
| tt −40 °C | 10.57 | 10.47 |
| tt 125 °C | 9.96 | 9.75 |
| ss −40 °C | 11.23 | 11.11 |
| ss 125 °C | 10.55 | 10.31 |
| ff −40 °C | 9.92 | 9.82 |
| ff 125 °C | 9.34 | 9.15 |
| sf −40 °C | 10.57 | 10.46 |
| sf 125 °C | 9.98 | 9.76 |
| fs −40 °C | 10.58 | 10.47 |
| fs 125 °C | 9.94 | 9.73 |

The extracted netlist steps 1 % to 2 % less, because the wiring adds capacitance to the amplifier output.

### Rows of the specification

`signoff run` holds every bias row to the extracted netlist at tt and ss, at −40 °C and 125 °C where the row names them, and `make corners` adds the corners below. The limits are 40 to 60 µA for bias_iref and bias_start and 1 µA for the standby and vdd-loss rows. The run `make corners 2026-12-21 23:16 UTC e8ced4f` gave these figures. Currents of the unit gate are in µA over every iovdd and start of the row, and standby and vdd-loss currents are the greatest, in nA.

| corner | bias_iref (µA) | bias_start (µA) | standby iovdd (nA) | standby vdd (nA) | vdd loss, iovdd (nA) |
|---|---|---|---|---|---|
| ff −40 °C | 54.60 | 54.57 to 54.61 | 0.10 | 0.02 | 2.99 |
| ff 125 °C | 54.54 | 54.51 to 54.55 | 6.60 | 2.11 | 9.54 |
| sf −40 °C | 48.98 to 48.99 | 48.97 to 49.03 | 0.01 | 0.01 | 2.76 |
| fs −40 °C | 49.08 | 49.07 to 49.10 | under 0.01 | under 0.01 | 2.76 |
| ss −40 °C | 44.52 | 44.51 to 44.53 | under 0.01 | under 0.01 | 2.52 |
| tt 125 °C | 48.91 to 48.92 | 48.91 to 48.93 | 3.26 | 0.39 |  |
| ss 125 °C | 44.46 | 44.44 to 44.46 | 2.21 | 0.04 |  |

bias_vdd_loss is not swept over temperature, so it is run at the five plain corners only. The spread of the current follows the rppd corners (±10 % in sheet resistance), and every start ends within 0.043 µA of bias_iref at its corner (the fifth start at sf −40 °C is the farthest). The bondpitch datasheet gives the worst of each row over these corners and signoff's own, from the signoff run of 2026-12-21 22:55 UTC on the circuit of a9de6f0 (where bias_iref_mc read 0.0103) and `make corners` at e8ced4f.

The fifth start of bias_start (`en` rising with iovdd settled at 3.6 V) runs with gmin raised to 1e-11, and the bench sets it back to 1e-12 afterwards. With the default, on the design before the resize (bench commit 7b5a4a0), its operating point on the extracted netlist at ss −40 °C failed gmin and source stepping, and the schematic netlist at sf −40 °C stopped with a timestep too small on `gate` at 5.008 µs. With the raised gmin, the other starts printed the same figures, and the fifth moved in the sixth digit at the corners that were compared. Neither the default gmin nor that comparison was run again on the resized design.

### Mismatch

`python -m bondpitch.bench.run DECK --netlist NETLIST --corner tt --samples N` runs a deck as mismatch samples 1 to N. Sample K takes the kit's mismatch sections (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` and `hbt_typ_mismatch`), the diode section, the bond pad models and `.option seed=K`, in the order of signoff's own sample decks. The runner prints each sample's figures and then the mean and σ of each figure, where σ divides by N − 1 as signoff's sigma/mean does. Before the resize, when the amplifier pair was two 1 µm × 4 µm fingers a side and the loads one 2 µm × 2 µm finger a side, both netlists were run over 30 samples at tt by the runner (`--samples 30 -j 2`) and by `signoff sim signoff/bondpitch.toml bias_dc --corner tt --samples 30` (with `--schematic` for the schematic netlist), at commit c07801c. Every one of the 30 samples printed the same five figures in both runs, to the six digits of the log. That comparison was not repeated on the resized design.

| netlist | σ / mean of iref_ua, runner | signoff |
|---|---|---|
| schematic | 0.0974967 | 0.0974967 |
| extracted | 0.0848063 | 0.0848063 |

On the resized design, the runner read the spread below over 30 samples at tt (`benches/bias_dc.sp --netlist NETLIST --corner tt --samples 30 -j 2`, 2026-12-21 01:20 UTC on both netlists, ff63ba3). Both are within bias_iref_mc's limit of 0.02. signoff's own bias_iref_mc was not run for this document.

| netlist | mean (µA) | σ (µA) | σ / mean | least and greatest sample (µA) | σ offset (mV) | σ V_BG (mV) |
|---|---|---|---|---|---|---|
| schematic | 49.18 | 0.583 | 0.01185 | 47.73 to 50.35 | 0.961 | 9.34 |
| extracted | 49.05 | 0.727 | 0.01483 | 47.38 to 50.18 | 0.904 | 8.62 |

Note that a seed feeds the draws in the order of the netlist's instances. The extracted netlist lists its devices in another order and gives each finger an instance of its own, so its sample K draws other values than the schematic's sample K, and the two spreads differ by more than the layout does.

`make bias-budget` (`python -m bondpitch.bench.budget`) splits the spread among device groups. It runs `benches/bias_dc.sp` at tt over 30 samples (seeds 1 to 30) once with every instance's mismatch on, and once for each group of `cells/bp_bias/budget.toml` with mismatch on in that group only. A group's set writes `mm_ok=0` on every other kit device of a copy of the netlist and of the bench. A level shifter or detector subcircuit is switched with its instance, because the kit's devices inside it take `mm_ok` and the subcircuit does not. The groups name instances by pattern (`xr_side_a_*`). The run stops when an instance is in no group or in two, when a pattern matches nothing, when the file cannot be read, and when a set with mismatch models reads the same in every sample. It prints the table and writes it to the bp_bias mismatch budget document, whose header names the command, the netlist and the commit. The run takes about 2 minutes on two cores (301 ngspice runs). Because the groups are instance names of the schematic, the budget runs on the schematic netlist only. On the extracted netlist it stops at the first device (`x0 is in no group`).

Before the resize, in the run of commit c07801c on the schematic netlist, the amplifier loads carried most of the spread (4.23 µA σ, 8.3 % of the mean), ahead of the amplifier pair (1.8 %).

In the run of `make bias-budget` at ff63ba3 (2026-12-21 02:01 UTC) on the resized design, no group dominates. The consumer unit (0.390 µA σ, 0.79 % of the mean) and the output mirror with the line diode (0.78 %) lead, ahead of the amplifier loads (0.49 %), the amplifier pair (0.32 %) and the side mirrors (0.28 %). The resistors stay at 0.16 % and the other devices under 0.01 %. The kit's pnpMPA card has no mismatch parameter, so the pnp group reads zero and the budget holds no pnp mismatch. With every instance on, the run read σ / mean 0.0119, the same spread as the runner's schematic run above (0.583 µA σ in both).

The sets do not share draws, because switching `mm_ok` changes which devices the seed feeds. The pair and the loads read 0.46 and 0.72 mV σ of offset alone and 0.99 mV together, against 0.85 mV for the root sum of squares of the two. The root sum of squares of the groups (0.637 µA) is therefore held to the all-on figure (0.583 µA) only within the spread of a σ over 30 samples, about 13 %.

### Hand calculation

`tests/test_bias_hand.py` compares the settled current at tt and 25 °C with twice V_BG over the resistance of `side_b`'s shunt, worked from the kit's rppd sheet and head resistance and using the bench's own V_BG. On the schematic netlist, the shunt is the sixteen segments of the design. On the extracted netlist, the test reads the segments from the netlist itself. It follows the rppd chains from `side_a`, `side_b` and `emitter_b` to their ends, refuses a chain that is open or branches, and sets apart the segments that have both ends on iovss as dummies. It also checks that the shunts are equal and that the shunt is eight times the PTAT resistor, as bias_dc assumes for V_BG. In the run of `pytest -s tests/test_bias_hand.py tests/test_bias_start.py` at ff63ba3 (2026-12-21 01:59 UTC), the extracted netlist held 16, 16 and 2 segments of 1 µm × 13.15 µm and 34 dummies. Both netlists read V_BG = 1.3524 V, a shunt of 55.50 kΩ, a hand figure of 48.74 µA and a bench figure of 49.22 µA, which the test accepts within 5 %.

The same file works V_BG at tt and 25 °C from the kit's pnpMPA card. V_BG is V_BE of the one-unit side at its own diode current plus eight times the difference of the two sides' V_BE, less nine times the amplifier's offset from the bench. The saturation current (1.66e-19 A for each µm² of the 2 µm² default unit), the emission coefficient, BF, the temperature terms and the base and emitter resistances come from the card and the `hbt_typ` section. N, the mirror widths and the shunt come from the netlist, and the side currents from the bench's unit current through the mirror ratios. The diode currents are the side currents less the shunt current V_BE / R_shunt. In the same pytest run, V_BE was 0.8134 V at 14.88 µA, the two sides differed by 66.91 mV, and the hand figure read 1.3503 V against the bench's 1.3524 V, which the test accepts within 2 %. The plain form, V_BE plus 8 V_T ln 8, reads 1.2408 V (8.3 % low), because side_a's mirror is 6 / 5 of side_b's and the shunts take about 14.7 µA of each side, so the diode currents (14.88 µA and 9.95 µA) stand 1.49 to 1 apart. This test reads the devices by name, so it runs on the schematic netlist only.

`tests/test_budget.py` compares the amplifier's offset from the samples with a Pelgrom figure. The kit's card draws the threshold with σ = delvto_mm / √(m W L), which gives 0.398 mV for each pair device (4.5 mV µm over eight fingers of 16 µm²) and 0.875 mV for each load (7 mV µm over two fingers of 32 µm²). With gm of the pair (41.1 µS) and of the loads (28.6 µS) from an operating point of the same netlist at tt, the input-referred offset is √(2 σ_pair² + 2 σ_load² (gm_load / gm_pair)²) = 1.03 mV σ. The 30 samples with mismatch on the pair and loads only read 0.99 mV σ (ratio 0.97), which the test accepts within a factor of 1.5. These figures come from the run of `make bias-budget` at ff63ba3 (2026-12-21 02:01 UTC) and from `pytest -s tests/test_budget.py` at abad3f3 (2026-12-21 02:03 UTC), which printed the same two figures. Referred to the input, each load still contributes more than each pair device (0.61 mV against 0.40 mV σ), because its threshold spread is 2.2 times the pair's and the pair's gm is only 1.4 times the loads'. Before the resize (pytest at 4e0951c, budget at c07801c), the same comparison read 12.96 mV for Pelgrom against 16.05 mV from the samples.
