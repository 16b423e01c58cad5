# CI budget

`.ci/run` must end within 60 minutes on a machine with two cores. The CI repair of the library aimed at 30 minutes with every check, fault, row and case of the two cells and their arrays in it. It adopted the KLU solver where its figures agree with the default solver's, took fine steps only where a transient's figure is read, replaced the four per-cell arrays by the two library arrays, named the cell that each layout fault damages, and ran the unit tests in parallel on one DRC tile. That took the whole run to 31.7 minutes. Sparser rail vias, shorter pin-capacitance decks and an earlier start of the DRC tile then took it to 27.9 minutes on two cores. The bias cell, resized for mismatch to two pitches, then took it to 31.6 minutes, and the termination decks' operating points, which no longer spend 1000 failing Newton steps before gmin stepping, took it back to 28.6 minutes. The projection at the end shows that the plan's thirteen cells do not fit in 60 minutes.

## Whole run

A whole `.ci/run` on a clean clone of commit 2b5840e, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`, took 1671 s (27.9 min). Other jobs ran on the other six cores of the machine. Its verdict was SIGNOFF OPEN, with every failing item in `signoff/pending`, and 732 unit tests passed in 181 s.

| step | command | time on two cores |
|---|---|---|
| venvs and packages, build, extraction and characterisation of every cell, beside the kit DRC of the test cells | `make -j2 characterise drc-tiles` | 208 s |
| sign-off, whole | `signoff run signoff/bondpitch.toml` | 1280 s |
| unit tests, two workers | `pytest -n auto --dist worksteal` | 183 s |
| total | `.ci/run` | 1671 s |

The run at 2dc06a1 before these three changes took 1904 s (31.7 min) alone on the machine: 314 s of set-up, 1407 s of sign-off and 183 s of unit tests.

- Rails. The frame joined each pair of Metal5 and TopMetal1 rails of one net with TopVia1 at the rule's least pitch, 5.7 times as many cuts as `sg13g2_IOPadIn` puts on its own 2 µm grid. The frame now uses the kit's grid (c4067ad), which took `bp_term` from 67042 shapes to 41777 and the kit row from 716939 to 603494. On one core, the kit deck's `main` table took 19.7 s on `bp_term` against 23.3 s, and 57.8 s on the kit row against 67.6 s. The other tables moved by under 3 %. In the sign-off, drc took 273 s against 461 s and the faults 455 s against 563 s, although those figures also move with the load on the machine.
- Pin capacitance. The charge deck of `bp_term` ran 2000 steps of 20 ps on the resistive netlist, 90 s to 98 s at each corner on one core. With 1 ns ramps and a 0.2 ns step limit it takes 16 s to 19 s, and its figures stay within 0.01 % of a 20 ps limit on the same ramps, except en within 0.35 % (8c4dda5). The Liberty capacitances moved by 0.6 % at most.
- Set-up order. The kit DRC of the test tile needs only the tool's venv, so it no longer waits for the schematic venv (2b5840e).

The sign-off first runs its checks side by side and then its faults. Its own report gave these times, which overlap:

| check | 2dc06a1 | 2b5840e |
|---|---|---|
| drc, four layouts | 461 s | 273 s |
| lvs | 364 s | 398 s |
| pex | 298 s | 331 s |
| logic, the stand-in bench of each cell and array | 640 s | 552 s |
| spec, every row at tt and ss | 842 s | 820 s |
| faults, three | 563 s | 455 s |
| lock, lef, original, liberty, arcs and rebuilt together | 50 s | 20 s |

At 2b5840e the faults ran from 827 s to 1280 s after the start of the sign-off. `rule_lowered` took 450 s alone, because signoff runs the kit DRC of every layout again with one job, and `stick_crossing_dropped` (300 s) and `bias_no_start` (127 s) ran on the other core in that time. Each fault was caught for the same reason as before: `rule_lowered` by drc:bp_term/Cnt.f (21084 markers), `stick_crossing_dropped` by lvs:bp_term (12 sg13_hv_nmos in the layout against 13 in the schematic), and `bias_no_start` by spec:bias_start (every start under 0.011 µA).

## Resized bias cell and sizing front end

The bias cell was then resized for mismatch and grew to two pitches, and the sizing front end and the mismatch budget brought their unit tests. A whole `.ci/run` on a clean clone of 45b5fa2, pinned and set up as above, took 1897 s (31.6 min), against 1671 s at 2b5840e. A helper's four ngspice runs used cores 2, 3, 6 and 7 of the machine meanwhile. The verdict was SIGNOFF OPEN with every failing item in `signoff/pending`, and 940 unit tests passed, with 6 listed misses, in 164.75 s.

| step | 2b5840e | 45b5fa2 |
|---|---|---|
| set-up, with the DRC tile | 208 s | 229 s |
| checks of the sign-off, side by side | 827 s | 1047 s |
| faults | 453 s | 455 s |
| unit tests | 183 s | 166 s |
| total | 1671 s | 1897 s |

Most of the 220 s in the checks comes from the bias cell's own benches and from the two arrays, which now hold bias cells of twice the width (`bp_row` 259200 µm² against 201600 µm², `bp_kit_row` 245740 µm² against 202543 µm²). Decks copied from the run folders of both runs and run alone on one core gave these times:

| deck | 2b5840e | 45b5fa2 |
|---|---|---|
| bias_start, tt −40 °C | 44.2 s | 57.2 s |
| bias_start, ss 125 °C | 34.2 s | 45.6 s |
| bias_dc, mismatch sample 1 at tt | 1.39 s | 1.67 s |

The 27-finger compensation slows the start-up transients, and the 30 mismatch samples each carry more devices. In signoff's report drc took 364 s against 273 s, lvs 527 s against 398 s and pex 461 s against 331 s, which overlap and also move with the load on the machine. The new unit tests of the sizing front end and of the mismatch budget take 36 s on one core, of which the Pelgrom test's 30 samples take 25 s.

The aim of 30 minutes was met at 2b5840e and missed by 1.6 minutes with the resized bias cell, until the termination decks' operating points were shortened (below).

## Operating points of the termination decks

Every spec deck of the run at e6d70fa was run again from its run folder, four at a time. The decks on the resistive netlist of `bp_term` took 794 s of the 1254 s that all 72 decks took. Each of their operating points first spent the 1000 plain Newton steps that `.option itl1=1000` allows, failed, and only then converged by gmin stepping. With `.option noopiter`, which goes straight to the stepping, the same 16 decks took 280 s and printed the same figures (doc/solver.md).

A whole `.ci/run` on a clean clone of 7440308, pinned to two cores with an empty HOME and `CI=true`, and alone on the machine, took 1718 s (28.6 min). Its verdict was SIGNOFF OPEN with every failing item in `signoff/pending`, and 940 unit tests passed, with 6 listed misses, in 165 s.

| step | 45b5fa2 | 7440308 |
|---|---|---|
| set-up, with the DRC tile | 229 s | 197 s |
| checks of the sign-off, side by side | 1047 s | 833 s |
| faults | 455 s | 521 s |
| unit tests | 166 s | 165 s |
| total | 1897 s | 1718 s |

In the faults of 7440308, `rule_lowered` took 423 s, `stick_crossing_dropped` 327 s and `bias_no_start` 191 s.

## Runs during the repair

Every run below is a whole `.ci/run` on a clean clone, pinned to two cores with an empty HOME and `CI=true`. Except at 2dc06a1, other jobs ran on the other cores of the machine.

| commit | change | set-up | sign-off | unit tests | whole run |
|---|---|---|---|---|---|
| 88c8215 | the locked row bias_iref_mc added to the library of 25e6814 | 201 s | 1720 s | 669 s one at a time, run alone after the sign-off | 1921 s up to SIGNOFF FAIL (logic of bp_bias on bias_iref_mc, not yet pending) |
| afb50ca | library arrays with four copies of each cell in the kit row, KLU in every bench, faults named | about 190 s | 1663 s (faults 762 s) | stopped, one at a time | |
| 020db00 | three copies and three pad cells a cell in the kit row | 173 s, then 294 s of DRC tiles | 1399 s (faults 587 s) | not read | |
| 0c54dee | one DRC tile, pytest-xdist, the resistive `bp_term` decks back on the default solver | 255 s, then 151 s of DRC tile | 1360 s (faults 580 s) | 204 s, one test failed | 1946 s |
| ab49a17 | set-up beside the DRC tile; more Newton steps for the operating points of the resistive `bp_term` decks | 311 s | 1480 s (faults 657 s) | 203 s, 729 passed | 1995 s |
| 3502ed1 | two pad cells a cell in the kit row | 332 s | 1389 s (faults 551 s) | 171 s, 730 passed | 1892 s |
| 2dc06a1 | the same code as 3502ed1, run alone on the machine | 314 s | 1407 s (faults 559 s) | 183 s | 1904 s |
| 2b5840e | rails joined at the kit's via pitch, 1 ns ramps in the pin-capacitance decks, the DRC tile started after the tool venv | 208 s | 1280 s (faults 455 s) | 183 s, 732 passed | 1671 s |

At 0c54dee the AC deck of the pin capacitance test failed, because its first operating point fell back to a transient on that run's extraction of `bp_term`, which the bench runner refuses. From ab49a17 the decks on that netlist allow 1000 Newton steps for the operating point (`.option itl1=1000`, as term_standby already did). On the netlist of that run the AC deck then converged without stepping, and term_dc read the same eight figures to six digits with and without the option.

## Faults

Each layout fault names the cell that it damages (`fails = "drc:bp_term"` and `"lvs:bp_term"`). A timed run of `signoff run signoff/bondpitch.toml --only faults` on a clean clone of 8866db5, with the six layouts of that commit, showed that signoff then judges the named item alone but still runs the check on every layout. The drc of `rule_lowered` reported 5 of 6 items passed in 597 s, and the lvs of `stick_crossing_dropped` 11 of 12 items in 147 s, each with one job. The budget therefore counts a layout fault at the cost of its check on every layout. The two library arrays replace four arrays, which leaves four layouts.

## Solver and transients

`doc/solver.md` gives every deck at tt and ss with both solvers, the lean transients against the fine ones and the planted copies that read them. The table below sums the single-core times of the decks that signoff runs, before the repair and with the solver and steps that each bench now uses.

| bench | solver | decks | at 88c8215 (s) | now (s) |
|---|---|---|---|---|
| term_dc | Sparse 1.3 | 8 | 40.6 | 40.6 |
| term_standby | Sparse 1.3 | 6 | 136.2 | 136.2 |
| term_pwrseq | Sparse 1.3, lean steps | 2 | 597.7 | 138.8 |
| bias_dc | Sparse 1.3 | 42 | about 45 | about 45 |
| bias_start | KLU, lean steps | 4 | 488.6 | 144.5 |
| bias_standby | KLU | 4 | 4.0 | 3.4 |
| bias_pwrseq | KLU, lean steps | 2 | 112.0 | 14.5 |
| row_dc | KLU | 2 | | 46.2 |
| kit_row_dc | KLU | 2 | | 26.0 |

The decks on the resistive netlist of `bp_term` keep Sparse 1.3, because Magic orders that netlist's nodes afresh on every extraction and KLU's operating point failed on some orders, which signoff runs without a note. bias_dc keeps it because KLU found the core's zero-current state in one mismatch sample. The array benches were timed alone on one core from the run folders of 0c54dee.

## Unit tests

The kit DRC runs once, on one tile of every test cell, in `make drc-tiles` before pytest, and pytest runs one worker for each core of the process's affinity. At 22249fe on two cores, the unit step took 507 s against 859 s before, and one deck run on one tile instead of two took `make drc-tiles` from 289 s to 137 s at 0610020.

A unit test simulates only what signoff does not. These are the simulations that moved or went:

| test | what it simulated | time at 88c8215 | change | what checks it now |
|---|---|---|---|---|
| `test_every_start_reaches_the_unit_current_extracted` | bias_start on the extracted bias cell, tt 25 °C | 119 s | removed | nothing at tt 25 °C; signoff's bias_start row runs the same netlist at tt and ss, −40 and 125 °C, and the planted copy below reads signoff's six figures at tt 125 °C as its control |
| `test_extracted_core_without_start_up_stays_at_zero` | planted stuck-core copy of the extracted bias cell, tt 25 °C | 87 s | moved to tt 125 °C, a point of signoff's bias_start row | itself, with signoff's figures of the unplanted netlist from `spec/values.csv` |
| `test_pin_capacitance_matches_ac_analysis` | the charge deck of characterisation and the AC deck, tt | 64 s | reads the charge figures from the built Liberty file and keeps the AC deck | itself |
| `test_swept_bias_iref_agrees_with_signoff` | bias_dc through the corner runner's swept path, tt 125 °C, iovdd 3.3 V | new | added, within 0.5 % of signoff | itself |

Every other simulating test is a planted copy, a hand calculation, a runner point or a bench that signoff does not run (bias_step, the schematic start tests, the vdd-rise deck), and stays.

## Budget by part

The unit costs come from the runs above and from single layouts and decks run alone on one core. The DRC times are the four tables of the kit deck that signoff runs, on each layout alone, and the extraction times are `signoff extract` of each layout alone. The other layouts are those of 020db00, and the kit row is given both as it was there, with three pad cells a cell, and as it is now, with two (3502ed1).

| part | unit cost measured | plan's budget on two cores | measured at 2b5840e |
|---|---|---|---|
| venvs, packages, build of every cell and view, extraction, characterisation | 35 s for the tool venv and 57 s for both, then about 20 s a cell without the pin-capacitance deck of `bp_term` (2b5840e) | 6 min | 208 s, with the DRC tile |
| unit tests, on both cores | 137 s of DRC tile (0610020) and 183 s of pytest (2b5840e) | 6 min | 183 s |
| drc of each layout | `bp_term` 100 s, `bp_bias` 79 s, `bp_row` 112 s, `bp_kit_row` 338 s at 3502ed1; with the kit's rail vias `bp_term` 59 s against 62 s and `bp_kit_row` 395 s against 415 s, old and new run side by side on cores 2 to 7 (c4067ad) | 1.2 min a layout with lvs and pex | 827 s for the checks side by side, benches included |
| extraction of each layout | `bp_term` 15 s with wire resistance, `bp_bias` 3 s, `bp_row` 38 s, `bp_kit_row` 105 s (3502ed1) | | |
| benches of each cell at tt and ss | `bp_term` 316 s, `bp_bias` 207 s, both arrays 72 s | 1.5 min a cell | |
| faults | `rule_lowered` 450 s on one core, `stick_crossing_dropped` 300 s, `bias_no_start` 127 s (2b5840e) | 5 min | 455 s |
| margin | | 5 min | |

The DRC tile starts 35 s into the run, after the tool venv, and ends at 208 s, so it is now the set-up's long pole. The characterisation ended at 130 s.

The kit row is the costliest layout. Each cell puts two `sg13g2_IOPadIn` into it, and the extra rules of the kit deck take 180 s on the kit row alone against 20 s on `bp_term`.

## The driver

The driver brought a schematic, Liberty pins and four benches, and its first layout was drawn. Its marginal cost was measured on two cores in a `.ci/run` of a clean clone of c073118, pinned with `taskset -c 0,1`, with an empty HOME and `CI=true`, while helpers ran on other cores. The driver was judged on its schematic, with the extracted `bp_bias` in the fixture of its benches. The run ended after the sign-off at 3147 s (52.4 min) with SIGNOFF FAIL, before the unit tests, against 1662 s (27.7 min) for the whole run of 76893e9 without the driver. signoff's report gave these check times, which overlap:

| check | without the driver | c073118 |
|---|---|---|
| spec, every row at tt and ss | 820 s (2b5840e) | 2403 s |
| logic, the stand-in bench of each cell | 552 s (2b5840e) | 1849 s |
| faults | 455 s (2b5840e) | 533 s |
| drc, lvs and pex | 364, 527 and 461 s (45b5fa2) | 428, 709 and 644 s |

The driver's runs were 38 of tx_dc (one at each corner and iovdd, and 30 mismatch samples at tt for tx_vos_mc), six of tx_standby, two each of tx_share and tx_pwrseq, and its fault. Alone on one core a run of tx_dc took 26 s to 99 s, depending on the step of its transient operating point and the load on the machine (`cells/bp_lvds_tx/README.md`, Operating point), and one of tx_standby 17 s with `noopiter` against 80 s without it. The 30 samples gave no value, because the deck prints the common mode once for each data state and tx_vos_mc needs one value a sample.

The first layout cost more. With the driver in both arrays, drc, lvs and pex of the five layouts took 1438, 1623 and 1622 s side by side on two shared cores (`signoff run signoff/bondpitch.toml --only drc,lvs,pex,lef -j 2` on the layout's own tree), about 27 minutes of wall time against about 12 minutes at c073118. On the extraction with wire resistance no run of tx_dc finished within its 5 minutes (`signoff sim signoff/bondpitch.toml tx_dc --corner tt --samples 0 -j 2` at 4e44760, with the tx_dc deck of c073118), and tx_standby at tt ran for more than 20 minutes a run.

With the driver out of the library's sign-off, whole `.ci/run`s of clean clones, pinned to two cores with an empty HOME and `CI=true`, took 1612 s (26.9 min) at 7c649fb on cores 2 and 3 and 1622 s (27.0 min) at 8301a75 on cores 0 and 1, both green with SIGNOFF OPEN. The run at 8301a75 passed 1038 unit tests with 7 listed misses. Taking about 220 s of set-up and the unit tests' own time off each, the sign-off of c073118 ran about 30 minutes longer than that of 7c649fb. A run at 3c5fb51 (1627 s) failed one unit test, because the bench runner put a run at the corner's own settings in the folder that held the run of another iovdd, and emptied it while that run was in it. Every run now has a leaf folder of its own (8301a75).

Either way the library's run would pass 60 minutes, so the driver is left out of the library's sign-off, and its rows run through `signoff/bp_lvds_tx.toml` with `signoff sim`. The driver's unit tests stay in the run. Before the driver can join, its tx_dc must find its operating point on the resistive extraction within a minute or so a run, the arrays' benches must converge with it, and tx_vos_mc needs one common mode a sample.

## Pad above iovdd and slow loss of vdd

The repair of the termination's off gate (3a9dc2d) added two operating points to term_standby and the 100 µs fall of vdd added a case to each power-sequence deck (4731a48). Each deck was run alone at tt on the extracted netlists of 4731a48's layouts, before and after, with `taskset -c 0,1 python -m bondpitch.bench.run DECK --netlist NETLIST --corner tt -j 1` (2026-12-21 19:36 to 19:42 UTC):

| deck | before | after |
|---|---|---|
| term_pwrseq (with 84c85c4's deck, whose 1 ms ramp has a 1 µs step limit and the trapezoidal rule) | 84.6 s | 99.5 s |
| bias_pwrseq | 5.7 s | 9.0 s |

signoff runs each deck at tt and ss, so the sign-off grows by about 37 s of processor time. The unit tests added with the two changes simulate briefly: `tests/test_term_unpowered.py` took 11.4 s for its extracted case and `tests/test_vdd_fall.py` under 2 s a corner in a pytest run of those files on cores 0 and 1 while other runs used the other cores.

## Slow-fall repair

The repair of the enable block (a9de6f0) gave the slow falls of term_pwrseq and bias_pwrseq a 20 ns step limit in place of 200 ns, and the driver's tx_pwrseq 10 ns. Each deck was run alone at tt on the extracted netlists of the repair's layouts, old and new side by side on two cores, with `taskset -c 0,1 python -m bondpitch.bench.run DECK --netlist NETLIST --corner tt -j 1` for bp_term and the same on cores 2 and 3 for bp_bias (2026-12-21 23:02 to 23:06 UTC):

| deck | 200 ns | 20 ns |
|---|---|---|
| term_pwrseq | 54.2 s | 136.6 s |
| bias_pwrseq | 5.4 s | 13.7 s |

signoff runs each deck at tt and ss, so the sign-off grows by about 180 s of processor time. `tests/test_vdd_fall.py` and `tests/test_vdd_rise.py` held 20 cases on the schematic netlist, against seven before, and took 20.4 s against 3.7 s in a pytest run of those two files with two workers on cores 0 and 1. A 21st case, the shifter-armed planted copy at ss −40 °C and iovdd 3.0 V, is a listed miss of about 1 s. tx_pwrseq runs only through `signoff/bp_lvds_tx.toml`, outside CI.

## Projection

Each cell that the plan adds brings, on one core: its own drc (about 90 s, the mean of the two cells), its extraction (about 10 s), its benches (about 260 s, the mean of the two cells, although the driver's eye and mismatch rows will cost more), four copies in `bp_row` (about 21 s of drc, 19 s of extraction and 23 s of bench) and three copies and two pad cells in `bp_kit_row` (about 134 s of drc, 50 s of extraction and 13 s of bench). The layout faults run drc and lvs of every layout again, which adds about 245 s and 80 s a cell. That is about 950 s on one core for each cell, or about 8 minutes a cell on two cores. The sparser rail vias take a few percent off the drc of each cell, which this projection does not count.

| library | layouts | projected whole run on two cores |
|---|---|---|
| two cells and two arrays, as built | 4 | 27.9 min at 2b5840e, 31.6 min with the resized bias cell at 45b5fa2 and 28.6 min at 7440308, measured |
| the plan's nine cells of this release | 11 | about 90 min |
| thirteen cells with the next release | 15 | about 120 min |

No part fits the plan's budget with thirteen cells. The largest are the kit row, whose drc and extraction grow by about 185 s a cell because of its pad cells, the fault `rule_lowered`, whose drc of every layout with one job would take about 54 minutes by itself, and the benches, about 64 minutes on one core. The 60-minute limit holds about five cells with their arrays and faults as they are now.

## Baseline before the repair

A whole `.ci/run` on a clean clone of commit 88c8215, the library of 25e6814 with the locked row bias_iref_mc added, pinned to two cores with `taskset -c 0,1`, with an empty HOME and `CI=true`, took 32.0 minutes up to the end of `signoff run` (1720 s). The run stopped there with SIGNOFF FAIL, because the bias_dc bench that stands in for `bp_bias` in the logic check also judges bias_iref_mc, which was not yet on the pending list. The unit tests were then run alone in the same clone and pinned the same way (`pytest --durations=0`): 650 passed in 669 s, one at a time.

These were the ten most expensive items. A check's time is its own figure in signoff's report, which overlaps the others. A deck's time is that of its run folder's deck run again alone on one core (`doc/solver.md`), and a test's is pytest's.

| item | time |
|---|---|
| signoff's spec check, every row at tt and ss | 1153 s |
| signoff's logic check, the stand-in bench of each cell at tt and ss | 732 s |
| signoff's faults check, three faults | 561 s |
| kit DRC of the six layouts | 406 s |
| term_pwrseq at tt on the resistive `bp_term` | 386 s |
| `tests/test_bias_start.py` | 323 s |
| lvs of the six layouts, and pex of the six layouts | 225 s each |
| term_pwrseq at ss | 212 s |
| bias_start at tt and −40 °C | 164 s |
| `test_every_start_reaches_the_unit_current_extracted`, bias_start on the extracted bias cell at tt 25 °C | 119 s |
