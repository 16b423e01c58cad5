# bp_term

The switchable termination places two rppd resistors and a thick-oxide transmission gate in series between `padp` and `padn`. With `en` high the gate closes and the pads see about 97 Ω at tt on the layout extracted with wire resistance (`doc/datasheet.md` gives term_r at every corner, and term_vdd_loss at tt and ss only, because `make corners` leaves term_pwrseq out). With `en` low the gate opens and no pad has a path to iovdd, iovss or the other pad, also with one pad at 3.6 V and the other at 0 V while iovdd is 3.0 V (see Design). With iovdd and vdd at 0 V the gate stays open too, so an unpowered bp_term leaves a shared pair alone (see Supplies off).

## Ports

| port | domain | function |
|---|---|---|
| iovdd | 3.3 V | supply of the shifter, detector and gate drive |
| iovss | 0 V | substrate and every NMOS body |
| vdd | 1.2 V | supply of the input inverter, sensed by the detector |
| vss | 0 V | sources of the sg13_lv NMOS only |
| padp, padn | pad | termination terminals |
| en | 1.2 V | closes the termination when high |
| bias | about 0.9 V | not used inside the cell |

## Design

The gate is one sg13_hv NMOS in parallel with two sg13_hv PMOS in series. Both PMOS sit in one n-well that is tied to their shared node (`well`). With the gate off and the pads at opposite rails, the well follows the higher pad through its own junction and the PMOS on the lower side stays off, so neither pad reaches the other or iovdd. A single PMOS with its well on one side would conduct through that well junction.

The PMOS gates are on their own net, `pgate`. With `en` high `pgate_down` holds it at iovss. With `en` low it takes the higher of iovdd and `well`: `pgate_up` and `pgate_block` in series pull it to iovdd while `well` is below iovdd, and `pgate_track`, whose gate is iovdd, joins it to `well` once `well` is above iovdd. `pgate_block` has its gate on `well` and its n-well on `pgate`, so it opens the path to iovdd as `well` rises past it, and `pgate` reaches iovdd through neither a channel nor a junction. A pad at 3.6 V with iovdd at 3.0 V therefore lifts the gates of both PMOS with `well`, and the PMOS on the other side stays off while the other pad is at 0 V. In that case term_standby reads at most 0.090 µA into a pad, at tt and 125 °C, on the netlist extracted with wire resistance (`signoff sim signoff/bondpitch.toml term_standby` on the tree of 3a9dc2d).

`en` is inverted on vdd and shifted to iovdd by `bp_ls_up`, a cross-coupled shifter whose long PMOS loads lose to the input pair at 1.08 V of gate drive. Two small cross-coupled NMOS make it a full latch, because with vdd absent both inputs are low and one output would otherwise float. `bp_vdd_ok` watches vdd. Its node `lost` is pulled down by an NMOS whose gate is vdd and pulled up by a weak PMOS that is armed only while the gate drive `en_hb` is low. A keeper pair latches `lost` in either state through its inverse `ok`. `lost_q`, the inverse of `ok`, resets the shifter output low. The gate drive is `en_hb = not (en_q and ok)`, with `en_h` its inverse, so the gate opens once vdd is gone, in falls from 10 ns to 1 ms (see Vdd-present detector).

The pull-up must not be armed by the shifter's own complement output. With vdd rising while `en` is already high, the reset and the set input then hold both shifter outputs low, the armed pull-up helps the keeper hold `lost` high, and at ss the sense NMOS never wins at 1.08 V, so the gate stays open for good. `make corners` found this at 80e6bd9, where term_r read 207 Ω at ss and −40 °C because one operating point of the bench settled in that state. `tests/test_vdd_rise.py` raises vdd with `en` following it at ss −40 °C (with iovdd at 3.0 V and at 3.6 V), ss 125 °C and tt, and keeps the old connection as a planted copy that must stay open at ss −40 °C with iovdd at 3.6 V. With iovdd at 3.0 V that copy now enables, which the test keeps as a listed miss.

Both sub-blocks live in `cells/common/`, as Hdl21 modules and as stick files that `bp_term.stick` places with `use`, so that later cells can reuse them.

## Devices

Every MOS is drawn as fingers of one width. Widths and lengths are in µm.

| block | device | kind | finger w | l | fingers | function |
|---|---|---|---|---|---|---|
| bp_term | r_p, r_n | rppd | 10 | 6.6 | 4 in parallel | termination, 44.6 Ω each at tt |
| bp_term | gate_n | sg13_hv_nmos | 10 | 0.45 | 40 | gate, low common modes |
| bp_term | gate_p_p, gate_p_n | sg13_hv_pmos | 10 | 0.40 | 160 | gate, high common modes, well on `well` |
| bp_term | nand_p_q, nand_p_ok | sg13_hv_pmos | 5 | 0.45 | 1 | gate drive NAND |
| bp_term | nand_n_q, nand_n_ok | sg13_hv_nmos | 5 | 0.45 | 1 | gate drive NAND |
| bp_term | drive_p | sg13_hv_pmos | 5 | 0.45 | 1 | `en_h` driver |
| bp_term | drive_n | sg13_hv_nmos | 2.5 | 0.45 | 1 | `en_h` driver |
| bp_term | pgate_down | sg13_hv_nmos | 5 | 0.45 | 1 | PMOS gates low with `en` high |
| bp_term | pgate_up | sg13_hv_pmos | 5 | 0.45 | 2 | PMOS gates to iovdd with `en` low |
| bp_term | pgate_block | sg13_hv_pmos | 5 | 0.45 | 2 | opens that pull-up while `well` is above iovdd, n-well on `pgate` |
| bp_term | pgate_track | sg13_hv_pmos | 5 | 0.45 | 1 | PMOS gates to `well` above iovdd, n-well on `well` |
| bp_term | en_inv_p | sg13_lv_pmos | 0.5 | 0.13 | 1 | `en_b` |
| bp_term | en_inv_n | sg13_lv_nmos | 0.3 | 0.13 | 1 | `en_b` |
| bp_ls_up | set_pull, clear_pull | sg13_hv_nmos | 2 | 0.45 | 2 | input pair |
| bp_ls_up | load, load_b | sg13_hv_pmos | 0.3 | 2 | 1 | cross-coupled loads |
| bp_ls_up | hold, hold_b | sg13_hv_nmos | 0.3 | 1 | 1 | cross-coupled pull-downs |
| bp_ls_up | reset_pull | sg13_hv_nmos | 1 | 0.45 | 1 | reset from `lost_q` |
| bp_vdd_ok | sense | sg13_hv_nmos | 0.9 | 0.45 | 1 | vdd sense |
| bp_vdd_ok | pull | sg13_hv_pmos | 0.3 | 4 | 1 | armed pull-up |
| bp_vdd_ok | keep_high | sg13_hv_pmos | 0.3 | 1.6 | 1 | keeper, high side |
| bp_vdd_ok | keep_low, keep_low_foot | sg13_hv_nmos | 0.3 | 10 | 1 | keeper, low side, stacked |
| bp_vdd_ok | invert_p, invert_n | sg13_hv_pmos, sg13_hv_nmos | 0.5 | 0.45 | 1 | `ok` |
| bp_vdd_ok | resolve_p, resolve_n | sg13_hv_pmos, sg13_hv_nmos | 0.5 | 0.45 | 1 | `lost_q` |

The two resistors total 89.3 Ω at tt and the gate adds 4.4 Ω at 1.2 V (hand calculation of `tests/test_term_hand.py` from the kit's rppd sheet and head resistance, with the gate simulated alone). At ss and 125 °C the rppd sheet and its temperature coefficient raise them, and the gate's resistance grows near 2.35 V, where only the PMOS conducts. The NMOS width was set so that the gate is below 10 Ω at tt over the whole common-mode range, and the PMOS width so that the gate stays small near 2.35 V at ss. The resistor length centres term_r on the resistive netlist between its two extremes, ff at −40 °C with bcs resistors (lowest) and ss at 125 °C and 2.35 V (highest). The segments are 10 µm wide, twice the width of the first layout at the same length-to-width ratio, so that each head has twice the contacts.

The only sg13_lv devices are the input inverter, so the off sg13_lv width is 0.5 µm.

`pgate_down` and the series pair `pgate_up` and `pgate_block` drive the gates of 3200 µm of PMOS, and `en_h` the 400 µm NMOS. Over the nine corners below, the gate drives take 5.7 to 15.7 ns from `en` to close the gate (`en_h` up, then `pgate` down) and 1.6 to 7.9 ns to open it.

## Layout

The cell fills two pad pitches. The termination path runs from left to right: the padp spine, `r_p`, the side_p spine, the gate, the side_n spine, `r_n` and the padn spine. The resistors sit at the bottom over their pads. The gate is a column of one NMOS strip of 40 fingers under eight PMOS strips of 40 fingers, which reaches about 115 µm, and every strip stays within LU.a of the taps at its two ends. The enable logic sits near the top, under the core pin `en`.

The four nets of the path are combed (`comb` lines in `bp_term.stick`). Every source and drain of the gate and every resistor head carries Metal1 over its whole finger width. A Metal2 band over each strip takes those contacts through Via1 arrays, the side_p band in the lower half of the strip and the side_n band in the upper half. The bands run out of the strips sideways to Metal3 spines in the gaps between the blocks, 12 µm wide for side_p and side_n and 8 µm for the pad spines, which run down onto the pad pins. The termination current therefore crosses each strip from one band to the other, and no current runs along a narrow track. Each resistor is four rppd segments in parallel, with 2.5 µm of Metal1 on every head.

### Wire resistance

The cell is signed off on a netlist extracted with wire resistance (`parasitics = "rc"`). `make rc-check` extracts the cell again with capacitance only and reports the difference, the wiring share, which must stay within 6 Ω at tt. At 1.2 V common mode it gives (run at commit 35f846f):

| netlist | tt (Ω) | ss (Ω) |
|---|---|---|
| capacitance only | 93.5 | 107.0 |
| with wire resistance | 96.7 | 110.2 |
| wiring share | 3.3 | 3.2 |

`make rc-check` on the first layout of the cell (commit 1cf7c5f) read 96.9 Ω at tt with capacitance only and 118.7 Ω with wire resistance, and 131.3 Ω at ss, over the 115 Ω limit. A probe of that layout (commit 1cf7c5f) showed that the rppd heads were not the cause. Setting Magic's rppd terminal resistance to the model's own 4.5 Ω·µm changed term_r by under 0.01 Ω, and each resistor group dropped what the kit's model gives. The gate's fingers were strapped by Metal1 0.16 µm wide and collected by Metal2 tracks 0.21 µm wide that ran along the strips, about 13 Ω end to end, so side_p and side_n each spread over about 10 Ω. The combed layout replaced those tracks.

The library arrays `bp_row` and `bp_kit_row` keep capacitance only, because abutment joins only the rails and the bias track. Their termination rows (row_r and kit_row_r) are judged on that netlist, and the cell itself carries every resistive row.

### Current density

The kit gives DC current limits at 105 °C in the SG13G2 Process Specification (section 2.15, Maximum Current Densities, and section 2.8 for the rppd body). `make density` rates every element of the path at the specification's largest tail current, 4.54 mA. It takes the whole current through the NMOS alone (0.05 V common mode) and through the PMOS alone (2.35 V), split evenly over the fingers, and rates every spine, band and Via2 array for the whole current. The tightest elements are (run at commit 35f846f):

| element | layout | current at 4.54 mA | limit |
|---|---|---|---|
| pad spine, Metal3 | 8 µm | 4.54 mA | 16 mA |
| resistor band, Metal2 | 4.78 µm | 4.54 mA | 9.56 mA |
| pad Via2 array onto the spine | 170 cuts | 4.54 mA | 68 mA |
| middle resistor head, Metal1 | 2.5 µm | 2.27 mA | 2.5 mA |
| middle resistor head, Cont | 29 | 2.27 mA | 8.7 mA |
| middle resistor head, Via1 | 50 | 2.27 mA | 20 mA |
| rppd segment body | 10 µm | 1.14 mA | 12 mA |
| NMOS contact column, Metal1 | 0.21 µm | 0.227 mA | 0.36 mA |
| NMOS contact column, Via1 | 11 | 0.227 mA | 4.4 mA |

All 30 elements that the report rates are within their limits. `tests/test_density.py` runs the report on the layout in CI.

## Vdd-present detector

The sense NMOS (`sense`, 0.9 µm × 0.45 µm) pulls `lost` down against the pull-up (`pull`, 0.3 µm × 4 µm) while vdd is present. As vdd falls, `lost` rises once the sense current drops below the pull-up's, `ok` falls, and the high keeper (`keep_high`, 0.3 µm × 1.6 µm) takes `lost` to iovdd. Only then does `lost_q` reset the shifter and the NAND disarm the pull-up. The keeper is stronger than the pull-up, so it holds `lost` alone against the sense current of the falling trip, and `lost` and the gate drive switch once in a slow fall. As vdd rises, the sense NMOS must overcome the keeper, so the rising trip lies above the falling one. The sense NMOS is wide enough to do so below 1.08 V at ss −40 °C.

The trip point is the vdd at which `lost` crosses half of iovdd in `bp_term` with the loop of the enable block closed. iovdd ramps first, then vdd and `en` rise together in 100 µs and fall together in 100 µs, with the pads at 1.2 V. The armed current is the cell's iovdd current with vdd present and `en` high, which the armed pull-up draws through the sense NMOS. In standby the pull-up is disarmed and the detector draws only leakage. The delays are taken from `en` at half of vdd to `en_h` and to `pgate` at half of iovdd, on the extracted netlist.

These figures come from `make detector` run at 22:58 UTC on 2026-12-21 on the circuit and layout of a9de6f0 (`bondpitch/bench/detector.py`, decks `vdd_ok_trip.sp` and `enable_delay.sp` in `bondpitch/bench/decks/`). The trip runs on the schematic netlist, whose nodes keep their hierarchical names. The delay runs on the netlist extracted with wire resistance. sf and fs run with vdd 1.2 V and iovdd 3.3 V.

| corner | rising trip (V) | falling trip (V) | armed pull-up (µA) | en to en_h on (ns) | off (ns) | en to pgate on (ns) | off (ns) |
|---|---|---|---|---|---|---|---|
| tt 25 °C | 0.932 | 0.757 | 7.70 | 8.2 | 2.2 | 9.2 | 5.0 |
| ss 125 °C | 0.915 | 0.740 | 4.22 | 13.7 | 3.5 | 15.3 | 7.9 |
| ss -40 °C | 0.978 | 0.826 | 7.13 | 8.1 | 2.7 | 9.2 | 5.8 |
| ff 125 °C | 0.855 | 0.656 | 7.39 | 9.1 | 2.1 | 10.1 | 5.0 |
| ff -40 °C | 0.908 | 0.724 | 12.57 | 5.4 | 1.7 | 6.1 | 3.7 |
| sf -40 °C | 0.989 | 0.821 | 10.10 | 6.2 | 2.1 | 7.2 | 4.5 |
| sf 125 °C | 0.933 | 0.745 | 5.92 | 10.8 | 2.7 | 12.1 | 6.1 |
| fs 125 °C | 0.841 | 0.654 | 5.45 | 11.2 | 2.6 | 12.4 | 6.1 |
| fs -40 °C | 0.897 | 0.733 | 9.26 | 6.6 | 1.9 | 7.4 | 4.4 |

The rising trips lie between 0.84 V and 0.99 V and the falling trips between 0.65 V and 0.83 V, 150 mV to 200 mV lower at each corner. The plan asks for a trip point between 0.73 V and 1.08 V, and the falling trip lies below 0.73 V at ff 125 °C, fs 125 °C and ff −40 °C. A pull-up of 0.3 µm × 2.5 µm lifted every falling trip to 0.74 V or more in the same deck on a copy of the schematic netlist, with 83 mV to 97 mV between the trips, but bias_start's operating point with vdd at 0 V then failed gmin and source stepping at ss −40 °C on the extracted netlist of `bp_bias`, also with Sparse 1.3 and with gmin at 1e-11, so the pull-up stays at 4 µm.

### Slow loss of vdd

term_pwrseq, bias_pwrseq and tx_pwrseq lose vdd in 100 µs with `en` following it and read iovdd 1 µs after vdd reaches 0 V. `tests/test_vdd_fall.py` lets vdd fall in 10 ns, 1 µs, 10 µs, 100 µs and 1 ms at tt, and in 100 µs at ss, ss −40 °C, sf −40 °C and sf 125 °C, on the schematic netlist with the pads about 1.2 V, and in 100 µs at tt and ss −40 °C with the pads about 0.05 V. Each fall must leave the gate open 1 µs after vdd reaches 0 V, with `en_h` crossing half of iovdd once. The test also requires 100 mV between the rising and the falling trip at tt and ss −40 °C. Two planted copies must fail it: the shifter reset by `lost` itself, whose gate drive switches three times at ss in a 100 µs fall, and the detector with its earlier sizes (sense 0.3 µm wide, keeper 5 µm long), whose trips lie 22 mV apart at tt.

On the netlist extracted with wire resistance, the test's deck ran the five falls at the nine corners of the table above with the pads about 1.2 V and a step limit of 200 ns (bench runner, 2026-12-21 21:45 to 22:12 UTC, on the layout of a9de6f0). The 34 runs that finished each left the gate open 1 µs after vdd reached 0 V, with `en_h` crossing half of iovdd once. The other 11 stopped on a time step too small, most of them as the detector tripped. With 20 ns steps the six of them with falls of 1 µs to 100 µs finished in the same way, and the five falls of 1 ms were not run again. term_pwrseq, bias_pwrseq and the test's deck therefore hold a 20 ns step limit through the slow fall, and tx_pwrseq 10 ns. Where a run stops moves with the steps, so a fall may still stop on another extraction.

`signoff run signoff/bondpitch.toml` on the circuit and layout of a9de6f0 (2026-12-21 22:51 UTC) read term_pwrseq's slow fall at 0.000013 µA at tt and 0.011 µA at ss, and term_vdd_loss at most 0.041 µA over the bench's eight readings.

## Supplies off
## Supplies off

With iovdd and vdd at 0 V, `en_h` is at 0 V and `pgate_track` joins `pgate` to `well`, so the PMOS gates follow the higher pad and the gate stays open. `tests/cases/term_unpowered.sp` feeds the pads 350 mV apart through 50 Ω each, at common modes from 0.2 V to 2.2 V and both ways round. On the netlist extracted with wire resistance it read at most 0.00007 µA into a pad at tt, 0.016 µA at ss, 0.15 µA at ff and 125 °C and under 0.000001 µA at ff and −40 °C (bench runner on the tree of 3a9dc2d). An unpowered bp_term therefore leaves a shared pair alone, as the plan asks of the pad-side PMOS. `tests/test_term_unpowered.py` runs the case at tt, and holds a planted copy with the PMOS gates on `en_hb` above 100 µA.

## Benches

The three decks in `benches/` take the models, corner and cell from a header. You can run them with the bench runner:

```
.venv-hdl21/bin/python cells/bp_term/schematic.py build/bp_term
PDK_ROOT=/opt/pdk .venv/bin/python -m bondpitch.bench.run benches/term_dc.sp \
    --netlist build/bp_term/bp_term.spice --corner tt --corner ss --at vcm=0.05,1.2,1.8,2.35 -j 2
```

`--corner ss@-40` runs a corner at another temperature. The standby and power-sequence decks raise `itl1`, because the gate's n-well floats in standby and the default operating point can fall back to a transient whose currents have not settled to the microampere level.

## Results

The figures of the extracted layout at the sign-off corners and at every corner of `make corners` are in `doc/datasheet.md`, with the run and corner of each.
