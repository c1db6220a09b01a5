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

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 10. Rectification at SP/SN. The on switch's square law turns the large SP/SN swing into a
       common-mode current that the loop supplies from the PMOS pair, so it reaches the loads
       unattenuated. An a2 taken from a .dc sweep with the drains held cannot see it.
     - high
     - The case holds. With one RF tone 10 MHz from the LO, 50 mV peak at the pins, the loads'
       common mode shifts by the equivalent of an a2 of 20.9 mA/V2 per side (``rectification`` bench
       at tt), against 0.45 mA/V2 for the budget's 25 mA/V2 over an attenuation of 56. Not fixed yet.
       The model must take its coefficient from the closed-loop core with the LO running, and the
       loop's sensing must be revised until IIP2 meets 60 dBm.
     - row ``rectification_cm``, pending; the key ``model_a2_closed_loop``
   * - 11. Rows that the specification judges on extracted transistors are planned on schematics,
       while layout adds capacitance at SP/SN, which the gain is sensitive to.
     - high
     - Not built yet. The five drawn leaves and their wiring are to be drawn as one core, and the gain,
       bandwidth, loop and model-parameter benches run on its extraction.
     - pending (the key ``extracted_core``)
