# Layout notes

Failures met while drawing mixer_core with `layout/mixer_core.tcl`, with cause and fix. DRC is signoff's KLayout decks, except for the M3.e row, which a KLayout check of that rule outside signoff found; LVS is signoff's compare of Magic's extraction.

| Case | Cause | Fix |
|---|---|---|
| Devices placed inside a generated resistor cell, none in the load | `cellname list self` did not return the cell being edited after `gencell`, so the script went back to the wrong cell | the script keeps the edit cell itself (`edit` sets `::CUR`) |
| Resistors extracted, but flagged as no device in the GDS | Magic writes rppd without EXTBlock (111/0). `property MASKHINTS_EXTBLOCK` gives the layer in a GDS written in the same session, but Magic 8.3.629 saves the property with an empty value, so it is lost when signoff reads the .mag | after `writeall`, the script writes the hint line into each generated rppd .mag |
| Rppd.d, EXTBlock enclosure of GatPoly 0.18 um | the first hint stopped 0.60 um past the body, and the contact heads end 0.43 um past it | hint 0.20 um beyond the body's sides and 0.65 um beyond its ends |
| M1.e, 12 places on the pair rows | a metal1 strip along the guard rings' top side made a wide line 0.185 um from the gate contacts' metal1 | bulk via stacks only where two guard rings meet, away from the gate bars |
| M2.d, metal2 area under 0.144 um2 | bulk stacks of 0.4 x 0.3 um, the 0.5 um rppd's own pads (0.36 x 0.37 um), stripe pieces of 0.2 x 0.2 um on the 1 um fingers, and the unused gate pad of a one-finger device | stacks of 0.5 x 0.3 um, pads extended outwards, pieces widened along the row, the spare gate pad extended over the guard ring |
| M2.b between neighbouring switches of the trim array | their rings sit 0.6 um apart, so the bulk stacks were 0.1 um apart | stacks widened until they abut |
| M2.b notches at the gate risers and diode connections | a 0.2 um riser left a 0.2 um notch to the gate bar's via bulges | the riser is as wide as a finger pitch where it joins the bar |
| pSD.i and pSD.j at the trim inverters | with `topc 0` or `botc 0` the generator leaves the open poly end without enough pSD, and the tap's pSD comes too near the NMOS gate | keep both gate contacts, take the diffusions out sideways on metal2 arms over the guard ring |
| M2.c1, V1.c, V1.b, M3.c1 at the trim inverters | vias at the centre of the 0.5 um NMOS fingers had no room for metal2 endcaps between the two diffusions and the gate pads | via1 on a metal1 pad at the finger, metal2 arm outwards, via2 on the arm where it has endcaps on both sides |
| sp_cap 308 fF on SP (273 fF on SN) | every metal3 track started at the left edge of the margin, 40 um before the devices, and ran 0.22 um from its neighbours | tracks start at their own column, SP and SN have the columns nearest the devices, and their tracks over the pair rows are 0.3 um metal3 in a 0.72 to 0.8 um band: 212 fF |
| The planted fault's build failed | the patch tested a transconductor size that is not yet set while the quad is drawn | it tests the edit cell instead |
| sp_cap still 212 fF after the tracks were shortened | the narrow Metal3 tracks of SP and SN ran 0.2 to 0.3 um from the wide VSS, VDD and gate tracks for the whole row | SP and SN go up a stack of vias to 0.3 um Metal5 over the pair rows and the error amplifier's gate bars, with 0.3 um columns one slot apart: 188 fF, then 204 fF with the later 96/0.35 PMOS pair, whose devices alone give 160.6 fF |
| M2.b at the PMOS pair's dummies after its source moved to the degeneration nodes | with no VDD track in the row, the dummy's plate was tied to one bulk stack and ended 0.16 um from the other | the tie runs across the whole top of the dummy's ring and takes both stacks |
| LVS against cells/mixer_core.spice fails | its estimated wire loads (CWSP and ten more) are ideal capacitors, which signoff's LVS refuses | LVS used layout/mixer_core.spice, the same netlist without them, until the schematic dropped its wire loads. It now compares with cells/mixer_core.spice |
| The 4/0.13 park-tail switch drawn as two fingers of 2 um has no room for its two tracks | each track over the stripes needs 0.72 um so that its metal2 pieces reach the minimum area, and 2 um fingers leave 1.62 um | one finger of 4 um, with via2 on the gate pad and both gate pads extended over the guard ring |
| The divider units (0.5/115) cannot stand beside the amplifier's rows | their tracks run to the columns at the height of the units' ends, and with the 120/1 load-sense pair the rows reach past those heights | the dividers sit above the rows, and the load above them |
| LVS after R0 went to 2.4 kohm: XRZ 1/11.3 against 1/6, XRBP and XRBN 4/23.8 against 4/33, load caps of 6635.5 um2 a side against 4976.6 | the script still drew the earlier zero resistor, lower segments and eight caps a side | `CM_ZL 6.0`, `LD_LB 33.0`, and `CAP_COLS {P N N P}` with `CAP_ROWS 3`, so six units a side stay in interleaved columns |
| sp_cap 210.1 fF at tt after that change, 52.5 fF of it wiring | about 31 fF of the SP wiring was inside the generated devices, mostly the drain stripes' Metal1 beside the source stripes and gates along the whole finger, and the SP/SN tracks ran to the end of their rows | narrow bands 0.3 um apart over the stripes of the SP/SN rows, with the contacts cut to the bands (`diffcov`): 201.0 fF. SP and SN stop at their last via, the SN column goes to Metal5, the quad's pair on SP moves next to the transconductor and the bands close to 0.25 um: 197.7 fF. A free slot beside each of the SP and SN columns: 196.7 fF |
| pSD.i (8), V2.c1 (4) and M2.b (8) at the park pair, drawn with one gate contact a unit (`botc 0` on the units gated from above, `topc 0` on the others) to take 1.3 fF off SP and SN | the open poly ends lack pSD, as at the trim inverters. The Metal2 rules fail where the gate's via2 meets the single bar, which was not analysed further | both gate contacts kept |
| The cmfb bench's operating point hit a singular matrix on the extracted core and fell back to ngspice's transient start | Magic gives each rppd body a node of its own, joined to the rest by capacitance alone, so 122 nodes floated and their substrate capacitance was lost | `layout/extract.tcl` splits every capacitor at a body in halves to the resistor's two ends |
| The extracted netlist differed from run to run in its net names and element order, though not in its devices or capacitances, so two builds of one commit could pivot and converge differently | Magic writes the coupling lines of the .ext in a varying order, and ext2spice orders its capacitors from a hash | `layout/extract.tcl` sorts the .ext coupling block before ext2spice and the capacitors on output; two builds now give the same file byte for byte |
| The trim array's supply tracks of the redrawn core were painted across the axis from x = -110 to 110 um, and DRC found Metal3 gaps of 0.17 um at the inverters | the trim columns' N twins were given the mirrored x, and the supplies are their own twins, so VSS's column moved to the right side and the left track ran to the axis | a twin's column takes the same (left) x, since the mirror places it |
| Metal3 of the inverters' supply track missing between neighbouring bulk stacks | two stacks 0.17 um apart, each a Metal2 pad painted over the other's via2 | one stack between two rings, joined to both rings on Metal1 |
| LVS: XS on VSS in the redrawn core | the feed-forward cap stood over the load caps' Metal5 bottom-plate strap | the cap moved up, clear of the strap |
| M3.e, 23 places: the 0.8 um Metal3 tracks of the trim switch row, and the tracks of 0.39 um or wider over the stripes of seven rows of the common-mode amplifier (park sources, load-sense pair, mirror load, reference device, zero switch, XSO and XSP), 0.22 um apart over runs of 33 to 124 um | the script spaced every track over the stripes 0.22 um apart, just over Metal3's minimum space of 0.21 um, but beside a line wider than 0.39 um over a parallel run of more than 1 um the space is 0.24 um. Neither of signoff's DRC decks (ihp-sg13g2.drc, sg13g2_maximal.drc) has that rule, and the kit's run_drc.py runs it (metaln table) without flagging these tracks | `mosrow` spaces its tracks 0.24 um apart where they come out 0.39 um wide or more, and the trim switch row's tracks are 1.04 um apart. On the layout of commit aa87e89 a KLayout check of Mn.e as the rule table states it finds none on Metal1 to Metal5 (the same check found the 23 on the earlier layout), and signoff's DRC passes |
| LVS: the load caps' top plates not on BBP | their TopMetal1 bus stopped short of BBP's via stack | the bus runs to BBP's column |
| LVS: two devices reach VSS only through the substrate | the ground of the load, sense divider and trim array had no metal path to the core's VSS column | a VSS track from the trim array's column to the core's |
| pair_symmetry 0.21 fF (C(TOPP, VDD) against C(TOPN, VDD)) and 0.60 fF (C(LOP, ground) against C(LON, ground)) on the first redraw | the N half unit's gate was tied to VDD where the P one is the CAL line; LON's tracks ran 1.2 um further, to its own column | the N half unit's gate on bit 0's gate line (high); both LO lines' tracks start at the outer column: 0.12 fF on both rows |
| cmfb_phase_margin 49.81 deg at ff_hot (static LO) in the CI run of commit 4f6d14d, against 50 (the first core read 52.34) | PG carried 173 fF of wiring against the first core's 114: its tracks in every row of the amplifier's block crossed to a column on the right, and both of its columns ran the block's height | PG, SENSE, TP, IBCM and PARKB join their two columns on the core row's track that crosses the axis, and only the left column goes down into the block: PG 144 fF, 50.88 deg at ff_hot without mismatch (`signoff sim signoff/huenull.toml cmfb --corner ff_hot --samples 0`, commit b6ea947) |

## The first core's product, coupling by coupling

Without mismatch, the first drawn core's two-tone product comes from two couplings between the baseband and the loop: PG to BBN, and XR (the reference input of the load-sense pair) to BBP. Each one puts part of the tones' differential output at 100 and 102 MHz (4.5 mV a side at the loads) on PG as common mode. The PMOS pair passes that ripple on to SP and SN, and the switch pairs mix it with the RF swing at their common sources into a differential output at the tones' difference. PG's 10.25 fF to BBN makes 37.7 uV of the 2 MHz product (3.7 uV per fF). XR's 6.12 fF to BBP against 1.08 fF to BBN makes 22.4 uV (4.4 uV per fF of difference) with the opposite sign, because the sense pair inverts from XR to PG, so the drawn core reads the difference of the two. The other 20 couplings between the baseband and cmfb_amp's nodes (11.0 fF in all) move the product by 0.12 uV.

All runs are at tt without mismatch with the code forced to 32, on commit 165f2a4, using the deck as it stands, which reads the product at 2 MHz (the figures recorded earlier for this core were at 1 MHz). Run 1 is `signoff sim signoff/huenull.toml two_tone --corner tt --samples 0 --at code=32 --out DIR`. Runs 2 to 11 are scratch copies of its run folder, with only the named change to mixer_core in the copy's cells.spice and with the loop's nodes saved. Each copy was run as signoff runs the deck (`SPICE_USERINIT_DIR=DIR/spice ngspice -b run.sp` in the copy), and none of these edits is committed. Product and load common mode are the deck's own im2_diff_uv and im2_cm_uv. The phase of the product and the ripple on PG come from a correlation over the same window (0.15 to 0.65 us) by a scratch script, which reproduces the deck's figures. In build/layout/mixer_core.sim.spice XR is the node cmfb_amp_0/cap_cmim_4ZU3G2_0.C1 and XS is cmfb_amp_0/cap_cmim_KESZ7F_0.C2. Each run took 480 to 566 CPU-seconds.

| Run | Change in mixer_core | Product at 2 MHz (uV) | Phase (deg) | Load common mode (uV) | PG at 100 MHz (uV) |
|---|---|---|---|---|---|
| 1 | none | 12.10 | | 59.09 | |
| 2 | none, loop nodes saved | 12.10 | 166 | 59.09 | 54.1 |
| 3 | PG to BBN (10.25 fF) removed | 25.56 | -14 | 58.93 | 31.9 |
| 4 | XR to BBP (6.12 fF) and to BBN (1.08 fF) removed | 34.48 | 166 | 58.45 | 51.2 |
| 5 | 10.25 fF added from PG to BBP, equal to PG to BBN | 25.25 | -14 | 59.07 | 31.2 |
| 6 | PG to BBN doubled to 20.5 fF | 48.18 | 166 | 59.26 | 100.8 |
| 7 | the other 20 couplings from BBP and BBN to cmfb_amp's nodes removed (XS, SENSE, TP, TO, CZ, the divider midpoints, KP, KN, PARKB, IBCM, PARK) | 11.98 | 167 | 59.08 | 54.1 |
| 8 | 30 nA at 102 MHz into PG | 25.15 | 85 | 59.05 | 54.0 (103.1 at 102 MHz) |
| 9 | 0.5 uA at 102 MHz into each of SP and SN | 49.31 | -100 | 59.10 | 54.2 |
| 10 | 0.2 uA at 102 MHz into each of BBP and BBN | 7.62 | -90 | 59.06 | 54.1 |
| 11 | the couplings of runs 3 and 4 both removed | 3.41 | -10 | 58.38 | 4.3 |

The PG coupling acts only through the baseband's differential swing. Equalising it (run 5) gives the product of removing it (run 3) within 0.3 uV, whereas the LO and RF-frequency ripple on BBN is common mode and would have doubled. PG does carry 1.31 mV at twice the LO frequency and 26 uV at the LO frequency, from SP/SN through the PMOS pair's gate capacitance, but no run moved either by more than 2.5 %. The product scales with the coupling (run 6 reads 48.18 uV where adding run 3's part once more gives 49.76 uV), and the parts add (run 11 reads 3.41 uV at -10 degrees where runs 3 and 4 predict 3.18 uV at -14 degrees).

Every run is accounted for by the ripple on PG at the tones' offset. Fitted over runs 3 and 4, the product is 0.49 uV per uV of PG ripple at each of 100 and 102 MHz, and a tone injected at PG with no coupling changed (run 8) gives 0.488 uV per uV, at the fitted phase within 0.4 degrees. XR's coupling therefore works only through the ripple that the sense pair leaves on PG, and not through a nonlinearity of the loop itself. The injections at SP/SN and at the loads (runs 9 and 10) locate the nonlinearity. Per uV of common-mode ripple at SP/SN the product is 0.258, 0.257 and 0.268 uV in runs 8, 9 and 10, while per uV at PG it is 0.49, 1.12 and 0.50. A fit over the three gives 0.258 uV per uV at SP/SN, 0.003 per uV at PG and 0.02 per uV of load common mode. The PMOS pair only carries the ripple to SP/SN, and the switch pairs make the product: their square law multiplies the common-mode ripple at the common source with the RF swing there, 17.4 mV a side at 2.24 GHz in run 2, and the LO folds the result to the tones' difference.

At this gain, 60 dBm needs the product under 1.55 uV, so PG's ripple at each tone offset must stay near 1 uV. A symmetric core must therefore hold PG's couplings to BBP and BBN equal within about 0.1 fF, and XR's as well, since each 0.1 fF of difference makes 0.4 uV. Routing the baseband clear of PG, XR and the reference divider is the simpler way to get there. Run 11 still reads 3.41 uV, where the schematic core reads 0.46 uV at code 31, so the rest of the wiring must become symmetric as well.
