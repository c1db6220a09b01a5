# Simulation steps and times

## Step sizes of the long transients

The long transients run with a 4 ps largest step. Each was checked by halving it on the same deck and corner, and the figure moved by far less than 0.05 dB.

| Bench | Corner | Netlist | Figure at 8 ps | at 4 ps | at 2 ps |
|---|---|---|---|---|---|
| gain | ss_cold | schematic, R0 = 2.4 kohm, before the park pair and PMOS pair were resized | 16.345 dB | 16.386 dB | 16.376 dB |
| power | tt | extracted core, 96/0.35 PMOS pair | | 4.2715 mW | 4.2706 mW |
| rectification | tt | extracted core, 64/0.25 PMOS pair | | a2_seen 5.0717 mA/V2, ratio 1.0097 | a2_seen 5.0656 mA/V2, ratio 1.0082 |

Going from 4 ps to 2 ps moves the gain by 0.010 dB, a2_seen by 0.01 dB and the power by 0.02 %. The 8 ps step moves the gain by 0.041 dB from 4 ps, which is too close to 0.05 dB to keep. The noise bench's gain transient uses the same 4 ps. The runs were made by ngspice on the decks that `signoff sim` wrote, with only the `tran` line changed.

The calibration bench (100 ps smallest, 1 ns largest step, static LO), the op bench's 20 ns running-LO transient (2 ps) and the start-up and park benches were not part of this check.
