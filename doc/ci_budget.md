# CI budget

CI must finish `.ci/run` within 60 minutes on a machine with 2 cores. The figures below come from one timed dry run on a clean clone of commit 58ec5c7, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`. The run took the steps of `make test` one at a time so that each could be timed, in the same order and with the same commands. Other jobs ran on the remaining cores of the machine during the run, so the figures are on the high side.

| part | command | measured on 2 cores | plan's estimate |
|---|---|---|---|
| venvs and packages | `make venvs` | 45 s | 4 min |
| building every cell, its arrays and views | `make library` | 11 s | 2 min |
| extraction | `make extract` | 12 s | |
| characterisation, pin capacitance at tt and ss | `make characterise` | 48 s | 8 min |
| sign-off, whole | `signoff run signoff/bondpitch.toml` | 387 s | 40 min |
| unit tests, 284 tests | `.venv/bin/python -m pytest` | 380 s | 2 min |
| total | | 883 s (14.7 min) | 60 min |

Inside the sign-off run the checks overlap. Its own report gave these times for the checks of `bp_term` and its two arrays:

| check | time |
|---|---|
| drc | 87 s |
| lvs | 44 s |
| pex | 36 s |
| logic (the benches that stand in for `bp_term` and its arrays) | 97 s |
| spec (term_dc, term_standby, term_pwrseq, abut_dc and kit_dc at tt and ss) | 254 s |
| faults (rule_lowered and stick_crossing_dropped, each rebuilding `bp_term`) | 130 s |

The unit tests take far longer than the plan's two minutes, because four of them run the kit's DRC deck on generated test cells (frame, router and compactor) and one compares the Liberty capacitance with an AC simulation. They still leave the whole run at a quarter of the limit. Each later cell adds its own extraction, benches and faults, so this table must be measured again when a cell is added.
