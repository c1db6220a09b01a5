# Calibration logic notes

## Outputs read as unknown in d_cosim

The first co-simulation showed every output that should be 1 as U. Digital nodes were named like the analog nodes after the dac_bridges (t5_d against T5_D), and ngspice folds case, so each pair became one node driven from both sides. The digital nodes now end in _bit.

## Output edges spread by hundreds of ps

With a 0.5 ns step the measured output delays ranged from 164 ps to 605 ps. A bridge only sees a threshold crossing at an analog time point, so the step sets the timing error. A 50 ps step gives delays consistent to 1 ps and takes about 50 s for 3.2 us.

## Outputs before the first clock edge

In d_cosim the outputs start at 0 and take their reset values (trim = 32) only at the first clock edge, because rst_n is low from time 0 and the reset branch first runs at a clock edge. This is a property of the co-simulation, not of the logic. A bench that needs the reset code from time 0 could start rst_n high for a few ns, which has not been tried.

## Calibrated loads worse than before trim

In a sign-off run with the N-side half-step shunt (`signoff run signoff/huenull.toml`, extracted core, not repeated here), 16 of the 24 samples came out of calibration with a larger load imbalance than they went in with (ff_hot sample 1 went from -67.5 dB to -48.1 dB). The row was met, but the trim was often doing harm. The cause is that the pre-trim imbalance is already small, -51 to -73 dB, which is 0.2 to 2.3 trim steps (one step is 0.122 % of R0, or -58.3 dB), while the decision errors are of the same size or larger. A sample whose balance lies within about half a step of the reset code can only lose.

The fixed half-step shunt was one of the terms, and the trim array now has a half unit on the P side instead (trim array notes). At the codes that the search reaches (27 to 39 in the sign-off run) the old offset was 0.44 to 0.60 of a step, so this term was never the large one. The large one is the comparator's offset in the circuit, which grows with the common-mode step that the test current makes at the preamp inputs, as the sections below show.

Runs of the calibration bench (extracted core with the logic, other blocks as schematics, 8 samples):

| Run | Untrimmed (dB) | Calibrated (dB) | Worse after trim | Final codes |
|---|---|---|---|---|
| tt, N-side half-step shunt, `signoff sim signoff/huenull.toml calibration --corner tt -j 1 --out /tmp/trim/base/cal_tt` on a copy of commit 2c1f3b1 | -65.4 to -51.6 | -69.6 to -55.0 | 2 of 8 | 30 to 35 |
| tt, half unit on P, `signoff sim signoff/huenull.toml calibration --corner tt -j 1 --out /tmp/trim/cal_tt` | -72.1 to -51.3 | -71.9 to -60.0 | 2 of 8 | 30 to 34 |
| ff_hot, half unit on P, `signoff sim signoff/huenull.toml calibration --corner ff_hot -j 2 --out /tmp/trim/cal_ff` | -75.4 to -50.7 | -69.3 to -50.4 | 3 of 8 | 28 to 35 |

The two tt runs have the same seed but different mismatch draws, because the core's device list changed, so they compare as sets only. The calibration bench now also prints the signed in-phase imbalance before and after trim (imbalance_untrimmed_pct, imbalance_trimmed_pct), which tells which code the search should have found. With the search's step s = 0.122 %, a pre-trim figure u puts balance at 32.5 + u / s in search codes, so the ideal final code is the integer part of that. At tt, 6 of 8 samples ended on that code, and samples 1 and 3 ended one code high, which needs a decision error of at least 0.16 and 0.37 of a step towards "P larger". At ff_hot, samples 1, 5 and 7 ended 3, 2 and 2 codes away, which needs errors of 2.2 to 3.2, -2.1 to -1.1 and -2.9 to -1.9 steps.

## Error budget at tt

One step is 2.92 ohm at code 32 (trim bench, tt). The comparator sees it as the step times the test current's common-mode step over R0. In tt sample 3 the common-mode step at the preamp inputs grew from 144 mV at the first decision to 206 mV at the last (an ngspice run of that sample's deck reading the step before each strobe), so the last decisions see about 0.25 mV a step rather than the 0.29 mV of 100 uA. At ff_hot sample 1 the same read gave 113 to 160 mV, or 0.19 mV a step.

| Term | Figure | Run | Sigma (steps) | Largest of 8 (steps) |
|---|---|---|---|---|
| Quantization, half unit on P | at most 0.503 of the step in the testbench model, share 0.504 to 0.507 at tt | trim bench, `tclsh tb/run.tcl` | 0.29 (uniform) | 0.51 |
| Quantization, earlier N-side shunt | offset 0.47 to 0.54 of a step over codes 30 to 35 | trim deck with the earlier cell | 0.29 | 0.54 |
| Test legs | sigma 0.042 %, -0.041 % to +0.087 % | `signoff sim signoff/huenull.toml legs --corner tt -j 1 --out /tmp/trim/legs_tt` (schematic) | 0.35 | 0.71 |
| Comparator with a 0.12 V test step | sigma 0.040 mV, -0.063 to +0.063 mV | `signoff sim signoff/huenull.toml comparator --corner tt -j 1 --out /tmp/trim/cmp_tt` (schematic) | 0.16 | 0.25 |
| Comparator with a 0.20 V test step | sigma 0.19 mV, -0.24 to +0.41 mV | the same on a copy of the bench with 0.20 V in place of 0.12 V | 0.76 | 1.65 |
| Quadrature part, which no resistor trims | 0.005 % to 0.028 % after trim | calibration bench, tt | | 0.23 |
| kT/C of the auto-zero caps | not simulated, since the transient has no noise | | | |

The root sum of squares with the comparator at its real common-mode step is 0.89 step, or 0.11 % (-59 dB), and three sigma is 2.7 steps (0.32 %, -49.8 dB). The measured in-phase residual after trim at tt had a sigma of 0.055 % (0.45 step) and a largest of 0.82 step (sample 3, -60.0 dB), within that budget. The limit of -40 dB is 1 %, or 8.2 steps.

At ff_hot the comparator bench gives a sigma of 0.067 mV with the 0.12 V step but 0.49 mV with 0.20 V (-0.56 to +1.16 mV, `signoff sim signoff/huenull.toml comparator --corner ff_hot -j 2` on the two versions of the bench), against 0.19 mV a step. That is 2.6 steps of sigma, which matches the errors of 2 to 3 steps seen in three of the eight ff_hot calibrations, and leaves the worst sample at -50.4 dB against -40 dB. The legs there are as at tt (sigma 0.041 %, `signoff sim signoff/huenull.toml legs --corner ff_hot -j 1 --out /tmp/trim/legs_ff`).

## Comparator offset in the circuit

To find which term moved ff_hot sample 1 (final code 35 against an ideal 32), its calibration deck was rerun in ngspice with the differential and common-mode steps read before each strobe. The trials at codes 34 and 35 put BBP 0.10 mV and 0.28 mV above BBN, which means R_P below R_N, and the comparator still answered "P larger". With the kit's mismatch turned off (mm_ok=0) on every preamp and latch device, and every other draw unchanged, the search ended on 32. With it turned off on the bias cell instead, the search still ended on 34. The same run of tt sample 3 (final code 33 against 32) decided code 33 wrong with 0.077 mV of input, and ended on 32 without the comparator's mismatch.

The comparator bench applies a 0.12 V common-mode step with 1.2 kohm, 16 pF load nodes, which was the first load. With R0 at 2.4 kohm the test current now makes 0.11 to 0.21 V at the decisions, and the auto-zeroed preamp converts part of that common-mode step into differential offset (1.16 mV for 0.20 V in the worst ff_hot sample, about 0.6 %). This conversion and the trim step both scale with the test current, so a smaller current would not help. The preamp's rejection of the test step, or a decision that cancels it, is what would shrink the budget.

## After the leg gate line and the two-stage preamp

Two faults sat under the figures above. The legs' gate line settled about 14 us after power-up, so the search ran with the legs at 25 to 55 % of their current and the comparator saw a step of 67 to 129 mV (bias notes). And the comparator bench stepped its inputs by 0.12 V, where the settled legs make about 0.24 V (preamp notes). With the gate line driven by its own amplifier and the preamp rebuilt for the full step, a `signoff run signoff/huenull.toml` of the cells of commit c713605 (extracted core, the other blocks as schematics) gave:

| Corner | Untrimmed (dB) | Calibrated (dB) | Worse after trim | Final codes |
|---|---|---|---|---|
| tt | -71.4 to -50.9 | -75.5 to -59.0 | 1 of 8 | 30 to 34 |
| ss_cold | -73.1 to -52.2 | -72.1 to -54.8 | 5 of 8 | 29 to 35 |
| ff_hot | -75.7 to -50.5 | -75.7 to -59.0 | 0 of 8 | 30 to 34 |

Every sample took 60 cycles. The worst calibrated figure moved from -41.9 dB to -54.8 dB. At ss_cold the samples that end worse are those whose untrimmed imbalance is already under about -63 dB, less than a step from code 32.
