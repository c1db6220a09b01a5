# Simulation steps and times

## Step sizes of the long transients

The gain transient runs with a 4 ps largest step. It was checked by halving the step on the same deck and corner, and the figure moved by far less than 0.05 dB.

| Bench | Corner | Netlist | Figure at 8 ps | at 4 ps | at 2 ps |
|---|---|---|---|---|---|
| gain | ss_cold | schematic, R0 = 2.4 kohm, before the park pair and PMOS pair were resized | 16.345 dB | 16.386 dB | 16.376 dB |
| power | tt | extracted core, 96/0.35 PMOS pair | | 4.2715 mW | 4.2706 mW |
| power | tt | extracted core, 64/0.25 PMOS pair (commit 8eb8834) | 4.2772 mW | 4.2757 mW | |
| op, running LO | tt | parts' schematics (commit 8eb8834) | | share 88.768 %, headroom 225.54 mV | share 88.761 %, headroom 225.81 mV |
| op, running LO | ss_cold | parts' schematics (commit 8eb8834) | | share 84.434 %, headroom 178.47 mV | share 84.426 %, headroom 178.73 mV |
| rectification | tt | extracted core, 64/0.25 PMOS pair | | a2_seen 5.0717 mA/V2, ratio 1.0097 | a2_seen 5.0656 mA/V2, ratio 1.0082 |

The power bench now runs at 8 ps, which moves its figure by 0.04 % against a row with 14 % of margin. The op bench's 20 ns running-LO transient runs at 4 ps. Its share and headroom are printed beside the static and park figures, which set both rows and come from the operating point, so the rows do not move at all.

The rectification bench, the noise bench's gain transient and the agreement bench's run of the gain deck use 8 ps, to keep CI's CPU time within its budget once the model and agreement benches came in. At tt, 8 ps (commit 307433a) against 4 ps (the sign-off run of commit b21ba50, the same decks otherwise) moved the rectification bench's ratio from 1.2257 to 1.2284 and a2_seen from 5.3638 to 5.3696 mA/V2, and the noise figure from 34.728 to 34.887 nV/rtHz (`signoff sim signoff/huenull.toml rectification --corner tt` and the same for noise). None of these rows needs the gain to 0.05 dB. The model's tones deck uses 8 ps as well (doc/model.md).

Going from 4 ps to 2 ps moves the gain by 0.010 dB, a2_seen by 0.01 dB and the power by 0.02 %. The 8 ps step moves the gain by 0.041 dB from 4 ps, which is too close to 0.05 dB to keep. The earlier runs were made by ngspice on the decks that `signoff sim` wrote, with only the `tran` line changed. The power and op rows of commit 8eb8834 are `signoff sim` runs of the bench with its `tran` line changed.

The calibration and comparator benches' steps are covered under CI's CPU budget below. The start-up and park benches were not part of this check.

## Loop gain of the common-mode loop

The cmfb bench (benches/cmfb.tcl around the deck benches/cmfb.sp) breaks the loop at the gates of the PMOS pair, the one point that both the static-LO loop and the park loop pass through. It copies the sign-off's netlist, finds every sg13_lv_pmos between SP or SN and SDP or SDN (the pair, in the extracted core or in the transconductor's schematic alike), and moves their gates from PG to a new node, BREAKG. A source VBREAK joins BREAKG to PG again, and a current source IBREAK drives PG. Two .ac runs give the loop gain with the loading of both sides, as in Middlebrook's double injection in Tian's two-run form: with VBREAK at 1, T_v = (1 - v_BREAKG)/v_BREAKG, and with IBREAK at 1, T_i = (1 - i_g)/i_g, where i_g is the current into the gates. Then T = (T_v T_i - 1)/(T_v + T_i + 2). The static-LO state and the park state each take these two runs on one instance, so a mismatch sample is the same core in all four. The attenuation is |1 + T| at 1 MHz, by which the loop reduces a common-mode current injected at SP and SN.

A planted fault that opens the loop reads 0 dB. With the pair's gates on VREFO (pmos_gates_fixed), the bench breaks the loop at VREFO, which returns nothing. With the amplifier's inputs swapped (cmfb_inputs_swapped), the static-LO loop latches and has no gain left. Neither prints a phase margin (`signoff sim signoff/huenull.toml cmfb --corner tt --samples 0` on copies of the tree that brought this bench, with each patch applied and `make layout` run).

The bench used to take T from two runs with a common-mode current injected at SP and SN, with PG held at AC ground and with the loop closed (Blackman's impedance formula at the sensed node). At commit 4bb2a8a without mismatch, that ratio read 52.98 degrees at tt and 50.88 at ff_hot, where the break reads 50.60 and 48.48.

## CI's CPU budget

CI must end within 120 minutes on a machine that may have only 2 cores, so the whole of .ci/run must stay within 180 CPU-minutes. We aim at about 150 with the two-tone bench in, so that a slower host still fits. .ci/run prints the total on its last line (`CI time: ... CPU-minutes`, user plus system CPU over 60). The CI run of commit be952d0 read 12,142 s of user CPU (202 CPU-minutes), and the run of f2e4392, with the same benches and figures, 10,608 s (177), so one host can be about 15 % slower than another.

The cuts below keep every row, limit, corner and mismatch sample, and every bench still runs the netlists it ran before (the extracted core wherever it did). Each was run at tt, once on the tree of commit 8eb8834 and once with the change, side by side so that both met the same load from other jobs, with `signoff sim signoff/huenull.toml BENCH --corner tt --samples 0 -j 1 --out FOLDER`. The seconds are the user CPU of that command. All figures are from the extracted core, bias, preamp and latch as in CI, except the comparator's, which has no core.

| Change | Figures at tt before | after | CPU before | after |
|---|---|---|---|---|
| The planted pmos_gates_fixed fault is caught by cmfb_attenuation, in place of iip2 | attenuation 37.15 dB, clean tree | 0 dB, on a copy with the patch (its loop is open, and the phase margin is not printed) | the model bench at 3 corners and 8 samples, 1,497 s in the CI run of f2e4392 | the cmfb bench at 3 corners, 9.6 s at tt |
| Calibration: the logic's clock stops 65 cycles after START is taken, 2 ns largest step in place of 1 ns, trtol back to 7, and the window means taken off in the imbalance and conversion measures | imbalance before trim -64.288 dB, after -64.262 dB, operating conversion -60.557 dB, 60 cycles, code 31 | -64.138 dB, -64.270 dB, -60.563 dB, 60 cycles, code 31 | 96.5 s | 50.8 s |
| Comparator: offset search over +-0.8 mV in 6 decisions (was +-1.6 mV in 7, the same 25 uV grid), trtol back to 7, 2 ns largest step | offset -0.0125 mV, latch delay 1.0996 ns, preamp gain 52.992, no wrong decision | -0.0125 mV, 1.0956 ns, 52.994, none | 24.9 s | 13.6 s |
| Model: the comparator deck's search over +-0.8 mV in 5 decisions (was +-1.6 mV in 6, the same 50 uV grid), trtol 7 and 2 ns as above | samples 1 and 2: comparator offset -0.025 and 0.075 mV, IIP2 84.960 and 84.348 dBm | the same, every printed figure equal | 21.7 s for the deck | 9.7 s (the whole model run about 62 s before) |
| Op: running-LO transient at 4 ps (was 2 ps) | see the step sizes above; rows 84.785 % and 209.84 mV | rows unchanged | 288 s with ss_cold | 176 s with ss_cold |
| Power: 8 ps (was 4 ps) | 4.2757 mW | 4.2772 mW | 166 s | 106 s |

The fault's runs were the cmfb bench on this tree and on a copy of commit 8eb8834 with tests/faults/pmos_gates_fixed.patch applied and `make rtl layout` run there. The fault still moves a figure of the model, as the specification asks of one circuit fault: the model read 18.2 to 30.7 dBm of IIP2 under it over all 24 samples in the CI run of f2e4392, where it was aimed at iip2. The model's runs were `signoff sim signoff/huenull.toml model --corner tt --samples 2`, and its deck times come from running the comparator deck of each run folder again side by side. The op runs took tt and ss_cold together (`--corner tt,ss_cold`), one tree after the other.

The calibration change was also run at tt samples 1 to 3 (`--samples 3`), since the nominal circuit has no imbalance worth the name:

| tt sample | Before trim (dB), before / after | After trim (dB) | Operating conversion (dB) | Code | Cycles |
|---|---|---|---|---|---|
| 1 | -66.83 / -69.71 | -69.784 / -69.786 | -19.59 / -19.57 | 32 / 32 | 60 / 60 |
| 2 | -59.02 / -58.90 | -75.510 / -75.515 | -23.13 / -23.11 | 31 / 31 | 60 / 60 |
| 3 | -71.44 / -71.76 | -60.325 / -60.326 | -43.06 / -42.95 | 33 / 33 | 60 / 60 |

Only the imbalance before trim moves by more than 0.1 dB, and the old figure was the wrong one. The old measure correlated the whole signal, DC level included (the differential sits at 1.9 mV at sample 1), and meas avg does not integrate exactly from and to the window's edges, so part of that level leaked into the product, by an amount that depends on where the time points fall. We wrote sample 1's waveforms from both runs and correlated them in a script, interpolated exactly at the window edges, and both give -69.69 dB before trim. With the mean taken off first, the measure reads within 0.02 dB of that. A larger step makes the leak worse, which is why the 2 ns step came with the measure fix. The sign-off runs before this change (the README and the datasheet) printed the imbalance before trim with the old measure.

The comparator change was also run at tt samples 1 to 4 (`--samples 4`). The offsets (-0.0375, 0.0875, 0.0125 and 0.0625 mV) and decisions were equal, the preamp gain moved by 0.01 % at most and the latch delay by 4.5 ps at most (1.1192 to 1.1147 ns), against a 5 ns limit.

## Bench times

doc/scripts/bench_times.tcl writes the table below from sign-off run folders: `tclsh doc/scripts/bench_times.tcl -ci CI_LOG build/signoff/huenull build/signoff/mixer_core`. It takes each run's seconds from its deck to the end of its log, adds the runs of the planted faults, and with `-ci` adds the rest of CI (builds, tests, DRC, LVS, extraction and signoff's own work) as the CI log's CPU total less the runs. Each run is one single-threaded ngspice, or one command bench that runs its decks one after another, so on a machine with a core for each run its seconds are its CPU time.

The table is that of `bash .ci/run` of commit b6ea947 in a fresh clone, with an empty HOME, on 8 cores: 1449 s elapsed, 8,817 s of user and 59 s of system CPU, 147.9 CPU-minutes in all, as .ci/run printed it. The table was written from that run's folders with `-ci` on its log. The two-tone bench's three runs at tt take 25.1 CPU-minutes of it, about 500 s each. Before that run we estimated this tree at 140 CPU-minutes from single-bench runs on the host of commit f2e4392; the host of commit be952d0, about 15 % slower, would read about 156.

`bash .ci/run` of commit 701575a (the loop's present compensation and the cmfb bench's break, with 39 cmfb runs in place of 27) read 1949 s elapsed and 202.6 CPU-minutes on 8 cores, over the 180 CPU-minute budget. Its host was slower: the power bench alone at tt took 142.8 s of user CPU there on commit 669af47, whose power deck and netlist equal b6ea947's, against 108 s in the table below, a factor of 1.32. Every bench of that run took 25 to 40 % longer than in the table, and 202.6 CPU-minutes over 1.32 gives about 153 on the host of the table. The budget is open in signoff/pending (ci_cpu_budget).

| Configuration or fault | Bench | Runs | Seconds at each corner | CPU-minutes |
|---|---|---|---|---|
| huenull | agreement | 3 | ff_hot 264, ss_cold 291, tt 260 | 13.6 |
| huenull | bandwidth | 3 | ff_hot 1, ss_cold 4, tt 1 | 0.1 |
| huenull | bias | 3 | ff_hot 1, ss_cold 0, tt 0 | 0.0 |
| huenull | bias_startup | 3 | ff_hot 2, ss_cold 3, tt 2 | 0.1 |
| huenull | calibration | 24 | ff_hot 355, ss_cold 367, tt 370 | 18.2 |
| huenull | cmfb | 27 | ff_hot 46, ss_cold 44, tt 54 | 2.4 |
| huenull | comparator | 27 | ff_hot 121, ss_cold 117, tt 119 | 6.0 |
| huenull | cosim | 1 | tt 33 | 0.6 |
| huenull | flow | 1 | tt 72 | 1.2 |
| huenull | gain | 3 | ff_hot 375, ss_cold 389, tt 375 | 19.0 |
| huenull | legs | 24 | ff_hot 3, ss_cold 3, tt 2 | 0.1 |
| huenull | logic | 1 | tt 1 | 0.0 |
| huenull | model | 24 | ff_hot 448, ss_cold 515, tt 447 | 23.5 |
| huenull | noise | 3 | ff_hot 223, ss_cold 246, tt 220 | 11.5 |
| huenull | op | 3 | ff_hot 61, ss_cold 92, tt 65 | 3.6 |
| huenull | park | 3 | ff_hot 9, ss_cold 12, tt 9 | 0.5 |
| huenull | power | 1 | tt 108 | 1.8 |
| huenull | rectification | 3 | ff_hot 299, ss_cold 329, tt 292 | 15.3 |
| huenull | startup | 3 | ff_hot 9, ss_cold 9, tt 9 | 0.5 |
| huenull | trim | 3 | ff_hot 2, ss_cold 1, tt 1 | 0.1 |
| huenull | two_tone | 3 | tt 1669 | 27.8 |
| fault cmfb_inputs_swapped | cmfb | 3 | ff_hot 5, ss_cold 5, tt 4 | 0.2 |
| fault comparator_inverted | logic | 1 | tt 1 | 0.0 |
| fault pmos_gates_fixed | cmfb | 3 | ff_hot 4, ss_cold 4, tt 4 | 0.2 |
| mixer_core | pair_symmetry | 3 | ff_hot 0, ss_cold 0, tt 0 | 0.0 |
| mixer_core | sp_cap | 3 | ff_hot 13, ss_cold 22, tt 8 | 0.7 |
| rest of CI | builds, tests, DRC, LVS, extraction, signoff itself | | | 0.9 |
| all | | | | 147.9 |

The rest of CI comes out at only 1 CPU-minute, which is too little for the builds, DRC and LVS, because a run's seconds are wall time and run a little ahead of its CPU time. The total is the CI log's own, so it holds even where the split does not.
