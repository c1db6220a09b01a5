# IIP2 model

IIP2 after calibration is too long a record for transistors in CI, so we compute it from a real-number model whose parameters come from short block simulations of the extracted core and the comparator, made at the corner and mismatch sample that sign-off gives the model bench. The model, model/huenull_model.sv, is the plan's equation. Two tones of peak A at the pins give each gate A/2, so a per-side second-order coefficient a2 makes a common-mode drain current a2 A^2 / 4 at their difference frequency. The loop divides it by A_L = |1 + T| before it reaches the loads, whose common-mode transimpedance is R0, and the common mode turns into differential output by eps + L, the switches' share and the loads' imbalance. Equating that with the fundamental G A gives

    A = 4 G A_L / (a2 R0 (eps + L)),    P = A^2 / (2 x 100 ohm)

with G the in-phase conversion gain. During the search the same module stands for the loads, the test legs and the comparator, so the calibration RTL runs against it in Icarus and leaves the code at which L is taken.

## Parameters and the decks that give them

`tclsh model/run.tcl` is the model bench. It writes each deck of model/decks/ into the run folder behind sign-off's header and netlist (the extracted mixer_core, and bias, preamp and latch as schematics), runs ngspice on it, and fails on any ngspice error or missing figure. Every deck instantiates the blocks once, so within a deck every figure comes from the same mismatch draw. Different decks are different draws of the same sample's statistics.

| Parameter | Deck | How |
|---|---|---|
| G | core, tones | the in-phase part of the current that the RF pins push into the on switch at 2.14 GHz, with static LO (.ac, taken through the baseband node's own transimpedance at 2.14 GHz), times the commutation factor, times the baseband resistance R_dd. The commutation factor is the DC current that a 10 mV in-phase tone drives into the baseband with the LO running, over the .ac's in-phase current. The DC current comes from the differential output of a 100 ns transient as v/R_dd + C_dd dv/dt, with R_dd and C_dd from the static-LO .ac, so the load need not settle. It is averaged over 15 to 55 ns and, with the tone flipped, over 60 to 100 ns, and half the difference is taken, because mismatch leaves a DC current of its own in the baseband with the LO running (up to 3.5 uA against about 16 uA from the tone). |
| A_L | core | common-mode current injected at SP and SN at 1 MHz: the loads' common mode with PG held at its own level, over the same with the loop closed |
| R0 | core | the loads' common mode per injected current with PG held, 1 MHz |
| a2 | core, tones | the larger of the transconductor's own a2 (second difference of the SP current over a +-20 mV differential sweep, SP, SN and PG held at their closed-loop levels) and the a2 that the loads see: the 25 MHz common mode of two 10 mV tones at 2.24 and 2.265 GHz with the LO running, read over 20 to 100 ns, over the closed-loop transimpedance from SP/SN at 25 MHz, which refers it back to the drains |
| eps | switches | each pair's offset, the LO differential at which it splits 190 uA fed into its SP or SN equally (transconductor and PMOS pair off, drains at VREFO), turned into a duty error by the bench LO's slope of 24 V/ns at the crossing |
| L (64 codes) | loads | parked core with an ideal 100 uA from each load node, CAL low so that the half unit on P is on, every code by a swept and decoded code input |
| search steps (64 codes) | loads | parked core with the bias cell's own test legs, CAL high, the step of BBP less that of BBN when TEST rises |
| comparator threshold | comparator | the comparator bench's rig (preamp and latch through the calibration's bit sequence), five single decisions bisecting +-0.8 mV to 50 uV |

The core and tones decks load BBP and BBN with 3 pF each in place of the preamp's input caps (about 2.5 pF with their dividers) and the channel filter's 0.5 pF, so the preamp itself, with its AZ switches, is not in them. The gain estimate takes R_dd and C_dd from the same deck, so the load drops out of it, but the common-mode transimpedances see bare caps. This stand-in is listed in signoff/pending.

The model's comparator decides P larger when the search step exceeds the threshold, as the comparator bench defines its offset. The switch term follows from the pairs' offsets: a pair that splits equally at an LO differential dV conducts to its LOP side for 2 dV / slope less in each period, and a common-mode current at SP and SN reaches BBP through the SP pair's LOP switch and the SN pair's LON switch, so eps = -4 (dV_SP - dV_SN) / (slope T_LO).

The long two-tone transient of the whole circuit (doc/two_tone.md) confirms the common-mode part of this equation within about 2 dB but not the conversion: on the extracted core at tt it reads 41.9 dBm at the calibrated code against the model's 95.5 dBm, because the differential product there comes mostly from the drawn core's unequal couplings between the baseband and the loop's nodes and, under mismatch, from the switch pairs' offset under the LO's edges, which eps + L from DC offsets and DC loads cannot see. After the logic's search the two-tone bench reads 41.65 dBm without mismatch and 28.9 and 29.4 dBm on two samples. This is listed in signoff/pending.

The IM2 frequency of the model is 1 MHz, where the specification holds the loop attenuation and the load imbalance. The tones transient reads its product at 25 MHz, because a 1 MHz product needs a window 25 times as long. It is referred to the drains through the closed loop at 25 MHz and then taken through the loop at 1 MHz, which assumes that whatever bypasses the loop enters where the transconductor's own a2 does, as the switches' rectification through g_SP does. A second-order term that entered inside the loop, at the sense network, would be attenuated less at 1 MHz than this assumes. The two-tone bench on transistors reads 36.6 uV of 1 MHz load common mode at tt after calibration, 1.9 dB below the model's 45.5 uV (doc/two_tone.md), so this assumption is not contradicted there; the transistors' differential product, which the model does not hold, is a separate matter (model_direct_term in signoff/pending).

The measures in model/measures.tcl (figure and table readers, tone amplitude by correlation with the window's mean taken off, the baseband current, the zero crossing and the switch term) and the model's equation and comparator have known-answer tests in tests/run.tcl.

## Choices checked while building it

These were run by hand on decks that `signoff sim` wrote, at tt without mismatch unless named, on the first version of the tones deck (product at 20 MHz, tones 100 and 120 MHz off the LO, one 50 ns window from 25 to 75 ns, no flip).

- Tone amplitude. With two 50 mV tones the small in-phase tone's gain fell by 3 dB and the 20 MHz common mode grew faster than the square law (over the square of the gate amplitude, 19.7 V/V2 against 14.4 V/V2 at 10 mV, on a deck with the tones 40 and 60 MHz off the LO). The bench uses 10 mV tones (about -33.5 dBm each at the pins), beside which the in-phase tone reads 16.77 to 16.81 dB against 16.91 dB alone, so the gain estimate is about 0.1 dB low.
- Tone offset. Tones 40 and 60 MHz off the LO read a2 seen 97.4 mA/V2, and 100 and 120 MHz off 95.5, so the downconverted tones' own products in the baseband do not set it. The bench now uses 100 and 125 MHz.
- Window. On a 175 ns run, 50 ns windows starting from 15 to 125 ns read a2 seen from 95.5 to 99.8 mA/V2 (windows from 5 and 10 ns read 158 and 114), and the gain estimate moved by 0.01 dB between windows.
- Step. 8 ps against 4 ps moved the 20 MHz common mode by 0.02 % and the gain estimate by 0.06 dB (at 50 mV tones).
- Closed-loop transimpedance. With the LO running, a 10 uA common-mode current at 20 MHz into SP and SN gave 149.7 ohm at the loads, against 149.3 ohm from the static-LO .ac.
- Gain. The estimate gave 16.81 dB against the gain bench's 16.89 dB at tt (commit b21ba50, agreement bench). With the flip below it reads 17.15 dB, because the nominal core too leaves 0.68 uA of DC current in the baseband with the LO running, against the tone's.
- Mismatch. In the sign-off run of commit b21ba50 the model's gain spread from 12.6 to 18.7 dB over the samples, where the in-phase current moved by 1 dB at most. The deck of tt sample 8 run again without the in-phase tone showed 1.83 uA of DC current in the baseband, the same in every 50 ns window from 10 to 70 ns, against 13 uA from the tone. The in-phase tone is now flipped halfway, and on the eight tt samples (`signoff sim signoff/huenull.toml model --corner tt --samples 8`) the commutation factor reads 0.484 to 0.499 with the mismatch's own current at -0.87 to 3.53 uA.

## Agreement

`tclsh model/agreement.tcl` is the agreement bench. It runs the core and tones decks for the model's G, then the gain bench's own deck (benches/gain.sp, at an 8 ps largest step) on the whole circuit, and prints the model's gain less the transistors'. In the sign-off run of commit b39c93b, without mismatch, the model reads 17.15, 15.93 and 17.91 dB against the transistors' 16.85, 15.56 and 17.70 dB at tt, ss_cold and ff_hot, so the model is 0.30, 0.36 and 0.22 dB high. The model's first-order baseband and the static-LO baseband resistance are the likely causes, and the 10 mV tones beside the in-phase tone take about 0.1 dB the other way.

## Results

From the same run, over the 8 samples of each corner (the datasheet has the table of parameters):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIP2 (dBm) | 80.19 to 86.06 | 79.58 to 92.35 | 83.04 to 88.62 |
| a2 seen, referred to the drains (mA/V2) | 93.1 to 124.2 | 76.0 to 109.6 | 98.6 to 122.9 |
| a2 of the transconductor alone (mA/V2) | 41.1 to 42.9 | 45.1 to 48.4 | 33.9 to 35.0 |
| eps, from the switch offsets (%) | -0.342 to 0.231 | -0.332 to 0.246 | -0.363 to 0.216 |
| eps + L at the final code (%) | -0.327 to 0.335 | -0.280 to 0.296 | -0.328 to 0.290 |

The plan budgeted a2 seen at 80 mA/V2 at most and eps + L at 0.7 %. The model reads up to 124 mA/V2, about 3.8 dB over, and eps + L of 0.34 % at most, which wins back 6.3 dB, so IIP2 stays about 20 dB above the specification's 60 dBm. The switch pairs' offsets now set most of eps + L, since the search trims L to within half a step (about 0.06 %).

The seen a2 is 2.2 to 2.9 times the transconductor's own, where the rectification bench's loop_bypass row reads 1.07 to 1.33. That row takes 50 mV tones and a 10 MHz product, and the tones deck here found the common mode compressing at 50 mV. At small signal more of the switches' rectification reaches the loads than the row shows. This is listed in signoff/pending.

The calibration bench's operating conversion of SP/SN common mode into differential output with static LO, averaged over both polarities, reads -43 to -17.7 dB over the same run's samples, against eps + L of -63.5 to -49.5 dB here. The two do not measure the same thing: the bench's common-mode tone enters at the RF gates, so the transconductor's own gm mismatch makes a differential current that the loop does not attenuate, over a common mode that it does (by about 38 dB), and the polarity average cancels it only to the extent that the two static states match. With the LO running that differential current is chopped to the LO frequency and never reaches the baseband, which is why the model uses eps + L. The comparison therefore does not check eps + L, and it is listed in signoff/pending.
