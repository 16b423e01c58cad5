# KLU and step limits for the bp_term and bp_bias benches

Every bench of `bp_term` and `bp_bias` and both pin-capacitance decks of characterisation name their solver in the deck. The benches on the capacitance-only netlists of `bp_bias` and the arrays use KLU (`.option klu`), except bias_dc. Every deck on the resistive netlist of `bp_term` (term_dc, term_standby, term_pwrseq and pin_cap_bp_term) and bias_dc keep Sparse 1.3 (`.option sparse`). KLU's operating point of term_dc failed on one of two extractions of the same layout and that of pin_cap_bp_term on one of three, and that of bias_dc found the core's zero-current state in one of the 30 mismatch samples of bias_iref_mc. The three transient benches take fine steps only where a figure is read. The slow starts and ramps run with a 5 µs step limit, and breakpoints placed in the deck shorten the steps around the readings. The charge decks of the pin capacitances ramp each pin in 1 ns and run with a 0.2 ns step limit, which reads the figures of a 20 ps limit on the same ramps within 0.01 %, en within 0.35 % (8c4dda5).

The changes were made in these commits:

| commit | change |
|---|---|
| cde8bec | `.option klu` in term_dc, term_standby, bias_dc and bias_standby |
| 06c1e1f | term_pwrseq: KLU, marker breakpoints after the vdd loss, 5 µs steps on the 1 ms ramp |
| 35d1b32 | bias_pwrseq: KLU, marker breakpoints after the vdd loss, 5 µs steps on the 1 ms ramp |
| d1bf50f | `.option klu` in pin_cap_bp_term.sp and pin_cap_bp_bias.sp |
| f1a0602 | bias_start: KLU, 10 ns steps on the fast starts, two runs of the 1 ms ramp; test_bias_start_time.py finds the transient inside the loop |
| 35c046a | bias_start: the 1 µs ramp keeps 5 ns steps |
| 9333afe | term_dc back to the default solver, with the comparison beside `.option sparse` |
| 79ed25c | bias_dc back to the default solver, with the comparison beside `.option sparse` |
| 3b4413a | term_standby, term_pwrseq and pin_cap_bp_term back to the default solver, with the reason beside `.option sparse` |

## How the figures were made

The netlists come from `taskset -c 2,3 make extract` at 88c8215. Each deck was taken exactly as signoff composes it, from the run folders of `taskset -c 2,3 signoff sim signoff/bondpitch.toml BENCH --corner tt` and `--corner ss` at 88c8215 (for the three transient benches the command was stopped once its `run.sp` files were written). Every run folder was copied with signoff's `spice/.spiceinit` (which sets `num_threads=1`) as `.spiceinit` and run alone on one core as `taskset -c 2 ngspice -b run.sp` or `taskset -c 3 ngspice -b run.sp`. Each deck ran once as composed, which uses Sparse 1.3 (the default of ngspice 45), and once with `.option klu` put before `.control`. The log's `Using KLU as Direct Linear Solver` or `Using SPARSE 1.3` line was checked for each run. The pin-capacitance decks were composed with `compose` and `header` of `bondpitch.bench.run` at 88c8215 on `build/extracted/NAME.spice`, with the kit's `.spiceinit` plus `set num_threads=1` and `PDK=ihp-sg13g2`, as characterisation runs them.

The lean decks are the committed deck bodies put under the same header and netlist, and were run the same way with KLU.

Times are the wall time of the ngspice process. Two runs went at a time, one on each of cores 2 and 3, while other jobs used the other six cores, so a repeated run can differ by about a third. The mismatch samples of `bias_dc` were timed for three samples a corner of the 30 that signoff runs.

Two figures agree when they differ by no more than 1 % of the figure or 0.1 % of the largest limit of the row that reads it, whichever is larger. That is 0.115 Ω for term_r, 0.06 µA for bias_iref and bias_start, and 0.001 µA for every standby, leakage, off and vdd-loss row. Figures that no row reads (`start_us`, `vbg_v`, `kick_mv`, `offset_mv`, `line_v`, `line_mv`, `unit_ua` and the pin capacitances) take 1 % of the figure. The last column but two gives the largest difference of a deck and, in parentheses, its share of the tolerance, so every share up to 1.00 agrees.

## Solver

Magic numbers the nodes of the resistive `bp_term` netlist afresh on every extraction, so every signoff run hands ngspice another ordering of the same circuit, and KLU's pivoting depends on that order. Extraction 1 is the one of each bench's `signoff sim` run at 88c8215 (the four `bp_term` benches each got their own). Extraction 2 is the one of `taskset -c 2 signoff sim signoff/bondpitch.toml term_dc -j 1 --out build/solver/term_dc` at 35d1b32, put under the extraction-1 decks of term_dc, term_standby and term_pwrseq. The `bp_bias` netlist, which has capacitance only, was the same in all four of its benches' runs. The term_pwrseq rows on extraction 2 use the lean deck of 06c1e1f.

| bench | corner | at | extraction | Sparse (s) | KLU (s) | Sparse figures | KLU figures | largest difference (share of tolerance) | warnings | KLU adopted |
|---|---|---|---|---|---|---|---|---|---|---|
| term_dc | ss | vcm=0.05 | 1 | 6.4 | 6.4 | r_ohm 108.44 | r_ohm 108.44 | r_ohm: 0 (0.00) | none | no |
| term_dc | ss | vcm=1.2 | 1 | 2.7 | 6.2 | r_ohm 110.223 | r_ohm 110.223 | r_ohm: 0 (0.00) | none | no |
| term_dc | ss | vcm=1.8 | 1 | 8.1 | 5.5 | r_ohm 113.304 | r_ohm 113.304 | r_ohm: 0 (0.00) | none | no |
| term_dc | ss | vcm=1.8 | 2 | 10.6 | 81.8 | r_ohm 113.304 | r_ohm 113.218 | r_ohm: 0.086 (0.08) | KLU: source stepping failed, transient op | no |
| term_dc | ss | vcm=2.35 | 1 | 8.6 | 3.6 | r_ohm 113.868 | r_ohm 113.868 | r_ohm: 0 (0.00) | none | no |
| term_dc | tt | vcm=0.05 | 1 | 2.7 | 3.6 | r_ohm 96.2205 | r_ohm 96.2205 | r_ohm: 0 (0.00) | none | no |
| term_dc | tt | vcm=1.2 | 1 | 3.2 | 4.7 | r_ohm 96.7438 | r_ohm 96.7438 | r_ohm: 0 (0.00) | none | no |
| term_dc | tt | vcm=1.2 | 2 | 3.5 | 62.7 | r_ohm 96.7438 | r_ohm 96.7438 | r_ohm: 0 (0.00) | KLU: gmin stepping failed | no |
| term_dc | tt | vcm=1.8 | 1 | 3.4 | 4.5 | r_ohm 97.8108 | r_ohm 97.8108 | r_ohm: 0 (0.00) | none | no |
| term_dc | tt | vcm=1.8 | 2 | 5.8 | 114.4 | r_ohm 97.8108 | r_ohm 97.224 | r_ohm: 0.587 (0.60) | KLU: source stepping failed, transient op | no |
| term_dc | tt | vcm=2.35 | 1 | 5.6 | 4.4 | r_ohm 100.243 | r_ohm 100.243 | r_ohm: 0 (0.00) | none | no |
| term_dc | tt | vcm=2.35 | 2 | 8.9 | 95.2 | r_ohm 100.243 | r_ohm 99.8696 | r_ohm: 0.373 (0.37) | KLU: source stepping failed, transient op | no |
| term_standby | ss | - | 1 | 8.2 | 3.2 | iovdd_ua 0.000164857, vdd_ua 3.63682e-05, pad_ua 3.14155e-14, pad_ua 3.01266e-14, pad_ua 9.63476e-06, pad_ua 8.61556e-06, pad_ua 0.0199417, pad_ua 0.0199077, pad_ua 0.0199184, pad_ua 0.0199515, pad_ua 1.0841e-05, pad_ua 1.0108e-05, off_ua 0, off_ua 0, off_ua 5.3453e-06, off_ua 5.21955e-06, off_ua 6.1752e-06, off_ua 6.15241e-06, off_ua 6.99855e-06, off_ua 6.98852e-06, off_ua 7.98259e-06, off_ua 7.96394e-06 | iovdd_ua 0.000164842, vdd_ua 3.63694e-05, pad_ua 3.14155e-14, pad_ua 3.01266e-14, pad_ua 9.596e-06, pad_ua 8.59559e-06, pad_ua 0.0199416, pad_ua 0.0199077, pad_ua 0.0199184, pad_ua 0.0199514, pad_ua 1.09807e-05, pad_ua 1.01441e-05, off_ua 0, off_ua 0, off_ua 5.355e-06, off_ua 5.21516e-06, off_ua 6.22664e-06, off_ua 6.18686e-06, off_ua 7.08365e-06, off_ua 7.04156e-06, off_ua 7.98646e-06, off_ua 7.94022e-06 | pad_ua: 1.4e-07 (0.00) | none | no, see below |
| term_standby | ss | temp=125 | 1 | 7.7 | 3.2 | iovdd_ua 0.000164857, vdd_ua 3.63682e-05, pad_ua 3.14155e-14, pad_ua 3.01266e-14, pad_ua 9.63476e-06, pad_ua 8.61556e-06, pad_ua 0.0199417, pad_ua 0.0199077, pad_ua 0.0199184, pad_ua 0.0199515, pad_ua 1.0841e-05, pad_ua 1.0108e-05, off_ua 0, off_ua 0, off_ua 5.3453e-06, off_ua 5.21955e-06, off_ua 6.1752e-06, off_ua 6.15241e-06, off_ua 6.99855e-06, off_ua 6.98852e-06, off_ua 7.98259e-06, off_ua 7.96394e-06 | iovdd_ua 0.000164842, vdd_ua 3.63694e-05, pad_ua 3.14155e-14, pad_ua 3.01266e-14, pad_ua 9.596e-06, pad_ua 8.59559e-06, pad_ua 0.0199416, pad_ua 0.0199077, pad_ua 0.0199184, pad_ua 0.0199514, pad_ua 1.09807e-05, pad_ua 1.01441e-05, off_ua 0, off_ua 0, off_ua 5.355e-06, off_ua 5.21516e-06, off_ua 6.22664e-06, off_ua 6.18686e-06, off_ua 7.08365e-06, off_ua 7.04156e-06, off_ua 7.98646e-06, off_ua 7.94022e-06 | pad_ua: 1.4e-07 (0.00) | none | no, see below |
| term_standby | ss | temp=125 | 2 | 12.4 | 5.1 | iovdd_ua 0.000164856, vdd_ua 3.63682e-05, pad_ua 3.14155e-14, pad_ua 3.01266e-14, pad_ua 9.67802e-06, pad_ua 8.58211e-06, pad_ua 0.0199418, pad_ua 0.0199077, pad_ua 0.0199184, pad_ua 0.0199515, pad_ua 1.08759e-05, pad_ua 1.01008e-05, off_ua 0, off_ua 0, off_ua 5.34895e-06, off_ua 5.22164e-06, off_ua 6.1943e-06, off_ua 6.16865e-06, off_ua 7.03978e-06, off_ua 7.02115e-06, off_ua 7.96296e-06, off_ua 7.94633e-06 | iovdd_ua 0.000164839, vdd_ua 3.63694e-05, pad_ua 3.14155e-14, pad_ua 3.01266e-14, pad_ua 9.60641e-06, pad_ua 8.50477e-06, pad_ua 0.0199417, pad_ua 0.0199077, pad_ua 0.0199185, pad_ua 0.0199513, pad_ua 1.095e-05, pad_ua 1.01296e-05, off_ua 0, off_ua 0, off_ua 5.35898e-06, off_ua 5.21445e-06, off_ua 6.21073e-06, off_ua 6.16425e-06, off_ua 7.0927e-06, off_ua 7.04974e-06, off_ua 7.99713e-06, off_ua 7.94977e-06 | pad_ua: 2e-07 (0.00) | none | no, see below |
| term_standby | ss | temp=25 | 1 | 7.7 | 19.0 | iovdd_ua 2.51354e-07, vdd_ua 1.4575e-06, pad_ua 1.64209e-19, pad_ua 1.63489e-19, pad_ua 1.30854e-07, pad_ua 2.09999e-07, pad_ua 1.60672e-05, pad_ua 1.59538e-05, pad_ua 1.59732e-05, pad_ua 1.61167e-05, pad_ua 3.03466e-07, pad_ua 3.59282e-07, off_ua 0, off_ua 0, off_ua 5.84793e-08, off_ua 7.61318e-08, off_ua 6.89622e-08, off_ua 8.26943e-08, off_ua 1.00205e-07, off_ua 1.26503e-07, off_ua 1.36488e-07, off_ua 1.59858e-07 | iovdd_ua 2.36866e-07, vdd_ua 1.45713e-06, pad_ua 1.64209e-19, pad_ua 1.63489e-19, pad_ua 1.52232e-07, pad_ua 2.03934e-07, pad_ua 1.60758e-05, pad_ua 1.59466e-05, pad_ua 1.59609e-05, pad_ua 1.60555e-05, pad_ua 3.16039e-07, pad_ua 2.20171e-07, off_ua 0, off_ua 0, off_ua 7.30353e-08, off_ua 7.94607e-08, off_ua 1.08764e-07, off_ua 1.10717e-07, off_ua 1.2064e-07, off_ua 1.16601e-07, off_ua 1.39541e-07, off_ua 1.2676e-07 | pad_ua: 1.39e-07 (0.00) | none | no, see below |
| term_standby | ss | temp=25 | 2 | 18.4 | 34.0 | iovdd_ua 2.47802e-07, vdd_ua 1.45928e-06, pad_ua 1.64209e-19, pad_ua 1.63489e-19, pad_ua 1.72987e-07, pad_ua 2.20809e-07, pad_ua 1.60994e-05, pad_ua 1.59628e-05, pad_ua 1.59714e-05, pad_ua 1.6095e-05, pad_ua 3.81348e-07, pad_ua 2.60084e-07, off_ua 0, off_ua 0, off_ua 7.76861e-08, off_ua 9.12031e-08, off_ua 9.75955e-08, off_ua 1.14825e-07, off_ua 8.90399e-08, off_ua 1.16664e-07, off_ua 1.46293e-07, off_ua 1.69385e-07 | iovdd_ua 2.34646e-07, vdd_ua 1.45713e-06, pad_ua 1.64209e-19, pad_ua 1.63489e-19, pad_ua 1.67373e-07, pad_ua 1.58401e-07, pad_ua 1.60246e-05, pad_ua 1.59507e-05, pad_ua 1.59493e-05, pad_ua 1.60946e-05, pad_ua 3.15151e-07, pad_ua 2.50938e-07, off_ua 0, off_ua 0, off_ua 7.57779e-08, off_ua 8.30152e-08, off_ua 1.17094e-07, off_ua 1.18294e-07, off_ua 1.41949e-07, off_ua 1.34989e-07, off_ua 1.83215e-07, off_ua 1.7393e-07 | pad_ua: 7.48e-08 (0.00) | none | no, see below |
| term_standby | tt | - | 1 | 33.7 | 23.4 | iovdd_ua 1.56097e-06, vdd_ua 1.09655e-05, pad_ua 1.15734e-18, pad_ua 1.15293e-18, pad_ua 1.78857e-07, pad_ua 2.31815e-07, pad_ua 0.0001377, pad_ua 0.00013703, pad_ua 0.000137045, pad_ua 0.000137723, pad_ua 2.50772e-07, pad_ua 2.28983e-07, off_ua 0, off_ua 0, off_ua 9.01189e-08, off_ua 9.14425e-08, off_ua 1.02227e-07, off_ua 1.17475e-07, off_ua 1.28182e-07, off_ua 1.39597e-07, off_ua 1.15255e-07, off_ua 1.43219e-07 | iovdd_ua 1.5476e-06, vdd_ua 1.09653e-05, pad_ua 1.13444e-18, pad_ua 1.13004e-18, pad_ua 2.28581e-07, pad_ua 1.95274e-07, pad_ua 0.000137688, pad_ua 0.000137021, pad_ua 0.000137035, pad_ua 0.000137705, pad_ua 3.13666e-07, pad_ua 2.69132e-07, off_ua 0, off_ua 0, off_ua 9.00321e-08, off_ua 9.12135e-08, off_ua 1.15432e-07, off_ua 1.12032e-07, off_ua 1.0706e-07, off_ua 1.02127e-07, off_ua 1.32991e-07, off_ua 1.21493e-07 | pad_ua: 6.29e-08 (0.00) | none | no, see below |
| term_standby | tt | temp=125 | 1 | 39.3 | 11.5 | iovdd_ua 0.000547235, vdd_ua 0.000387084, pad_ua 1.05016e-13, pad_ua 1.00721e-13, pad_ua 1.01555e-05, pad_ua 9.11156e-06, pad_ua 0.0539834, pad_ua 0.0537372, pad_ua 0.0537485, pad_ua 0.0539937, pad_ua 1.04274e-05, pad_ua 1.00085e-05, off_ua 0, off_ua 0, off_ua 5.39381e-06, off_ua 5.30863e-06, off_ua 6.31487e-06, off_ua 6.29116e-06, off_ua 7.14052e-06, off_ua 7.12709e-06, off_ua 7.98286e-06, off_ua 7.9734e-06 | iovdd_ua 0.00054722, vdd_ua 0.000387083, pad_ua 1.05015e-13, pad_ua 1.0072e-13, pad_ua 1.01955e-05, pad_ua 9.09244e-06, pad_ua 0.0540133, pad_ua 0.0537671, pad_ua 0.0537485, pad_ua 0.0539936, pad_ua 1.05089e-05, pad_ua 1.00264e-05, off_ua 0, off_ua 0, off_ua 5.40607e-06, off_ua 5.31091e-06, off_ua 6.31107e-06, off_ua 6.27769e-06, off_ua 7.12882e-06, off_ua 7.10343e-06, off_ua 7.98314e-06, off_ua 7.94643e-06 | pad_ua: 2.99e-05 (0.03) | none | no, see below |
| term_standby | tt | temp=125 | 2 | 37.0 | 24.9 | iovdd_ua 0.000547236, vdd_ua 0.000387084, pad_ua 1.05016e-13, pad_ua 1.00721e-13, pad_ua 1.01151e-05, pad_ua 9.03033e-06, pad_ua 0.0540134, pad_ua 0.0537672, pad_ua 0.0537485, pad_ua 0.0539937, pad_ua 1.04384e-05, pad_ua 9.99201e-06, off_ua 0, off_ua 0, off_ua 5.39817e-06, off_ua 5.31596e-06, off_ua 6.31374e-06, off_ua 6.28649e-06, off_ua 7.12661e-06, off_ua 7.12206e-06, off_ua 7.99499e-06, off_ua 7.9893e-06 | iovdd_ua 0.000547222, vdd_ua 0.000387083, pad_ua 1.05015e-13, pad_ua 1.0072e-13, pad_ua 1.02499e-05, pad_ua 9.08604e-06, pad_ua 0.0539834, pad_ua 0.0537372, pad_ua 0.0537485, pad_ua 0.0539936, pad_ua 1.04515e-05, pad_ua 9.97616e-06, off_ua 0, off_ua 0, off_ua 5.40387e-06, off_ua 5.30813e-06, off_ua 6.29926e-06, off_ua 6.26839e-06, off_ua 7.11992e-06, off_ua 7.09222e-06, off_ua 8.02611e-06, off_ua 7.99105e-06 | pad_ua: 3e-05 (0.03) | none | no, see below |
| term_standby | tt | temp=25 | 1 | 39.6 | 20.6 | iovdd_ua 1.56097e-06, vdd_ua 1.09655e-05, pad_ua 1.15734e-18, pad_ua 1.15293e-18, pad_ua 1.78857e-07, pad_ua 2.31815e-07, pad_ua 0.0001377, pad_ua 0.00013703, pad_ua 0.000137045, pad_ua 0.000137723, pad_ua 2.50772e-07, pad_ua 2.28983e-07, off_ua 0, off_ua 0, off_ua 9.01189e-08, off_ua 9.14425e-08, off_ua 1.02227e-07, off_ua 1.17475e-07, off_ua 1.28182e-07, off_ua 1.39597e-07, off_ua 1.15255e-07, off_ua 1.43219e-07 | iovdd_ua 1.5476e-06, vdd_ua 1.09653e-05, pad_ua 1.13444e-18, pad_ua 1.13004e-18, pad_ua 2.28581e-07, pad_ua 1.95274e-07, pad_ua 0.000137688, pad_ua 0.000137021, pad_ua 0.000137035, pad_ua 0.000137705, pad_ua 3.13666e-07, pad_ua 2.69132e-07, off_ua 0, off_ua 0, off_ua 9.00321e-08, off_ua 9.12135e-08, off_ua 1.15432e-07, off_ua 1.12032e-07, off_ua 1.0706e-07, off_ua 1.02127e-07, off_ua 1.32991e-07, off_ua 1.21493e-07 | pad_ua: 6.29e-08 (0.00) | none | no, see below |
| term_standby | tt | temp=25 | 2 | 52.3 | 68.1 | iovdd_ua 1.56319e-06, vdd_ua 1.09655e-05, pad_ua 1.15734e-18, pad_ua 1.15293e-18, pad_ua 1.98952e-07, pad_ua 1.7189e-07, pad_ua 0.00013775, pad_ua 0.000137033, pad_ua 0.000137049, pad_ua 0.000137718, pad_ua 3.61766e-07, pad_ua 3.10349e-07, off_ua 0, off_ua 0, off_ua 9.01761e-08, off_ua 8.93192e-08, off_ua 9.08752e-08, off_ua 1.056e-07, off_ua 1.25601e-07, off_ua 1.36918e-07, off_ua 1.37536e-07, off_ua 1.63106e-07 | iovdd_ua 1.54826e-06, vdd_ua 1.09653e-05, pad_ua 1.15734e-18, pad_ua 1.15293e-18, pad_ua 1.78496e-07, pad_ua 1.99868e-07, pad_ua 0.000137652, pad_ua 0.000137022, pad_ua 0.000137038, pad_ua 0.000137698, pad_ua 3.75422e-07, pad_ua 2.55962e-07, off_ua 0, off_ua 0, off_ua 8.78238e-08, off_ua 8.0113e-08, off_ua 1.20928e-07, off_ua 1.19404e-07, off_ua 1.26989e-07, off_ua 1.22194e-07, off_ua 1.41692e-07, off_ua 1.3442e-07 | pad_ua: 9.8e-08 (0.00) | none | no, see below |
| term_pwrseq | ss | - | 1 | 212.2 | 96.4 | iovdd_ua 0.00789604, iovdd_ua 0.00799177, iovdd_ua 0.00454592 | iovdd_ua 0.00789604, iovdd_ua 0.00799176, iovdd_ua 0.00454594 | iovdd_ua: 2e-08 (0.00) | none | no, see below |
| term_pwrseq | ss | - | 2, lean deck | 82.5 | 34.9 | iovdd_ua 0.00758397, iovdd_ua 0.00799177, iovdd_ua 0.00454356 | iovdd_ua 0.00758397, iovdd_ua 0.00799177, iovdd_ua 0.00454353 | iovdd_ua: 3e-08 (0.00) | none | no, see below |
| term_pwrseq | tt | - | 1 | 385.5 | 113.3 | iovdd_ua 4.87679e-06, iovdd_ua 3.19612e-05, iovdd_ua 3.32931e-06 | iovdd_ua 4.87986e-06, iovdd_ua 3.19628e-05, iovdd_ua 3.33806e-06 | iovdd_ua: 8.75e-09 (0.00) | none | no, see below |
| term_pwrseq | tt | - | 2, lean deck | 56.3 | 27.4 | iovdd_ua 1.07595e-05, iovdd_ua 3.19611e-05, iovdd_ua 3.64733e-06 | iovdd_ua 1.0722e-05, iovdd_ua 3.19568e-05, iovdd_ua 3.84578e-06 | iovdd_ua: 1.98e-07 (0.00) | none | no, see below |
| bias_dc | ss | sample 1 | 1 | 0.9 | 0.6 | iref_ua 41.5928, vbg_v 1.28186, kick_mv 5.82674e-05, offset_mv 8.75637, line_v 1.05498 | iref_ua 41.5928, vbg_v 1.28186, kick_mv 5.82674e-05, offset_mv 8.75637, line_v 1.05498 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | ss | sample 2 | 1 | 1.1 | 0.7 | iref_ua 42.2043, vbg_v 1.28522, kick_mv 5.30872e-05, offset_mv 8.59559, line_v 1.05594 | iref_ua 42.2043, vbg_v 1.28522, kick_mv 5.30872e-05, offset_mv 8.59559, line_v 1.05594 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | ss | sample 3 | 1 | 1.4 | 1.0 | iref_ua 41.5406, vbg_v 1.2902, kick_mv 4.7444e-05, offset_mv 7.84839, line_v 1.05567 | iref_ua 41.5406, vbg_v 1.2902, kick_mv 4.7444e-05, offset_mv 7.84839, line_v 1.05567 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | ss | temp=-40, vddio=3.0 | 1 | 1.1 | 0.6 | iref_ua 44.9642, vbg_v 1.34694, kick_mv 1.21856e-08, offset_mv -1.61262, line_v 1.0926 | iref_ua 44.9642, vbg_v 1.34694, kick_mv 1.21856e-08, offset_mv -1.61262, line_v 1.0926 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | ss | temp=-40, vddio=3.3 | 1 | 1.0 | 1.0 | iref_ua 44.9783, vbg_v 1.3473, kick_mv 1.21836e-08, offset_mv -1.65201, line_v 1.09266 | iref_ua 44.9783, vbg_v 1.3473, kick_mv 1.21838e-08, offset_mv -1.65201, line_v 1.09266 | kick_mv: 2e-13 (0.00) | none | no, see below |
| bias_dc | ss | temp=-40, vddio=3.6 | 1 | 1.4 | 1.0 | iref_ua 44.9909, vbg_v 1.34765, kick_mv 1.21821e-08, offset_mv -1.69034, line_v 1.09272 | iref_ua 44.9909, vbg_v 1.34765, kick_mv 1.2182e-08, offset_mv -1.69034, line_v 1.09272 | kick_mv: 1e-13 (0.00) | none | no, see below |
| bias_dc | ss | temp=125, vddio=3.0 | 1 | 1.2 | 1.0 | iref_ua 45.2367, vbg_v 1.39228, kick_mv 4.10652e-05, offset_mv -2.73582, line_v 1.07738 | iref_ua 45.2367, vbg_v 1.39228, kick_mv 4.10652e-05, offset_mv -2.73582, line_v 1.07738 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | ss | temp=125, vddio=3.3 | 1 | 1.3 | 0.9 | iref_ua 45.2501, vbg_v 1.39257, kick_mv 4.103e-05, offset_mv -2.76704, line_v 1.07746 | iref_ua 45.2501, vbg_v 1.39257, kick_mv 4.103e-05, offset_mv -2.76704, line_v 1.07746 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | ss | temp=125, vddio=3.6 | 1 | 0.9 | 1.2 | iref_ua 45.2608, vbg_v 1.39288, kick_mv 4.10018e-05, offset_mv -2.79857, line_v 1.07752 | iref_ua 45.2608, vbg_v 1.39288, kick_mv 4.10018e-05, offset_mv -2.79857, line_v 1.07752 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | tt | sample 1 | 1 | 1.3 | 0.7 | iref_ua 45.935, vbg_v 1.26472, kick_mv 2.77309e-06, offset_mv 9.17106, line_v 1.03376 | iref_ua 45.935, vbg_v 1.26472, kick_mv 2.77309e-06, offset_mv 9.17106, line_v 1.03376 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | tt | sample 2 | 1 | 1.0 | 0.7 | iref_ua 46.5668, vbg_v 1.26314, kick_mv 2.41642e-06, offset_mv 9.55393, line_v 1.03387 | iref_ua 46.5668, vbg_v 1.26314, kick_mv 2.41642e-06, offset_mv 9.55393, line_v 1.03387 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | tt | sample 3 | 1 | 0.9 | 0.8 | iref_ua 45.6873, vbg_v 1.26728, kick_mv 1.93371e-06, offset_mv 8.87757, line_v 1.03353 | iref_ua 45.6873, vbg_v 1.26728, kick_mv 1.93371e-06, offset_mv 8.87757, line_v 1.03353 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | tt | temp=-40, vddio=3.0 | 1 | 1.0 | 0.8 | iref_ua 49.5574, vbg_v 1.35067, kick_mv 1.56482e-08, offset_mv -1.72797, line_v 1.05637 | iref_ua 49.5574, vbg_v 1.35067, kick_mv 1.56483e-08, offset_mv -1.72797, line_v 1.05637 | kick_mv: 1e-13 (0.00) | none | no, see below |
| bias_dc | tt | temp=-40, vddio=3.3 | 1 | 1.1 | 0.6 | iref_ua 49.5732, vbg_v 1.35106, kick_mv 1.56401e-08, offset_mv -1.77002, line_v 1.05643 | iref_ua 49.5732, vbg_v 1.35106, kick_mv 1.56402e-08, offset_mv -1.77002, line_v 1.05643 | kick_mv: 1e-13 (0.00) | none | no, see below |
| bias_dc | tt | temp=-40, vddio=3.6 | 1 | 0.9 | 0.6 | iref_ua 49.5879, vbg_v 1.35144, kick_mv 1.56326e-08, offset_mv -1.81133, line_v 1.05648 | iref_ua 49.5879, vbg_v 1.35144, kick_mv 1.56325e-08, offset_mv -1.81133, line_v 1.05648 | kick_mv: 1e-13 (0.00) | none | no, see below |
| bias_dc | tt | temp=125, vddio=3.0 | 1 | 0.8 | 0.6 | iref_ua 49.841, vbg_v 1.39565, kick_mv 0.000597163, offset_mv -2.98228, line_v 1.04714 | iref_ua 49.841, vbg_v 1.39565, kick_mv 0.000597163, offset_mv -2.98228, line_v 1.04714 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | tt | temp=125, vddio=3.3 | 1 | 0.8 | 0.6 | iref_ua 49.8566, vbg_v 1.39598, kick_mv 0.000596215, offset_mv -3.01719, line_v 1.04722 | iref_ua 49.8566, vbg_v 1.39598, kick_mv 0.000596215, offset_mv -3.01719, line_v 1.04722 | iref_ua: 0 (0.00) | none | no, see below |
| bias_dc | tt | temp=125, vddio=3.6 | 1 | 0.8 | 0.7 | iref_ua 49.8697, vbg_v 1.39632, kick_mv 0.00059542, offset_mv -3.05279, line_v 1.04729 | iref_ua 49.8697, vbg_v 1.39632, kick_mv 0.00059542, offset_mv -3.05279, line_v 1.04729 | iref_ua: 0 (0.00) | none | no, see below |
| bias_start | ss | temp=-40 | 1 | 112.7 | 45.8 | iref_ua 44.9605, start_us 0.490791, iref_ua 44.9652, start_us -0.062074, iref_ua 44.9644, start_us -459.299, iref_ua 44.9699, start_us 0.511935, iref_ua 45.0173, start_us 0.488731, iref_ua 44.9748, start_us 0.460977 | iref_ua 44.9605, start_us 0.490791, iref_ua 44.9652, start_us -0.062074, iref_ua 44.9644, start_us -459.299, iref_ua 44.9699, start_us 0.511935, iref_ua 45.0173, start_us 0.48873, iref_ua 44.9748, start_us 0.460977 | start_us: 1e-06 (0.00) | KLU: gmin stepping failed | yes |
| bias_start | ss | temp=125 | 1 | 87.7 | 45.1 | iref_ua 45.2492, start_us 0.609426, iref_ua 45.239, start_us 0.016145, iref_ua 45.2369, start_us -570.317, iref_ua 45.243, start_us 0.621227, iref_ua 45.2558, start_us 0.596942, iref_ua 45.2391, start_us 0.452906 | iref_ua 45.2492, start_us 0.609426, iref_ua 45.239, start_us 0.016145, iref_ua 45.2369, start_us -570.317, iref_ua 45.243, start_us 0.621227, iref_ua 45.2558, start_us 0.596942, iref_ua 45.2391, start_us 0.452906 | iref_ua: 0 (0.00) | none | yes |
| bias_start | tt | temp=-40 | 1 | 163.9 | 86.3 | iref_ua 49.5664, start_us 0.268715, iref_ua 49.5742, start_us -0.323417, iref_ua 49.5734, start_us -521.556, iref_ua 49.586, start_us 0.288368, iref_ua 49.5429, start_us 0.277864, iref_ua 49.5839, start_us 0.125386 | iref_ua 49.5664, start_us 0.268715, iref_ua 49.5742, start_us -0.323417, iref_ua 49.5734, start_us -521.556, iref_ua 49.586, start_us 0.288368, iref_ua 49.5429, start_us 0.277863, iref_ua 49.5761, start_us 0.124529 | start_us: 0.000857 (0.68) | KLU: gmin stepping failed | yes |
| bias_start | tt | temp=125 | 1 | 124.3 | 73.6 | iref_ua 49.8574, start_us 0.375879, iref_ua 49.8587, start_us -0.243045, iref_ua 49.8568, start_us -615.27, iref_ua 49.8562, start_us 0.398594, iref_ua 49.8564, start_us 0.384375, iref_ua 49.858, start_us 0.22122 | iref_ua 49.8574, start_us 0.375879, iref_ua 49.8587, start_us -0.243045, iref_ua 49.8568, start_us -615.27, iref_ua 49.8562, start_us 0.398594, iref_ua 49.8564, start_us 0.384375, iref_ua 49.858, start_us 0.22122 | iref_ua: 0 (0.00) | none | yes |
| bias_standby | ss | temp=125 | 1 | 1.3 | 0.9 | iovdd_ua 0.00142496, vdd_ua 3.91391e-05, line_mv 0.00122965, unit_ua 2.47759e-05 | iovdd_ua 0.00142496, vdd_ua 3.91391e-05, line_mv 0.00122965, unit_ua 2.47759e-05 | iovdd_ua: 0 (0.00) | none | yes |
| bias_standby | ss | temp=25 | 1 | 0.9 | 0.8 | iovdd_ua 5.49118e-07, vdd_ua 1.46122e-06, line_mv 2.05647e-07, unit_ua 2.58572e-08 | iovdd_ua 5.52861e-07, vdd_ua 1.46121e-06, line_mv 2.05647e-07, unit_ua 2.58572e-08 | iovdd_ua: 3.74e-09 (0.00) | none | yes |
| bias_standby | tt | temp=125 | 1 | 0.9 | 0.8 | iovdd_ua 0.00227482, vdd_ua 0.000393545, line_mv 0.00151467, unit_ua 5.38842e-05 | iovdd_ua 0.00227482, vdd_ua 0.000393545, line_mv 0.00151467, unit_ua 5.38842e-05 | iovdd_ua: 0 (0.00) | none | yes |
| bias_standby | tt | temp=25 | 1 | 0.9 | 0.8 | iovdd_ua 1.05908e-05, vdd_ua 1.09761e-05, line_mv 6.35836e-06, unit_ua 6.80692e-08 | iovdd_ua 1.05949e-05, vdd_ua 1.09761e-05, line_mv 6.35836e-06, unit_ua 6.80692e-08 | iovdd_ua: 4.1e-09 (0.00) | none | yes |
| bias_pwrseq | ss | - | 1 | 58.1 | 25.1 | iovdd_ua 0.00189286, iovdd_ua 0.00303166, iovdd_ua 0.00215015, iovdd_ua 0.0014285 | iovdd_ua 0.00189286, iovdd_ua 0.00303166, iovdd_ua 0.00215015, iovdd_ua 0.0014285 | iovdd_ua: 0 (0.00) | none | yes |
| bias_pwrseq | tt | - | 1 | 53.8 | 30.8 | iovdd_ua 0.000340766, iovdd_ua 0.00114717, iovdd_ua 0.00133395, iovdd_ua 3.14178e-05 | iovdd_ua 0.000340766, iovdd_ua 0.00114717, iovdd_ua 0.00133395, iovdd_ua 3.14202e-05 | iovdd_ua: 2.4e-09 (0.00) | none | yes |
| pin_cap_bp_term | ss | - | 1 | 60.3 | 21.9 | padp_pf 1.06417, padn_pf 1.05276, bias_pf 0.0242311, en_pf 0.0298779 | padp_pf 1.06417, padn_pf 1.05276, bias_pf 0.0242311, en_pf 0.0298779 | padp_pf: 0 (0.00) | none | no, see below |
| pin_cap_bp_term | tt | - | 1 | 56.8 | 26.7 | padp_pf 1.0287, padn_pf 1.00532, bias_pf 0.0242306, en_pf 0.0344453 | padp_pf 1.03122, padn_pf 1.00769, bias_pf 0.0242306, en_pf 0.0344334 | padp_pf: 0.00252 (0.24) | none | no, see below |
| pin_cap_bp_bias | ss | - | 1 | 10.6 | 5.1 | en_pf 0.0460784, bias_pf 3.87174 | en_pf 0.0460784, bias_pf 3.87174 | en_pf: 0 (0.00) | none | yes |
| pin_cap_bp_bias | tt | - | 1 | 10.7 | 5.1 | en_pf 0.0466099, bias_pf 4.03925 | en_pf 0.0466099, bias_pf 4.03925 | en_pf: 0 (0.00) | none | yes |

| bench | decks | Sparse (s) | KLU (s) |
|---|---|---|---|
| term_dc, extraction 1 | 8 | 40.6 | 39.0 |
| term_dc, extraction 2 | 4 | 28.8 | 354.2 |
| term_standby, extraction 1 | 6 | 136.2 | 80.9 |
| term_standby, extraction 2 | 4 | 120.0 | 132.1 |
| term_pwrseq, extraction 1 | 2 | 597.7 | 209.7 |
| term_pwrseq, extraction 2, lean deck | 2 | 138.8 | 62.3 |
| bias_dc | 18 | 18.7 | 13.9 |
| bias_start | 4 | 488.6 | 250.7 |
| bias_standby | 4 | 4.0 | 3.4 |
| bias_pwrseq | 2 | 112.0 | 55.9 |
| pin_cap_bp_term | 2 | 117.1 | 48.6 |
| pin_cap_bp_bias | 2 | 21.3 | 10.2 |

On extraction 2, KLU's operating point in term_dc fell back to a transient at vcm 1.8 and 2.35 V, tt and ss (ss vcm 2.35 V from the log of the signoff sim run that made the extraction), after gmin and source stepping failed, read 97.224 against 97.8108 Ω at tt vcm 1.8 V, and took 62 to 114 s a point against 3.5 to 10.6 s. The difference is within the tolerance, but the project's runner counts a failed source stepping as an error, so `make corners` would stop on such an extraction, and signoff accepts the fallback without a note. term_dc therefore keeps Sparse. Note that at −40 °C KLU also needed true gmin stepping for some operating points of bias_start, which Sparse found directly; the figures agreed.

The committed Liberty views were not rewritten. The largest change of a pin capacitance is padp of bp_term at tt, 0.25 %, within the 1 % that the rebuilt check allows.

### bias_dc over the mismatch samples

The three samples a corner of the table agreed to six digits, but the whole signoff run at afb50ca, where bias_dc took KLU, read bias_iref_mc 0.200 against 0.0848 at 88c8215. Sample 27 of 30 at tt read 1.918 µA with KLU, with V_BG 0.051 V, the zero-current state of the core, while its deck run again on one core with Sparse 1.3 read 44.33 µA. bias_dc therefore keeps the default solver at every point. A bias_dc run takes about a second with either solver, so nothing is lost.

### Array benches

Both array benches use KLU. Each was run with `signoff sim` at tt and ss, one corner at a time on its own core, with and without `.option klu`, on the arrays of commit 2f2f67a, whose kit row held each cell twice. Both printed the same figures to six digits with either solver: row_dc read iref_ua 49.8914 and 45.2367, core_ratio 1 in each core, r_ohm 93.4848 and 106.975, off_ua 1.26807e-6 and 2.59759e-5 at tt and ss, and kit_row_dc the same. Without its 1 TΩ shunt, the default solver's operating point of kit_row_dc with every enable low failed gmin and source stepping at tt and fell back to a transient, which read off_ua 0.0546, so both benches carry the shunt.

| bench | Sparse tt (s) | Sparse ss (s) | KLU tt (s) | KLU ss (s) |
|---|---|---|---|---|
| row_dc | 88.5 | 86.2 | 72.5 | 67.0 |
| kit_row_dc, with the shunt | 82.9 | 77.4 | 78.6 | 83.3 |

The two kit-row pairs ran at the same time on two cores of a loaded machine, so KLU is not shown to be faster there.

### The resistive netlist of bp_term

The figures of term_standby and term_pwrseq agreed on every extraction that was run, but the netlist of `bp_term` extracted with wire resistance has its nodes ordered afresh by Magic on every extraction, and KLU's pivoting follows that order. On one of two extractions KLU's operating point of term_dc fell back to a transient, and `make characterise` at 79ed25c stopped on pin_cap_bp_term at tt, whose KLU operating point failed gmin and source stepping on that run's extraction and read padp 0.9499 pF against 1.0287 pF. The project's runner stops on that warning, but signoff runs such a deck without a note. Every deck on that netlist therefore keeps Sparse 1.3, and only the lean steps of term_pwrseq remain of its savings (56.3 s at tt and 82.5 s at ss with Sparse on extraction 2, against 385.5 s and 212.2 s for the fine deck on extraction 1).

### Operating points of the resistive bp_term netlist

The decks on the resistive netlist of `bp_term` allow 1000 Newton steps for an operating point (`.option itl1=1000`). On the extractions of 2b5840e and e6d70fa the plain Newton attempt of these decks fails and spends all 1000 steps before ngspice turns to gmin stepping, which then converges. term_dc, term_standby, term_pwrseq, the charge deck of the pin capacitances and the AC deck of `tests/cases/pin_cap_ac.sp` therefore skip the plain attempt (`.option noopiter`) and keep the limit for the stepping.

Each of the 16 term decks of the signoff run of e6d70fa ran again from its run folder with `.option noopiter` added, four at a time on cores 0, 1, 4 and 5 beside other jobs, and the first runs of the same folders ran the same way. Every printed figure agreed within 1e-6 µA, r_ohm to six digits, and no deck fell back to a transient operating point. The 16 decks took 280 s against 794 s.

| deck | with the plain attempt (s) | noopiter (s) |
|---|---|---|
| term_dc ss, vcm 0.05, 1.2, 1.8, 2.35 | 42.0, 3.3, 45.1, 47.8 | 4.5, 6.5, 3.7, 4.7 |
| term_dc tt, vcm 0.05, 1.2, 1.8, 2.35 | 3.9, 26.2, 4.4, 6.5 | 4.8, 8.3, 7.5, 6.2 |
| term_pwrseq ss, tt | 121.9, 125.9 | 63.3, 68.9 |
| term_standby ss, 25 °C, 125 °C | 21.1, 19.9, 16.6 | 17.8, 16.1, 17.1 |
| term_standby tt, 25 °C, 125 °C | 115.6, 119.5, 74.8 | 16.0, 16.2, 18.6 |

On an extraction of e6d70fa, the charge deck of the pin capacitances read the same at ss and 0.13 % lower for padp and padn and 0.29 % lower for en at tt, and the AC test took 39 s against 80 s. The bias benches keep the plain attempt. With noopiter, bias_start at tt 125 °C read a start time of 0.894 µs against 0.928 µs, 3.7 % apart, on the same run folder.

## Transients

Each change was compared with the fine deck at the slower of tt and ss for that bench (tt for term_pwrseq and bias_start, ss for bias_pwrseq), and also at the other corner. Both runs use KLU. The fine figures are those of the KLU rows of the solver table.

| bench | case | fine | lean |
|---|---|---|---|
| term_pwrseq | vdd loss while enabled | 2 ns step limit, run to 4.1 µs | 20 ns limit, marker corners every 20 ns from 2.99 to 4.02 µs, run to 4.02 µs |
| term_pwrseq | iovdd ramp of 10 ns | 2 ns | unchanged |
| term_pwrseq | iovdd ramp of 1 ms | 200 ns | 5 µs |
| bias_pwrseq | vdd loss while enabled | 5 ns, run to 21.01 µs | 100 ns limit, marker corners every 20 ns from 19.99 to 21.02 µs, run to 21.02 µs |
| bias_pwrseq | iovdd ramp of 10 ns | 2 ns | unchanged |
| bias_pwrseq | iovdd ramp of 1 ms | 200 ns | 5 µs |
| bias_start | iovdd ramp of 10 ns, en rising at 3.0 and 3.6 V, vdd rising late | 5 ns | 10 ns |
| bias_start | iovdd ramp of 1 µs | 5 ns | unchanged |
| bias_start | iovdd ramp of 1 ms | 200 ns | two runs at 5 µs; the second has corners on the ramp's own line every 400 ns from 15 µs before to 5 µs after the start that the first run found |

A marker is a voltage source on its own node (`vmark mark 0 pwl(...)` with 1 MΩ to ground), whose PWL corners, set from a `.control` loop, are breakpoints. After each breakpoint ngspice cuts the next step to a tenth of the interval, so corners every 20 ns give steps of 2 to 8 ns there, and the marker is reset before the next case. The corners of the second slow-ramp run lie on the ramp, so the stimulus is unchanged.

| bench | corner | at | fine KLU (s) | lean KLU (s) | fine figures | lean figures | largest difference (share of tolerance) |
|---|---|---|---|---|---|---|---|
| term_pwrseq | tt | - | 113.3 | 21.4 | iovdd_ua 4.87986e-06, iovdd_ua 3.19628e-05, iovdd_ua 3.33806e-06 | iovdd_ua 1.07602e-05, iovdd_ua 3.19628e-05, iovdd_ua 4.00083e-06 | iovdd_ua: 5.88e-06 (0.01) |
| term_pwrseq | ss | - | 96.4 | 33.3 | iovdd_ua 0.00789604, iovdd_ua 0.00799176, iovdd_ua 0.00454594 | iovdd_ua 0.00758413, iovdd_ua 0.00799176, iovdd_ua 0.00454356 | iovdd_ua: 0.000312 (0.31) |
| bias_pwrseq | ss | - | 25.1 | 5.4 | iovdd_ua 0.00189286, iovdd_ua 0.00303166, iovdd_ua 0.00215015, iovdd_ua 0.0014285 | iovdd_ua 0.00189374, iovdd_ua 0.00303166, iovdd_ua 0.00214968, iovdd_ua 0.00142977 | iovdd_ua: 1.27e-06 (0.00) |
| bias_pwrseq | tt | - | 30.8 | 9.1 | iovdd_ua 0.000340766, iovdd_ua 0.00114717, iovdd_ua 0.00133395, iovdd_ua 3.14202e-05 | iovdd_ua 0.000323711, iovdd_ua 0.00114717, iovdd_ua 0.00147425, iovdd_ua 3.16702e-05 | iovdd_ua: 0.00014 (0.14) |
| bias_start | tt | temp=-40 | 86.3 | 41.0 | iref_ua 49.5664, start_us 0.268715, iref_ua 49.5742, start_us -0.323417, iref_ua 49.5734, start_us -521.556, iref_ua 49.586, start_us 0.288368, iref_ua 49.5429, start_us 0.277863, iref_ua 49.5761, start_us 0.124529 | iref_ua 49.5977, start_us 0.269424, iref_ua 49.5742, start_us -0.323417, iref_ua 49.5735, start_us -521.551, iref_ua 49.5786, start_us 0.289487, iref_ua 49.5776, start_us 0.278176, iref_ua 49.6256, start_us 0.125557 | start_us: 0.00103 (0.83) |
| bias_start | tt | temp=125 | 73.6 | 28.5 | iref_ua 49.8574, start_us 0.375879, iref_ua 49.8587, start_us -0.243045, iref_ua 49.8568, start_us -615.27, iref_ua 49.8562, start_us 0.398594, iref_ua 49.8564, start_us 0.384375, iref_ua 49.858, start_us 0.22122 | iref_ua 49.8519, start_us 0.376266, iref_ua 49.8587, start_us -0.243045, iref_ua 49.8568, start_us -615.221, iref_ua 49.8553, start_us 0.398571, iref_ua 49.89, start_us 0.384993, iref_ua 49.8558, start_us 0.221121 | start_us: 0.000618 (0.16) |
| bias_start | ss | temp=-40 | 45.8 | 35.6 | iref_ua 44.9605, start_us 0.490791, iref_ua 44.9652, start_us -0.062074, iref_ua 44.9644, start_us -459.299, iref_ua 44.9699, start_us 0.511935, iref_ua 45.0173, start_us 0.48873, iref_ua 44.9748, start_us 0.460977 | iref_ua 44.9909, start_us 0.491863, iref_ua 44.9652, start_us -0.062074, iref_ua 44.9645, start_us -459.293, iref_ua 44.9479, start_us 0.513047, iref_ua 44.9983, start_us 0.489337, iref_ua 44.9919, start_us 0.45783 | start_us: 0.00315 (0.68) |
| bias_start | ss | temp=125 | 45.1 | 39.4 | iref_ua 45.2492, start_us 0.609426, iref_ua 45.239, start_us 0.016145, iref_ua 45.2369, start_us -570.317, iref_ua 45.243, start_us 0.621227, iref_ua 45.2558, start_us 0.596942, iref_ua 45.2391, start_us 0.452906 | iref_ua 45.2488, start_us 0.610846, iref_ua 45.239, start_us 0.016145, iref_ua 45.2369, start_us -570.564, iref_ua 45.2324, start_us 0.620726, iref_ua 45.2534, start_us 0.598045, iref_ua 45.2371, start_us 0.453154 | start_us: 0.00142 (0.23) |

The largest lean difference is the sixth start time of bias_start at tt −40 °C, 0.83 % of the figure.

Steps that were tried and not used, each on the deck at 88c8215 with KLU:

| bench and corner | change | result |
|---|---|---|
| term_pwrseq tt | vdd loss at 20 ns, run to 4.02 µs, no marker | iovdd_ua 0.00242494 against 4.87986e-06 (2.4 times the tolerance) |
| term_pwrseq tt | vdd loss at 5 ns, no marker | iovdd_ua 0.000461838, within the tolerance, 32.5 s against 21.4 s with the marker |
| term_pwrseq tt | 10 ns ramp at 10 ns, run to 1.11 µs | printed "Error: the gate came up on after the fast ramp" |
| bias_pwrseq ss | vdd loss at 100 ns, run to 21.01 µs | the average over 20.96 to 21.01 µs failed as out of interval |
| bias_pwrseq ss | vdd loss at 100 ns, run to 21.02 µs | iovdd_ua 0 against 0.00189286 |
| bias_pwrseq ss | vdd loss at 20 ns | iovdd_ua 0.00768711 |
| bias_pwrseq ss | vdd loss at 10 ns | iovdd_ua 0.00193988, within the tolerance, 14.2 s against 5.4 s with the marker |
| bias_start tt −40 °C | fast starts at 20 ns | sixth start_us 0.126592 against 0.124529 (1.66 %) |
| bias_start tt −40 °C | fast starts at 50 ns | first start_us 0.28112 against 0.268715 (4.6 %) |
| bias_start, stand-in of tests/cases | 1 ms ramp in one run at 5 µs | slow start −99.9931 µs against the hand figure −103.7580 µs, outside the 0.05 µs band of test_stand_in_start_matches_the_hand_figure |
| bias_start ss | every fast start at 10 ns | second start_us −0.06102 against −0.062074 at −40 °C (1.7 %) and 0.017094 against 0.016145 at 125 °C (5.9 %) |
| bias_start, four points | marker corners every 20 ns over 3 µs after each edge, 20 ns elsewhere | tt −40 °C within 0.22 % in 27.0 s, but the second start at ss moved 4 % and 8.9 % |

## Sums

The sums below add the single-core times of the decks in the tables above, on extraction 1, for the points that signoff runs (the 60 mismatch samples of bias_dc excepted, of which six were timed). They are not a CI time, because signoff runs two decks at a time and extracts the cells first.

| bench | decks | at 88c8215, Sparse, fine steps (s) | at 9333afe (s) |
|---|---|---|---|
| term_dc | 8 | 40.6 | 40.6 (Sparse) |
| term_standby | 6 | 136.2 | 80.9 |
| term_pwrseq | 2 | 597.7 | 54.7 |
| bias_dc | 18 | 18.7 | 13.9 |
| bias_start | 4 | 488.6 | 144.5 |
| bias_standby | 4 | 4.0 | 3.4 |
| bias_pwrseq | 2 | 112.0 | 14.5 |
| all seven benches | 44 | 1397.8 | 352.5 |
| pin_cap_bp_term and pin_cap_bp_bias | 4 | 138.4 | 58.8 |

## Planted copies and tests

| check | command | result |
|---|---|---|
| fault bias_no_start | `patch -p1 < tests/faults/bias_no_start.patch` on a copy of 88c8215 with the bias_start deck of f1a0602, then `taskset -c 2,3 make cell CELL=bp_bias` and `taskset -c 2,3 signoff sim signoff/bondpitch.toml bias_start` | row bias_start missed, 24 of 24 values outside, −0.00501 to 0.01002 µA, at tt and ss, −40 and 125 °C |
| stuck-core copies, start tests, stand-in and waveform tests | `taskset -c 3 .venv/bin/python -m pytest -s tests/test_bias_start.py tests/test_bias_start_time.py` at f1a0602 | all passed, 2 min 11 s; planted copies at most 0.0013 µA (schematic, tt and ss) and 0.00067 µA (extracted, tt) |
| the same after 35c046a | `taskset -c 2 .venv/bin/python -m pytest -s tests/test_bias_start.py tests/test_bias_start_time.py tests/test_bias_benches.py` | 36 passed in 172 s |
| stand-in tests after 35c046a | `taskset -c 3 .venv/bin/python -m pytest -s tests/test_bias_start_time.py -k stand_in` | passed; slow start −103.7710 µs against −103.7580 µs by hand |
| characterisation, hand calculations, unit gates, vdd-rise copy | `taskset -c 2 .venv/bin/python -m pytest -s tests/test_characterise.py tests/test_term_hand.py tests/test_bias_hand.py tests/test_bias_benches.py tests/test_vdd_rise.py` at d1bf50f | 59 passed in 185 s |
| signoff's composition | `taskset -c 3 signoff sim signoff/bondpitch.toml BENCH -j 1 --out build/solver/BENCH` at 35c046a | bias_start, bias_pwrseq, term_pwrseq and term_standby met their rows at tt and ss; `.option klu` and the marker lines stood in every composed deck, and each log names KLU. The term_pwrseq and term_standby logs had no failed stepping; bias_start needed true gmin stepping at −40 °C as above |
| the project's corner runner | `taskset -c 2,3 .venv/bin/python -m bondpitch.bench.corners bp_term bp_bias` at 9333afe, on the netlists of `make extract` | all 72 runs at ff −40 and 125 °C, sf, fs and ss −40 °C, tt and ss 125 °C ended without a runner error, 266 values in 4 min 58 s; bias_start needed true gmin stepping at every −40 °C corner with KLU |

The vdd-rise copy runs `tests/cases/term_vdd_rise.sp`, which no commit here changed. No test reads term_pwrseq or bias_pwrseq.

## Open points

- The deck's own check of a stuck or wrongly enabled gate in term_pwrseq and bias_pwrseq printed no error in any lean run, but no planted copy reads either bench, so the lean steps of those two were compared with the fine run only.
- KLU ran without a failed stepping on four extractions of `bp_term` for term_standby and term_pwrseq (the two of the solver table, those of the signoff sim runs at 35c046a and that of `make extract` under the corner runner), and failed on one of two for term_dc. Because every extraction orders the netlist anew, a later one can still fail where these did not. Signoff runs a deck whose operating point fell back to a transient without a note, while the project's runner stops on it.
- Of the 30 mismatch samples a corner of bias_dc, three were timed with each solver.
- The four array benches (abut_dc, kit_dc, line_abut_dc, line_kit_dc), bias_share.sp, bias_step.sp and the decks under `tests/cases/` were left as they were.
