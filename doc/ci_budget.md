# CI budget

CI must finish `.ci/run` within 60 minutes on a machine with 2 cores. The figures below come from one timed dry run on a clean clone of commit 35f846f, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`. The run took the steps of `make test` one at a time so that each could be timed, in the same order and with the same commands. Other jobs ran on the remaining cores of the machine during the run, so the figures are on the high side.

| part | command | measured on 2 cores | plan's estimate |
|---|---|---|---|
| venvs and packages | `make venvs` | 84 s | 4 min |
| building every cell, its arrays and views | `make library` | 11 s | 2 min |
| extraction with wire resistance | `signoff extract signoff/bondpitch.toml bp_term` | 16 s | |
| characterisation, pin capacitance at tt and ss | `python -m bondpitch.bench.characterise bp_term` | 94 s | 8 min |
| sign-off, whole | `signoff run signoff/bondpitch.toml` | 1065 s | 40 min |
| unit tests, 400 tests | `.venv/bin/python -m pytest` | 797 s | 2 min |
| total | | 2067 s (34.5 min) | 60 min |

A whole `.ci/run` on a clean clone of commit 80e6bd9, pinned the same way, took 29.2 minutes.

The library build takes 11 s, because the router looks up the shapes near a candidate in a grid of 2 µm buckets. At commit 1cf7c5f, where every candidate was checked against every placed shape, `bp_term` alone took 16 s on two cores.

Inside the sign-off run the checks overlap. Its own report gave these times for the checks of `bp_term` and its two arrays:

| check | time |
|---|---|
| drc | 233 s |
| lvs | 178 s |
| pex (the cell and `bp_term_abut` with wire resistance) | 226 s |
| logic (the benches that stand in for `bp_term` and its arrays) | 389 s |
| spec (term_dc, term_standby, term_pwrseq, abut_dc and kit_dc at tt and ss) | 756 s |
| faults (rule_lowered and stick_crossing_dropped, each rebuilding `bp_term`) | 302 s |

The extraction with wire resistance made every transient of the cell several times slower than on the capacitance-only netlist of the first layout, where the whole sign-off took 387 s. The power-sequence bench runs one copy of the cell through its three cases in turn, because three copies side by side made one matrix three times the size, and its first run on the resistive netlist had not finished after 30 minutes. The pin-capacitance deck takes a 20 ps step limit, which reads the same charge as 5 ps to 0.1 %.

The unit tests take far longer than the plan's two minutes, because they run the kit's DRC deck on generated test cells, several run benches of the cell on its schematic, and one builds `bp_term` for the current-density report. They still leave the whole run inside the limit. Each later cell adds its own extraction, benches and faults, so this table must be measured again when a cell is added.

The unit tests run the kit's DRC deck twice, once on the tile `bp_drc_clean`, which holds every generated test cell that must pass it, and once on the tile `bp_drc_planted`, which holds the cells with a planted fault. The README describes both tiles. Before commit e2ced8e the deck ran once per test cell, 14 times in all (two of them with the nwell table alone), and the whole unit suite took 21 minutes in one run at commit 395fbd7 that was not pinned to two cores. A run of the deck takes 80 to 130 s on two cores whatever the size of the layout, because most of that time is the start-up of its 38 tables.

The test files that use the deck were timed together in one pytest session at each commit, pinned to two cores with `taskset -c 0,1` while other jobs ran on the machine. They are `tests/test_compact_drc.py`, `tests/test_matched_drc.py`, `tests/test_pnp.py`, `tests/test_route.py` and `tests/test_write.py`, and at e2ced8e also the attribution tests in `tests/test_drc_tile.py`.

| commit | deck runs | tests | measured on 2 cores |
|---|---|---|---|
| 67cb9a4, one run per test cell | 14 | 85 | 1174 s (19.6 min) |
| e2ced8e, two tiles | 2 | 113 | 253 s (4.2 min) |

At commit e2ced8e the whole unit suite (`PDK_ROOT=/opt/pdk taskset -c 0,1 .venv/bin/python -m pytest -q`) took 479 s (8.0 min) on two cores, with 550 tests passed. Two more tests were skipped, because `build/extracted/bp_term.spice` had not been built in that checkout: `test_pin_capacitance_matches_ac_analysis` and `test_term_r_agrees_with_signoff`. In CI they run after the extraction, so the unit-test step of `.ci/run` takes longer than this figure by their own time.

## Whole runs with the bias cell

A whole `.ci/run` on a clean clone of commit a8ed044, the first with the bias cell's schematic, its benches and fault and the two DRC tiles, pinned to two cores with `taskset -c 4,5` and `CI=true`, took 1964 s (32.7 min). Its unit tests (552 passed, none skipped) took 503 s, and the sign-off reported 355 s for logic and 264 s for faults, which now rebuild `bp_term` twice and the bias schematic once. A run on a clean clone of commit dc65639, before the tiles, took 2942 s (49.0 min), of which the unit tests took 1696 s.


## Whole run with the bias layout

A whole `.ci/run` on a clean clone of commit 865d482, the first with the bias cell's layout, its arrays `bp_bias_abut` and `bp_bias_kit` and their benches, pinned to two cores with `taskset -c 4,5` and `CI=true`, took 3154 s (52.6 min). Its unit tests (651 passed, none skipped) took 892 s. The sign-off's own report gave these times, which overlap:

| check | time |
|---|---|
| drc (six layouts) | 391 s |
| lvs | 216 s |
| pex | 208 s |
| logic (the benches that stand in for the two cells and their four arrays) | 716 s |
| spec | 1253 s |
| faults (rule_lowered, stick_crossing_dropped and bias_no_start, which now rebuilds the bias layout) | 768 s |

Three unit tests ran `benches/bias_start.sp` on the extracted bias netlist, and took 140 s, 105 s and 103 s on two cores (`pytest --durations`, same commit). The one at ss −40 °C repeated signoff's bias_start row on the same netlist, so it was dropped after this run, and the two at tt 25 °C (the netlist and its stuck-core copy) stay.

A second whole run, on a clean clone of f6f17ea with that test dropped and pinned the same way, took 3463 s (57.7 min), with 650 unit tests in 1066 s and the sign-off's faults in 843 s and spec in 1336 s. No other job ran on the machine's cores during that run, and it ran one test fewer, yet it took 5 minutes longer than the first. The margin under the 60-minute limit is therefore 2 to 7 minutes, and the next cell must bring its own savings before it adds checks. The unit tests run one ngspice job at a time, so the bias start tests, which take about 20 s to 105 s each, leave the second core idle.

## Baseline before the CI repair

A whole `.ci/run` on a clean clone of commit 88c8215, with the locked row bias_iref_mc added, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`, took 32.0 minutes up to the end of `signoff run` (1720 s). The run stopped there with SIGNOFF FAIL, because the bias_dc bench that stands in for `bp_bias` in the logic check also judges bias_iref_mc, which was not yet on the pending list. The unit tests were then run alone in the same clone and pinned the same way (`pytest --durations=0`): 650 passed in 669 s, one at a time.

These were the ten most expensive items of that run. A bench or deck time is the wall time of its run folder inside the sign-off run, where both cores were shared by several runs.

| item | time |
|---|---|
| signoff's spec check, every row at tt and ss | 1153 s |
| signoff's logic check, the stand-in bench of each cell at tt and ss | 732 s |
| fault `bias_no_start`, bias_start at six points on the rebuilt bias cell | 418 s |
| kit DRC deck on all six layouts | 406 s |
| fault `rule_lowered`, kit DRC deck on all six layouts again | 373 s |
| `tests/test_bias_start.py`, five starts on the extracted and stuck-core bias netlists among them | 323 s |
| `term_pwrseq` at ss and at tt, resistive `bp_term` | 265 s and 260 s |
| extraction of `bp_bias_abut` | 176 s |
| `bias_start` at ss and −40 °C | 177 s |
| `line_abut_dc` at tt | 159 s |
