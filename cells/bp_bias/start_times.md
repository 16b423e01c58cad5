# bp_bias start times

The start time of bp_bias is the time from the end of a start's edge until the unit current first reaches 90 % of the value that `benches/bias_start.sp` reads 10 µs after that edge.

## Reading the figures

The bench prints one `start_us` after each of its six `iref_ua` figures, in microseconds. The edge of each start ends as follows:

| start | edge | end of edge |
|---|---|---|
| iovdd 10 ns | iovdd ramps from 0 V at 1 µs to its rail, en and vdd high | 1.01 µs |
| iovdd 1 µs | iovdd ramps from 0 V at 1 µs to its rail, en and vdd high | 2 µs |
| iovdd 1 ms | iovdd ramps from 0 V at 1 µs to its rail, en and vdd high | 1001 µs |
| en, 3.0 V | en rises at 5 µs in 10 ns with iovdd settled at 3.0 V | 5.01 µs |
| en, 3.6 V | en rises at 5 µs in 10 ns with iovdd settled at 3.6 V | 5.01 µs |
| vdd 1 µs | vdd and en rise together at 5 µs in 1 µs, with iovdd settled | 6 µs |

A negative time means that the current reached 90 % before the edge ended. On the 1 ms ramp the current reaches 90 % once iovdd passes 1.22 V to 1.56 V, a level set by the corner and not by the rail, so that start time lies several hundred microseconds below zero. When the unit current is still under 10 µA at the read point, the core has not started and the bench prints 1e9 in place of a time. You should treat any `start_us` of 1e9 as a failed start.

## Figures on the extracted netlist

Each corner is the one of that name in the Corners section of the bondpitch datasheet. The iovdd column sets the rail of the iovdd ramps and of the vdd start, while the two en starts always run at 3.0 V and 3.6 V. The corners' own iovdd is 3.3 V for tt, sf and fs, 3.0 V for ss and 3.6 V for ff, and the other rows change only the iovdd rail. Times are in µs.

| corner | temperature (°C) | iovdd (V) | iovdd 10 ns | iovdd 1 µs | iovdd 1 ms | en, 3.0 V | en, 3.6 V | vdd 1 µs |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 3.3 | 0.768 | 0.184 | −627.2 | 0.785 | 0.754 | 0.595 |
| ss | 125 | 3.0 | 1.971 | 1.401 | −572.1 | 1.907 | 1.840 | 1.741 |
| ss | 125 | 3.6 | 1.924 | 1.318 | −644.3 | 1.907 | 1.840 | 1.764 |
| ff | −40 | 3.0 | 0.404 | −0.137 | −593.5 | 0.419 | 0.405 | 0.236 |
| ff | −40 | 3.6 | 0.389 | −0.211 | −611.3 | 0.419 | 0.405 | 0.229 |
| ff | 125 | 3.0 | 0.729 | 0.187 | −586.8 | 0.652 | 0.626 | 0.420 |
| ff | 125 | 3.6 | 0.722 | 0.111 | −655.8 | 0.652 | 0.626 | 0.398 |
| sf | −40 | 3.0 | 0.701 | 0.143 | −502.9 | 0.721 | 0.694 | 0.601 |
| sf | −40 | 3.3 | 0.685 | 0.099 | −546.7 | 0.721 | 0.694 | 0.560 |
| sf | −40 | 3.6 | 0.672 | 0.063 | −583.4 | 0.721 | 0.694 | 0.594 |
| fs | −40 | 3.0 | 0.577 | 0.040 | −590.6 | 0.598 | 0.575 | 0.446 |
| fs | −40 | 3.3 | 0.564 | −0.004 | −619.4 | 0.598 | 0.575 | 0.425 |
| fs | −40 | 3.6 | 0.553 | −0.040 | −577.6 | 0.598 | 0.575 | 0.438 |
| ss | −40 | 3.0 | 1.206 | 0.663 | −493.1 | 1.226 | 1.165 | 1.173 |
| ss | −40 | 3.6 | 1.152 | 0.564 | −565.3 | 1.226 | 1.165 | 1.155 |
| tt | 125 | 3.0 | 1.253 | 0.692 | −579.8 | 1.128 | 1.071 | 0.951 |
| tt | 125 | 3.3 | 1.239 | 0.654 | −618.1 | 1.128 | 1.071 | 0.928 |
| tt | 125 | 3.6 | 1.229 | 0.623 | −650.0 | 1.128 | 1.071 | 0.911 |

The longest start is 1.971 µs (the 10 ns iovdd ramp to 3.0 V, ss 125 °C), well inside the 10 µs that a consumer must wait after the bias cell's `en` (bp_bias, Using the bias line). Every `iref_ua` of these runs lies between 44.46 µA and 54.71 µA.

## Run

The figures come from two runs of the bench runner on the extracted netlist of commit ff63ba3 (`signoff extract signoff/bondpitch.toml bp_bias`), started on 2026-12-21 at 01:20 UTC and 01:25 UTC:

```
PDK_ROOT=/opt/pdk .venv/bin/python -m bondpitch.bench.run benches/bias_start.sp --netlist build/extracted/bp_bias.spice --corner tt --corner ss --corner ff@-40 --corner ff@125 --corner sf@-40 --corner fs@-40 --corner ss@-40 --corner tt@125 --corner ss@125 -j 2 --root build/start_times/own
PDK_ROOT=/opt/pdk .venv/bin/python -m bondpitch.bench.run benches/bias_start.sp --netlist build/extracted/bp_bias.spice --corner ff@-40 --corner ff@125 --corner sf@-40 --corner fs@-40 --corner ss@-40 --corner tt@125 --corner ss@125 --at vddio=3.0,3.6 -j 2 --root build/start_times/swept
```

The corners ss and ss@125 are one corner, and the rows that both runs hold agree in every printed digit.
