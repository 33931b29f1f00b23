Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below names the case that failed, its severity, the fix that the plan took, and the test or run
that covers it. Figures are from the sign-off run named in the README's table of results, on the
schematic with estimated wire loads, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input stage recovery: at tt and 0.55 V a 3 mV step starts 21 times its own signal away from zero,
       and mirror gates on that node spread the delay by about 3.6 ns.
     - high
     - Pair drains fold through common-gate devices straight into the first chain stage's input diodes.
       The pairs run at L = 0.25 um with the weak-inversion W/L, and the common-gate devices carry 69 and
       43 uA.
     - Bench ``inp_step`` (row ``input_step_spread``, at most 0.45 ns at tt): RESULT_R1. Bench ``dly``.
   * - R2
     - Input pairs outside weak inversion leave a dead zone at the slow corner.
     - high
     - Both pairs at an inversion coefficient below 0.3 (gm/I of about 33 per volt at the slow corner).
     - Bench ``inp_dc`` (row ``overlap``): RESULT_R2.
   * - R3
     - A rail-referred diode stack cannot set the limit, and the first stage's input diode cuts off under
       the pre-step.
     - high
     - 25 uA common mode into every receiver against a signal of at most 17.7 uA. Each stage limits by
       its 30 uA tail. The diode stacks sit between the two input nodes.
     - Bench ``limamp_rest`` (rows ``first_stage_limiter_rest`` and ``gain_stage_limiter_rest``, at most
       250 nA at every corner): RESULT_R3.
   * - R4
     - The variation budget was set at 27 C, and the fast corner at 85 C grows it.
     - high
     - Budget split at 27 C. The dly bench runs at every corner on the schematic.
     - Row ``delay_variation`` at the fast corner: RESULT_R4.
   * - R5
     - The first chain stage was missing from the offset budget.
     - medium
     - First-stage input devices of 4 um2, fold sources of at least 8 um2.
     - Row ``offset_sigma`` (30 fixed-seed samples at each reference): RESULT_R5.
   * - R6
     - Silent devices hide noise chatter on the slowest crossing.
     - medium, partly accepted
     - The stability row stays noiseless. The chatter bench also prints the extra edges of a run with a
       seeded random input of the ``.noise`` rms, for information.
     - Bench ``chatter`` (``noisy_extra_edges``): RESULT_R6.
   * - R7
     - Short loop gates sit below threshold at the slow corner.
     - medium
     - The gates are sized for resistance against capacitance (10/1 um drive gate, 5/0.5 um sense gate),
       because 20/2 um gates put about 1 pF on node x and made its time constant 4.8 ns.
     - Bench ``tloop`` prints both gate resistances at every corner: RESULT_R7.
   * - R8
     - The sequencer passes dead and runaway oscillators at extreme window pins.
     - low
     - Not built yet. The rule stands in the sequencer's entry of the pending list.
     - Pending.
   * - R9
     - The test-mode run was costed at a tenth of its length.
     - medium
     - Benches are costed by their iterations. The README records each bench's analysis time from the
       sign-off run.
     - ``make test`` prints the analysis time of each bench.

Second review
-------------

A second reading of the plan raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sequencer can read the osc-domain count while its last increment is still settling, so a slow
       loop with a 100 ns period can read anything from 0 to 63.
     - high
     - Not built yet. The rule (compare only after the synchronised enable has come back low through two
       clk flops, and time out on a dead loop) stands in the sequencer's pending entry.
     - Pending.
   * - S2
     - Five equal stages leave slow nodes ahead of limiting, so 3 mV misses the variation row.
     - high
     - RESULT_S2
     - Bench ``dly`` at every corner.
   * - S3
     - The stability bench cannot see an oscillating Wilson loop, because the tail ripple splits equally
       between the two sides.
     - medium
     - The chatter bench now also steps inp and ref together through the pair hand-over and back, and
       counts every pass of the Wilson output currents and of the comparator's follower node through
       their own settled mean as an extra edge.
     - Bench ``chatter`` (row ``stability``): RESULT_S3.
