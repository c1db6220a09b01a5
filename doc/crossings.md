# Corner crossings

CI signs off at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings below, and each block's shortest bench runs there once, outside CI, through `make crossings` (configuration `signoff/crossings/huenull.toml`, which adds these corners to `signoff/huenull.toml`; no mismatch samples). The gain, bandwidth and cmfb benches simulate the extracted core, and the op bench the parts' schematics. Up to the second run the cmfb bench read the loop on the parts' schematics too. From the fourth run it reads the loop gain at a break at the PMOS pair's gates (doc/simulation.md).

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low_bcs | ss | 1.08 V | 85 C | bcs |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ff_cold_high | ff | 1.32 V | -40 C | typical |
| ss_cold_low_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_high_wcs | ff | 1.32 V | 85 C | wcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

## First run

The first run (`signoff sim signoff/crossings/huenull.toml op bandwidth cmfb gain bias bias_startup trim --corner ... --samples 0`, at the commit that lowered the load drop to 0.42 V) found the loop starved at 85 C and 1.08 V. Figures with "fail" miss the specification's limit or a project row.

| Figure | ss_hot_low_bcs | ff_hot_low | ff_cold_high | ss_cold_low_bcs | ff_hot_high_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|
| gain (dB) | 15.55 | 16.12 | 18.31 | 16.58 | 17.23 | 16.57 | 17.30 |
| bandwidth (MHz) | 11.21 | 9.12 | 8.57 | 10.54 | 7.43 | 7.28 | 10.57 |
| loop attenuation (dB) | 13.3 fail | 17.9 fail | 35.2 | 35.4 | 31.4 | 33.6 | 33.7 |
| loop phase margin (deg) | 87.8 | 75.6 | 56.2 | 56.1 | 59.7 | 59.5 | 56.9 |
| PG with static LO (V) | 0.105 | 0.143 | 0.484 | 0.216 | 0.349 | 0.315 | 0.257 |
| switch headroom (mV) | 10 fail | 70 fail | 336 | 130 fail | 276 | 215 | 186 |
| PMOS pair's share (%) | 86.8 | 90.5 | 87.9 | 84.7 | 91.4 | 88.4 | 88.6 |
| g_SP (mS) | 1.23 | 1.39 | 1.00 | 0.89 | 1.26 | 0.98 | 1.18 |
| switch replica current (mA) | 0.262 | 0.329 | 0.408 fail | 0.319 | 0.334 | 0.311 | 0.335 |
| bias cell current (uA) | 144.8 | | | | | | 184.0 fail |
| bias start-up (us) | 0.95 | 0.95 | 0.91 | 0.93 | 0.95 | 0.93 | 0.94 |
| trim step at code 32 (%) | 0.124 | 0.122 | 0.124 | 0.124 | 0.122 | 0.123 | 0.124 |

The trim rows (monotonic, each bit lowers R_P) and the leg and preamp off currents held at every crossing. The bias cell's current row is a typical figure and is printed here for the record; it missed at six of the seven.

The cause of the loop's failure was PG's range: at 85 C and 1.08 V the PMOS pair carries 1.7 to 1.8 mA, and 100 ohm of degeneration took PG to 0.10 to 0.14 V, where the error amplifier's pull-down leaves saturation (doc/notes/core.md). The degeneration was cut to about 15 ohm and the compensation given a third unit, and the crossings that this touches were run again.

## Second run

The second run, after the degeneration was cut (`signoff sim signoff/crossings/huenull.toml op bandwidth cmfb gain comparator --corner ... --samples 0`, at the commit that made that change), repeated the benches that it touches and added the comparator. bias, bias_startup and trim were not run again, because neither their cells nor the bias cell changed.

| Figure | ss_hot_low_bcs | ff_hot_low | ff_cold_high | ss_cold_low_bcs | ff_hot_high_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|
| gain (dB) | 15.46 | 16.01 | 18.22 | 16.52 | 17.16 | 16.50 | 17.23 |
| bandwidth (MHz) | 10.78 | 9.06 | 8.56 | 10.56 | 7.37 | 7.29 | 10.58 |
| loop attenuation (dB) | 33.5 | 33.7 | 37.7 | 38.6 | 34.4 | 36.5 | 37.3 |
| loop phase margin (deg) | 57.6 | 57.2 | 53.5 | 55.5 | 57.1 | 57.6 | 54.9 |
| PG with static LO (V) | 0.240 | 0.325 | 0.620 | 0.313 | 0.561 | 0.456 | 0.407 |
| switch headroom (mV) | 73 fail | 104 fail | 345 | 136 fail | 288 | 223 | 196 |
| load drop (V) | 0.423 | 0.397 | 0.428 | 0.400 | 0.442 | 0.419 | 0.430 |
| PMOS pair's share (%) | 88.8 | 91.4 | 88.2 | 85.0 | 91.7 | 88.7 | 88.9 |
| g_SP (mS) | 1.23 | 1.37 | 1.04 | 0.93 | 1.29 | 1.02 | 1.21 |
| parked switch current (uA) | 2.9 | 5.2 | 1.7 | 0.9 | 3.5 | 2.1 | 2.8 |
| preamp gain | 16.3 | | | | | | 29.6 |
| latch delay (ns) | 1.73 | | | | | | 0.70 |

The preamp gain lies between 16.3 and 29.6 and the latch delay between 0.70 and 1.73 ns over the seven; the comparator's offset rows have mismatch samples and were not run at the crossings.

The loop now holds at every crossing. The conversion gain's lowest figure is 15.46 dB at ss, 1.08 V, 85 C with bcs passives, 0.46 dB over the limit and under the 1.5 dB design margin. The switch headroom misses at the three 1.08 V crossings, worst at ss, 85 C, bcs (73 mV above VDSAT). There the switch carries about 0.19 mA through the lower bcs load, its VDSAT is near 0.2 V at 85 C, and SP sits at 0.39 V because VBLO is made for the switch at the 0.3 mA of the bias cell's replica. Lowering VBLO with the switch current, or the load drop further, would mend it at some gain; both are open in signoff/pending (switch_headroom_crossings).

## Third run

After the second run the preamp gained a second auto-zeroed stage, capacitive dividers on its first gates and feedback on its tail. The bias cell got its current cut and the amplifier on the test legs' gate line, and the trim array the half unit on the P side. The cmfb bench moved to the extracted core with PG held. The third run took every bench of `make crossings` once more at commit bb16c67, after `make rtl layout`, on two cores:

```
signoff sim signoff/crossings/huenull.toml op bandwidth cmfb gain bias bias_startup trim comparator --corner ss_hot_low_bcs,ff_hot_low,ff_cold_high,ss_cold_low_bcs,ff_hot_high_wcs,tt_wcs,tt_bcs --samples 0 -j 2 --out build/crossings
```

It finished every bench at every crossing in about 31 minutes. gain, bandwidth and cmfb simulate the extracted core with the schematics of bias, preamp and latch. op builds the core from its parts' schematics, bias and bias_startup simulate the bias cell's schematic, trim the schematics of load and trim_array, and comparator those of preamp and latch. No mismatch was drawn.

Each cell gives the third run's figure with the second run's in parentheses. The switch headroom, load drop, PMOS share, g_SP and parked switch current come from the op bench, and PG from the cmfb bench.

| Figure | Limit | ss_hot_low_bcs | ff_hot_low | ff_cold_high | ss_cold_low_bcs | ff_hot_high_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 15 | 15.43 (15.46) | 16.00 (16.01) | 18.29 (18.22) | 16.48 (16.52) | 17.22 (17.16) | 16.51 (16.50) | 17.23 (17.23) |
| bandwidth (MHz) | at least 4.5 | 9.82 (10.78) | 8.26 (9.06) | 7.81 (8.56) | 9.48 (10.56) | 6.77 (7.37) | 6.66 (7.29) | 9.71 (10.58) |
| loop attenuation (dB) | at least 30 | 33.2 (33.5) | 33.8 (33.7) | 37.9 (37.7) | 38.8 (38.6) | 34.4 (34.4) | 36.7 (36.5) | 37.5 (37.3) |
| loop phase margin (deg) | at least 50 | 54.5 (57.6) | 55.2 (57.2) | 52.6 (53.5) | 52.9 (55.5) | 55.4 (57.1) | 55.8 (57.6) | 52.7 (54.9) |
| PG with static LO (V) | | 0.240 (0.240) | 0.325 (0.325) | 0.621 (0.620) | 0.313 (0.313) | 0.561 (0.561) | 0.457 (0.456) | 0.407 (0.407) |
| switch headroom (mV) | at least 150 | 78 fail (73) | 106 fail (104) | 339 (345) | 141 fail (136) | 283 (288) | 221 (223) | 196 (196) |
| load drop (V) | | 0.417 (0.423) | 0.396 (0.397) | 0.434 (0.428) | 0.396 (0.400) | 0.449 (0.442) | 0.420 (0.419) | 0.429 (0.430) |
| PMOS pair's share (%) | at least 60 | 88.9 (88.8) | 91.4 (91.4) | 88.0 (88.2) | 85.2 (85.0) | 91.5 (91.7) | 88.6 (88.7) | 88.9 (88.9) |
| g_SP (mS) | at most 1.5 | 1.23 (1.23) | 1.37 (1.37) | 1.04 (1.04) | 0.93 (0.93) | 1.29 (1.29) | 1.02 (1.02) | 1.21 (1.21) |
| parked switch current (uA) | | 2.9 (2.9) | 5.2 (5.2) | 1.7 (1.7) | 0.9 (0.9) | 3.5 (3.5) | 2.1 (2.1) | 2.8 (2.8) |

The comparator is the new two-stage preamp with the same latch. The second run's preamp gain of 16.3 to 29.6 and latch delay of 0.70 to 1.73 ns belong to the single-stage preamp, so they are not set beside these. Both the +0.3 mV and the -0.3 mV decisions were right at every crossing, and the offset search read within its resolution (0.0125 mV) of zero.

| Figure | Limit | ss_hot_low_bcs | ff_hot_low | ff_cold_high | ss_cold_low_bcs | ff_hot_high_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| preamp gain | at least 10 | 30.5 | 27.5 | 81.8 | 55.5 | 51.1 | 60.5 | 43.3 |
| latch delay (ns) | at most 5 | 1.81 | 1.24 | 0.72 | 1.54 | 0.95 | 1.05 | 1.18 |
| preamp current with CAL low (uA) | at most 1 | 0.045 | 0.482 | 0.003 | 0.0001 | 0.506 | 0.015 | 0.015 |
| wrong decisions | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The bias and trim benches were last run at the crossings in the first run, so their figures are set beside that run's where it gave them.

| Figure | Limit | ss_hot_low_bcs | ff_hot_low | ff_cold_high | ss_cold_low_bcs | ff_hot_high_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| switch replica current (mA) | 0.24 to 0.36 | 0.262 (0.262) | 0.329 (0.329) | 0.408 fail (0.408) | 0.319 (0.319) | 0.334 (0.334) | 0.311 (0.311) | 0.335 (0.335) |
| bias cell current (uA) | at most 150 at tt | 167.5 | 149.6 | 141.7 | 146.0 | 147.9 | 131.0 | 167.1 |
| transconductor current (mA) | | 1.665 | 1.793 | 1.411 | 1.179 | 1.866 | 1.319 | 1.699 |
| gm R0 | | 18.42 | 21.63 | 23.12 | 18.35 | 24.43 | 21.76 | 20.84 |
| test leg current (uA) | | 123.1 | 78.9 | 101.1 | 137.5 | 71.4 | 92.7 | 118.3 |
| test leg VDS (V) | | 0.261 | 0.476 | 0.554 | 0.158 | 0.705 | 0.431 | 0.407 |
| leg current with TEST low (nA) | at most 10 | 0.03 | 0.36 | 0.24 | 0.01 | 0.80 | 0.09 | 0.09 |
| preamp bias with CAL low (nA) | at most 10 | 0.11 | 6.19 | 0.04 | 0.0003 | 7.46 | 0.08 | 0.08 |
| bias start-up (us) | at most 10 | 0.95 (0.95) | 0.95 (0.95) | 0.91 (0.91) | 0.93 (0.93) | 0.95 (0.95) | 0.93 (0.93) | 0.94 (0.94) |
| trim step at code 32 (%) | 0.1 to 0.35 | 0.122 (0.124) | 0.121 (0.122) | 0.122 (0.124) | 0.123 (0.124) | 0.121 (0.122) | 0.121 (0.123) | 0.122 (0.124) |
| smallest bit drop of R_P (ohm) | at least 0.5 | 7.20 | 7.93 | 7.92 | 7.15 | 8.68 | 8.66 | 7.19 |

R_P fell at every code at every crossing, and the operating R_P of each code sat 0.502 to 0.509 of the way into its search step. The trim step is 0.001 to 0.002 % of R0 lower than in the first run, because the half unit now stays on in operation. The first run gave the bias cell's current as 144.8 uA at its lowest and 184.0 uA at its highest, before the current cut.

### What fails

The switch headroom still misses at the three 1.08 V crossings, with 78, 106 and 141 mV against 150 mV. The cause is the one found in the second run. SP sits at 0.38 to 0.39 V with the running LO (op bench), because VBLO is made for a switch at the replica's 0.3 mA, while the switch carries less. The headroom rose by 2 to 5 mV at these three crossings, because the bias cell's changes lowered the load drop by up to 6 mV there.

The switch replica current reads 0.408 mA at ff, 1.32 V, -40 C against 0.36 mA, the same as in the first run, and the bias cell's changes left it alone. A probe deck, run by hand in ngspice on this run's bias deck at four crossings, read the replica and the switch copy apart:

| Crossing | Replica (uA) | Copy's VGS over the replica's (mV) | Copy over replica | Copy with its drain at 0.75 V (mA) |
|---|---|---|---|---|
| ff_cold_high | 35.8 | 48 | 11.4 | 0.380 |
| ff_hot_high_wcs | 34.3 | 35 | 9.8 | 0.304 |
| tt_wcs | 33.2 | 39 | 9.4 | 0.311 |
| ss_cold_low_bcs | 40.6 | 31 | 7.9 | 0.348 |

The replica carries its usual current at ff_cold_high. The copy, eight times its width, gets more gate drive than it, because VREFS sits about 10 mV lower there while the replica's source stays near 0.08 V, and that excess gives the copy 11.4 times the replica's current against 9.4 at tt_wcs. The higher drain at 1.32 V adds 0.028 mA, and with the drain at tt's 0.75 V the copy still carries 0.380 mA.

The bias cell's own current reads 167.5 uA at ss_hot_low_bcs and 167.1 uA at tt_bcs. Its row applies at tt alone, because the 150 uA budget is a typical figure, so this is printed for the record. Both crossings have bcs passives, whose lower rppd raises the constant-gm loop's current (1.70 mA in the transconductor at tt_bcs against 1.49 mA at tt), and the replica branches follow it.

### Changes against the second run

The bandwidth fell by 8 to 10 % at every crossing. The two-stage preamp's 2 pF input caps now look into the 2.5 pF of its gate dividers, so each load node carries about 1.1 pF through them. With the input caps opened in this run's own bandwidth decks (a probe run by hand in ngspice), tt_wcs read 7.55 MHz and ss_hot_low_bcs 11.15 MHz, a little above the second run.

The loop's phase margin fell by 0.9 to 3.1 degrees. The cmfb bench now reads the loop on the extracted core, and CI's figure at tt fell from 56.35 to 54.42 degrees with that move. With the preamp's input caps opened in the same way, the margin moved by -1.4 degrees at ff_cold_high and -0.3 at tt_bcs, so the preamp is not the cause.

The comparator bench pulls its load nodes down with a fixed 100 uA through R0, while the bias bench puts 118 to 137 uA in each leg at ss_hot_low_bcs, ss_cold_low_bcs and tt_bcs. The comparator decks of those three crossings were run by hand with the step current set to the leg current there. The decisions stayed right, and the preamp gain and the latch delay moved by less than 1 %. The offset under mismatch with that step was not run.

## Fourth run

The core was redrawn about one axis after the third run, and the common-mode loop then got its present compensation (four cap_cmim units with 1.2 kohm, a 240 uA tail into an 80/0.5 sense pair, a 12/1 mirror and an 8/0.13 park pair; doc/notes/core.md). The fourth run took every bench of `make crossings` at commit 0ca7e44's circuit (the working tree just before that commit, which changed only comments and notes), after `make rtl layout`, with -j 4 in place of the default:

```
signoff sim signoff/crossings/huenull.toml op bandwidth cmfb gain bias bias_startup trim comparator --corner ss_hot_low_bcs,ff_hot_low,ff_cold_high,ss_cold_low_bcs,ff_hot_high_wcs,tt_wcs,tt_bcs --samples 0 -j 4 --out build/crossings
```

Every bench converged at every crossing. The cmfb rows cmfb_phase_margin_range and cmfb_attenuation_range also ran the cmfb bench at both supply ends and both temperature ends of each crossing's process and passives, and read 54.74 deg and 32.92 dB at worst there. Each cell gives the fourth run's figure with the third run's in parentheses.

| Figure | Limit | ss_hot_low_bcs | ff_hot_low | ff_cold_high | ss_cold_low_bcs | ff_hot_high_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 15 | 16.07 (15.43) | 16.66 (16.00) | 18.92 (18.29) | 17.15 (16.48) | 17.88 (17.22) | 17.25 (16.51) | 17.83 (17.23) |
| bandwidth (MHz) | at least 4.5 | 9.95 (9.82) | 8.35 (8.26) | 7.89 (7.81) | 9.61 (9.48) | 6.84 (6.77) | 6.73 (6.66) | 9.83 (9.71) |
| loop attenuation (dB) | at least 30 | 32.9 (33.2) | 34.2 (33.8) | 38.1 (37.9) | 37.1 (38.8) | 34.9 (34.4) | 36.3 (36.7) | 37.4 (37.5) |
| loop phase margin (deg) | at least 50 | 56.8 (54.5) | 57.6 (55.2) | 55.5 (52.6) | 55.7 (52.9) | 58.2 (55.4) | 58.5 (55.8) | 55.6 (52.7) |
| PG with static LO (V) | | 0.240 (0.240) | 0.325 (0.325) | 0.621 (0.621) | 0.313 (0.313) | 0.561 (0.561) | 0.457 (0.457) | 0.407 (0.407) |
| switch headroom (mV) | at least 150 | 77 fail (78) | 104 fail (106) | 339 (339) | 139 fail (141) | 283 (283) | 221 (221) | 195 (196) |
| load drop (V) | | 0.419 (0.417) | 0.397 (0.396) | 0.434 (0.434) | 0.397 (0.396) | 0.448 (0.449) | 0.421 (0.420) | 0.431 (0.429) |
| PMOS pair's share (%) | at least 60 | 89.0 (88.9) | 91.5 (91.4) | 88.1 (88.0) | 85.2 (85.2) | 91.6 (91.5) | 88.7 (88.6) | 89.0 (88.9) |
| g_SP (mS) | at most 1.5 | 1.23 (1.23) | 1.38 (1.37) | 1.04 (1.04) | 0.93 (0.93) | 1.29 (1.29) | 1.02 (1.02) | 1.21 (1.21) |
| parked switch current (uA) | | 2.0 (2.9) | 1.1 (5.2) | 0.4 (1.7) | 1.5 (0.9) | 0.6 (3.5) | 0.7 (2.1) | 0.9 (2.8) |

The third run's loop figures were the held-over-closed ratio on the first drawn core. On the redrawn core before the loop's change that ratio read about 2.4 deg more than the break (doc/simulation.md), so the two columns differ in method as well as in circuit. The gain rose by 0.6 to 0.7 dB against the third run, which was on the first drawn core with its 158 fF on SP and SN. The comparator, bias, bias start-up and trim benches simulate blocks that did not change, and gave the third run's figures.

### What fails

The switch headroom still misses at the three 1.08 V crossings, with 77, 104 and 139 mV against 150 mV, for the cause given under the second run. Before the loop's change (commit 669af47, the op bench alone at these crossings) it read 78.3, 105.5 and 140.5 mV. The switch replica current at ff_cold_high (0.408 mA) and the bias cell's current at ss_hot_low_bcs and tt_bcs (167.5 and 167.1 uA) are the third run's, since the bias cell did not change.

