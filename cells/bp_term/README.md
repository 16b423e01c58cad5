# bp_term

The switchable termination places two rppd resistors and a thick-oxide transmission gate in series between `padp` and `padn`. With `en` high the gate closes and the pads see about 97 Ω at tt (`doc/datasheet.md` gives term_r at every corner). With `en` low the gate opens and no pad has a path to iovdd, iovss or the other pad.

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

`en` is inverted on vdd and shifted to iovdd by `bp_ls_up`, a cross-coupled shifter whose long PMOS loads lose to the input pair at 1.08 V of gate drive. Two small cross-coupled NMOS make it a full latch, because with vdd absent both inputs are low and one output would otherwise float. `bp_vdd_ok` watches vdd. Its node `lost` is pulled down by an NMOS whose gate is vdd and pulled up by a weak PMOS that is armed only while the shifter output is high. A keeper pair latches `lost` in either state. While `lost` is high the shifter output is reset low. The gate drive is `en_hb = not (en_q and ok)`, with `en_h` its inverse, so the gate opens as soon as vdd is gone.

Both sub-blocks live in `cells/common/`, as Hdl21 modules and as stick files that `bp_term.stick` places with `use`, so that later cells can reuse them.

## Devices

Every MOS is drawn as fingers of one width. Widths and lengths are in µm.

| block | device | kind | finger w | l | fingers | function |
|---|---|---|---|---|---|---|
| bp_term | r_p, r_n | rppd | 5 | 3.30 | 4 in parallel | termination, 46.4 Ω each at tt |
| bp_term | gate_n | sg13_hv_nmos | 10 | 0.45 | 40 | gate, low common modes |
| bp_term | gate_p_p, gate_p_n | sg13_hv_pmos | 10 | 0.40 | 160 | gate, high common modes, well on `well` |
| bp_term | nand_p_q, nand_p_ok | sg13_hv_pmos | 5 | 0.45 | 1 | gate drive NAND, drives the PMOS gates |
| bp_term | nand_n_q, nand_n_ok | sg13_hv_nmos | 5 | 0.45 | 1 | gate drive NAND |
| bp_term | drive_p | sg13_hv_pmos | 5 | 0.45 | 1 | `en_h` driver |
| bp_term | drive_n | sg13_hv_nmos | 2.5 | 0.45 | 1 | `en_h` driver |
| bp_term | en_inv_p | sg13_lv_pmos | 0.5 | 0.13 | 1 | `en_b` |
| bp_term | en_inv_n | sg13_lv_nmos | 0.3 | 0.13 | 1 | `en_b` |
| bp_ls_up | set_pull, clear_pull | sg13_hv_nmos | 2 | 0.45 | 2 | input pair |
| bp_ls_up | load, load_b | sg13_hv_pmos | 0.3 | 2 | 1 | cross-coupled loads |
| bp_ls_up | hold, hold_b | sg13_hv_nmos | 0.3 | 1 | 1 | cross-coupled pull-downs |
| bp_ls_up | reset_pull | sg13_hv_nmos | 1 | 0.45 | 1 | reset from `lost` |
| bp_vdd_ok | sense | sg13_hv_nmos | 0.3 | 0.45 | 1 | vdd sense |
| bp_vdd_ok | pull | sg13_hv_pmos | 0.3 | 4 | 1 | armed pull-up |
| bp_vdd_ok | keep_high | sg13_hv_pmos | 0.3 | 5 | 1 | keeper, high side |
| bp_vdd_ok | keep_low, keep_low_foot | sg13_hv_nmos | 0.3 | 10 | 1 | keeper, low side, stacked |
| bp_vdd_ok | invert_p, invert_n | sg13_hv_pmos, sg13_hv_nmos | 0.5 | 0.45 | 1 | `ok` |

The two resistors total 92.7 Ω at tt (hand calculation of `tests/test_term_hand.py` from the kit's rppd sheet and head resistance). At ss and 125 °C the rppd sheet and its temperature coefficient raise them, and the gate's resistance grows near 2.35 V, where only the PMOS conducts. The NMOS width was set so that the gate is below 10 Ω at tt over the whole common-mode range, and the PMOS width so that the gate stays small near 2.35 V at ss. The resistor length centres term_r between its two extremes, ff at −40 °C with bcs resistors (lowest) and ss at 125 °C and 2.35 V (highest).

The only sg13_lv devices are the input inverter, so the off sg13_lv width is 0.5 µm.

The NAND drives the gates of 3200 µm of PMOS. From `en` to `en_h` takes 10 to 23 ns to close the gate and 4 to 10 ns to open it over the nine corners below.

## Layout

The cell fills two pad pitches. The resistors sit beside their pads, the NMOS of the gate between them, the PMOS in four blocks of two strips above, and the enable logic near the top, under the core pin `en`. Each resistor is drawn as four 5 µm segments in parallel that share their heads, with 1.5 µm of Metal1 on every head (`head=1.5u`). The nets of the termination path (`padp`, `padn`, `side_p`, `side_n`) are routed 4 µm wide on Metal3 and Metal4 with via arrays (`[wide]` in `cell.toml`). With single vias, which the kit's extraction table puts at 9 Ω each, and minimum-width risers, the wiring had nearly tripled the termination.

Sign-off simulates a netlist extracted with capacitance only, as signoff does by default. `make rc-check` extracts the cell again with wire resistance and compares the two at 1.2 V common mode (run at commit 852b9f6):

| netlist | tt (Ω) | ss (Ω) |
|---|---|---|
| capacitance only | 96.9 | 110.0 |
| with wire resistance | 118.7 | 131.3 |

Most of the difference sits on the resistors that join each rppd head terminal to its metal in the extracted netlist (6.9 Ω or more each). Magic marks the extracted rppd with `postsim=1`, for which the kit's model leaves out 4.5 Ω·µm/w of its head resistance (0.9 Ω for a 5 µm head) and expects the extraction to supply it, so the extraction adds several times what the model leaves out. The row stays open in `signoff/pending` (`plan:rc:term_r`).

## Vdd-present detector

The trip point is the vdd at which `lost` crosses half of iovdd in a slow vdd ramp of 100 µs, once rising with the pull-up disarmed and once falling with it armed. With en high and vdd present, the armed pull-up conducts into the sense NMOS, which is the current in the third column. In standby the pull-up is disarmed and the detector draws only leakage. The delay is taken from `en` at half of vdd to `en_h` at half of iovdd, on the extracted netlist.

These figures come from `make detector` at commit 852b9f6 (`bondpitch/bench/detector.py`, decks `vdd_ok_trip.sp` and `enable_delay.sp` in `bondpitch/bench/decks/`). The trip runs on the schematic netlist, because the extracted netlist is flat and holds no `bp_vdd_ok`. sf and fs run with vdd 1.2 V and iovdd 3.3 V.

| corner | rising trip (V) | falling trip (V) | armed pull-up (µA) | en to en_h on (ns) | off (ns) |
|---|---|---|---|---|---|
| tt 25 °C | 0.909 | 0.887 | 7.69 | 14.3 | 6.1 |
| ss 125 °C | 0.884 | 0.858 | 4.21 | 23.3 | 10.3 |
| ss -40 °C | 0.985 | 0.951 | 7.13 | 13.3 | 7.1 |
| ff 125 °C | 0.793 | 0.787 | 7.39 | 16.6 | 6.3 |
| ff -40 °C | 0.885 | 0.860 | 12.57 | 10.0 | 4.2 |
| sf -40 °C | 0.985 | 0.963 | 10.08 | 11.3 | 5.2 |
| sf 125 °C | 0.888 | 0.880 | 5.91 | 19.2 | 7.7 |
| fs 125 °C | 0.791 | 0.770 | 5.45 | 19.5 | 8.0 |
| fs -40 °C | 0.888 | 0.853 | 9.27 | 11.3 | 5.4 |

Every trip point lies between 0.73 V and 1.08 V.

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
