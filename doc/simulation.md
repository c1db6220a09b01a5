# Simulation steps and times

## Step sizes of the long transients

The gain and power transients run with a 4 ps largest step. Each was checked by halving it on the same deck and corner, and the figure moved by far less than 0.05 dB.

| Bench | Corner | Netlist | Figure at 8 ps | at 4 ps | at 2 ps |
|---|---|---|---|---|---|
| gain | ss_cold | schematic, R0 = 2.4 kohm, before the park pair and PMOS pair were resized | 16.345 dB | 16.386 dB | 16.376 dB |
| power | tt | extracted core, 96/0.35 PMOS pair | | 4.2715 mW | 4.2706 mW |
| rectification | tt | extracted core, 64/0.25 PMOS pair | | a2_seen 5.0717 mA/V2, ratio 1.0097 | a2_seen 5.0656 mA/V2, ratio 1.0082 |

The rectification bench, the noise bench's gain transient and the agreement bench's run of the gain deck use 8 ps, to keep CI's CPU time within its budget once the model and agreement benches came in. At tt, 8 ps (commit 307433a) against 4 ps (the sign-off run of commit b21ba50, the same decks otherwise) moved the rectification bench's ratio from 1.2257 to 1.2284 and a2_seen from 5.3638 to 5.3696 mA/V2, and the noise figure from 34.728 to 34.887 nV/rtHz (`signoff sim signoff/huenull.toml rectification --corner tt` and the same for noise). None of these rows needs the gain to 0.05 dB. The model's tones deck uses 8 ps as well (doc/model.md).

Going from 4 ps to 2 ps moves the gain by 0.010 dB, a2_seen by 0.01 dB and the power by 0.02 %. The 8 ps step moves the gain by 0.041 dB from 4 ps, which is too close to 0.05 dB to keep. The runs were made by ngspice on the decks that `signoff sim` wrote, with only the `tran` line changed.

The calibration bench (100 ps smallest, 1 ns largest step, static LO), the op bench's 20 ns running-LO transient (2 ps) and the start-up and park benches were not part of this check.

## Loop gain of the common-mode loop

The cmfb bench runs on the whole circuit with the extracted core, whose flat netlist leaves no place to break the loop at PG. A unit common-mode current is injected into SP and SN, and the sensed node (the loads' common mode with static LO, SP and SN at park) is read twice on the same instance: with the loop closed, and with PG held at AC ground by a source at PG's own closed-loop level through 1 mohm. The sensed node is the only way round the loop, so by Blackman's impedance formula the closed response is the held one over 1 + T, and T comes out with its phase. A latched loop gives T near zero and fails the attenuation row, which is how the planted cmfb_inputs_swapped fault is caught. With static LO the held run sends all but the transconductor's own share of the injected current into the switches, so the attenuation printed is a lower bound of the injected current over the current that reaches the loads.

The method was compared with the earlier Middlebrook double injection at PG, which needs the parts' schematics, at the three CI corners without mismatch (`signoff sim signoff/huenull.toml cmfb --schematic` for the held-and-closed deck, and the earlier deck as of commit ca3ab39 run beside it on the same tree). The two rigs differ in the baseband load (whole circuit with its preamp against two MIM caps).

| Corner | Loop gain at 1 kHz, held / Middlebrook | Phase margin, static LO, held / Middlebrook | Phase margin, park | 1 + T at 1 MHz, static LO |
|---|---|---|---|---|
| tt | 43.05 / 43.05 dB | 58.5 / 56.3 deg | 99.8 / 95.2 deg | 39.1 / 39.0 dB |
| ff_hot | 42.45 / 42.45 dB | 57.0 / 54.4 deg | 91.8 / 88.4 deg | 39.0 / 38.9 dB |

At ss_cold the comparison run held PG with a 1 F capacitor, and the static-LO operating point there needed ngspice's transient fallback, in which the capacitor pinned PG near 0 V. That is why the hold is now a source at the closed-loop level. On the extracted core the bench reads 53.9, 53.8 and 52.1 degrees and 37.1, 38.2 and 35.8 dB at tt, ss_cold and ff_hot (no mismatch, same command without `--schematic`).

## Bench times

Seconds of each bench at each corner in the CI run of commit f2e4392 (`tclsh doc/scripts/bench_times.tcl build/signoff/huenull/spec`, which writes the table below). Each run is one single-threaded ngspice, or one command bench that runs its decks one after another. That run took 2106 s on 8 cores, with 10,608 s of user CPU in all (about 177 CPU-minutes), faults and the drawn core's configuration included. The model bench runs again under the planted pmos_gates_fixed fault, so it counts twice in the CPU time.

| Bench | Corner | Runs | Seconds |
|---|---|---|---|
| agreement | ff_hot | 1 | 260 |
| agreement | ss_cold | 1 | 286 |
| agreement | tt | 1 | 260 |
| bandwidth | ff_hot | 1 | 1 |
| bandwidth | ss_cold | 1 | 3 |
| bandwidth | tt | 1 | 1 |
| bias | ff_hot | 1 | 1 |
| bias | ss_cold | 1 | 0 |
| bias | tt | 1 | 0 |
| bias_startup | ff_hot | 1 | 2 |
| bias_startup | ss_cold | 1 | 3 |
| bias_startup | tt | 1 | 3 |
| calibration | ff_hot | 8 | 803 |
| calibration | ss_cold | 8 | 813 |
| calibration | tt | 8 | 785 |
| cmfb | ff_hot | 9 | 43 |
| cmfb | ss_cold | 9 | 43 |
| cmfb | tt | 9 | 51 |
| comparator | ff_hot | 9 | 262 |
| comparator | ss_cold | 9 | 268 |
| comparator | tt | 9 | 244 |
| cosim | tt | 1 | 36 |
| flow | tt | 1 | 78 |
| gain | ff_hot | 1 | 392 |
| gain | ss_cold | 1 | 402 |
| gain | tt | 1 | 395 |
| legs | ff_hot | 8 | 3 |
| legs | ss_cold | 8 | 3 |
| legs | tt | 8 | 3 |
| logic | tt | 1 | 2 |
| model | ff_hot | 8 | 476 |
| model | ss_cold | 8 | 511 |
| model | tt | 8 | 510 |
| noise | ff_hot | 1 | 211 |
| noise | ss_cold | 1 | 246 |
| noise | tt | 1 | 222 |
| op | ff_hot | 1 | 105 |
| op | ss_cold | 1 | 127 |
| op | tt | 1 | 101 |
| park | ff_hot | 1 | 8 |
| park | ss_cold | 1 | 11 |
| park | tt | 1 | 8 |
| power | tt | 1 | 170 |
| rectification | ff_hot | 1 | 283 |
| rectification | ss_cold | 1 | 311 |
| rectification | tt | 1 | 289 |
| startup | ff_hot | 1 | 9 |
| startup | ss_cold | 1 | 10 |
| startup | tt | 1 | 10 |
| trim | ff_hot | 1 | 1 |
| trim | ss_cold | 1 | 2 |
| trim | tt | 1 | 2 |
| all | | | 9069 |
