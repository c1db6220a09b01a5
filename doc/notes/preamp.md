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

## Residual offset at ff_hot

With the first latch, the residual offset at ff_hot had a sigma of 0.17 mV over 30 mismatch samples, and 3 of the 30 decided one of the +-0.3 mV bits wrong (`signoff sim signoff/huenull.toml comparator --corner ff_hot --samples 30`, schematic). To split it, we ran the bench's circuit and offset search in ngspice at ff_hot with the kit's mismatch switched off (mm_ok=0) on every device but those of one block. The latch alone gave 0.21 mV and the preamp alone 0.04 mV over 12 samples, so nearly all of it was latch offset divided by the gain. The latch was enlarged first (see the latch notes). Its larger input capacitance divides the signal on the 0.6 pF output caps, and the gain at the strobe fell from 15.3 to 13.7 at ff_hot.

The gain is lowest at ff_hot because the pair runs in weak inversion, where gm/Id falls with temperature. With resistor loads the gain is set by the drop on the load and by the share of the side current that the load carries. We raised the bleed from two to two and a half times the PMOS diode, so the load carries about a quarter of the side current, and the loads from 31 to 45 kohm. A first try with three times the diode and 62 kohm left the bleed PMOS only 0.29 V at ff_hot, its output resistance fell, and the gain dropped to 11.4.

## Cascodes in triode during AZ at ss_cold

With 49 kohm loads the gain at ff_hot was 19.8 and the offset sigma there 0.078 mV, but at ss_cold 7 of 30 samples read beyond 0.3 mV, up to -0.96 mV (`signoff sim signoff/huenull.toml comparator --corner ss_cold --samples 30`, schematic). During AZ the gates sit at VB and the tail takes its full current, so the drains are lowest then. For the worst sample, with VCAS already lowered to 0.14 V above VB as a first try, the drains were 0.42 V and 0.36 V during AZ, which left the cascodes 0.10 V and 0.05 V (ngspice run of that sample's deck, schematic). The output offset was stored with the cascodes in triode and read out in saturation after the common-mode fall, so it was no longer cancelled. The lower VCAS alone brought that sample only to -0.61 mV and cost gain at ff_hot, so VCAS is back at 0.2 V. With 41 kohm loads the same sample read 0.06 mV, but the gain at ff_hot fell to 15.8 and the sigma there rose to 0.12 mV over 30 samples. The loads are now 45 kohm, between the two.

## Open: margin at ff_hot

With 45 kohm loads every one of the default draw's 30 samples holds at each corner, but three sigma at ff_hot just reaches the 0.3 mV limit. Another draw (`--seed 2 --samples 10` at ff_hot) had one sample at 0.36 mV that decided +0.3 mV wrong, so the row is not yet robust. More gain at ff_hot needs more headroom for the cascodes during AZ at ss_cold, or a second gain stage. These figures are from `signoff sim signoff/huenull.toml comparator --corner CORNER --samples 30` (schematic), except tt, which ran CI's 8 samples only.

| Corner | Samples | Sigma (mV) | Worst (mV) | Gain at the strobe | Latch delay (ns) |
|---|---|---|---|---|---|
| tt | 8 | 0.040 | 0.06 | 24.2 | 1.05 |
| ss_cold | 30 | 0.069 | -0.19 | 32.9 | 1.44 |
| ff_hot | 30 | 0.099 | 0.24 | 17.8 | 1.04 |
