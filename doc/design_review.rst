Design review
=============

The plan was reviewed before any circuit existed, against the specification alone, and a second
reading of the plan added two cases. The table keeps each failing case, how severe it was, what was
done, and the run that covers it. Rows, benches and keys are those of ``signoff/huenull.toml`` and
``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1. LO running at tt. VBLO one switch VGS above VREFS at the park density asked several mA of
       the on switch, so it went triode, the PMOS share fell to about 50 %, and gain and margin were lost.
     - high
     - The LO is DC-coupled at 0.30 V peak around VBLO, and the bias cell makes VBLO from a switch
       replica at the running density, so the on switch carries about 0.3 mA and the off switch is cut off.
     - ``op`` bench, rows ``pmos_share`` and ``switch_headroom`` (static LO, running LO, park with
       TEST on), at every corner; ``conv_gain`` at every corner
   * - 2. Static LO in the bandwidth, loop and noise benches was lost to AC-coupled gates biased at VBLO.
     - high
     - The LO is DC-coupled, so .op, .ac and .noise see the static levels.
     - ``bandwidth`` from the RF pins with static LO; ``op`` prints the four gate levels
   * - 3. Gain budget used the magnitude of the SP/SN current division rather than its in-phase part.
     - high
     - The gain is judged only from the transient with the tone in phase at the LO. The model's gain
       term (in-phase current into the on switch) is not built yet.
     - ``gain`` rows ``function_tt`` and ``conv_gain``; the model and ``model_agreement`` are pending
   * - 4. Trim bits drove the PMOS shunt switches directly, so a high bit raised R_P.
     - high
     - One inverter a bit in ``trim_array``, so a high bit turns its shunt on.
     - ``trim`` bench, rows ``trim_bits_lower_rp`` (each bit alone lowers R_P) and ``trim_monotonic``
   * - 5. Trim step of 0.13 % at code 32 with shunts across a 240 ohm segment.
     - medium
     - A bare 400 ohm top segment with 19.2 kohm units. With R0 raised to 1.5 kohm (see the gain
       note) the step is 3 ohm, 0.20 % of R0, and the range is +10.6 % to -4.5 %.
     - ``trim`` row ``trim_step``; ``legs`` row ``legs_matched`` over 8 samples at every corner
   * - 6. IIP2 arithmetic lacked a factor of 4, and a2 was taken too low.
     - medium
     - To be built into the model, with a2 from a fit.
     - pending (the model)
   * - 7. Noise of an rppd gate bias resistor behind AC coupling.
     - medium
     - DC-coupled RF gates held at VBGM by the driving stage, with no bias resistor.
     - ``noise`` bench (stretch row), which prints every device's integrated contribution, the rppd
       loads among them
   * - 8. Park switches carried 0.15 mA each at ss_cold with TEST on, so the trim balanced R0 in
       parallel with the switches.
     - medium
     - Fixed by 1, the park gates sit below threshold.
     - ``op`` bench prints ``park_switch_ua`` (park with TEST on) at every corner
   * - 9. The loop at park has about three times the gain of the static-LO loop.
     - medium
     - The loop is shown in both states, and the worse margin is the figure.
     - ``cmfb`` rows ``cmfb_phase_margin`` and ``cmfb_attenuation``, worse of static LO and park

Second round: the revised common-mode loop
-------------------------------------------

The first circuit confirmed case 10 below, so the loop was revised to sense the load common mode in
operation and the SP/SN common mode at park. The revised plan was read twice more against the
specification alone, and each finding was fixed in the plan before the circuit was rebuilt.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 10. One RF tone with the LO running. A loop that holds SP/SN makes the switch current follow
       its VGS, so the switches' square law on the SP/SN swing becomes a common-mode current that the
       PMOS pair supplies, and it reaches the loads unattenuated (20.9 mA/V2 at tt in the first
       circuit, against 0.45 in the IIP2 budget).
     - high
     - The error amplifier senses the load common mode in operation, through matched rppd dividers,
       and drives the PMOS pair at the transconductor drains.
     - ``rectification`` bench (two tones and the LO running, closed loop) and its row
       ``loop_bypass``, at every corner
   * - 11. Layout adds capacitance at SP and SN, which the gain is sensitive to (50 fF costs about
       1.9 dB), while rows planned on schematics still pass.
     - high
     - mixer_core is drawn by ``layout/mixer_core.tcl`` and every whole-circuit bench of
       ``signoff/huenull.toml`` simulates its extracted netlist.
     - every whole-circuit row on the extracted core; row ``sp_cap`` of ``signoff/mixer_core.toml``
   * - 12. An NMOS error amplifier at the load common mode (0.6 to 0.68 V) leaves its tail under
       0.1 V at ss, 1.08 V, -40 C.
     - high
     - The sense node and VREFO are halved by matched rppd dividers, and both input pairs are PMOS.
     - ``cmfb`` bench at ss_cold, and at the crossings (``doc/crossings.md``)
   * - 13. The switches' rectification moves SP/SN, and the output conductance g_SP there turns part
       of it into load current ahead of the loop.
     - high
     - g_SP is kept under 1.5 mS by the longer, degenerated PMOS pair, and the closed-loop bench
       bounds what bypasses the loop.
     - ``op`` row ``output_conductance``; ``rectification`` row ``loop_bypass``; the model (pending)
   * - 14. Park with the switches on and PG held by a switch. SP/SN fall, the transconductor goes
       triode, and the parked switches put their own split error into the trim.
     - high
     - PARK steers the amplifier's tail to a pair that senses SP/SN against VREFS, the parked
       switches are off, and the loads carry the test current alone. There is no hold switch.
     - ``calibration`` row ``load_imbalance`` (loads parked); ``op`` prints ``park_switch_ua`` with
       TEST on
   * - 15. A zero on PG placed for the operating loop has no load pole to cancel at park, so the park
       loop crosses high with little margin.
     - high
     - The zero resistor is shorted by an NMOS switch while PARK is high, and the park tail is scaled
       on its own.
     - ``cmfb`` rows ``cmfb_phase_margin`` and ``cmfb_attenuation`` (worse of the two states) at every
       corner, and ``loop_attenuation_mismatch`` over 8 samples
   * - 16. A load drop made from the constant-gm current alone moves 0.7 to 1.3 times over
       temperature, taking the switch current or the headroom with it.
     - high
     - VREFO drops a mix of constant-gm and threshold currents, in the ratio that makes VREFS flat,
       across an rppd replica.
     - ``op`` prints ``load_drop_v`` and row ``switch_headroom`` at every corner and crossing
   * - 17. Gain at ss_cold. g_SP and the sense resistors cost about 1.5 dB against 0.15 dB of margin
       in the first circuit.
     - high
     - R0 raised from 1.5 to 2.4 kohm with CL cut from 12.5 to 7.5 pF, which holds the bandwidth.
     - ``gain`` rows ``function_tt`` and ``conv_gain`` at every corner, and at the crossings
   * - 18. With static LO, the PMOS pair's mismatch is differential and passes the on switches, so the
       operating conversion of SP/SN common mode reads -41 to -45 dB where IIP2 needs about -78 dB.
     - medium
     - The figure is averaged over the two static-LO polarities, where that term flips sign.
     - ``calibration`` prints ``operating_conversion_db``
   * - 19. Park with a degenerated PMOS pair carrying the whole transconductor current pushes PG near
       VSS at ss_cold, so the amplifier leaves saturation and the parked switches conduct.
     - medium
     - A PARK-enabled source in the amplifier supplies the switches' share into SP/SN, so the pair
       carries the same current in both states.
     - ``op`` prints ``pg_static_v``, ``pg_park_v`` and ``park_switch_ua`` at every corner

Third round: the test step at the comparator
--------------------------------------------

The first whole-circuit calibrations left some samples two or three trim steps off. The cause was
the comparator's offset in the circuit: with R0 at 2.4 kohm the test current pulls BBP and BBN down
by about 0.24 V, where the plan had 0.15 V and the comparator bench 0.12 V through the first load.
A revised sequence was drawn up (the test current on through the whole search, the preamp's inputs
tied together during auto-zero) and read against the specification alone. Its first finding showed
why the specification toggles the test current, so that revision was not built. The cases below
are the review's findings and two faults found while checking them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 20. With the test current on through the search, the decision sees the parked switches'
       leakage through the loads as well as the loads. The op bench reads 0.64, 2.4 and 4.5 uA a
       switch at ss_cold, tt and ff_hot; at about 5 % mismatch that is several trim steps at ff_hot.
     - high
     - The revision was not built. The test current is toggled, as the specification has it, so
       the leakage is in both the stored and the decided level; the comparator has to take the
       common-mode step instead (case 21).
     - ``calibration`` rows ``load_imbalance`` and ``cal_cycles``, 8 samples at every corner;
       ``op`` prints ``park_switch_ua``
   * - 21. The comparator bench stepped its inputs by 0.12 V through 1.2 kohm and 16 pF, so it missed
       the circuit's 0.24 V step. With the real step the single-stage preamp's gain fell to 10.5,
       5.9 and 9.1 at tt, ss_cold and ff_hot, because its tail left saturation when the gates fell,
       and its offset in the circuit reached 0.49 mV sigma at ff_hot.
     - high
     - The bench takes the step from an rppd copy of R0 at code 32 with 100 uA, and drives each
       input through 2.4 kohm and 9 pF. The preamp has a second auto-zeroed stage, divides the
       step on its first gates with capacitors to ground, and holds its tail current through the
       step by feedback from the first stage's drains.
     - ``comparator`` rows ``comparator_decides``, ``comparator_offset`` and ``preamp_gain``,
       8 samples at every corner
   * - 22. The test legs' gate line (68 pF) was set by a 2.6 uA replica and settled about 14 us
       after power-up, so the calibration bench's search ran with the legs at 25 to 55 % of their
       current, and the comparator saw a step of 67 to 129 mV rather than 0.24 V.
     - high
     - A small amplifier copies the replica's gate onto the line, so it settles within 2 us of the
       supply ramp at every corner.
     - ``startup`` lists the gate line among its settled nodes (row ``startup``); the amplifier's
       margin (74 deg or more) is from a probe deck, listed in ``signoff/pending``
   * - 23. The plan's current split and gain budget predate R0 = 2.4 kohm. At a 0.40 V load drop the
       switch carries about 0.17 mA, its gm falls, and more of the RF current stays in g_SP.
     - medium
     - No change to the circuit; the gain margin at ss_cold is 0.65 dB against the 1.5 dB target,
       listed in ``signoff/pending`` with three attempts.
     - ``gain`` rows ``function_tt`` and ``conv_gain``; ``op`` rows ``pmos_share`` and
       ``switch_headroom``; the crossings
   * - 24. The plan's test-leg figure, 0.04 % sigma with three sigma half a step, is one whole step
       at R0 = 2.4 kohm (step 0.122 %).
     - medium
     - No change. The legs read 0.042 % sigma at tt, and the calibration notes count them at one
       step in the error budget.
     - ``legs`` row ``legs_matched`` (within 0.12 %), 8 samples at every corner
   * - 25. The load's time constant with the preamp's caps and parasitics is about 22 to 26 ns,
       not 18 ns, which lowers the bandwidth and moves the load pole against the loop's zero.
     - medium
     - No change; the benches hold the real loads.
     - ``bandwidth`` row (7.2 MHz or more); ``cmfb`` rows ``cmfb_phase_margin`` and
       ``loop_attenuation_mismatch``
   * - 26. The plan's after-trim budget mixes millivolts and per cent, counts a whole step of
       quantization, and gives 53 cycles.
     - low
     - The calibration notes give the budget in trim steps with the half unit; the search takes
       60 cycles.
     - ``calibration`` row ``cal_cycles``
   * - 27. The model's imbalance for each code must be taken with CAL low, with the half unit on,
       or it is off by up to half a step.
     - low
     - The model is not built yet; the point is listed in ``signoff/pending``.
     - the ``iip2`` row, once the model exists

The review's other case, the size of the input short, applies only to the revision that was not
built.

Fourth round: the drawn core's IIP2 on transistors
--------------------------------------------------

The two-tone transient on the first drawn core read 41.9 dBm after calibration at tt without
mismatch, where the model read 96 dBm, and its devices without the wiring read 64.9 dBm. The plan
was revised: the core is to be redrawn about one axis of mirror symmetry, the transistors' two-tone
after calibration runs in CI, and the model gets a direct term. The revision was read against the
specification alone. Its findings are below; cases 28 and 34 were then worked further on the
circuit (doc/two_tone.md, section on the switching stage's product).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 28. The drawn core at tt, no mismatch, code 32: 12.46 uV of product at 1 MHz for 10 mV
       tones (41.9 dBm) against 1.12 uV without its wiring capacitors. PG couples 10.25 fF to BBN
       and none to BBP, the reference divider's node 6.1 fF to BBP and 1.1 fF to BBN. Neither the
       load trim nor the model's DC switch offsets see it.
     - high
     - The core is to be redrawn about one axis of mirror symmetry, with the loop's single nets on
       the axis. Not built yet; the two-tone after calibration on the extracted core is now a CI row
       and stands in ``signoff/pending`` with its figure until the redrawn core meets it.
     - ``two_tone`` rows ``iip2_transistors`` and ``iip2_transistors_mismatch`` at tt in CI;
       ``pair_symmetry`` is listed in ``signoff/pending`` until the core is redrawn
   * - 29. Code 0 on the schematic: L 5.9 % and 21 mV of output offset give 26.5 uV, twelve times L
       times the loads' common mode, so at a leftover offset of 0.7 % of the load drop the direct
       term alone is near 53 dBm where the model reads over 70.
     - high
     - The model is to carry a direct term (k V_os + D0) A^2 with V_os per sample from a short
       running-LO transient and k, D0 per corner. Not built yet.
     - listed in ``signoff/pending`` (``model_direct_term``); the transistors' two-tone in CI reads
       the whole product meanwhile
   * - 30. The numerical floor near 0.3 uV lies within a few dB of 71 dBm for 10 mV tones, so an
       agreement at the calibrated code passes or fails on the floor.
     - high
     - The two-tone bench reads the floor from the bin at twice the product frequency in the same
       run, and prints a product within 10 dB of it as a bound.
     - ``two_tone`` bench, its floor and bound figures and their known-answer tests in
       ``tests/run.tcl``
   * - 31. One seed draws different circuits in mixer_core alone and in huenull, because the kit
       draws mismatch in netlist order, so the model's sample s and the transistors' sample s differ.
     - high
     - Every comparison of model and transistors is to use one netlist order or no mismatch. The
       CI row without mismatch is the comparison's anchor; the model comparison is not built yet.
     - ``iip2_transistors`` (no mismatch); ``model_direct_term`` in ``signoff/pending``
   * - 32. CI was already at 202 CPU-minutes against 180, and an injected-current eps run costs about
       18 CPU-minutes a sample.
     - high
     - The two-tone runs in CI at tt only, nominal and one sample; the fault that reran the whole
       model bench is aimed at the loop's attenuation; doc/simulation.md sums the CPU-minutes.
     - ``.ci/run`` prints its CPU-minutes; the table in doc/simulation.md
   * - 33. A symmetry row comparing C(X, Z) with C(X', Z) fails a correct mirror and misses cross
       terms, and the P/N mirror maps each LO line onto itself.
     - medium
     - ``pair_symmetry`` is to take, for each of the two symmetries, the largest
       \|C(X, Z) - C(s(X), s(Z))\| over all pairs of nets, at most 0.2 fF.
     - listed in ``signoff/pending`` until the core is redrawn
   * - 34. Mismatch at tt, code 32, devices only: 19 to 42 uV of product for 10 mV tones (31 to
       38 dBm), which neither the loads' leftover imbalance nor the output offset explains.
     - high
     - Found to be the switch pairs' offset under the LO's sharp edges (5 to 6 uV per mV of
       running-LO output offset, nearly independent of SP/SN capacitance and switch size). Switch area,
       LO edges and level, and the common source node were tried (three recorded attempts); none
       reaches 60 dBm without losing conv_gain or sp_cap. The circuit is unchanged, and a trim of
       the switch pairs' offset, with the anchor's inductor at SP/SN, is named as the architecture
       change, not built.
     - ``iip2_transistors_mismatch`` in CI; the runs in doc/two_tone.md; ``iip2_switch_mismatch`` in
       ``signoff/pending``

Fifth round: the drawing about one axis
---------------------------------------

Before mixer_core was redrawn, the layout plan was written out (the P half left of the axis and its
mirror image right, the quad in two cross-coupled rows, LO entering horizontally and RF vertically,
the amplifier's single-net block below the core, the loop's single nets as trees that are their own
mirror images, and the trim array's N side as the same array held at code 32) and read by one
reviewer against the specification alone. The first finding changed the plan itself: an exact
mirror cannot hold a pair in common centroid across the axis, because a P net crossing the axis
would meet its N twin at the same point on the same layer, so each pair's halves are mirror images
beside the axis and only the quad's baseband lines cross it. The review's cases follow, with what
was done.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 35. 60 dBm needs at most 1.55 uV of product for 10 mV tones at this gain; the devices alone
       give 1.12 uV, so the wiring has about 0.43 uV, under 1 fF of unequal coupling in phase.
     - high
     - The target for the drawing is the product itself, not the symmetry figure. The redrawn core
       reads 0.35 uV at tt after calibration (73.5 dBm).
     - ``iip2_transistors`` in CI; the ss_cold and ff_hot runs in doc/layout.md
   * - 36. 0.2 fF a pair does not bound the sum over many pairs, and the couplings differ in weight.
     - high
     - The couplings that make the product were found first (doc/notes/layout.md, the first core
       coupling by coupling): PG and XR against BBP and BBN, about 4 uV per fF of difference, the
       other twenty baseband-to-loop couplings 0.12 uV in all. PG's tree and XR's block are drawn so
       that those differences vanish by construction, and the product is the gate.
     - ``pair_symmetry_pn``, ``pair_symmetry_lo`` print their worst pairs; ``iip2_transistors``
   * - 37. The second symmetry cannot be exact: LOP and LON each join the quad's two rows, so their
       joins stand at different x.
     - medium
     - The quad's rows are each other's mirror image with LOP and LON exchanged; the two LO lines'
       tracks are drawn equally long, and only their joins differ in position.
     - ``pair_symmetry_lo`` (0.12 fF)
   * - 38. The baseband crossing at the axis breaks the mirror on one layer in each row.
     - medium
     - BBP crosses on Metal4 in row A and on Metal3 in row B, BBN the other way, so each line has
       one crossing on each layer.
     - ``pair_symmetry_pn``
   * - 39. The N side's array matches the P side only at code 32, and in operation the P side's
       half unit is on and the N twin off.
     - medium
     - Held as planned, since the calibration ends near code 32 and the half unit is part of its
       rounding. The product at codes 0 and 63 was run once outside CI.
     - doc/layout.md, two-tone at forced codes 0 and 63 (outside CI)
   * - 40. XS's two columns run the core's height and add capacitance at the loop's sense node;
       the loop's single-net trees add capacitance at its nodes.
     - medium
     - XS is loaded by the two 0.3 pF feed-forward caps already, and its wiring grew by about 10 fF.
       The case held for PG instead: with its tracks crossing the amplifier's block to both columns
       it carried 59 fF more than in the first core, and the operating loop's margin fell to
       49.81 deg at ff_hot. PG and the amplifier's other core nets now cross the axis on a core
       row only (PG 144 fF).
     - ``cmfb_phase_margin`` and ``cmfb_attenuation`` in CI; doc/notes/layout.md
   * - 41. Mirror-placed pairs are not interdigitated, so a linear gradient adds g d of offset,
       which the mismatch samples do not model.
     - low
     - At 0.1 to 1 mV per mm and 12 to 20 um between the halves' centroids the gradient gives 1 to
       20 uV against about 1 mV of Pelgrom offset. Recorded here; the quad's switch pairs stay in
       common centroid on each side.
     - none beyond this estimate
   * - 42. A tie of the N side's inputs straight to a supply counts as a supply coupling where the P
       side's line counts as a trim line.
     - low
     - The N side's half-unit gate is tied to bit 0's gate line, which is high, instead of VDD
       (this was the worst pair, 0.21 fF, before the change).
     - ``pair_symmetry_pn``
   * - 43. The SP capacitance budget has under 2.2 fF of margin.
     - medium
     - SP's tracks in the quad run from a Metal5 riser beside it, not from the core's SP column.
       sp_cap reads 146.5 to 147.1 fF at the three corners, 11 fF lower than the first core.
     - ``sp_cap``
   * - 44. Loop gain at a break at the PMOS pair's gates: 46.8 deg at ff, 1.32 V, -40 C.
     - high
     - A fourth compensation unit, 1.2 kohm, a 240 uA tail into an 80/0.5 sense pair, a 12/1
       mirror, an 8/0.13 park pair.
     - ``cmfb_phase_margin_range``, ``cmfb_attenuation_range``
