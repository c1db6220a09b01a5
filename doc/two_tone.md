# Two-tone check of the IIP2 model

The specification judges IIP2 after calibration on the real-number model (model bench), which computes the intercept from block simulations as A = 4 G A_L / (a2 R0 (eps + L)). The two-tone bench measures it on the whole circuit instead: huenull with the extracted mixer_core (bias, preamp and latch as schematics) first runs the calibration logic's own search, and then takes two RF tones with the LO running at the code that the search found. Two project rows hold it to the specification's 60 dBm at tt in CI, iip2_transistors without mismatch and iip2_transistors_mismatch over two mismatch samples (seeds 1 and 2, the fewest that signoff accepts for a sampled row). On the core redrawn about one axis, the row without mismatch is met (72.50 dBm, CI run of commit b6ea947) and the sampled row misses (33.05 and 55.10 dBm) and stands in signoff/pending. The runs below were made on the first drawn core.

The earlier runs further down held the code fixed and compared the transistors with the model's equation, which is how the gap between the two was found.

## Bench

benches/two_tone.sp runs two transients from one deck. The first is the calibration bench's search: the supply ramps over 0.2 us, the calibration RTL runs in d_cosim through the logic include, PARK comes straight from the logic's buffer, and the LO model is static until PARK rises and then holds both outputs at VBLO. The RF pins sit at VBGM through 50 ohm. This run uses a 1 ns largest step and ends at 5.4 us, after DONE. The calibration bench's cycles measure then reads the cycles and the code from the T pins' logic levels, so the code is always a whole number from 0 to 63.

The deck is then changed with `alterparam` (search = 0 and trim = the code) and `reset`. Its `.if` block swaps the logic and the parked LO for the running LO (0.30 V peak per side around VBLO, 50 ohm per side, 50 ps edges), the two RF tones and the code on T0 to T5 through 1 kohm, with CAL, TEST, PARK, AZ and STROBE low through 1 kohm. The second run starts from its operating point and uses an 8 ps largest step. At its end the deck checks that the T pins carry the code. The logic is left out of the second run, rather than held idle, because a d_cosim instance does not survive a reset (Icarus then reports mismatched input counts, 4 against 0). The sample's mismatch is kept across the reset, as signoff states. A scratch deck of two mismatched NMOS read the same drain current before and after a reset, and a different one for seeds 1 and 2.

| Run | Largest step | Length | What happens |
|---|---|---|---|
| search | 1 ns | 5.4 us | supply ramp to 0.2 us, reset released at 0.3 us, START at 2.2 us, PARK high from 2.23 to 4.83 us, DONE at 5.23 us (60 cycles) |
| two-tone | 8 ps | 0.891 us | LO and tones from 0, product read over 0.15 to 0.65 us, in-phase tone from 0.651 us and flipped at 0.771 us, gain read over the last 15 ns of each polarity |

The tones sit at 2.24 and 2.242 GHz, 100 and 102 MHz above the LO, so they land at 100 and 102 MHz after the quad, where the 8 MHz load pole filters them, and their 2 MHz product stands alone at baseband. It is read over one period, 0.15 to 0.65 us, which also holds whole periods of both tones and of the LO. By 150 ns the circuit has settled from its operating point: in one run the product read 12.81 uV from 150 ns on and 12.85 uV from 200 or 250 ns on. Each tone is 10.65 mV peak at the source, which leaves 10.0 mV at the pins at 2.24 GHz because of the gates' capacitance against 50 ohm per side (9.995 mV read in the runs below).

After the window the tones stop and an in-phase tone at the LO frequency, 10 mV at the source, runs for 120 ns at each polarity. The in-phase conversion gain G is the difference of the settled differential outputs over the last 15 ns of each polarity, over the tone's peak-to-peak at the pins, as the gain bench reads it with 200 ns for each polarity. The output settles with a time constant of about 17 ns, so 120 ns reads about 0.02 dB low (16.823 dB at tt against 16.841 dB from 150 ns for each polarity in an earlier version of the deck). A version that read a single polarity against the window's mean output saved about a minute of CPU and agreed within 0.02 dB, also on mismatch sample 2 (17.526 against 17.506 dB), but the pair is kept because it is the specification's reading. The in-phase tone starts 1 ns after the window. In an earlier version it started at the window's end, with half a nanosecond of its ramp inside, and its output step read as 2.5 % of the product (12.53 uV, against 12.85 uV re-read from the same run over 250 to 750 ns).

The intercept is A_ip = G A_a A_b / V_IM2, with A_a and A_b the tones at the pins and V_IM2 the differential product, and IIP2 is the power of A_ip from a 100 ohm differential source, as in the model. The tones and the product are read by the tone_amplitude include, which correlates over the window after taking the window's mean off. ngspice's `meas ... integ` interpolates at both window ends, so a DC level leaks into the product only if the window is not whole periods. Control variables keep six significant digits, so the window ends must be round numbers. On a plain 0.75 V level a window 1 ps off read 1.5 uV at 1 MHz without the mean taken off (a scratch deck).

The bin at twice the product frequency, where no second-order product lands, gives the numerical floor (diff_2x_uv). A product less than 10 dB above it can't be told from that floor, so the measure then takes the product at the 10 dB line, 3.16 times diff_2x_uv, prints iip2_bound = 1, and iip2_dbm is a lower bound. Otherwise iip2_bound is 0 and iip2_dbm comes from the product itself. The bound is never higher than the figure from the product alone, and the rows judge iip2_dbm either way. The known-answer tests put a product 11.5 dB and 8.0 dB above the floor, on each side of the line.

| Figure | Meaning |
|---|---|
| code | the code found, from the T pins' logic levels after the search |
| cycles, final_code | the search's cycles and code, as the calibration bench reads them |
| tone_a_mv, tone_b_mv | each tone's peak at the pins (differential) |
| im2_diff_uv | differential output at the difference frequency |
| im2_cm_uv | load common mode at the difference frequency |
| diff_2x_uv, cm_2x_uv | the same at twice that frequency, the floor |
| gain_db | in-phase conversion gain |
| iip2_dbm | intercept, from im2_diff_uv or, where iip2_bound is 1, from the floor's 10 dB line |
| iip2_bound | 1 where the product lies within 10 dB of the floor |

Parameters that `--at` can set: `code` forces a code from 0 to 63 in place of the one found (the search still runs and prints its own), `fa` and `fb` set the tones, and the window follows them as one period of fb - fa from `w_from`, and `atone` sets each tone's peak at the source.

## Product at 2 MHz

A 1 MHz product needs a window of 1 us, and the run would then take about 15 CPU-minutes. CI therefore reads the product at 2 MHz, because one run of each on the same netlist and deck agree within 1 dB. The two runs were made on commit b898a9b, at tt without mismatch, where the search found code 31. Both read from 200 ns on, as that version of the deck did, and its gain came from two polarities of 120 ns each.

| Tones (GHz) | Window (us) | Differential (uV) | Common mode (uV) | Floor, differential (uV) | Gain (dB) | IIP2 (dBm) | CPU (min) |
|---|---|---|---|---|---|---|---|
| 2.24 and 2.241 | 0.2 to 1.2 | 13.310 | 36.59 | 0.225 | 16.805 | 41.30 | 17.3 |
| 2.24 and 2.242 | 0.2 to 0.7 | 12.844 | 56.81 | 0.188 | 16.804 | 41.61 | 11.9 |

The commands were `signoff sim signoff/huenull.toml two_tone --corner tt --samples 0 --at fb=2.241e9` and the same without `--at`, each with its own `--out` folder. The differential product reads 0.31 dB lower at 2 MHz. The load common mode reads 3.8 dB higher, because the loop's attenuation falls with frequency, while the differential product comes mostly from paths that bypass the loop (section Difference).

## Runs after calibration

All runs are at tt on the extracted core, with bias, preamp and latch as schematics. The tones are 10 mV at the pins, 1 MHz or 2 MHz apart. Every run took 60 cycles to DONE.

| Run | Commit | Mismatch | Tones (GHz) | Code found | Gain (dB) | Differential (uV) | Common mode (uV) | Floor (uV) | IIP2 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| iip2_transistors | ecf0f50 | none | 2.24 and 2.242 | 31 | 16.823 | 12.808 | 59.13 | 0.171 | 41.65 |
| iip2_transistors_mismatch | ecf0f50 | seed 1 | 2.24 and 2.242 | 32 | 16.699 | 54.951 | 57.81 | 0.163 | 28.88 |
| iip2_transistors_mismatch | ecf0f50 | seed 2 | 2.24 and 2.242 | 33 | 17.506 | 56.325 | 52.11 | 1.370 | 29.44 |
| `make main` | ac3aac5 | none | 2.24 and 2.242 | 31 | 16.845 | 12.808 | 59.13 | 0.171 | 41.68 |
| transmitter's frequency | ac3aac5 | none | 1.950 and 1.951 | 31 | 16.840 | 32.749 | 38.09 | 0.072 | 33.47 |

The first three rows are one run of `signoff sim signoff/huenull.toml two_tone --corner tt --samples 2 -j 2`, which runs both rows as CI does. `make main` ran `signoff sim signoff/huenull.toml calibration two_tone --corner tt --samples 0 -j 2 --out build/main`, and the calibration bench beside it read a parked load imbalance of -64.26 dB. It and the run at the transmitter's frequency ran on commit ac3aac5, whose deck read the gain from one polarity. The run at the transmitter's frequency is `make two-tone-transmitter`, which runs `signoff sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at fa=1.95e9 --at fb=1.951e9 --at atone=10.5m --out build/two_tone/transmitter` (it ran with another `--out` folder). Its tones lie 190 MHz below the LO, where the transmitter's leakage lands in the FDD band, and 10.5 mV at the source gives 9.97 mV at the pins there. None of the products is near its floor, so every figure above is a reading.

Under mismatch the product is 4.3 and 4.4 times the nominal one, and IIP2 falls to 28.9 and 29.4 dBm. The codes found (32 and 33) sit next to the nominal 31, and the load common mode stays within 1.1 dB of the nominal run, so mismatch raises the conversion of the product into differential output, which the calibration does not see because it trims the loads' DC resistance at park. The conversion gain of sample 2 is 0.7 dB above the nominal one, with both polarities alike about its 4.5 mV output offset.

At the transmitter's frequency the product is 7.8 dB larger than at 1 MHz with the tones above the LO (13.31 uV, section Product at 2 MHz), while the load common mode is within 0.4 dB of it. The tones themselves reach the loads with half the swing (4.95 mV at 190 MHz against 9.0 mV at 100 MHz, from the runs' two_tone.dat), so the extra product arises ahead of the load pole. The product therefore depends on which side of the LO the tones sit and not only on their distance from it: 200 MHz above the LO lowered it on the schematic (section Difference), 190 MHz below raises it here. IIP2 for the leakage that the specification has in mind is 33.5 dBm on transistors at tt, 26.5 dB short of 60 dBm.

One run at tt took 507 to 530 CPU-seconds (8.5 to 8.8 minutes) in the run of ecf0f50, of which about 68 s are the search; other work shared the machine. The CI rows add three such runs, about 26 CPU-minutes, to a CI run that took 177 CPU-minutes on commit f2e4392 against an aim of 180. The other corners were not run.

## Runs after calibration on the schematic core

The same bench with the schematic core (devices only, with junction areas), at tt, without mismatch and over 8 mismatch samples: `signoff sim signoff/huenull.toml two_tone --corner tt --samples 8 --schematic -j 6` on commit a9cee0c. Every run took 60 cycles, and no product was near its floor.

| Run | Code found | Gain (dB) | Differential (uV) | Common mode (uV) | Floor (uV) | IIP2 (dBm) |
|---|---|---|---|---|---|---|
| no mismatch | 31 | 18.70 | 0.462 | 61.54 | 0.111 | 72.55 |
| sample 1 | 31 | 19.26 | 16.99 | 61.42 | 0.406 | 41.81 |
| sample 2 | 33 | 18.86 | 12.55 | 62.19 | 0.455 | 44.03 |
| sample 3 | 32 | 19.08 | 23.93 | 60.92 | 0.286 | 38.65 |
| sample 4 | 29 | 18.60 | 25.00 | 63.30 | 1.335 | 37.78 |
| sample 5 | 32 | 17.52 | 50.83 | 57.85 | 0.304 | 30.61 |
| sample 6 | 31 | 18.76 | 51.87 | 62.21 | 0.275 | 31.58 |
| sample 7 | 32 | 19.02 | 3.279 | 60.82 | 0.504 | 55.86 |
| sample 8 | 33 | 18.96 | 58.06 | 60.21 | 0.848 | 30.86 |

Without mismatch the devices alone meet 60 dBm with 12.5 dB to spare, so nearly all of the extracted core's 12.8 uV at code 31 comes from its wiring. Every mismatch sample misses, the best at 55.9 dBm and the worst at 30.6 dBm. These samples are not those of the extracted runs above, because the two netlists differ. An earlier version of the deck on commit ac3aac5, which read the gain from one polarity against the window's mean, gave the same products and IIP2 within 0.03 dB.

The search does not depend on v(code) any more: at ss_cold, without mismatch, on the extracted core the bench found code 31 in 60 cycles and read 45.13 dBm (7.43 uV, floor 0.42 uV, gain 15.48 dB), `signoff sim signoff/huenull.toml two_tone --corner ss_cold --samples 0` on commit a9cee0c. ff_hot was not run.

## The switching stage's product under mismatch

In earlier scratch runs with three other seeds the product at code 32 read 19 to 42 uV at 1 MHz on the devices alone (31 to 38 dBm), where 60 dBm needs about 1.6 uV. We traced it to the switch pairs' own offset under the LO's sharp edges, and found no change of the plain blocks that removes it.

### Earlier runs

The first runs that showed the problem used the earlier deck as `signoff sim` wrote it, at tt, code 32, 10 mV tones at the pins and a 1 MHz product, run by ngspice with only the named change. "Devices only" is the extracted mixer_core with all its wiring capacitors removed, which reads as the schematic does. The mismatch runs used the kit's mismatch sections with the seed given. Product and offset came from a least-squares fit over 0.5 to 1.5 us that included the 100 and 101 MHz tones and a linear drift (a drift term over one period of the product can bias it by about a microvolt, see below).

| Run | Output offset (mV) | Product at 1 MHz (uV) | Load common mode (uV) |
|---|---|---|---|
| extracted core as drawn, no mismatch | 0.29 | 12.40 | 35.6 |
| devices only, no mismatch | 0.21 | 1.40 | 37.8 |
| devices only, code 0 (L 5.9 %), no mismatch | -21.2 | 26.1 | 38.9 |
| devices only, code 32, 5.2 uA of DC current from BBP to BBN | -19.8 | 13.9 | 37.8 |
| devices only, mismatch seed 110001 | 8.16 | 41.7 | 40.0 |
| devices only, mismatch seed 120001 | -5.96 | 41.8 | 38.3 |
| devices only, mismatch seed 130001 | -1.30 | 19.3 | 37.9 |
| seed 110001 with the LO at 0.6 V peak per side | 5.44 | 103.9 | 49.8 |
| seed 110001 with 20 ps LO edges | 8.39 | 50.7 | 40.5 |
| extracted core as drawn, ss_cold, no mismatch | | 7.50 (45.1 dBm) | 39.5 |

An offset made by a DC current at the loads gave 0.7 uV per mV, and the leftover imbalance at code 32 (0.15 to 0.3 %) about 1 uV by the code-0 run, so most of the product under mismatch was another term. The ss_cold run ended with the earlier deck's error 'trim code 32 is not one of 0 to 63', since its analog v(code) was not an exact integer there; the rebuilt bench reads the code from the T pins.

### Runs

The runs below are scratch copies of the earlier two-tone deck, as `signoff sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --schematic` wrote it on commit 8eb8834, run by ngspice with only the named change. They use the schematic core (devices only), code 32 with CAL low and no calibration, 10 mV tones at the pins and the gain bench's LO unless named. To save time the second tone sits at 2.242 GHz, so the product is at 2 MHz, and the run stops at 0.9 us. The product, the output offset and the 4 MHz bin come from a least-squares fit over 0.4 to 0.9 us with an offset, the 2, 4 and 6 MHz terms and the 100 and 102 MHz tones (a scratch script, not committed). A linear drift term was tried and left out, because over one period of the product it is nearly collinear with it: it added about 1.4 uV at the phase of the product without mismatch and raised the 4 MHz bin from about 0.02 to 0.7 uV. Mismatch runs use the kit's mismatch sections with ngspice seeds 1 and 2 on this deck's netlist. A gate offset is a DC source in series with one device's gate, raising that gate.

| Run | Output offset (mV) | Product at 2 MHz (uV) | Phase (deg) | 4 MHz bin (uV) | Load common mode at 2 MHz (uV) |
|---|---|---|---|---|---|
| no mismatch | 0.21 | 0.94 | -13 | 0.015 | 58.9 |
| seed 1 | -8.73 | 45.2 | -13 | 0.071 | 58.2 |
| seed 2 | 8.66 | 58.8 | 167 | 0.010 | 60.3 |
| seed 1, the four switches without mismatch | 0.26 | 0.48 | -11 | 0.017 | 59.1 |
| 3 mV on one switch of the SP pair (MSPP, LOP) | -2.78 | 17.3 | -13 | 0.023 | 59.0 |
| 3 mV on one switch of the SN pair (MSNP, LOP) | 3.21 | 15.4 | 167 | 0.008 | 59.0 |
| 1 mV on one transconductor device (MNP) | 0.21 | 0.95 | -13 | 0.013 | 59.1 |
| 1 mV on one PMOS pair device (MPP) | 0.21 | 0.94 | -13 | 0.014 | 58.9 |
| 3 mV on MSPP, tones 1 MHz apart, 1.4 us run, fit over 0.4 to 1.4 us | -2.78 | 17.6 (1 MHz) | -7 | 0.021 (2 MHz) | 38.0 (1 MHz) |

The seeds' whole product goes when only the switches are drawn without mismatch (seed 1: 45.2 to 0.48 uV), and 1 mV on a transconductor or PMOS device, each about its own sigma, moves nothing. A switch offset alone gives it back: 3 mV on one switch of either pair makes 5 to 6 uV of product per mV of the output offset that it causes with the LO running, the two pairs with opposite signs, and the two seeds lie near the same line (5.2 and 6.8 uV per mV). The kit draws about 2.7 mV of threshold sigma for a 16/0.13 switch, and its fixed 2 nm length sigma adds about 1.5 % of current at 0.13 um, so a pair's offset is several millivolts. The product is the same within 0.2 dB at 1 and 2 MHz, while the load common mode falls by 3.8 dB from 2 to 1 MHz with the loop's attenuation, so the product does not pass through the loop. This is the anchor's switching-pair mechanism: a pair's offset makes its commutation unequal, and what the pair does with the RF at its common source then lands in the differential output, where neither the loop nor the load trim can see it. The calibration, which trims the loads' DC resistance at park, leaves it whole.

### What moves it

Each case below carries 3 mV on MSPP unless named, and its product is to be read against the 17.3 uV of that case on the present circuit. The gains are from the gain bench at ss_cold, where conv_gain has the least margin: 15.62 dB on the extracted core in the CI run of commit be952d0, and 17.85 dB on the schematic (`signoff sim signoff/huenull.toml gain --corner ss_cold --schematic`). The other gains are that command with `--at tedge=...` on the extracted core, or a scratch copy of its deck with only the named change.

| Change | Product (uV) | Phase (deg) | Gain at ss_cold (dB) |
|---|---|---|---|
| none | 17.3 | -13 | 15.62 extracted, 17.85 schematic |
| switches 32/0.13 (twice the area) | 20.3 | -13 | |
| switches 32/0.26 (four times the area) | 20.3 | -14 | 18.00 schematic |
| switches 64/0.26 (eight times) | | | 17.61 schematic |
| switches 64/0.52 (sixteen times) | 18.4 | -13 | 15.85 schematic |
| 50 fF more on each of SP and SN | 18.7 | -13 | |
| LO edges 90 ps (0 to 100 %, against 50 ps) | | | 14.46 extracted |
| LO edges 100 ps | 9.59 | -13 | |
| LO edges 150 ps (no offset: 0.91 uV) | 0.83 | -16 | 12.76 extracted |
| LO 0.20 V peak, crossing 0.1 V higher | 15.5 | -13 | |
| LO edges 100 ps, 0.20 V peak, crossing 0.1 V higher | 4.64 | -13 | |
| sine LO, 0.30 V peak (no offset: 0.91 uV at -13 deg) | 0.40 | 167 | |
| sine LO, 0.20 V peak, crossing 0.1 V higher | 6.22 | 168 | 14.52 extracted |
| sine LO, 0.15 V peak, crossing 0.15 V higher | 9.87 | 168 | 15.35 extracted |
| seed 1 (no added offset), sine LO, 0.15 V peak, crossing 0.15 V higher | 25.5 (45.2 as built) | 168 | |
| 35 nH from each of SP and SN to a 20 pF capacitor (the anchor's fix, ideal parts) | 6.23 (4 MHz bin 3.3) | -13 | |
| seed 1 (no added offset) with -9.4 mV on MSPP, which nulls the output offset | 9.47 (offset 0.24 mV) | 166 | |
| LO inverted (LOP and LON swapped) | 17.3 (offset -2.78 mV) | -13 | |
| seed 1 (no added offset), LO inverted | 45.2 (offset -8.73 mV) | -13 | |

- The product per millivolt of switch offset hardly depends on the switches' size (5.8 to 6.4 uV per mV of output offset from 16/0.13 to 64/0.52) or on the capacitance at SP/SN (50 fF more adds 8 %). Larger switches help only as their offset falls with the square root of their area: four times the area halves it (about 5 dB), sixteen times quarters it (about 11 dB, for 2 dB of gain on the schematic). The drawn core's SP/SN capacitance is 157.8 to 158.4 fF against its 160 fF budget (sp_cap, CI run of commit be952d0), and four times the switch area would add tens of femtofarads of gate and junction capacitance there; that was estimated, not drawn.
- The LO's shape sets the coefficient, and even its sign. Slower edges lower it (100 ps: 9.6 against 17.3 uV; 150 ps: the product without offset), and a sine LO reverses it. But slower edges widen the dead zone at the crossing, where both switches are off, and the gain at ss_cold falls to 14.46 dB at 90 ps and 12.76 dB at 150 ps. Raising the crossing toward threshold recovers the gain (sine at 0.15 V peak: 15.35 dB) but puts the parked switches, whose gates sit at the crossing level, 0.15 V nearer to conduction, and it lowers the product on seed 1 by 5 dB only. A zero of the coefficient between two LO shapes would move with the corner and with the LO buffer, so we did not build on it.
- The anchor's inductor with a draining capacitor cuts the 3 mV case by 8.9 dB, over a 4 MHz bin of 3.3 uV from the ideal parts' ringing.
- Nulling the output offset with the LO running, by an offset on one switch, cuts seed 1 by 13.6 dB (45.2 to 9.5 uV at code 32, before any load trim). This is the mechanism's own handle.

The two-tone after calibration therefore misses 60 dBm under mismatch on the plain blocks, by 20 to 30 dB. The smallest change of the architecture that addresses it is a trim of the switch pairs' offset: a few binary-weighted switch fingers beside one switch of each pair, or a DC step on that pair's gate line, set by a second calibration search after the load search that nulls the differential output offset with the LO running and no RF. The loads' own leftover offset limits such a trim. Inverting the running LO does not separate the two, because with a symmetric LO it is only a half-period shift: seed 1 and the 3 mV case read the same offsets and products with the LO inverted (-8.73 mV and 45.2 uV, -2.78 mV and 17.3 uV). After the load search the loads are within half a step, about 0.06 % or 0.4 mV of offset, and a trim that nulled that too would leave about 0.5 mV of switch offset, near 3 uV of product, so the load step would have to be finer as well. The anchor's inductor with a draining capacitor at SP/SN would take what the trim leaves. Both are architecture changes that need the design review before they are built, and neither is built.

## Check of the model at codes 32 and 0

These runs used the bench as it was on commit a33dc5f, without the search: the code came from `.param code` through the T pins with 1 kohm, the tones sat at 2.24 and 2.241 GHz, the 1 MHz product was read over 0.5 to 1.5 us, and the gain came from an in-phase tone flipped at 1.7 us. The in-phase tone's ramp started half a nanosecond before the window's end, which reads about 1 % low at 1 MHz (13.17 uV against 13.31 uV re-read over 490 to 1490 ns from a run of that window at code 31).

The transistor figures came from `make two-tone` as it was then, which ran `signoff sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at code=32,0 -j 2 --out build/two_tone` on the extracted core (bias, preamp and latch as schematics). The model's figures come from `signoff sim signoff/huenull.toml model --corner tt --samples 0 -j 1 --out /tmp/twotone/model`, whose block decks also simulate the extracted core. Both ran on commit a33dc5f. Each two-tone run took about 18 minutes of one core.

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
- The extracted core's own asymmetry sets most of the differential product at code 32, 12.46 uV against 1.125 uV on the schematic. Its capacitances are not symmetric: LOP carries 20.4 fF and LON 10.2 fF, RFP 31.0 fF and RFN 20.6 fF, BBP 166.9 fF and BBN 159.9 fF (summed from build/layout/mixer_core.sim.spice), while SP and SN carry 40.1 fF each. The model's eps comes from the switch pairs' DC offsets, where a capacitance-only extraction is symmetric by construction, so the model can't see any of this. Which of these capacitances matters was not isolated in these runs. Later runs with only mixer_core's capacitors changed (recorded with the revised plan, not rerun here) found that equalising the LO lines (12.48 uV) or the RF lines (12.52 uV) to ground changes nothing, and that removing the couplings between BBP/BBN and PG or the error amplifier's nodes leaves 3.67 uV.
- A mis-trim converts more than L alone. On the schematic, going from code 32 to code 0 (L from -0.059 % to 5.90 % in the model's loads deck) moves the differential product by 27.7 uV, about 4.6 uV per percent of L, where L times the load common mode gives 0.39 uV per percent. The switching stage, whose common-source node and drains then sit at unequal levels (21 mV of output offset at code 0), is the likely path, as in the switching-stage mechanisms of "Second-Order Intermodulation Mechanisms in CMOS Downconverters" (Manstretta, Brandolini and Svelto). Moving the tones to 200 and 201 MHz above the LO halves their swing at the loads (4.9 mV against 9.9 mV differential, from the runs' two_tone.dat) and lowers the product from 26.5 to 20.8 uV, in phase. If the baseband's share goes with the square of that swing, it is about 7.6 uV of the 26.5 uV, and the rest arises ahead of the load pole.
- The differential product has the same phase within 3 degrees in every run where it is large (extracted at both codes, schematic at code 0), so the layout's term and the code's term add.

The calibration trims L to its DC zero and does not see these terms, so on the extracted core at tt the circuit reads 41.9 dBm after calibration against the specification's 60 dBm, even without mismatch. The iip2 row, judged on the model, passes.

## The model after its gain fix

The model bench changed after these runs: its in-phase tone is flipped halfway, so that the DC current that mismatch leaves in the baseband drops out, and the two tones sit 25 MHz apart (doc/model.md). `signoff sim signoff/huenull.toml model --corner tt --samples 0 -j 1` on the tree of the merge that brought this page reads G = 17.15 dB, a2 = 108.05 mA/V2, a predicted 1 MHz load common mode of 45.5 uV (2.1 dB above the transistors' 35.57 uV), and IIP2 of 95.55 dBm at code 32 and 55.56 dBm at code 0. The differential product is still missed by about 54 dB at code 32 and 22 dB at code 0, so the finding stands.
