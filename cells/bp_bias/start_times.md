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

A negative time means that the current reached 90 % before the edge ended. On the 1 ms ramp the current reaches 90 % once iovdd passes 1.26 V to 1.63 V, a level set by the corner and not by the rail, so that start time lies several hundred microseconds below zero. When the unit current is still under 10 µA at the read point, the core has not started and the bench prints 1e9 in place of a time. You should treat any `start_us` of 1e9 as a failed start.

## Figures on the extracted netlist

Each corner is the one of that name in the Corners section of the bondpitch datasheet. The iovdd column sets the rail of the iovdd ramps and of the vdd start, while the two en starts always run at 3.0 V and 3.6 V. The corners' own iovdd is 3.3 V for tt, sf and fs, 3.0 V for ss and 3.6 V for ff, and the other rows change only the iovdd rail. Times are in µs.

| corner | temperature (°C) | iovdd (V) | iovdd 10 ns | iovdd 1 µs | iovdd 1 ms | en, 3.0 V | en, 3.6 V | vdd 1 µs |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 3.3 | 0.319 | −0.283 | −568.8 | 0.341 | 0.328 | 0.162 |
| ss | 125 | 3.0 | 0.609 | 0.016 | −570.3 | 0.621 | 0.597 | 0.453 |
| ss | 125 | 3.6 | 0.584 | −0.052 | −640.9 | 0.621 | 0.597 | 0.447 |
| ff | −40 | 3.0 | 0.180 | −0.384 | −490.4 | 0.189 | 0.182 | −0.013 |
| ff | −40 | 3.6 | 0.172 | −0.450 | −573.4 | 0.189 | 0.182 | 0.001 |
| ff | 125 | 3.0 | 0.268 | −0.320 | −580.2 | 0.280 | 0.271 | 0.042 |
| ff | 125 | 3.6 | 0.259 | −0.383 | −651.1 | 0.280 | 0.271 | 0.038 |
| sf | −40 | 3.0 | 0.300 | −0.270 | −483.5 | 0.315 | 0.303 | 0.164 |
| sf | −40 | 3.3 | 0.293 | −0.307 | −529.4 | 0.315 | 0.303 | 0.163 |
| sf | −40 | 3.6 | 0.287 | −0.337 | −567.7 | 0.315 | 0.303 | 0.205 |
| fs | −40 | 3.0 | 0.253 | −0.300 | −466.3 | 0.265 | 0.255 | 0.103 |
| fs | −40 | 3.3 | 0.247 | −0.337 | −513.7 | 0.265 | 0.255 | 0.098 |
| fs | −40 | 3.6 | 0.241 | −0.369 | −553.3 | 0.265 | 0.255 | 0.118 |
| ss | −40 | 3.0 | 0.491 | −0.062 | −459.3 | 0.512 | 0.489 | 0.461 |
| ss | −40 | 3.6 | 0.464 | −0.135 | −547.4 | 0.512 | 0.489 | 0.483 |
| tt | 125 | 3.0 | 0.383 | −0.208 | −576.7 | 0.399 | 0.384 | 0.221 |
| tt | 125 | 3.3 | 0.376 | −0.243 | −615.3 | 0.399 | 0.384 | 0.221 |
| tt | 125 | 3.6 | 0.370 | −0.272 | −647.2 | 0.399 | 0.384 | 0.225 |

The longest start is 0.621 µs (en at 3.0 V, ss 125 °C), well inside the 10 µs that a consumer must wait after the bias cell's `en` (bp_bias, Using the bias line). Every `iref_ua` of these runs lies between 44.96 µA and 55.76 µA.

## Run

The figures come from two runs of the bench runner on the extracted netlist of commit 7b5a4a0 (`signoff extract signoff/bondpitch.toml bp_bias`), started on 2026-12-20 at 13:53 UTC and 14:00 UTC:

```
PDK_ROOT=/opt/pdk .venv/bin/python -m bondpitch.bench.run benches/bias_start.sp --netlist build/extracted/bp_bias.spice --corner tt --corner ss --corner ff@-40 --corner ff@125 --corner sf@-40 --corner fs@-40 --corner ss@-40 --corner tt@125 --corner ss@125 -j 3 --root build/start_times/own
PDK_ROOT=/opt/pdk .venv/bin/python -m bondpitch.bench.run benches/bias_start.sp --netlist build/extracted/bp_bias.spice --corner ff@-40 --corner ff@125 --corner sf@-40 --corner fs@-40 --corner ss@-40 --corner tt@125 --corner ss@125 --at vddio=3.0,3.6 -j 3 --root build/start_times/swept
```

The corners ss and ss@125 are one corner, and the rows that both runs hold agree in every printed digit.
