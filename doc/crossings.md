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
