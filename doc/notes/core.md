# Mixer core notes

Short notes on what went wrong in the core (transconductor, error amplifier, quad, load) and what was changed. Figures are from the schematic, at tt unless named, in the runs named beside them.

## Gain 1.5 dB short of the budget

The first cut (24/0.13 switches, R0 = 1.2 kohm) gave 14.8 dB in the gain transient, against 17 dB in the budget. A short core transient, with the differential current into the quad split into its in-phase part at f_LO and its DC part after commutation, showed two losses that the budget does not hold:

- Both switches of a pair sit below threshold for about 40 ps of each 234 ps half period. The LO crosses at VBLO, which by design is 0.3 V below the on level, so during the 50 ps edge neither gate is near its on level. The RF current charges SP/SN meanwhile and is partly released into the wrong side. Only about 80 % of the ideal (2/pi) commutation was left.
- The in-phase current into the quad was about 14 % below the .ac value of the same core, because SP/SN ride on the LO crossings.

Wider switches (40/0.13 and 80/0.13 were tried) raise the switch gm but add SP/SN capacitance and widen the dead zone, so the DC output did not grow. 16/0.13 was the best of 10, 16, 20, 24, 40 and 80 um at 0.3 mA. Longer transconductor devices (0.3 and 0.5 um at the same gm/Id) lost more at 2.14 GHz through their capacitance than they gained in output resistance.

Fix: 16/0.13 switches, and R0 raised from 1.2 to 1.5 kohm (lower segment 1260 ohm) with CL cut from 16 to 12.5 pF to hold the bandwidth. The trim step is the same 3 ohm, now 0.20 % of R0. The gain bench then gives 15.96 dB at tt. The price is headroom: the on switch keeps 136 mV above VDSAT with static LO at tt, under the 150 mV budget (row `switch_headroom`, pending).

## Loop margin at park

The park state, where the switches are off and the loop gain is about 12 dB higher, had 27 to 45 degrees at ss_cold. The cause was the error amplifier's sense devices (20/1 each), whose gate capacitance on SP/SN set a non-dominant pole near 200 MHz. With 10/0.5 sense devices, 0.7 pF of compensation and a 500 ohm zero resistor the margin is 68 degrees or more at the three corners, with 31 dB or more of attenuation.

## Attenuation read from a latched loop

With the planted positive loop, the ratio of injected common-mode current to the current reaching the switches came out near 100 dB, because the loop latches, SP rises and the switches are starved. The attenuation figure is now the smaller of |1 + T| at 1 MHz and that ratio, in each state.

## Load imbalance with static LO

The calibration trims the loads at park, and the loads alone then sit between -78 and -56 dB over 8 samples at tt (figure `imbalance_loads_db`). With the LO static, the same samples read -62 to -39 dB, so calibration hardly moves the static-LO figure. An .ac of the whole circuit with a common-mode current at the load nodes gave -61 to -49 dB parked and -57 to -39 dB with static LO, untrimmed.

Cause: with static LO each load node also sees the on switch's output conductance, about 0.23 mS at 0.3 mA against the load's 0.67 mS. The switch current is the 20 % difference between the transconductor and PMOS currents, so their mismatch lands in it several times over, and the two switches' output conductances differ by several percent. Calibration at park cannot see this. Lowering the switch current by 15 % changed nothing.

No fix yet. The row `load_imbalance` stands in the pending list with its figure. The ways out are a better-matched transconductor and PMOS pair, switches with a higher output resistance, or a calibration that includes the switches, and each costs gain or changes the sequence.

## Second-order current that bypasses the loop

With one RF tone 10 MHz above the LO, at 50 mV peak across the pins, the load common mode at tt rises by 9.8 mV and SP by 11 mV (`rectification` bench). Referred as a per-side a2, that is 20.9 mA/V2 seen by the loads, where the IIP2 budget assumed the transconductor's 25 mA/V2 over the loop's attenuation of 56, or 0.45 mA/V2. The switches rectify the SP/SN swing between SP and the loads, so the loop, which holds only the SP/SN voltage, never sees it. This was a case of the second reading of the plan, and it holds. No fix yet: the row `rectification_cm` is pending, and the model must take its coefficient from this closed-loop measurement.
