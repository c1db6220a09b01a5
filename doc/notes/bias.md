# Bias cell notes

The cell has two self-biased loops. The constant-gm loop uses the transconductor replica (XMA1, one 3 um finger at L = 0.2 um) as its diode, so VBGM comes straight from the loop and gm R0 follows 1/R of the rppd. Its second branch (XMA2, two such fingers) carries an eighth of the replica current, which gives a density ratio of 16. The threshold loop puts a VGS across RC and gives a current that falls with temperature. VREFS and the switch replica take a blend of the two, because the 0.30 V LO swing is absolute and the VBLO offset must not drift with temperature.

The two test legs share one gate line GL with about 68 pF of gate. GL is set by a replica diode (XML with XRL1 and XRL2, 1/40 of a leg) on its own node GR, fed with 2.6 uA by XPL. A small amplifier copies GR onto GL. Its NMOS pair (XGIL, XGIR) compares the two, a PMOS (XGPO) sources into GL and XGS sinks 1.3 uA from it. GL's 68 pF is the dominant pole. XRGL, 1.5 Mohm of rhigh between the two load drains, holds the first stage's gain low enough that its output pole stays well above the crossover, and it carries no current at balance. Since both legs hang on GL, an offset of the amplifier only scales the test current and leaves the legs' matching alone.

VREFO sits below VDD by the drop across XRO, a 49.9 kohm rppd that stands for R0. One constant-gm and three threshold fingers (the VREFS blend) feed the diode XNOD, and XNOO, half its width, sinks about 5 uA through XRO. The error amplifier's reference divider draws another 3.3 uA through XRO at tt, which is about 40 % of the drop. Note that a change of the mirror ratio or of XRO therefore also changes the divider's share, so XRO must be trimmed at tt and the drop checked again at ss_cold and ff_hot.

## Figures of the schematic

Every figure comes from the schematic of the cell, in these runs and the same ones at ss_cold and ff_hot:

```
signoff sim signoff/huenull.toml bias --corner tt -j 2 --out /tmp/bias/final_bias_tt
signoff sim signoff/huenull.toml bias_startup --corner tt -j 2 --out /tmp/bias/final_bias_startup_tt
signoff sim signoff/huenull.toml legs --corner tt -j 2 --out /tmp/bias/final_legs_tt
```

The rows leg_current_ua, bias_current_ua and leg_mismatch_pct were taken again after the gate line driver was added (section "Gate line settling").

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_current_ma | 1.487 | 0.897 | 2.392 |
| gm_r0 | 21.33 | 18.91 | 23.15 |
| vrefs_v | 0.353 | 0.338 | 0.376 |
| vrefo_drop_v | 0.420 | 0.387 | 0.450 |
| vblo_v | 0.685 | 0.749 | 0.626 |
| switch_current_ma | 0.322 | 0.294 | 0.353 |
| ibcm_ua | 10.35 | 9.36 | 10.50 |
| ibpre_ua | 20.85 | 22.39 | 18.41 |
| leg_current_ua | 104.0 | 109.8 | 93.5 |
| bias_current_ua | 147.0 | 114.6 | 189.8 |
| settle_us | 0.93 | 0.93 | 0.95 |
| leg_mismatch_pct, 8 samples | -0.083 to 0.033 | -0.082 to 0.039 | -0.085 to 0.029 |

The 150 uA budget applies at tt alone. There the current splits roughly as follows, counted at 3.9 uA a constant-gm finger, 1.3 uA a threshold finger and 0.42 V across 49.9 kohm for XRO:

| Branch | Devices | uA |
|---|---|---|
| Constant-gm replica | XPA1, XMA1 | 62.4 |
| Constant-gm second branch | XPA2, XMA2 | 7.8 |
| Switch replica | XPZA, XPZC, XMZ | 37.7 |
| Threshold loop | XPC1, XPC2 | 10.4 |
| VREFS | XPVA, XPVC | 7.8 |
| VREFO diode | XPOA, XPOC, XNOD | 7.8 |
| VREFO drop, mirror and divider | XNOO, XRO | 8.4 |
| Test leg replica | XPL | 2.6 |
| Gate line driver | XGT, XGS | 2.6 |
| Start-up pull-ups | XSUA, XSUC | 0.6 |

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| Switch current 0.06 mA at ss_cold and 0.60 mA at ff_hot | VREFS and the replica current came from the constant-gm loop alone, whose I R moved by -25 % to +27 % from -40 C to 85 C in a probe at tt, while the LO swing is fixed | VREFS and the switch replica blend constant-gm and threshold fingers |
| VBLO replica out of headroom at ss_cold | with its source at VREFS, the replica gate sits near 1.03 V at 1.08 V supply | the replica source sits 0.3 V lower (XRZ), and the gate node is VBLO itself |
| Threshold loop stuck off in the supply ramp | the start-up kick pulled PGC to VSS, which left XMC2 with no drain voltage | XSKC discharges PGC into CB |
| Mirror currents 9 % high at ff_hot | CB is only 0.28 V there, so the sense device did not turn the kick fully off | wider sense device XSDC |
| Leg mismatch 0.19 % at ss_cold | the steering switches left the legs 0.09 V of VDS | 80 um switches and 0.30 V of degeneration on 4800 um2 legs |
| Test leg gate line 14 us to settle after power-up | the replica diode sat on GL, charged its 68 pF with 2.6 uA and then settled with its degenerated gm | the replica sits on its own node GR, and an amplifier copies it onto GL |
| Cell current 162 uA at tt against 150 uA | the VREFO branch (diode, 1:1 mirror, 33 kohm rppd) added about 20 uA | 2:1 VREFO mirror with 49.9 kohm, the constant-gm second branch at an eighth of the replica current, a one-finger leg replica and weaker start-up pull-ups |

## Bias current attempts

The first attempt is in the mixer core notes (section "Bias cell current over its 150 uA budget"), one and three VREFO fingers in place of two and six, at 162 uA. The three below were each run with `signoff sim signoff/huenull.toml bias --corner C -j 2` at tt, ss_cold and ff_hot on the schematic, and bias_startup at the same corners. Each kept every other figure of the bias bench within 0.25 % of the figures before (gm_current_ma, gm_r0, vrefs_v, vblo_v, switch_current_ma, ibcm_ua, ibpre_ua, leg_current_ua and leg_vds_v), and settle_us stayed between 0.93 and 0.95 us.

| Attempt | Change | bias_current_ua at tt | vrefo_drop_v at ss_cold, tt, ff_hot |
|---|---|---|---|
| Before | | 162.1 | 0.3874, 0.4195, 0.4504 |
| 2 | XNOD twice the width of XNOO, so the mirror carries about 5 uA, with XRO at 50 kohm (194.4 um), and start-up pull-ups of 0.15/20 in place of 0.5/10 | 155.0 | 0.3877, 0.4205, 0.4506 |
| 3 | as 2, with the constant-gm second branch at an eighth of the replica current (two XMA2 and two XPA2 fingers, two RSA units in series) | 147.2 | 0.3877, 0.4205, 0.4507 |
| 4 | as 3, with the test leg bias from one XML finger and two XRL units in series at 2.6 uA, and XRO trimmed to 193.8 um | 144.6 | 0.3869, 0.4195, 0.4496 |

The drop moved by -0.14 % at ss_cold and -0.19 % at ff_hot in attempt 4, so its temperature behaviour is kept. The legs bench drew other samples after attempt 4, which added instances to the cell, so its range moved although the legs themselves are unchanged.

The whole circuit was run too, on the extracted core, before and after attempt 4:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup settle_us, before | 1.11 | 1.06 | 1.09 |
| startup settle_us, attempt 4 | 1.10 | 1.05 | 1.08 |
| op load_drop_v, before | 0.4235 | 0.3909 | 0.4567 |
| op load_drop_v, attempt 4 | 0.4245 | 0.3881 | 0.4607 |
| op switch_headroom (mV), before | 210.5 | 161.3 | 257.1 |
| op switch_headroom (mV), attempt 4 | 209.7 | 163.8 | 253.7 |
| power_mw, before | 4.295 | | |
| power_mw, attempt 4 | 4.273 | | |

Before, these came from `signoff sim signoff/huenull.toml startup --corner tt,ss_cold,ff_hot -j 2`, `signoff sim signoff/huenull.toml op --corner ss_cold -j 1`, `signoff sim signoff/huenull.toml op --corner tt,ff_hot -j 2` and `signoff sim signoff/huenull.toml power --corner tt -j 1`. After, from the same startup run and `signoff sim signoff/huenull.toml op power --corner tt,ss_cold,ff_hot -j 2`.

The load drop in the op bench moved by -0.7 % at ss_cold and +0.9 % at ff_hot, more than VREFO's drop in the bias bench. The bias bench loads VREFO with an ideal 240 kohm, while the error amplifier's divider is rppd and follows the resistor corner. With the larger XRO the divider carries a larger share of the drop, and in the circuit that share rises at ff_hot (bcs) and falls at ss_cold (wcs). A divider of the same rppd units in the bias bench would show this.

## Gate line settling

With the replica diode on GL itself, GL slewed at 2.6 uA into 68 pF and then settled with the replica's degenerated gm. It took about 14 us, so a calibration that starts 2.2 us after power-up ran with the legs at 25 to 55 % of their current. GL must now lie within 0.1 % of its final value 2 us after the supply ramp, with every bias bench figure within 1 % of its value before the change.

GL is in the startup bench's settle list, so that bench's settle_us now covers it at 1 %. The 0.1 % figure below comes from the same run at each corner, rerun with ngspice in its run folder with a 0.1 % measure of v(xdut.xbias.gl) appended to the deck (that measure is not in the project). The startup runs simulate the extracted core with the schematic of the bias cell. The other figures come from the schematic.

| Attempt | Change | GL within 0.1 % at tt, ss_cold, ff_hot (us from the ramp's start) | leg_current_ua at tt, ss_cold, ff_hot | bias_current_ua at tt |
|---|---|---|---|---|
| Before | replica diode on GL | beyond 15 us (at 3 us, 54 % low) | 104.1, 110.0, 93.3 | 144.6 |
| 1 | amplifier with a 4/2 pair and 0.5 Mohm across the loads | 3.53, 2.85, 5.91 | 103.7, 109.5, 93.2 | 146.9 |
| 2 | 8/1 pair and 1.5 Mohm | 1.47, 1.79, 1.84 | 104.0, 109.8, 93.5 | 147.0 |

The ramp ends at 1 us, so attempt 2 settles 0.47, 0.79 and 0.84 us after it. Attempt 1 had a first-stage gain of only about 3 (1.2 uA tail, and rhigh at its low corner at ff_hot). GL then settled with a time constant of about 1.5 us at ff_hot and slewed at only 14 uA, and the amplifier left 1.8 to 2.3 mV of offset. Attempt 2 left 0.4 to 0.9 mV.

The startup bench with GL listed, on attempt 2, gives settle_us of 1.30, 1.71 and 1.35 us (13.72, 13.41 and 13.94 us before). GL is the last node to settle at ss_cold and ff_hot. At ss_cold GL overshoots by 0.05 %, and at tt and ff_hot it rises without overshoot.

The loop margin was taken on the bias bench's netlist of each corner, with the gate of XGIL fed from GL through 1 MH and an ac source coupled in through 1 F (a probe deck, not kept):

| Corner | Loop gain at 100 Hz (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt | 48.8 | 1.00 | 80.7 |
| ss_cold | 50.5 | 1.33 | 74.4 |
| ff_hot | 45.4 | 0.63 | 85.9 |

Against the figures before, leg_current_ua moved by -0.08, -0.18 and +0.27 % and leg_vds_v by +0.07, +0.41 and -0.12 % at tt, ss_cold and ff_hot. The bias_startup settle_us moved by less than 0.2 %, and legs_off and every other bias figure stayed the same to five digits. The legs_matched range moved by at most 0.4 % of its ends, because the new devices follow the legs in the netlist and leave the legs' mismatch draws as they were. The cell's own current rose by 2.4 uA to 147.0 uA at tt.

Every figure of attempt 2 comes from these runs:

```
signoff sim signoff/huenull.toml startup --corner tt,ss_cold,ff_hot -j 2 --out /tmp/bias2/a2_startup
signoff sim signoff/huenull.toml bias bias_startup --corner tt,ss_cold,ff_hot -j 2 --out /tmp/bias2/a2_bias
signoff sim signoff/huenull.toml legs --corner tt,ss_cold,ff_hot -j 2 --out /tmp/bias2/a2_legs
```

Attempt 1 and the figures before came from the same commands.

## Open points

- The transconductor current follows the constant-gm loop, so it spans 0.90 to 2.39 mA over the corners in place of 1.5 mA within 10 %. gm R0 stays within -1.0 dB and +0.7 dB of tt. A constant current would hold 1.5 mA but let gm R0 follow the mobility. That variant was not simulated, so the choice is still open at chip level.
- The legs conduct all the time and dump 200 uA into VDD while TEST is low (0.24 mW at tt). GL now settles within 1 us, so turning the legs off with CAL could be tried, but it was not simulated.
- The amplifier's offset under mismatch scales the test current. No bench runs it with mismatch, and no bench measures GL to 0.1 %.
- The 1/24 replica has about 5 mV of VT sigma, which gives roughly 5 % sigma of the core current. The constant-gm second branch and the leg replica now have half their former gate area, which adds to the spread of the core and leg currents. No bench runs the cell with mismatch.
- The crossings outside the three CI corners were not run.
