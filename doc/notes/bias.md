# Bias cell notes

The cell has two self-biased loops. The constant-gm loop uses the transconductor replica (XMA1, one 3 um finger at L = 0.2 um) as its diode, so VBGM comes straight from the loop and gm R0 follows 1/R of the rppd. The threshold loop puts a VGS across RC and gives a current that falls with temperature. VREFS and the switch replica take a blend of the two, because the 0.30 V LO swing is absolute and the VBLO offset must not drift with temperature.

## Figures of the schematic

From `benches/bias.sp`, `benches/bias_startup.sp` and `benches/legs.sp` (8 samples).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_current_ma | 1.49 | 0.90 | 2.39 |
| gm_r0 | 17.3 | 15.3 | 18.8 |
| vrefs_v | 0.353 | 0.338 | 0.375 |
| vblo_v | 0.644 | 0.711 | 0.581 |
| switch_current_ma | 0.305 | 0.272 | 0.341 |
| bias_current_ua | 141.6 | 108.9 | 185.3 |
| settle_us | 0.93 | 0.92 | 0.95 |
| leg_mismatch_pct, sigma of 8 | 0.024 | 0.024 | 0.026 |

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| Switch current 0.06 mA at ss_cold and 0.60 mA at ff_hot | VREFS and the replica current came from the constant-gm loop alone, whose I R moved by -25 % to +27 % from -40 C to 85 C in a probe at tt, while the LO swing is fixed | VREFS and the switch replica blend constant-gm and threshold fingers |
| VBLO replica out of headroom at ss_cold | with its source at VREFS, the replica gate sits near 1.03 V at 1.08 V supply | the replica source sits 0.3 V lower (XRZ), and the gate node is VBLO itself |
| Threshold loop stuck off in the supply ramp | the start-up kick pulled PGC to VSS, which left XMC2 with no drain voltage | XSKC discharges PGC into CB |
| Mirror currents 9 % high at ff_hot | CB is only 0.28 V there, so the sense device did not turn the kick fully off | wider sense device XSDC |
| Leg mismatch 0.19 % at ss_cold | the steering switches left the legs 0.09 V of VDS | 80 um switches and 0.30 V of degeneration on 4800 um2 legs |

## Open points

- The transconductor current follows the constant-gm loop, so it spans 0.90 to 2.39 mA over the corners in place of 1.5 mA within 10 %. gm R0 stays within -1.0 dB and +0.7 dB of tt. A constant current would hold 1.5 mA but let gm R0 follow the mobility. That variant was not simulated, so the choice is still open at chip level.
- The legs conduct all the time and dump 200 uA into VDD while TEST is low (0.24 mW at tt). Turning them off with CAL needs a faster gate line.
- The 1/24 replica has about 5 mV of VT sigma, which gives roughly 5 % sigma of the core current. It was not run with mismatch.
- The crossings outside the three CI corners were not run.
