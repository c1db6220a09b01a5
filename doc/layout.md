# mixer_core layout

The drawn core holds the transconductor, the common-mode error amplifier, the switching quad, the load and the trim array. One Magic script, `layout/mixer_core.tcl`, places the kit's generated devices and paints every wire as a straight rectangle. `make -C layout` runs it and leaves the cells in `build/layout/` (mixer_core.mag, one .mag for each part and one for each generated device). Nothing under `build/` is committed.

Every part is drawn at its final place and instanced in mixer_core without a transform, so all cells share one coordinate system and the top cell only adds the wiring between parts. The sizes of each part sit in a few `set` lines at the head of its section, so a schematic change is a one-line edit there (for example `CM_TOS`, the number of operating-tail units, or `CAP_W`, the side of a load cap).

LVS compares the layout with `cells/mixer_core.spice` and the five part schematics it instantiates. The schematic carries no wire loads of its own, so every wiring figure below comes from the extracted layout.

## Floorplan

The core is drawn about the vertical axis x = 0. Everything on the P side (RFP, SP, SDP, KP, BBP, TOPP and the trim array's nets) stands left of the axis, and its mirror image, with P and N exchanged, stands right of it. The script draws one half: while `MIR` is set, each rectangle and each generated device is drawn again mirrored, a track of a P net records its N twin's mirrored track, and a track of a net that is its own image (the LO lines, the supplies and the loop's single nets) runs to the axis and meets its image there. A net that would cross the axis on one side would meet its twin at the same point on the same layer, so no P or N net crosses the axis except BBP and BBN inside the quad. Metal3 runs horizontally and Metal4 vertically, and each net that runs between rows has a column on each side.

| Part | y (um) | Contents, from the bottom |
|---|---|---|
| cmfb_amp, single-net block | -266 to -60 | load-sense pair, mirror load, reference device, zero switch and resistor, operating tail in two rows and park tail, their switches, PARK inverter, then the reference divider's four 115 um units; its five MIM caps stand left of its columns |
| cmfb_amp, park rows | -52 to -31 | park sources, park-source switches, park pair, mirrored |
| transconductor | -28 to -7 | NMOS pair, PMOS pair, degeneration resistors, mirrored |
| switch_quad | -3 to 9 | two rows of two units a side, crossing at the axis |
| load | 13 to 157 | lower and top segments beside the axis, then the caps in two columns of three a side |
| cmfb_amp, sense divider | 14 to 137 | the 60 kohm units from BBP and BBN to XS and from XS to ground, and the two feed-forward caps, left and right of the load caps |
| trim_array | 168 to 258 | inverters, bit switches, 63 shunt units and the half-unit pair a side |

The error amplifier's single-net block touches no P or N net and stands more than 10 um below the park sources. Its nets that reach the core rows (PG, SENSE, TP, IBCM and PARKB) have a column on each side over the core rows, joined by the row track that crosses the axis there (the PMOS pair's gate line for PG), so each is a tree that is its own mirror image; below the block's edge only the left column goes on, since tracks across the block added 59 fF at PG and took the operating loop's margin under 50 deg at ff_hot. XS and the supplies cross the block on tracks that reach both columns, and the block's own nets have columns on the left only. XS runs up both sides at x = 70 um to the sense divider beside the load caps, so the baseband lines stay clear of PG, XR and the reference divider.

SP's column stands 1.5 um left of the widest core row. The quad's SP tracks start instead at a 0.3 um Metal5 riser 10.7 um left of the axis, which runs up from the PMOS row's SP track. Over the pair rows, SP and SN run as 0.3 um Metal5 above stacked vias, in narrow bands over the stripes with the contacts cut to them, as in the first core.

The load's caps have one Metal5 bottom-plate sheet a side, tied to the trim array's VSS column, and their top plates are joined by TopMetal1 straps to a TopMetal1 bus under the caps, which also takes the feed-forward cap and meets BBP's column by a via stack. The trim array's N side is the same array, its inverters' inputs tied to VSS (bits 0 to 4) and VDD (bit 5) and its half-unit switch's gate to bit 0's gate line, which is high.

## The quad

Each switch is 16/0.13 as two units of two fingers of 4 um, one unit in each of two rows:

| Row | Left of the axis | Right of the axis |
|---|---|---|
| A | MSPP (LOP), MSPN (LON) | MSNN (LON), MSNP (LOP) |
| B | MSPN (LON), MSPP (LOP) | MSNP (LOP), MSNN (LON) |

Each LO line is its own mirror image, each switch pair is in common centroid on its side, and the two rows are each other's mirror image about their midline with LOP and LON and BBP and BBN exchanged, which is the second symmetry of the pair_symmetry row. Each row's tracks over the stripes are BBP, SP (or SN) and BBN from the top, so BBP and BBN exchange bands at the axis, in a 3 um gap between the halves. In row A, BBP crosses on Metal4 and BBN on Metal3; in row B the other way round. LO enters horizontally: the gate tracks run across both halves and are joined at each end by a short column, 8.3 um (LOP) and 9.5 um (LON) from the axis, and both lines' tracks start at the outer one so that they are equally long. RF enters vertically on the RFP and RFN columns, at right angles to LO.

## Matching

Each pair's units stand on their own side, next to the axis, between dummies; the quad's switch pairs are in common centroid on each side. A pair can't be in common centroid across the axis without breaking the mirror (fifth round of the design review, case 41, gives the gradient's share). The amplifier's single-net block keeps the first core's ABBA rows.

| Devices | Schematic | Drawn, a side |
|---|---|---|
| transconductor NMOS pair | 72/0.2, ng 24 a side | 6 units of 4 fingers of 3 um, a dummy at each end |
| transconductor PMOS pair | 64/0.25, ng 16 a side | 4 units of 4 fingers of 4 um, a dummy at each end |
| degeneration rppd | 24/0.5 a side | 4 parallel units of 6/0.5 |
| switch pairs | 16/0.13, ng 4 each | one unit of 2 fingers of 4 um in each row |
| park pair | 8/0.13, ng 4 a side | 2 units of 2 fingers of 2 um, a dummy at each end |
| park-source switches | 8/0.13, ng 2 a side | 1 unit of 2 fingers of 4 um between dummies |
| park sources | 50/1, ng 10 a side | 5 units of 2 fingers of 5 um, a dummy at each end |
| load segments | 4/5.9 and 4/33 a side | 2 parallel units of 2 um |
| load caps | 6 units of 28.8 um a side | two columns of three |
| sense divider | 0.5/115, BBP to XS and XS to ground | one unit each |
| trim array | 63 units and the half-unit pair a side | as the first core's P side |

LVS compares W and L after parallel devices are merged, so the drawn finger counts pass where they differ from the schematic's `ng`.

## Sign-off

`make layout && signoff run signoff/mixer_core.toml` runs DRC (the kit's KLayout decks ihp-sg13g2.drc and sg13g2_maximal.drc), LVS against `cells/mixer_core.spice`, the planted fault (`tests/faults/layout_finger_open.patch`, one drain stripe of the transconductor's NMOS pair and its mirror image left open, which LVS must catch) and three rows: sp_cap, and pair_symmetry_pn and pair_symmetry_lo, which `layout/pair_symmetry.tcl` reads from signoff's extraction (every coupling kept). For each of the two symmetries it prints the largest difference |C(X, Z) - C(s(X), s(Z))| over the RF, LO, SP/SN, baseband, top and loop nets against every net, with VDD a net of its own and VSS, the trim lines and unnamed nodes lumped as ground.

Neither of those DRC decks has the Metal space rule Mn.e (0.24 um beside a line wider than 0.39 um over a parallel run of more than 1 um), and the kit's run_drc.py, which runs it in its metaln table, passed tracks 0.22 um apart beside 0.8 um lines. The script therefore keeps it by construction: `mosrow` spaces the tracks over the stripes `WIDE_GAP` (0.24 um) apart wherever they come out 0.39 um wide or more (0.22 um between narrower ones), and the trim switch row's 0.8 um tracks are 1.04 um apart. On the GDS that Magic writes of commit aa87e89, a KLayout check of Mn.e as the rule table states it (pairs of facing edges under 0.24 um apart over more than 1 um, one of them on a line that survives opening by 0.195 um) found none on Metal1 to Metal5, and the kit's run_drc.py with every table but density passed. That check is not part of CI.

The figures below come from `signoff run signoff/mixer_core.toml` on commit aa87e89, on the extracted layout.

| Figure | Value |
|---|---|
| Bounding box | 144,038 um2 (274.8 by 524.2 um) |
| SP capacitance at 100 MHz, tt | 146.52 fF (146.76 at ss_cold and 147.09 at ff_hot) |
| pair_symmetry_pn | 0.1195 fF, C(TOPP, VDD) 13.600 against C(TOPN, VDD) 13.719 fF |
| pair_symmetry_lo | 0.1195 fF, the same pair |

The first core read 157.8 to 158.4 fF of sp_cap and 10.98 fF on both symmetry rows (C(BBP, ground) 70.17 against C(BBN, ground) 59.19 fF). On the first redraw the worst pairs were C(TOPP, VDD) against C(TOPN, VDD), 0.21 fF, where the N side's half-unit gate was tied to VDD, and C(LOP, ground) 8.19 against C(LON, ground) 8.79 fF, where LON's tracks ran 1.2 um further to its column.

## IIP2 on the extraction

The two-tone after the logic's search (`signoff sim signoff/huenull.toml two_tone --corner C --samples 0` on commit 9b780d6, extracted core, 10 mV tones 100 and 102 MHz above the LO, product at 2 MHz) reads without mismatch (PG still carried the 173 fF of the earlier wiring in these runs; CI's run at tt on the final core is in the README):

| Corner | Code found | Gain (dB) | Product (uV) | Load common mode (uV) | IIP2 (dBm) |
|---|---|---|---|---|---|
| tt | 31 | 17.37 | 0.356 | 63.1 | 72.74, a lower bound |
| ss_cold | 31 | 16.14 | 0.649 | 69.4 | 57.33, a lower bound |
| ff_hot | 32 | 18.13 | 0.218 | 52.0 | 78.36 |

A lower bound means that the product is within 10 dB of the floor at 4 MHz, so the true product may be smaller. The first core read 41.65 dBm (12.8 uV) at tt in the same bench, and the schematic core 72.55 dBm. With the code forced after the search (`--at code=0` and `--at code=63`, tt) the product is 21.95 and 9.44 uV (37.64 and 44.86 dBm): code 0 leaves R0 6.7 % high on the P side (2560 against 2400 ohm) and code 63 2.8 % low (2333 ohm), which converts the load common mode into a differential output (the model's L term). The two products stand in about the ratio of the two imbalances (2.3 against 2.4), so the N side's array, which matches the P side only at code 32, adds little that these runs can separate.

## Simulation netlist

Magic's flat extraction, which sign-off matches against the schematic, keeps every interdigitated unit and dummy as a device of its own and every coupling. The whole-circuit benches simulate instead the netlist that `layout/extract.tcl` writes from the same cells (`build/layout/mixer_core.sim.spice`): parallel fingers merged, each merged MOS written as one device of M fingers so that it draws the mismatch of its whole area, every coupling that touches a port or a labelled net of the core (SP, SN, PG, TOPP, TOPN, SDP, SDN, KP, KN, SENSE, XS, XR, CZ, TO, TP, TOA, TPA, PARKB) kept however small, and couplings under 0.2 fF between two other nets dropped. On commit 9b780d6 it has 249 devices and 1425 capacitors (1052 of Magic's 1222 couplings, 170 dropped). `signoff/huenull.toml` names it as mixer_core's `extracted` netlist, which sign-off matches against the schematic before it simulates it.

## Rendering

`doc/mixer_core.png` is drawn from the GDS that `signoff run` wrote, by `$PYTHON_EXE doc/scripts/render_layout.py`, with the kit's layer colours and only the device and metal layers shown.

![mixer_core](mixer_core.png)
