# Latch design notes

These are the failures met while the StrongARM latch was brought up on the comparator testbench, each with its cause and fix.

## Kickback reversed the input

A 3 mV differential at the latch inputs was reversed during the first half nanosecond of evaluation, and the bit was decided wrong at tt without mismatch. The latch inputs see the preamp through 0.6 pF output caps, but behind those caps the drain nodes had only their parasitics (about 40 fF), so the kickback through the input pair's gate-drain capacitance met a small capacitance. The common-mode kick pulled both inputs down by about 0.2 V. We added 0.4 pF kickback caps on the preamp drains (DP/DN), which costs some AZ settling time (about 33 ns) but no gain.

## Hysteresis from the hold latch

With OA and OB driving the NAND hold latch directly, the comparator flipped only at about +0.38 mV and -0.38 mV of input on a slow ramp, which is about 5 mV at the latch inputs. The gate capacitance that each NAND input presented depended on the latch state, so the side that had won before was loaded less and won again. OA and OB now drive one equal inverter each (SA/SB), followed by a NOR hold latch. The ramp then showed 0.063 mV between the two flips, which is its own step plus the lag of the input RC.

## Offset of the first latch

The first latch had a 10/0.8 input pair and 2/0.3 cross-coupled devices. Its offset alone, from a bisection with ideal DC inputs at the preamp's output level, had a sigma of 3.6 mV at ff_hot over 30 samples, against 1.3 mV in the budget. In the comparator, its share of the residual offset was 0.21 mV over 12 samples (ngspice runs of the comparator testbench's circuit at ff_hot with mismatch on the latch devices only, schematic). Splitting further, the input pair and the cross-coupled NMOS gave similar parts. The cross-coupled devices matter more in the comparator than alone, because their mismatch moves XP/XN unequally and the input pair's gate-drain capacitance couples that onto the preamp's output caps. The input pair is now 32/1.5, the cross-coupled NMOS 12/0.8 and PMOS 8/0.6, and the tail 8/0.13. The delay is 1.0 ns at ff_hot.

## Precharge overlapping the tail

With a 24/1.2 pair, the four 1/0.13 precharge devices alone still gave 0.083 mV of residual offset at ff_hot over 8 samples (same kind of run, mismatch on those four only). STROBE rises in about 1 ns through 100 ohm, so the tail conducted while the precharge PMOS were still on, and their mismatch set which side discharged first. Two inverters now give the precharge gates a sharp STP, and two more give the tail STT, so the precharge devices are off before the tail conducts. The same run then gave 0.030 mV, which is close to the bisection's 0.0125 mV resolution.
