# Two-tone check of the IIP2 model

The sign-off judges IIP2 after calibration from the real-number model (model bench), which computes the intercept from block simulations as A = 4 G A_L / (a2 R0 (eps + L)) at an IM2 frequency of 1 MHz. The common-mode part of that equation, a2 R0 / A_L, is the IM2 common mode that the loads see through the closed loop. The conversion eps + L turns it into differential output, with eps from both switch pairs' DC offsets and L from the loads' DC imbalance at the code. This page checks the equation against one long two-tone transient of the whole circuit with the extracted core, at tt without mismatch, at the calibrated code 32 and at the mis-trimmed code 0.

## Bench

The two-tone bench (benches/two_tone.sp) drives huenull with the LO running, as the gain bench does, and sets the trim code from `.param code` through the T pins with 1 kohm, with CAL, TEST and PARK low. Two RF tones at 2.24 and 2.241 GHz land at 100 and 101 MHz after the quad, where the 8 MHz load pole filters them, so the 1 MHz product stands alone at baseband. The bench reads over 0.5 to 1.5 us, which holds whole periods of both tones and of the product, with gear integration, reltol 1e-4 and an 8 ps largest step.

Each tone is 10.65 mV peak at the source. The gates' capacitance against 50 ohm per side leaves 9.39 mV of a 10 mV source at the pins at 2.24 GHz (a 40 ns run of the same deck), so the source was scaled to give 10.0 mV at the pins (9.99 to 10.00 mV read in the runs below).

After 1.5 us the two tones stop and an in-phase tone at the LO frequency, 10 mV at the source and flipped at 1.7 us, gives the in-phase conversion gain G from the same deck and code, read as the gain bench reads it. The intercept is then A_ip = G A_a A_b / V_IM2, with A_a and A_b the tones at the pins and V_IM2 the differential output at 1 MHz, and IIP2 is the power of A_ip from a 100 ohm differential source, as in the model.

The tones and the product are read by the tone_amplitude include, which correlates over the window. ngspice's `meas ... integ` interpolates at both window ends, so a DC level leaks into the product only if the window is not whole periods. Control variables keep six significant digits, so the window ends must be round numbers. The load common mode sits at 0.776 V, and on a plain 0.75 V level a window 1 ps off read 1.5 uV at 1 MHz (a scratch deck), so the measure takes the window's mean off first. Its known-answer test reads 40 nV at 1 MHz on 0.75 V exactly.

| Figure | Meaning |
|---|---|
| tone_a_mv, tone_b_mv | each tone's peak at the pins (differential) |
| im2_diff_uv | differential output at 1 MHz |
| im2_cm_uv | load common mode at 1 MHz |
| diff_2x_uv, cm_2x_uv | the same at 2 MHz, where no second-order product lands |
| gain_db | in-phase conversion gain, from the flipped tone |
| iip2_dbm | intercept from im2_diff_uv |

## Runs

The transistor figures come from `make two-tone`, which runs `signoff sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at code=32,0 -j 2 --out build/two_tone` on the extracted core (bias, preamp and latch as schematics). The model's figures come from `signoff sim signoff/huenull.toml model --corner tt --samples 0 -j 1 --out /tmp/twotone/model`, whose block decks also simulate the extracted core. Both ran on commit a33dc5f. Each two-tone run took about 18 minutes of one core.

The model at tt reads G = 16.81 dB, a2 = 95.4 mA/V2 (its a2_seen, the larger of the two), R0 = 1435 ohm, A_L = 38.6 dB, eps = 7.5e-12 and L = -0.059 % at code 32. For two tones of 10 mV it predicts 40.2 uV of 1 MHz common mode at the loads (im2_cm_uv). The predicted differential product at a code is G A^2 / A_ip from the model's IIP2 there.

| Figure | Transistors, code 32 | Model, code 32 | Transistors, code 0 | Model, code 0 |
|---|---|---|---|---|
| Conversion gain (dB) | 16.85 | 16.81 | 16.93 | 16.81 |
| Load common mode at 1 MHz (uV) | 35.57 | 40.20 | 36.50 | 40.20 |
| Differential output at 1 MHz (uV) | 12.46 | 0.024 | 34.18 | 2.37 |
| IIP2 (dBm) | 41.92 | 96.29 | 33.22 | 56.31 |

The model gives 63.05 dBm at code 63, and L = 5.90 % at code 0.

## Numerical floor

ngspice accepts each time point within reltol times the node voltage, about 78 uV on the load nodes, and the product is read from about 1.7e5 points. The 2 MHz bin, where nothing of second order lands, reads 0.10 to 0.36 uV differential and 0.27 to 0.29 uV common mode in the runs above, and the 3 to 5 MHz bins read 0.09 to 0.35 uV differential at both codes (from the runs' two_tone.dat, which the bench leaves in each run folder). Halving the largest step to 4 ps at code 32 moved the differential product from 12.46 to 12.72 uV and the common mode from 35.57 to 35.64 uV. We take the floor as about 0.3 uV.

The model's differential product at code 32 (0.024 uV) lies about 12 times below that floor, so the model's 96.3 dBm can't be confirmed on transistors by this bench. The transistors' 12.46 uV is 40 times above it, so their 41.9 dBm is a reading and not the floor.

## Difference

The common-mode part of the equation holds. The load common mode reads 1.06 dB below the model at code 32 and 0.84 dB below at code 0.

The conversion into differential output does not. At code 32 the transistors read 54.4 dB below the model, and at code 0 23.1 dB below. This is a miss, listed in the pending file. Further runs at tt show where it comes from:

| Run | Differential (uV) | Common mode (uV) | IIP2 (dBm) |
|---|---|---|---|
| extracted, code 32, 4 ps largest step | 12.72 | 35.64 | 41.79 |
| extracted, code 32, tones of 20 mV at the pins | 58.28 | 148.23 | 40.52 |
| schematic, code 32 | 1.125 | 37.92 | 64.86 |
| schematic, code 0 | 26.54 | 38.99 | 37.50 |
| schematic, code 0, tones at 2.34 and 2.341 GHz | 20.84 | 38.41 | |

The schematic runs are `signoff sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at code=32 --schematic -j 1` (and `code=0`, and for the far tones also `--at fa=2.34e9 --at fb=2.341e9`, whose IIP2 is void because the bench reads the pins at 2.24 GHz). The 20 mV run is the same command on the extracted core with `--at atone=21.3e-3`, and the 4 ps run is a copy of the bench with only its tran line changed.

- The product is of second order. Doubling the tones raises the common mode by 12.4 dB and the differential by 13.4 dB, so IIP2 moves by 1.4 dB only.
- The extracted core's own asymmetry sets most of the differential product at code 32, 12.46 uV against 1.125 uV on the schematic. Its capacitances are not symmetric: LOP carries 20.4 fF and LON 10.2 fF, RFP 31.0 fF and RFN 20.6 fF, BBP 166.9 fF and BBN 159.9 fF (summed from build/layout/mixer_core.sim.spice), while SP and SN carry 40.1 fF each. The model's eps comes from the switch pairs' DC offsets, where a capacitance-only extraction is symmetric by construction, so the model can't see any of this. Which of these capacitances matters was not isolated.
- A mis-trim converts more than L alone. On the schematic, going from code 32 to code 0 (L from -0.059 % to 5.90 % in the model's loads deck) moves the differential product by 27.7 uV, about 4.6 uV per percent of L, where L times the load common mode gives 0.39 uV per percent. The switching stage, whose common-source node and drains then sit at unequal levels (21 mV of output offset at code 0), is the likely path, as in the switching-stage mechanisms of "Second-Order Intermodulation Mechanisms in CMOS Downconverters" (Manstretta, Brandolini and Svelto). Moving the tones to 200 and 201 MHz above the LO halves their swing at the loads (4.9 mV against 9.9 mV differential, from the runs' two_tone.dat) and lowers the product from 26.5 to 20.8 uV, in phase. If the baseband's share goes with the square of that swing, it is about 7.6 uV of the 26.5 uV, and the rest arises ahead of the load pole.
- The differential product has the same phase within 3 degrees in every run where it is large (extracted at both codes, schematic at code 0), so the layout's term and the code's term add.

The calibration trims L to its DC zero and does not see these terms, so on the extracted core at tt the circuit reads 41.9 dBm after calibration against the specification's 60 dBm, even without mismatch. The iip2 row, judged on the model, passes.

## The model after its gain fix

The model bench changed after these runs: its in-phase tone is flipped halfway, so that the DC current that mismatch leaves in the baseband drops out, and the two tones sit 25 MHz apart (doc/model.md). `signoff sim signoff/huenull.toml model --corner tt --samples 0 -j 1` on the tree of the merge that brought this page reads G = 17.15 dB, a2 = 108.05 mA/V2, a predicted 1 MHz load common mode of 45.5 uV (2.1 dB above the transistors' 35.57 uV), and IIP2 of 95.55 dBm at code 32 and 55.56 dBm at code 0. The differential product is still missed by about 54 dB at code 32 and 22 dB at code 0, so the finding stands.
