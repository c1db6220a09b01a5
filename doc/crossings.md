# Corner crossings

CI signs off at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings below, and each block's shortest bench runs there once, outside CI, through `make crossings` (configuration `signoff/crossings/huenull.toml`, which adds these corners to `signoff/huenull.toml`; no mismatch samples). The whole-circuit benches simulate the extracted core, and the op and cmfb benches the parts' schematics.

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

## Since the second run

The preamp (a second stage, input dividers and tail feedback), the bias cell (the current cut and the amplifier on the legs' gate line) and the trim array (the half unit on the P side) changed after the second run, and the crossings were not run again for them. The preamp and latch figures of the second run belong to the earlier preamp, and the bias and trim figures to the earlier cells. A third run is listed in signoff/pending.
