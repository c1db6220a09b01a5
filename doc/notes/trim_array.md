# Trim array notes

Each bit k is 2^k parallel units of 19.2 kohm rppd behind a PMOS switch of 2^k fingers (12 um each), driven by its own inverter, so a high bit turns its shunt on and lowers R_P. The N side has 32 units behind an always-on copy of the bit 5 switch. A series pair of units (half a unit) sits across the P top segment behind a bit 0 switch whose gate is CAL, so it is on in operation and off while the search decides.

## Figures of the schematic

From `signoff sim signoff/huenull.toml trim --corner tt,ss_cold,ff_hot -j 1 --out /tmp/trim/trim3` (schematics of load and trim_array, load with R0 = 2.4 kohm). R_P is the operating one (CAL low), and half_share is where the operating R_P of code k sits in the step from k to k + 1 as the search sees it (CAL high), taken over codes 0 to 62.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rp_drop_bit0 (ohm) | 7.92 | 8.61 | 7.20 |
| rp_drop_bit5 (ohm) | 156.5 | 170.1 | 142.1 |
| step_code32_pct | 0.1218 | 0.1217 | 0.1215 |
| range_code0_pct | 6.46 | 6.45 | 6.44 |
| range_code63_pct | -2.83 | -2.82 | -2.83 |
| rp_monotonic_steps | 0 | 0 | 0 |
| half_share_min | 0.504 | 0.505 | 0.502 |
| half_share_max | 0.507 | 0.508 | 0.506 |

The share is a little above one half at every code for two reasons. R_P falls less with each unit, so the first half unit takes slightly more than half of the step, and the bit 0 switch in series with two units costs them 0.45 % of their conductance where it costs one unit 0.9 %.

## Decision offset fixed at 1.5 ohm

The search ends on the highest code that still reads R_P above R_N, so without an offset up to a whole step remains. The first fix was a half-unit shunt on the N top segment while CAL was high, which lowered R_N by a fixed 1.5 ohm during the decisions. Because R_P = 1 / (G_segment + n G_unit) in series with the lower segment, the step falls from 8.1 ohm at code 0 to 1.6 ohm at code 63, so the fixed offset was half a step only near code 32. The trim bench's tt deck from `signoff sim signoff/huenull.toml trim --corner tt`, run in ngspice with that cell and recording R_N with CAL high and low, put the offset at 0.185 of the step at code 0, 0.505 at code 32 and 0.949 at code 62 (0.39 to 0.64 over codes 22 to 42). Operation then kept up to 0.81 of a step at the low codes and 0.95 at the high ones.

The fix moves the half unit to the P side and turns it on in operation instead. During the search R_P is the bare code's, so the search still ends on the last code k whose R_P is above R_N, and in operation the half unit puts R_P halfway into the step from k to k + 1, whatever the step is there. The residual is then at most about half a step at every code (half_share 0.502 to 0.508 above). R_N no longer changes with CAL.

The operating R_P of every code is now half a unit lower than before. At tt the step at code 32 went from 0.1234 % to 0.1218 %, the range from +6.64 % and -2.79 % to +6.46 % and -2.83 %, and the smallest bit drop from 8.09 ohm to 7.92 ohm (the same run with the earlier cell, against the table above). The nominal balance, with no mismatch, now falls exactly on the decision at code 32, so a matched pair ends on 31 or 32 with half a step left either way. An always-on half unit on the N side would centre it again, at two more units and a switch. It was not added, because under mismatch balance lands anywhere in the step.
