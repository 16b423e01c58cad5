# bp_bias

The bias cell makes a bandgap-referenced current on iovdd and puts the gate voltage of an NMOS mirror on the bias line. Every other cell of the ring takes its currents from that line. With `en` high, one unit gate on the line carries 50 µA with its drain at 1.2 V. With `en` low or vdd absent, the core and its start-up are off and the line is pulled to iovss.

The layout is not drawn yet. Every figure below comes from the schematic netlist (`build/bp_bias/bp_bias.spice`, written by `cells/bp_bias/schematic.py`), and the layout rows stand in `signoff/pending`.

## Ports

| port | domain | function |
|---|---|---|
| iovdd | 3.3 V | supply of the core, start-up, shifter and detector |
| iovss | 0 V | substrate, every NMOS body, pnp collectors and the line's return |
| vdd | 1.2 V | supply of the input inverter and of the start-up sense PMOS, sensed by the detector |
| vss | 0 V | source of the sg13_lv NMOS only |
| en | 1.2 V | runs the core when high |
| bias | 1.02 to 1.09 V | bias line, the gate voltage of the unit mirror |

## Using the bias line

The unit gate is an sg13_hv NMOS of two 5 µm fingers with a 2 µm gate length (`bias_unit()` in `cells/common/devices.py`), with its source on iovss. A consumer must follow these rules.

- Put exactly one unit gate on the line and copy its drain current into a local PMOS diode on iovdd. Make every tail from that diode.
- Cut the consumer's own currents with its own `en`, between the unit drain and the local diode or after the diode. Never switch, load or pull the line itself.
- Raise the bias cell's `en` at least 10 µs before any consumer's `en`. The consumers' enable arcs are characterised with the line live, and bias_start allows the line 10 µs to settle.
- Give each side of a pad ring its own bias cell, because the kit's `sg13g2_Corner` covers TopMetal2 whole and the line cannot pass it.

## Design

The core is a current-mode bandgap. A PMOS mirror drives two sides. `side_a` feeds one pnpMPA unit and a shunt rppd to iovss. `side_b` feeds eight pnpMPA units through the PTAT resistor and an equal shunt. An amplifier forces `side_a` and `side_b` to one voltage through the NMOS `drive`, which sets the mirror's input current. The side current is then

I_b = V_BG / R_shunt, with V_BG = V_b + (R_shunt / R_ptat) (V_b − V_e),

where V_e is the emitter voltage of the eight-unit pnp. Each shunt is eight rppd segments of 1 µm × 26.3 µm and the PTAT resistor is one such segment, so the ratio is exactly 8 and the resistors match by construction. The ratio was chosen so that the bandgap voltage rises with temperature about as fast as the rppd's resistance (170 ppm/K in the kit's model), so the current at tt changes by under 0.5 % between −40 °C and 125 °C. The signoff run of `.ci/run` at a8ed044 read bias_iref/schematic at tt as 50.13 to 50.17 µA at −40 °C and 50.33 to 50.36 µA at 125 °C over iovdd 3.0 to 3.6 V. The output mirror has twice the width of `side_b`'s and drives the output diode `line`, which is one unit gate. The unit gates of the consumers copy that diode.

`side_a` takes six mirror units against five on `side_b`. Below the point where the pnp diodes conduct, the shunts carry all current and the two sides would sit at one voltage, where the amplifier has no defined output. The extra unit lifts `side_a` above `side_b` there, so the amplifier always raises the current until the diodes take over. In regulation the amplifier then holds `side_a` 1.7 mV to 3.5 mV below `side_b`. That offset grows with temperature much as the pnp voltage difference does, and the resistor ratio was chosen with it in place.

The amplifier is an sg13_hv PMOS pair into an NMOS mirror, with its tail from the PMOS mirror. A 9-finger 10 µm × 10 µm NMOS gate capacitor on its output (`compensate`) sets the dominant pole. `benches/bias_step.sp` pushes 1 µA into the amplifier output for 200 ns once the core has settled. In `tests/test_bias_start.py` at 5d435c9 the unit current rose by 32.7 % at ss −40 °C and 26.1 % at ff 125 °C and returned with no dip under its settled value, while a copy without `compensate` dipped by 8.1 % at ff 125 °C.

### Start-up

The sense pair `sense_p` and `sense_n` is an inverter of the line on vdd. While the line is low, `kick` is at vdd and `kick_n` draws current from the PMOS pair `kick_in` and `kick_out`, which charge the amplifier output until `drive` conducts. The line then rises, `sense_n` pulls `kick` low and the start-up is off. With the line up, `sense_p` sees a gate drive of vdd less the line, at most 0.30 V, well under its threshold, and `kick` stays within 0.02 mV of iovss, so `kick_n` is off once the core runs. Because the start-up senses the line and not a supply edge, it acts on every start: iovdd ramps with `en` high, `en` rising with iovdd settled, and vdd rising after iovdd. `kick_en` opens the path while `en` is low.

The start-up charges the amplifier output rather than pulling the mirror gate. A pull on the mirror gate would raise the line through `mirror_out` while the amplifier output, slowed by `compensate`, is still below the threshold of `drive`, so the sense would release a core that cannot hold its own current.

### Enable and standby

`en` is inverted on vdd and shifted to iovdd by `bp_ls_up`, and `bp_vdd_ok` watches vdd, as in `bp_term`. The enable is `en_hb = not (en_q and ok)`, with `en_h` its inverse. With `en_h` low, `off_gate` holds the mirror gate at iovdd, `off_amp` holds the amplifier output at iovss, `off_line` pulls the line to iovss and `kick_en` opens the start-up. No branch from iovdd to iovss then conducts.

### Decoupling

`decouple`, twenty fingers of 10 µm × 10 µm sg13_hv NMOS gate on the line (2000 µm² of gate), holds the line against a consumer that wakes or sleeps. It was sized with `benches/bias_share.sp`, which puts two consumer stand-ins on the line (a unit gate switched into a local diode each) and toggles the second one's `en` while the first is live. `python -m bondpitch.bench.share` rewrites the finger count in a copy of the netlist. The live unit's deviation from its settled current on the schematic, from `make bias-share` at 5d435c9:

| decoupling fingers | tt 25 °C | ss −40 °C | ss 125 °C | ff 125 °C | sf −40 °C |
|---|---|---|---|---|---|
| 0 | −9.0 / +10.0 % | −9.3 / +10.4 % | −7.3 / +8.7 % | −8.2 / +9.5 % | −9.8 / +11.0 % |
| 5 | −2.2 / +2.2 % | −2.2 / +2.3 % | −1.8 / +1.9 % | −2.0 / +2.1 % | −2.3 / +2.4 % |
| 10 | −1.3 / +1.3 % | −1.3 / +1.3 % | −1.1 / +1.1 % | −1.2 / +1.2 % | −1.4 / +1.4 % |
| 20 | −0.7 / +0.7 % | −0.7 / +0.8 % | −0.6 / +0.6 % | −0.7 / +0.7 % | −0.8 / +0.8 % |

Doubling the capacitance from 10 to 20 fingers halves the deviation, as the charge that a unit gate moves when its drain swings is fixed. Twenty fingers cost about 2000 µm².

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
| r_ptat | rppd | 1 | 26.3 | 1 | PTAT resistor |
| r_side_a_*, r_side_b_* | rppd | 1 | 26.3 | 8 in series each | shunts |
| amp_a, amp_b | pmos | 2 | 4 | 1 | amplifier pair |
| load_a, load_b | nmos | 2 | 2 | 1 | amplifier mirror load |
| compensate | nmos capacitor | 10 | 10 | 9 | amplifier output |
| line | nmos | 5 | 2 | 2 | output diode, one unit gate |
| decouple | nmos capacitor | 10 | 10 | 20 | bias line |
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

## Figures on the schematic

The line voltage, the amplifier offset and the start-up node above come from `benches/bias_dc.sp` at 80e9c6e (`python -m bondpitch.bench.run` at tt, ss, ff, sf and fs over −40 °C to 125 °C, iovdd 3.0 and 3.6 V). Over that run the unit current read 45.44 µA (ss −40 °C) to 56.34 µA (ff 125 °C).

`signoff run` holds every bias row to the schematic at tt and ss, at −40 °C and 125 °C where the row names them, and reports it as ROW/schematic until the layout exists. `make corners` adds the corners below. The run `make corners 2026-12-20 09:41 UTC 5d435c9` gave these figures (currents of the unit gate in µA over every iovdd and start of the row, standby and vdd-loss currents as the greatest in nA):

| corner | bias_iref (µA) | bias_start (µA) | standby iovdd (nA) | standby vdd (nA) | vdd loss, iovdd (nA) |
|---|---|---|---|---|---|
| ff −40 °C | 55.95 to 55.99 | 55.95 to 55.99 | 0.30 | 0.02 | 0.46 |
| ff 125 °C | 56.30 to 56.34 | 56.29 to 56.35 | 7.44 | 2.12 | 7.92 |
| sf −40 °C | 50.07 to 50.10 | 50.06 to 50.11 | 0.03 | 0.01 | 0.41 |
| fs −40 °C | 50.20 to 50.24 | 50.21 to 50.24 | under 0.01 | under 0.01 | 0.41 |
| ss −40 °C | 45.44 to 45.47 | 45.44 to 45.47 | under 0.01 | under 0.01 | 0.38 |
| tt 125 °C | 50.33 to 50.36 | 50.33 to 50.37 | 2.61 | 0.40 | |
| ss 125 °C | 45.64 to 45.67 | 45.64 to 45.74 | 1.43 | 0.04 | |

The limits are 40 to 60 µA for bias_iref and bias_start and 1 µA for the three standby rows. bias_vdd_loss is not swept over temperature, so `make corners` runs it at the five plain corners only. The spread of the current follows the rppd corners (±10 % in sheet resistance), and every start of bias_start ends within 0.1 µA of bias_iref at its corner.

`tests/test_bias_hand.py` compares the settled current at tt and 25 °C with twice V_BG over eight segments whose resistance comes from the kit's rppd sheet and head resistance, using the bench's own V_BG. At 5d435c9 it read V_BG = 1.372 V, a hand figure of 49.95 µA and a bench figure of 50.44 µA.
