# Preamp design notes

These are the failures met while the preamp was brought up on the comparator testbench, each with its cause and fix.

## Gain of 12 at the drains with plain resistor loads

The first cut had a 32/0.4 pair at 20 uA per side with 55 kohm loads and a PMOS bleed. The drain gain was 12.4 at tt, against about 20 expected. The sg13_lv_nmos output resistance at 20 uA and 0.4 V VDS is about 55 kohm, and it stays between 50 and 70 kohm from L = 0.4 um to 1.5 um, so a longer pair does not help. We cascoded the pair (VCAS 0.2 V above VB) and moved to 40 uA per side with half of it supplied by the bleed.

## Gain of 10.6 at ff_hot

With 23.5 kohm loads the drop was only 0.35 V at tt and 0.32 V at ff_hot, because the bleed mirror gives more than its nominal half. We raised the loads to 31 kohm, which still leaves the cascode 0.13 V at ss_cold during AZ. The gain at the strobe is now 15.4 at ff_hot.

## Gates not reset at ss_cold

With 0.5 um reset transmission gates, the gate nodes (2 pF each) did not reach VB within the 4 AZ cycles at ss_cold. At 1.08 V and -40 C a VB near 0.64 V leaves the NMOS off and the PMOS with about 0.1 V of overdrive. The tail then went into triode after the common-mode fall, and the +0.3 mV and -0.3 mV bits were decided wrong. At 1 um NMOS with 2 um PMOS the nominal case passed, but under mismatch part of the previous bit was still left on the gates. The step gain read anywhere from -20 to 60, and 3 of 8 samples decided +0.3 mV wrong. The input-side gates are now 2 um NMOS with 8 um PMOS, and the latch-side gates 1 um with 4 um. We briefly tried 26 kohm loads for this failure instead, which did not help and cost 20 % of the gain at ff_hot.

## Slow reference at the first bit

VB has 6.25 kohm (the level-shift resistor) behind its diode, and it has to charge about 5 pF of gates and output caps from 0 V at the first AZ. With AZ starting 4 cycles after CAL, VB was still 26 mV (tt) to 38 mV (ss_cold) low at the end of the first AZ, so the first bit ran with the tail near triode at ss_cold. The reference leg was raised to 40 uA, and AZ has to be held from the rise of CAL through the first bit (8 cycles). The calibration logic must do this, and the testbench does. A source follower on VB would remove the requirement and is the fix if the logic cannot.

## Open: offset at ff_hot

At ff_hot the gain at the strobe is 15.3, and 2 of 8 mismatch samples put the residual offset above 0.3 mV (0.31 mV and 0.46 mV), so they decide +0.3 mV wrong. Most of it is latch offset divided by the gain. A larger latch input pair, with output caps scaled to keep the division, is the next step.
