# Trim array notes

Each bit k is 2^k parallel units of 19.2 kohm rppd behind a PMOS switch of 2^k fingers (12 um each), driven by its own inverter, so a high bit turns its shunt on and lowers R_P. The N side has 32 units behind an always-on copy of the bit 5 switch.

## Figures of the schematic

From `benches/trim.sp`, with the load as it now stands (R0 = 1.5 kohm, 1260 ohm lower segment).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rp_drop_bit0 (ohm) | 8.08 | 8.79 | 7.35 |
| rp_drop_bit5 (ohm) | 159.1 | 172.9 | 144.5 |
| step_code32_pct | 0.196 | 0.196 | 0.196 |
| range_code0_pct | 10.59 | 10.57 | 10.54 |
| range_code63_pct | -4.46 | -4.45 | -4.46 |
| rp_monotonic_steps | 0 | 0 | 0 |

The step at code 32 is still about 3 ohm. Because the load now has R0 = 1.5 kohm, that is 0.20 % of R0 and the range is +10.6 % to -4.5 %, against the 0.25 % and +13 % to -5.6 % that were planned for 1.2 kohm. With the 1.2 kohm load, the same bench gave 0.246 %, +13.24 % and -5.58 % at tt.
