# Latch design notes

These are the failures met while the StrongARM latch was brought up on the comparator testbench, each with its cause and fix.

## Kickback reversed the input

A 3 mV differential at the latch inputs was reversed during the first half nanosecond of evaluation, and the bit was decided wrong at tt without mismatch. The latch inputs see the preamp through 0.6 pF output caps, but behind those caps the drain nodes had only their parasitics (about 40 fF), so the kickback through the input pair's gate-drain capacitance met a small capacitance. The common-mode kick pulled both inputs down by about 0.2 V. We added 0.4 pF kickback caps on the preamp drains (DP/DN), which costs some AZ settling time (about 33 ns) but no gain.

## Hysteresis from the hold latch

With OA and OB driving the NAND hold latch directly, the comparator flipped only at about +0.38 mV and -0.38 mV of input on a slow ramp, which is about 5 mV at the latch inputs. The gate capacitance that each NAND input presented depended on the latch state, so the side that had won before was loaded less and won again. OA and OB now drive one equal inverter each (SA/SB), followed by a NOR hold latch. The ramp then showed 0.063 mV between the two flips, which is its own step plus the lag of the input RC.
