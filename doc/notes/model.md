# Model bench: failures met while building it

## Gain spread under mismatch

The first sign-off run of the model (commit b21ba50) gave its gain from 12.6 to 18.7 dB over the samples, where the in-phase current at 2.14 GHz moved by 1 dB at most. Cause: with the LO running, mismatch leaves a DC current of its own in the baseband (1.83 uA at tt sample 8, the same in every 50 ns window), and the commutation measure took it as the tone's. Fix: the in-phase tone flips halfway through the tones transient and the measure takes half the difference of the two windows. The commutation factor then read 0.484 to 0.499 over the eight tt samples.

## Planted fault crashed the switch deck

The pmos_gates_fixed fault was first not caught, because 3 of 24 runs at ff_hot stopped with no sign change in the switch pairs' split. Cause: the deck fed each side a 190 uA current and turned the PMOS pair off by holding PG, but with the gates on VREFO the pair kept sourcing into SP and SN, so the switches carried no test current. Fix: the deck holds SP and SN at VREFS in turn with the other side high, so the holds take whatever the transconductor and the PMOS pair drive. The fault then read 18.2 to 30.7 dBm on iip2 at every corner and sample (CI run of f2e4392). It has since been aimed at cmfb_attenuation, which reads 0 dB under it and costs seconds where the model took about 25 CPU-minutes (doc/simulation.md).

## Tones in compression

With two 50 mV tones the in-phase tone's gain fell by 3 dB and the common-mode product grew faster than the square law. Fix: 10 mV tones, about 0.1 dB of gain compression left (doc/model.md).
