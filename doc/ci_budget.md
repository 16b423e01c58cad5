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

The unit tests take far longer than the plan's two minutes, because six of them run the kit's DRC deck on generated test cells, several run benches of the cell on its schematic, and one builds `bp_term` for the current-density report. They still leave the whole run inside the limit. Each later cell adds its own extraction, benches and faults, so this table must be measured again when a cell is added.

The tests of capacitor strips and match lines run the DRC deck four more times. In one run at commit 395fbd7, with `--mp=2` but not pinned to two cores, `tests/test_matched_drc.py` took 9 minutes alone and the whole unit suite 21 minutes, which brings a whole `.ci/run` to about 42 minutes if the other steps keep the times above.
