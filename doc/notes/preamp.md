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

## Offset margin at ff_hot

With 45 kohm loads and a single stage, every one of the default draw's 30 samples held at each corner, but three sigma at ff_hot (0.099 mV sigma over 30 samples) just reached the 0.3 mV limit. Another draw (`--seed 2 --samples 10` at ff_hot) had one sample at 0.36 mV that decided +0.3 mV wrong. We aimed for three sigma within 0.25 mV at every corner, checked on draws other than CI's.

We split the offset again as above, with ngspice runs of the testbench deck that signoff writes for `--seed 2` (samples 20001 to 20010, ff_hot, schematic). The latch alone gave 0.078 mV over 10 samples and the preamp alone 0.068 mV over 8, so the preamp's own residual had grown as large as the latch's share.

### Attempt 1: a second stage and a larger pair

A second auto-zeroed stage was placed between the first stage's output caps (now on HP/HN) and the latch. It is a 16/0.5 pair at 20 uA per side with 20 kohm loads, 0.4 pF kickback caps and its own 0.6 pF output caps. The resets open in order from the input (AZ, AZD, then AZE two inverters later). The latch's offset is then divided by about 70 at ff_hot instead of 18. The first pair went to 128/1 for half its offset. `signoff sim signoff/huenull.toml comparator --corner ff_hot --samples 30 --seed 2 -j 2` (schematic) gave a sigma of 0.072 mV, a mean of 0.037 mV and a worst sample of 0.19 mV, with a gain of 68. With mismatch on the first pair alone the sigma was 0.019 mV, and with mismatch on every other preamp device 0.043 mV (6 samples each, ngspice as above), so most of it came from neither the pair nor the latch.

The cause is the test step's common-mode fall. It lowers the gates and the tail node by 0.11 V, and the 80/2 tail, whose output resistance is only about 25 kohm at ff_hot (the kit's NMOS at L = 2 um and 4 um alike), loses about 4 % of its current. The drains then rise by 70 mV during the bit (ngspice run without mismatch, ff_hot), so the pair, load and bleed offsets stored during AZ are not those read out. Without mismatch, a 3 mV source in series with one pair gate moved the offset at ff_hot by 0.25 mV with the 64/0.5 pair and by 0.13 mV with the 128/1 pair, which is 8 % and 4 % of the source.

### Attempt 2: feedback on the tail, VCAS and VB

The tail's gate (TG) was separated from IBPRE. It follows IBPRE through a switch during AZ and is then held by 0.3 pF from each drain, so a rise of the drains' common mode raises the tail current. The drains' rise at ff_hot fell from 70 mV to 16 mV, but the 3 mV source then moved the offset by -0.18 mV. That part came from the pair itself. Its VDS during AZ was only about 0.13 V, at the edge of saturation in weak inversion, so its output resistance rose after the fall. With VCAS 0.25 V above VB instead of 0.2 V, the offset with the 3 mV source was -0.04 mV. NS was also raised from 0.25 V to 0.3 V, for more headroom on the tail.

Over samples 20001 to 20010 at ff_hot (ngspice as above) the sigma was then 0.032 mV and the worst -0.06 mV. At ss_cold, however, `signoff sim signoff/huenull.toml comparator --corner ss_cold --samples 30 --seed 2 -j 2` (schematic) gave a sigma of 0.19 mV, and two samples at 0.39 mV and 0.49 mV decided a bit wrong. Their gain read 60 and 31 against about 170, which pointed to memory of the previous bit. Back at the 64/0.5 pair and an NS of 0.25 V, the same two samples read 0.16 mV and -0.21 mV (ngspice, samples 20001 to 20012 at ss_cold, sigma 0.105 mV over 8). In a run of sample 20010 the first stage's drains moved by 21 mV during a bit of -0.3 mV, where the gain gives 9 mV. They carried the 0.4 pF kickback caps, the 0.6 pF output caps and the 0.3 pF feedback caps against 45 kohm, and we took the excess for the -3 mV bit before, not erased within the 4 AZ cycles.

### Attempt 3: lighter drains

The first stage no longer drives the latch, so its kickback caps were removed, and its output caps went from 0.6 pF to 0.3 pF, still about ten times the second pair's gate. The pair stays at 64/0.5 and NS at 0.25 V. Without mismatch the 3 mV source moves the offset at ff_hot from 0.01 mV to -0.01 mV, which is the search's resolution. Each row below is one `signoff sim signoff/huenull.toml comparator --corner CORNER --samples N --seed SEED -j 2` on the schematic. CI's draw is the run without `--seed`. Three sigma is taken about the mean. These runs used the testbench's earlier load nodes, a 0.12 V common-mode step through 1.2 kohm and 16 pF, which is less than half the circuit's step (see below).

| Corner | Draw | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Three sigma (mV) | Wrong decisions | Gain at the strobe | Latch delay (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | CI | 8 | -0.006 | 0.026 | -0.06 | 0.08 | 0 | 113 | 1.01 |
| tt | `--seed 2` | 30 | 0.000 | 0.030 | 0.06 | 0.09 | 0 | 113 | 1.01 |
| ss_cold | CI | 8 | 0.000 | 0.023 | -0.04 | 0.07 | 0 | 169 | 1.35 |
| ss_cold | `--seed 2` | 30 | 0.000 | 0.033 | 0.06 | 0.10 | 0 | 169 | 1.35 |
| ss_cold | `--seed 3` | 30 | -0.005 | 0.028 | -0.06 | 0.08 | 0 | 169 | 1.35 |
| ff_hot | CI | 8 | -0.003 | 0.019 | -0.04 | 0.06 | 0 | 75 | 1.04 |
| ff_hot | `--seed 2` | 30 | 0.004 | 0.028 | 0.06 | 0.08 | 0 | 75 | 1.04 |
| ff_hot | `--seed 3` | 30 | 0.005 | 0.034 | -0.06 | 0.10 | 0 | 75 | 1.04 |

The gain and the latch delay are those of the run without mismatch. The search resolves 0.025 mV, so every sigma holds about 0.007 mV of rounding, and no sample of these draws read beyond 0.0625 mV. The preamp's supply current with CAL high is 169 uA at tt, 150 uA at ss_cold and 179 uA at ff_hot (ngspice runs of the testbench circuit without mismatch, schematic). With CAL low it is 0.50 uA at ff_hot, against 0.34 uA for the single stage and the 1 uA limit. Which of the added devices leaks most was not checked.

## Common-mode step of the test legs

In the circuit each load node is R0 (2.4 kohm) with 7.5 pF and about 1.5 pF of parasitics, and the two 100 uA test legs lower both nodes by 100 uA times R0 while TEST is high. That is 0.24 V at tt and 0.26 V at ss_cold, settling with about 22 ns. The testbench now takes the step from an rppd copy of R0 at code 32, so it follows the corner.

The single-stage preamp failed at this step. Its gain fell to 10.5, 5.9 and 9.1 at tt, ss_cold and ff_hot, because the tail left saturation when the gates fell with the inputs. With the reset level raised the gain came back, but the offset under mismatch reached several mV, because the tail and the drains moved between AZ and the decision. Those runs were made on the comparator testbench with the circuit's load nodes (schematic), and their commands were not kept.

The two-stage cut above fails in the same way. At ss_cold without mismatch the gates fell by 0.25 V, and the tail node went from 0.23 V during AZ to 0.023 V at the strobe (ngspice run of the deck that `signoff sim signoff/huenull.toml comparator --corner ss_cold --samples 0` writes, schematic). With CI's 8 samples (`signoff sim signoff/huenull.toml comparator --corner CORNER -j 2`, schematic) it read -0.09 mV to 0.11 mV at tt (sigma 0.063 mV) and -0.14 mV to 0.26 mV at ff_hot (sigma 0.14 mV), and at ss_cold 4 of the 8 samples failed (negative gain in three, -1.16 mV in one, a missed CMP edge in one).

### Attempt 1: capacitive dividers on the gates

Raising VB does not fit the cascoded stack at 1.08 V, so the fall was divided instead. Two 1.25 pF caps from each gate to ground, against the 2 pF input cap, divide the input by about 2.3, so the gates fall by about 0.11 V at ss_cold, as on the earlier testbench. The signal is divided alike, and the gain at the strobe fell to 72 at ss_cold. Without mismatch the tail then kept 0.12 V at the strobe at ss_cold. With CI's 8 samples at ss_cold, however, 2 runs ended outside the search range and the others read -1.04 mV to 1.39 mV.

In sample 5 of that run the gates were still 9 mV below VB at the end of the second AZ, and 3 mV apart (ngspice run of that sample's deck). VB has to charge about 4.7 pF on each gate now. At 40 uA its leg slewed, so VB was 45 mV low at the end of the first AZ, and after each step it rose slowly through the AZ. The two resets, with little overdrive at ss_cold, lagged it by amounts that their mismatch made unequal, and the first stage's drains were still moving by tens of mV when AZ opened.

### Attempt 2: a stronger reference and a gate equalizer

The reference leg went to 80 uA, with two pair devices and two rppd units in parallel in each place, so VB's level is kept and its source resistance halved. A transmission gate between GP and GN, closed with AZ, removes what difference the two resets leave. The same sample's gates were then within 0.02 mV of each other during AZ. Each row is one run of the command given, schematic, and three sigma is taken about the mean.

| Corner | Command | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Wrong decisions | Gain | Latch delay (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/huenull.toml comparator --corner tt -j 2` | 8 | -0.044 | 0.042 | -0.09 | 0 | 53.0 | 1.10 |
| ss_cold | `signoff sim signoff/huenull.toml comparator --corner ss_cold -j 2` | 8 | -0.041 | 0.054 | -0.11 | 0 | 78.1 | 1.43 |
| ff_hot | `signoff sim signoff/huenull.toml comparator --corner ff_hot -j 2` | 8 | -0.038 | 0.044 | -0.11 | 0 | 35.3 | 1.14 |
| ss_cold | `signoff sim signoff/huenull.toml comparator --corner ss_cold --samples 30 --seed 2 -j 2` | 30 | -0.055 | 0.076 | -0.21 | 0 | 78.1 | 1.43 |
| ff_hot | `signoff sim signoff/huenull.toml comparator --corner ff_hot --samples 30 --seed 2 -j 2` | 30 | -0.058 | 0.068 | -0.21 | 0 | 35.3 | 1.14 |

The gain and the latch delay are those of the run without mismatch. Every corner read -0.0625 mV without mismatch, which pointed to an asymmetry in the new parts. The equalizer's 8 um PMOS had its two-finger drain on GP and its sources on GN, so GN carried about 1.2 fF more junction, and the step turned that into a difference of about 30 uV at the gates.

### Attempt 3: a symmetric equalizer

The equalizer's PMOS is now two 4 um devices of opposite orientation. Without mismatch tt then read -0.0125 mV, which is the search's resolution, with +-15.9 mV at the output for the +-0.3 mV bits (`signoff sim signoff/huenull.toml comparator --corner tt --samples 0 -j 2`, schematic).

The mean is now near zero. Over 30 samples the sigma at ss_cold is that of attempt 2, but at ff_hot it is 0.089 mV against 0.068 mV, which was not traced. The draws are not those of attempt 2, because the added device shifts the draws of every device after it, and the larger sigma of CI's 8 samples is within what 8 samples scatter. This is the cut on the branch.

| Corner | Command | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Wrong decisions | Gain | Latch delay (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/huenull.toml comparator --corner tt -j 2` | 8 | 0.031 | 0.072 | 0.11 | 0 | 53.0 | 1.10 |
| ss_cold | `signoff sim signoff/huenull.toml comparator --corner ss_cold -j 2` | 8 | 0.019 | 0.080 | 0.11 | 0 | 78.4 | 1.43 |
| ff_hot | `signoff sim signoff/huenull.toml comparator --corner ff_hot -j 2` | 8 | 0.031 | 0.062 | 0.11 | 0 | 35.3 | 1.14 |
| ss_cold | `signoff sim signoff/huenull.toml comparator --corner ss_cold --samples 30 --seed 2 -j 2` | 30 | 0.019 | 0.079 | 0.16 | 0 | 78.4 | 1.43 |
| ff_hot | `signoff sim signoff/huenull.toml comparator --corner ff_hot --samples 30 --seed 2 -j 2` | 30 | 0.021 | 0.089 | -0.19 | 0 | 35.3 | 1.14 |

Three sigma is at most 0.27 mV (ff_hot, `--seed 2`), and with the mean added 0.29 mV, so the margin to the 0.3 mV limit is small. Most of the sigma now comes from dividing the signal by 2.3 ahead of a preamp whose own residual was about 0.03 mV on the earlier testbench. Larger input caps would win some of it back at the cost of area and of VB's settling, which was not tried.

The preamp's idle current with CAL low is 0.015 uA at tt, 0.00007 uA at ss_cold and 0.51 uA at ff_hot (the runs above). The reference leg adds 40 uA while CAL is high, and the supply current with CAL high was not measured again. Because of the dividers the input-referred kT/C noise of the gates rises from about 45 uV to about 70 uV rms at tt, which the transient runs do not include.
