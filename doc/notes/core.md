# Mixer core notes

Short notes on what went wrong in the core (transconductor, error amplifier, quad, load) and what was changed. Figures are from the schematic, at tt unless named, in the runs named beside them.

## Gain 1.5 dB short of the budget

The first cut (24/0.13 switches, R0 = 1.2 kohm) gave 14.8 dB in the gain transient, against 17 dB in the budget. A short core transient, with the differential current into the quad split into its in-phase part at f_LO and its DC part after commutation, showed two losses that the budget does not hold:

- Both switches of a pair sit below threshold for about 40 ps of each 234 ps half period. The LO crosses at VBLO, which by design is 0.3 V below the on level, so during the 50 ps edge neither gate is near its on level. The RF current charges SP/SN meanwhile and is partly released into the wrong side. Only about 80 % of the ideal (2/pi) commutation was left.
- The in-phase current into the quad was about 14 % below the .ac value of the same core, because SP/SN ride on the LO crossings.

Wider switches (40/0.13 and 80/0.13 were tried) raise the switch gm but add SP/SN capacitance and widen the dead zone, so the DC output did not grow. 16/0.13 was the best of 10, 16, 20, 24, 40 and 80 um at 0.3 mA. Longer transconductor devices (0.3 and 0.5 um at the same gm/Id) lost more at 2.14 GHz through their capacitance than they gained in output resistance.

Fix: 16/0.13 switches, and R0 raised from 1.2 to 1.5 kohm (lower segment 1260 ohm) with CL cut from 16 to 12.5 pF to hold the bandwidth. The trim step is the same 3 ohm, now 0.20 % of R0. The gain bench then gives 15.96 dB at tt. The price is headroom: the on switch keeps 136 mV above VDSAT with static LO at tt, under the 150 mV budget. That was mended later by the load-sensing loop, which sets the load drop (see the headroom note below).

## Loop margin at park

The park state, where the switches are off and the loop gain is about 12 dB higher, had 27 to 45 degrees at ss_cold. The cause was the error amplifier's sense devices (20/1 each), whose gate capacitance on SP/SN set a non-dominant pole near 200 MHz. With 10/0.5 sense devices, 0.7 pF of compensation and a 500 ohm zero resistor the margin is 68 degrees or more at the three corners, with 31 dB or more of attenuation.

## Attenuation read from a latched loop

With the planted positive loop, the ratio of injected common-mode current to the current reaching the switches came out near 100 dB, because the loop latches, SP rises and the switches are starved. The attenuation figure is now the smaller of |1 + T| at 1 MHz and that ratio, in each state.

## Load imbalance with static LO

The calibration trims the loads at park, and the loads alone then sit between -78 and -56 dB over 8 samples at tt (figure `imbalance_loads_db`). With the LO static, the same samples read -62 to -39 dB, so calibration hardly moves the static-LO figure. An .ac of the whole circuit with a common-mode current at the load nodes gave -61 to -49 dB parked and -57 to -39 dB with static LO, untrimmed.

Cause: with static LO each load node also sees the on switch's output conductance, about 0.23 mS at 0.3 mA against the load's 0.67 mS. The switch current is the 20 % difference between the transconductor and PMOS currents, so their mismatch lands in it several times over, and the two switches' output conductances differ by several percent. Calibration at park cannot see this. Lowering the switch current by 15 % changed nothing.

The revised plan defines the row as the loads' imbalance after calibration measured parked, where the loads carry the 1 MHz common-mode current alone, and keeps the static-LO conversion as a printed figure averaged over the two LO polarities (calibration bench, `operating_conversion_db`). With that bench the row reads -41.9 dB worst over 24 samples (CI run of commit 722ed16).

## Second-order current that bypasses the loop

With one RF tone 10 MHz above the LO, at 50 mV peak across the pins, the load common mode at tt rises by 9.8 mV and SP by 11 mV (`rectification` bench). Referred as a per-side a2, that is 20.9 mA/V2 seen by the loads, where the IIP2 budget assumed the transconductor's 25 mA/V2 over the loop's attenuation of 56, or 0.45 mA/V2. The switches rectify the SP/SN swing between SP and the loads, so the loop, which holds only the SP/SN voltage, never sees it. This was a case of the second reading of the plan, and it holds. Fix: the loop now senses the load common mode. The rectification bench was rebuilt with two tones and the LO running, and the IM2 common mode at the loads reads 1.04 to 1.31 times what the transconductor's own a2 gives through |1 + T| (row `loop_bypass`, CI run of commit 722ed16); the old row `rectification_cm` is gone.

## Revised loop, first cut: low loop gain

The first cut of the load-sensing amplifier (20/0.5 load-sense pair, 8/0.5 mirror, 80 uA tail, 6.2 pF of compensation) gave 30 dB of loop gain at DC and 25 dB of attenuation at 1 MHz at tt (cmfb rig in a scratch deck, schematic). The amplifier's own gain was only 16: the sense pair ran in strong inversion, and the mirror's output device sat 0.1 V from the edge of saturation with PG at 0.35 V, so its output conductance was 26 uS. Fix: a 60/0.5 sense pair, a 12/1.5 mirror, a 160 uA tail and 2.5 pF with 2.4 kohm, and the sense divider's feed-forward caps raised to 0.3 pF against the sense pair's gates, so that the divider leads near the load pole. The cmfb bench then reads 33.8 dB and 58 degrees at tt.

## SP/SN capacitance from the loop's own devices

With the loop in place, the gain transient at ss_cold on the extracted core read 14.2 dB (16.4 dB on the schematic). The park pair (20/0.5 on each of SP and SN) and the 96/0.35 PMOS pair put about 40 fF on each node. Fix: an 8/0.25 park pair with a long 32/0.5 reference device for the output resistance, and a 64/0.25 PMOS pair. On the schematic at ss_cold the smaller park pair gave +0.9 dB and the PMOS pair +0.8 dB; smaller switches (12/0.13) lost 0.3 dB and were not kept. The extracted core then reads 17.5 dB at tt and 16.3 dB at ss_cold.

## Extracted netlist four times slower than the schematic

Magic's flat extraction of the core has 415 MOS (each interdigitated unit and dummy on its own) and 1005 coupling capacitors, many under 0.01 fF. The park bench took 50 s against 12 s on the schematic, which would have put CI far over its budget. Fix: layout/extract.tcl extracts the core itself with parallel fingers merged and coupling under 0.2 fF dropped, and writes each merged device as one device of M fingers (so that it draws the mismatch of its whole area, as M copies would not). The park bench then takes 14 s and moves by 7 ns out of 204 ns.

## PARK's falling edge settles in 210 ns

At tt the load common mode is within 10 mV of its level about 100 ns after PARK falls, but within 2 mV only after 210 ns (park bench), because the lead in the sense divider leaves a slow tail. The logic waited 200 ns before DONE. Fix: the logic waits 8 cycles (400 ns), and the row park_settle bounds the figure at 300 ns. The calibration takes 60 cycles.

## Switch headroom at ss_cold

At ss_cold the on switch keeps 95 to 97 mV above VDSAT with static LO (op bench), against 150 mV. The load drop is 0.46 V there and SP sits at 0.36 V, since VBLO is made for a 0.3 mA switch and the switch carries 0.17 mA. Lowering VREFS from 0.35 to 0.32 V was tried: SP in operation did not move, because VBLO comes from the switch replica alone, and the parked switches then drew 7.6 uA at tt instead of 1.6 uA, so it was reverted. A load drop of 0.42 V at tt (0.39 V at ss_cold) then gave 161 mV at ss_cold and the row is met at the three CI corners, at about 0.6 dB of gain. It still misses at the 1.08 V crossings (doc/crossings.md).

## Degeneration starved PG at 85 C and 1.08 V

The first crossing run (`make crossings`, schematic of the parts with the extracted core) found the loop's attenuation at 13.3 dB at ss, 1.08 V, 85 C with bcs passives, and 17.9 dB at ff, 1.08 V, 85 C, against 30 dB. There the transconductor carries 1.7 to 1.8 mA, and the PMOS pair's 100 ohm of degeneration took PG to 0.10 V and 0.14 V, where the error amplifier's NMOS pull-down leaves saturation. Without degeneration PG sat at 0.25 V and the loop read 35 dB, with 56 degrees, in a scratch deck of the cmfb rig. Fix: about 15 ohm (24/0.5 rppd), which keeps PG at 0.24 V there, and a third compensation unit with a 1.6 kohm zero resistor for the higher loop gain. The noise stretch loses what the degeneration gave.

## Output conductance at SP over the plan's 1.5 mS at ff_hot

At ff_hot the constant-gm bias runs each transconductor side at 2.4 mA, and the NMOS pair's own output conductance there is 1.38 mS, so g_SP (op bench, static LO) stays above the plan's 1.5 mS whatever the PMOS pair does. Three attempts, each from `signoff sim signoff/huenull.toml op --corner ff_hot` on the parts' schematics:

| Attempt | g_SP at ff_hot |
|---|---|
| 96/0.35 PMOS pair with 100 ohm of degeneration, load drop 0.5 V | 1.52 mS |
| 64/0.25 PMOS pair with 100 ohm, load drop 0.42 V | 1.545 mS |
| 90/0.25 NMOS pair (longer channel for its output resistance) | 2.07 mS, because the bias replica then set 3.2 mA; dropped |

The design as built (64/0.25 with about 15 ohm, needed for PG's range) reads 1.556 mS. The row stays open with its best figure, 1.52 mS. What it protects, the common mode that bypasses the loop, is held by the row loop_bypass, which reads 1.31 at ff_hot against 2.0.

## Bias cell current over its 150 uA budget

VREFO adds a branch to the bias cell: one constant-gm and three threshold fingers into an NMOS diode, its mirror, and the rppd replica. With two and six fingers the cell drew 178 uA at tt (bias bench); with one and three it draws 162 uA. The budget of 150 uA was set before VREFO existed. Three more attempts, recorded in the bias notes, brought the cell to 144.6 uA at tt (bias bench, schematic) with a 2:1 VREFO mirror into a 50 kohm replica, the constant-gm loop's second branch at an eighth of the replica current, and a one-finger test leg replica; the row is met.

## Gain margin at ss_cold

The design target is 1.5 dB over the 15 dB limit at every corner. The extracted core reads 15.65 dB at ss_cold (gain bench, `signoff run signoff/huenull.toml` of commit 2c1f3b1), a margin of 0.65 dB, and 15.62 dB in the CI run of commit 1fc5f3b, and 15.46 dB at the ss, 1.08 V, 85 C crossing with bcs passives. Most of the shortfall is gm R0, which the bias bench (schematic) gives as 21.32 at tt and 18.91 at ss_cold, or -1.05 dB. Of that, about -0.5 dB comes from the 1.08 V supply (20.05 at ss_cold with 1.2 V, `--at vdd=1.2`), and the rest from the ss process and -40 C (21.00 at tt and -40 C).

The loads cannot take the difference. A larger load drop costs the switch headroom that the row holds at ss_cold with 11 mV to spare, and SP/SN already carry 158 fF against the 160 fF of the sp_cap row, so a wider transconductor (more gm for the current) has no room either. Three attempts:

| Attempt | Result |
|---|---|
| Smaller park pair (8/0.25) and PMOS pair (64/0.25), to take capacitance off SP/SN | +0.9 dB and +0.8 dB at ss_cold on the schematic, kept (see above); 15.65 dB extracted |
| Switches of 12/0.13 rather than 16/0.13, for less SP/SN capacitance | -0.3 dB at ss_cold on the schematic, not kept |
| A cascode on the constant-gm loop's second branch (XMA2), to take the 1.08 V supply out of gm R0 | With its gate from a 1/4 diode, XMA2 kept only 37 mV of VDS and gm R0 fell to 14.5 at ss_cold. With a 0.5/20 diode it kept 0.31 V, but gm R0 at ss_cold moved only from 18.91 to 18.82, and the step from 1.2 V to 1.08 V from -0.51 to -0.37 dB (bias bench at ss_cold, with and without `--at vdd=1.2`, schematic). XMA2's DIBL is not the main supply term, so this was not kept |

The margin stays at 0.65 dB and is listed as open. The supply term is the next thing to look at, starting with the PMOS mirrors of the constant-gm loop, whose VSD differs between XPA1 and XPA2 by the supply change.

## cmfb operating points at ss_cold after the preamp change

With the two-stage preamp and the leg gate amplifier, the cmfb bench's later operating points at ss_cold failed in the nominal run and in two of the eight samples (`signoff run signoff/huenull.toml` of the cells of commit c713605): gmin and source stepping failed, and the transient start stopped on too small a step. In the parked states the preamp's gates and tail line are held by capacitors alone, and the bench redoes the operating point after each change. Gear integration made it worse (six of 24 runs failed). Fix: `.options rshunt=1e12` in the cmfb deck, a 1 Tohm path from every node to ground. All 27 runs then converge, 26 of them without the transient start, and the figures moved by under 0.01 dB and 0.01 degree at the three corners.

## IIP2 on transistors far below the model

The two-tone transient at tt without mismatch (`make two-tone`, extracted core, commit a33dc5f) reads IIP2 41.9 dBm at the calibrated code 32, where the model gives 96.3 dBm and the limit is 60 dBm. The 1 MHz common mode at the loads is within 1.1 dB of the model, so the transconductor's a2 and the loop do what the model says. The differential product is what misses. On the schematic the same bench reads 64.9 dBm at code 32, so about 23 dB is lost to the drawn core's asymmetric capacitances (LOP 20.4 fF against LON 10.2 fF, RFP 31.0 fF against RFN 20.6 fF). A mis-trim to code 0 also turns about 12 times more of the common mode into differential output than the loads' imbalance alone, mostly ahead of the load pole. No fix has been tried yet. A symmetric LO and RF route in the core is the first candidate, and the model needs a switching-stage term measured with the LO running (Two-tone check of the IIP2 model). Later runs with only mixer_core's capacitors changed (recorded with the revised plan, not rerun here) showed that equalising the LO or RF lines to ground changes nothing (12.48 and 12.52 uV against 12.46 uV) and that the baseband nodes' unequal couplings to PG and the error amplifier's nodes make most of the product, so the redraw must mirror the whole core about one axis, not only the LO and RF routes.

## The switch pairs' offset makes the product under mismatch

With mismatch the two-tone read 19 to 42 uV at code 32 on the devices alone, far above the 1.1 uV without mismatch. Scratch runs of the two-tone deck at tt (schematic core, 2 MHz product, doc/two_tone.md, section on the switching stage's product) showed that it is all the switches' mismatch: seed 1 falls from 45.2 to 0.48 uV when only the four switches are drawn without it, 1 mV on a transconductor or PMOS device moves nothing, and 3 mV on one switch makes 5 to 6 uV per mV of the output offset that it causes with the LO running. The coefficient does not depend on the switch size or on the SP/SN capacitance, but on the LO's shape: slower edges lower it and a sine LO reverses its sign.

Three attempts are recorded there. Four times the switch area halves the offset (about 5 dB) but, by estimate, does not fit the 160 fF SP/SN budget; slower LO edges cut the product but take conv_gain at ss_cold to 14.5 dB at 90 ps and 12.8 dB at 150 ps; a sine LO with its crossing raised keeps 15.35 dB but lowers the product on seed 1 by 5 dB only and brings the parked switches nearer to conduction. None reaches 1.6 uV (60 dBm), so the circuit was left as it was. A trim of the switch pairs' offset, set by a second calibration search on the running-LO output offset, cut seed 1 by 13.6 dB in a scratch run, and is named as the architecture change, with the anchor's inductor and draining capacitor at SP/SN; neither is built.

## Loop margin under 50 degrees at fast, cold corners

With the loop gain read at a break at the PMOS pair's gates (cmfb bench, commit 669af47, extracted core, no mismatch), the static-LO loop had 48.48 deg at ff_hot and 46.81 deg at ff, 1.32 V, -40 C with bcs passives, and missed 50 deg at four of the twelve supply and temperature corners. The held-over-closed ratio that the bench used before read about 2.4 deg more. The attenuation held everywhere (33.49 dB at worst, park at ss, 1.08 V, 85 C).

Cause: the loop gain at 1 MHz spreads from 35.3 dB (ss, 85 C, 1.08 V) to 40.0 dB (ff, -40 C, 1.32 V), and the crossover with it from 40 to 84 MHz, where the compensation leaves too little phase. At 80 MHz the stages of T_v at the fast, cold corner lag by 82 deg in the load pole, 27 deg at PG, 11 deg in the mirror (the sense signal passes its pole) and 3 deg in the PMOS pair. At PG the zero of the three units with 1.6 kohm sits at 27 MHz, and the resistor makes the next pole with the PMOS pair's gates and PG's wiring, by estimate near 170 MHz.

Scratch runs of the break on copies of the commit's extracted netlist with devices edited in place, worst over the twelve corners and tt:

| Change | Margin (deg) | Attenuation (dB) |
|---|---|---|
| none | 46.81 | 33.49 |
| a fourth compensation unit | 50.62 | 31.87 |
| 1.2 kohm, or 2.1 kohm | 46.29, 41.79 | 33.49 |
| 4/0.5 mirror | 51.26 | 32.36 |
| a fourth unit with 1.2 kohm | 53.08 | 31.87 |

A lower resistor needs more capacitance to keep the zero, and more capacitance costs loop gain at 1 and 2 MHz. Three attempts were built and run, each drawn and extracted:

| Attempt | Margin, attenuation (worst of the twelve corners and tt) | IIP2 on transistors at tt, samples 1 and 2 | Other rows | Kept |
|---|---|---|---|---|
| 1: a fourth unit, 1.2 kohm, 6/0.75 mirror, 8/0.13 park pair | 56.53 deg, 32.54 dB | 32.38 and 49.42 dBm (39.4 and 5.3 uV) | switch headroom 3.7 mV lower at ss_cold; op at tt_bcs and bandwidth at ss_cold_low_bcs did not converge | no |
| 2: a fourth unit, 1.2 kohm, 24 tail units (240 uA) into an 80/0.5 sense pair, 8/0.13 park pair | 51.98 deg, 33.01 dB | 32.84 and 52.52 dBm (37.4 and 3.7 uV) | 30.62 dB at ss, 1.08 V, 85 C with bcs passives, where the DC loop gain fell by 3 dB with PG at 0.24 V (an 18/1.5 mirror, at 12/1.5's old current density, restored it in a scratch run); op at tt_bcs did not converge | no |
| 3: as 2, with a 12/1 mirror | 54.25 deg, 32.83 dB | 32.57 and 51.11 dBm (38.5 and 4.4 uV) | every crossing converged (below) | yes |

Without the change the same two samples read 33.05 and 55.10 dBm (36.0 and 2.7 uV). These IIP2 figures come from the two-tone bench's decks of commit 669af47 with the same edits made in place, so that each sample draws the same mismatch (a new layout orders the devices differently and draws other samples). In attempt 1, |1 + T| at 2 MHz fell by 1.6 dB at tt, and the common mode at the loads rose from 61 to 63 uV to 72 to 74 uV. Attempt 2 scales the sense pair's gm with the capacitance, which keeps the zero and the loop gain at 1 and 2 MHz within 0.1 dB at tt while the PG pole moves up by a third. Attempt 3's 12/1 mirror carries 1.5 times the current at the overdrive that 12/1.5 had at 80 uA, so PG's range at 85 C and 1.08 V holds, and by estimate its pole moves up about twice; it gives up 0.7 dB of loop gain at 1 MHz at tt. The minimum-length park pair has the gm that the park loop needs against the fourth unit, with a little less capacitance on SP and SN.

The corner crossings (the command of `make crossings` with -j 4, on the commit of attempt 3, no mismatch) read 55.46 deg and 32.92 dB at worst (54.74 deg over the supply and temperature ends of each crossing's process and passives), and the switch headroom at ss_hot_low_bcs 76.6 mV against 78.3 mV before the change (commit 669af47, the same bench). In the sign-off run of commit 0ca7e44 every row that held before still holds. The load common mode now settles within 2 mV in 283 ns after PARK falls at tt and ss_cold, against 248 and 246 ns at commit 669af47 (park bench), under the row's 300 ns and the logic's 400 ns. On the core's own netlist order the two-tone's mismatch samples 1 and 2 read 48.52 dBm (a lower bound, its product under the floor) and 35.84 dBm. The cmfb rows cmfb_phase_margin_range and cmfb_attenuation_range hold the twelve corners in CI.
