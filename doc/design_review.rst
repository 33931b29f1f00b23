Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below names the case that failed, its severity, the fix that the plan took, and the test or run
that covers it. Figures are from the sign-off run named in the README's table of results, on the
schematic with estimated wire loads on every node, unless a line says otherwise.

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
     - Bench ``inp_step`` (row ``input_step_spread``, at most 0.45 ns, every corner): 0.51 to 0.73 ns, which misses the row and stands in the pending list. Bench ``dly`` (row ``delay_variation``): 1.32 to 1.42 ns over the corners, met on the schematic.
   * - R2
     - Input pairs outside weak inversion leave a dead zone at the slow corner.
     - high
     - Both pairs at an inversion coefficient below 0.3 (gm/I of about 33 per volt at the slow corner).
     - Bench ``inp_dc`` (row ``overlap``): 91 mV at the slow corner.
   * - R3
     - A rail-referred diode stack cannot set the limit, and the first stage's input diode cuts off under
       the pre-step.
     - high
     - 25 uA common mode into every receiver against a signal of at most 17.7 uA. Each stage limits by
       its 30 uA tail. The diode stacks sit between the two input nodes.
     - Bench ``limamp_rest`` (rows ``first_stage_limiter_rest`` and ``gain_stage_limiter_rest``, at most
       250 nA at every corner): 15 nA (first stage) and 84 nA (gain stage alone) at the fast corner, the worst.
   * - R4
     - The variation budget was set at 27 C, and the fast corner at 85 C grows it.
     - high
     - Budget split at 27 C. The dly bench runs at every corner on the schematic.
     - Row ``delay_variation`` at the fast corner: 1.42 ns on the schematic, the worst corner of the row.
   * - R5
     - The first chain stage was missing from the offset budget.
     - medium
     - First-stage input devices of 4 um2 and fold sources of at least 8 um2. The second and third chain
       stages got larger input devices too, and the fold sources and sinks run at twice their first
       length (47 and 21 um2), because a sensitivity run showed those terms leading.
     - Row ``offset_sigma`` (30 fixed-seed samples at each reference and corner): 3.29 to 4.41 mV, the worst at tt, 0.15 V.
   * - R6
     - Silent devices hide noise chatter on the slowest crossing.
     - medium, partly accepted
     - The stability row stays noiseless. The chatter bench also prints the extra edges of a run with a
       seeded random input of the ``.noise`` rms, for information.
     - Bench ``chatter`` (row ``stability``): 0 extra edges without noise at every corner, and ``noisy_extra_edges`` printed beside it.
   * - R7
     - Short loop gates sit below threshold at the slow corner.
     - medium
     - The gates are sized for resistance against capacitance (10/1 um drive gate, 5/0.5 um sense gate),
       because 20/2 um gates put about 1 pF on node x and made its time constant 4.8 ns.
     - Bench ``tloop`` prints both gate resistances at every corner: 717 and 869 ohm at tt, 950 and 1354 ohm at the slow corner, 611 and 673 ohm at the fast corner (drive and sense gate).
   * - R8
     - The sequencer passes dead and runaway oscillators at extreme window pins.
     - low
     - win_len selects 16, 32, 64 or 128 clocks, the 10-bit counter saturates, a count of 0 or 1023
       fails whatever the pins say, and a loop that never answers the enable times out to fail.
     - Bench ``seq`` (row ``seq_bench``): osc stuck low with win_lo = 0, stuck high, 500 MHz with
       win_hi = 1023, half-periods of 13 and 31 ns, rst_n during counting, start held high and start
       again during a test.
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
     - The clk domain compares the count only after the osc-side enable has come back low through two
       clk flops, and a loop that never answers times out to fail after 64 clocks.
     - Bench ``seq``: a 100 ns loop whose edge falls 0.5 ns before the clk-side enable drops, so the
       counter takes two edges after the window closes, must read exactly the count. The planted
       fault ``fault_logic`` compares on the clk edge that drops the enable and fails row ``seq_bench``.
   * - S2
     - Five equal stages leave slow nodes ahead of limiting, so 3 mV misses the variation row.
     - high
     - The chain has six stages: a first stage with 4 um2 input devices, two early stages with larger input devices for offset, and three small, fast gain stages. A 3 mV step limits ahead of the comparator, whose difference mirror copies the full signal 1:1.
     - Bench ``dly`` at every corner.
   * - S3
     - The stability bench cannot see an oscillating Wilson loop, because the tail ripple splits equally
       between the two sides.
     - medium
     - The chatter bench now also steps inp and ref together through the pair hand-over and back, and
       counts every pass of the Wilson output currents and of the comparator's follower node through
       their own settled mean as an extra edge.
     - Bench ``chatter`` (row ``stability``): 0 extra edges at every corner.

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists, benches and logs and by simulation on the
schematic. The last column names the run that covers each finding; figures from the sign-off run are
those of the README's table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The dly bench's 0.5 ns maximum step read a 3 mV delay 0.10 to 0.15 ns early, so the spread at the
       fast corner was 1.46 ns reported against about 1.64 ns converged.
     - high
     - Every crossing is its own 25 ns transient from the operating point at a 20 ps maximum step. A
       failed operating point or a node that moves before the step voids the figure. inp_step and tloop
       run at 20 ps as well.
     - The dly bench at fast with ``--at max_step=10p`` moved variation_ns by 0.004 ns (design notes,
       benches section). Rows ``delay_variation`` and ``delay_10mv`` in every sign-off run.
   * - L2
     - The 100 mV pre-step displaces the input stage's tails and fold nodes and the first stage's
       receiver node, and the 3 mV step pays for the recovery (input_step_spread 0.70 ns at tt).
     - high
     - Smaller first-stage receiver diodes and pair, two-finger common-gate devices, lower fold nodes out
       of triode. Faster receivers that met the row cost offset margin and were not kept.
     - Row ``input_step_spread`` at every corner: still missed after three recorded attempts, on the
       pending list with its figures.
   * - L3
     - Sources and cascodes of the chain and the input stage in triode at slow and at fast, 85 C,
       1.14 V.
     - high
     - An operating-point bench reads Vds - Vdsat of every source and cascode at balance and limited.
       The fold sinks and the first stage's tail were brought into saturation. The input pairs' tails in
       mid range and the chain's source and cascode stack need a change of topology.
     - Rows ``headroom`` and ``headroom_fast_low_supply``: missed after three recorded attempts, on the
       pending list.
   * - L4
     - Only the links between cells carried wire loads; every fF on every chain node costs about
       0.04 ns of spread at fast.
     - high
     - A ``cparasitic`` on every internal node of every cell, sized from the planned route. The core is
       drawn and extracted.
     - Row ``delay_variation`` on the schematic with the loads, met at every corner. On the extracted
       core it missed at slow and fast (design notes), so the core is not yet keyed into the whole
       circuit and the layout rows stand on the pending list.
   * - L5
     - The offset row ran at the typical corner only.
     - medium
     - The locked row runs 30 fixed-seed samples at tt, slow and fast. The ofs bench finds the trip
       point with a coarse sweep and then sweeps 8 mV at 0.1 mV up and down.
     - Row ``offset_sigma`` at every corner.
   * - L6
     - The leaf sheets were label-only drafts from a drafting script.
     - medium
     - Every leaf cell is a wired sheet with a symbol, and the drafting script is gone. The netlists of
       ec_input, ec_bias, ec_outbuf and ec_tloop were compared device by device with those of the
       label-only sheets before them and are the same.
     - LVS of the drawn chain and comparator against these sheets (``signoff/ec_chain.toml``,
       ``signoff/ec_icomp.toml``).

Review of the next plans
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A converged delay bench as one long transient a reference costs about 25 minutes of wall time.
     - high
     - 90 short transients a corner in one ngspice process. The long and the short form agree to
       0.0001 ns at fast (design notes).
     - The analysis time of each bench, printed by ``make test`` and kept in the README.
   * - P2
     - A met row must not move to the pending list.
     - high
     - The converged bench lands with a design that meets delay_variation at every corner on the
       schematic with loads. The layout keys wait for an extracted core that meets it.
     - CI on this landing: ``delay_variation`` met; ``ec_chain_layout`` and ``ec_icomp_layout``
       pending with the extracted figures.
   * - P3
     - A flat extracted chain hides its stages, so a bench that probes a stage device fails.
     - high
     - headroom, limamp_rest and inp_step instantiate the stage schematics and say so in their title
       lines. The chain's link nets keep their names in the extracted netlist, and the model bench
       reads the chain's time constants at those nets, driven at its ports.
     - Benches ``headroom``, ``limamp_rest``, ``inp_step`` and ``model`` at every corner.
   * - P4
     - A circuit fault that the model refits cannot fail model_agreement, and a dropped limiter stack
       moves nothing at 10 mV.
     - medium
     - The model's own delay spread over a fine grid (12 overdrives from 3 to 100 mV and 10 mV, 33
       references, both directions) is the project row ``model_grid_spread`` at 1.5 ns. The planted
       slip draws the input stage's NMOS common-gate devices 1.5 um long in place of 0.15 um. The
       first stage's tail at half its current was tried first and moved the spread by under 0.01 ns,
       because the first stage's gain is only 1.25 and 3 mV keeps it linear.
     - The fault ``fault_circuit_model`` in CI (row ``model_grid_spread``).
   * - P5
     - With no clock on osc the counter's paths are untimed, and the slack rows pass without them.
     - medium
     - ``flow/ec_seq.sdc`` defines clk at 25 ns and osc at 5 ns against the fastest loop period of
       7.7 ns (tloop at the fast corner). Each crossing keeps a max delay of one period of its capturing
       clock with no hold check, because clock groups would have cut the count bus. The flow's reader
       fails when either clock has no timed path at either corner.
     - Bench ``flow`` (rows ``seq_setup_slack``, ``seq_hold_slack``, ``seq_violations``), which prints
       the slack of clk and osc apart.

Review of the third landing
---------------------------

The third landing was reviewed on a clean clone by its CI run, by a path probe of the whole circuit
with the core extracted, and by reading the chain, the input stage, the extracted chain and the
pending list. D6 to D9 come from the review of the plan that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At the fast corner the first receiver carries 0.83 to 0.93 ns of the 1.36 to 1.48 ns spread at
       one reference. The input stage drives it from 24 to 29 times the 3 mV signal's level, and no
       limit can act there.
     - high
     - Input tails of four bias units instead of two, which doubles the pairs' gm and divides every
       offset behind them, 62/1 fold sources for a receiver common mode near 50 uA, and 4/0.15
       common-gate devices, whose drains are half the input stage's output capacitance. The first
       stage's receiver keeps its offset-sized devices.
     - Bench ``probe`` at every corner (stretch rows ``probe_receiver_spread`` and
       ``probe_receiver_ratio``). Row ``input_step_spread``: 0.49 to 0.53 ns, still missed and pending
       with its time-constant budget.
   * - D2
     - Every stage limits at the same 15 uA while the 3 mV signal grows, so links 1 and 2 start 16 to 20
       and 9 to 12 times away, and stages 4 to 6 carry four source units each.
     - medium
     - Limits by tail current in stages 1 to 3 and whole-unit gain stages were measured and made the
       spread worse, because the gain they take costs more than the lower L/s saves (design notes).
       Stages 2 to 6 got sources of four 3/0.5 fingers, a quarter of the unit's area, which halves the
       source drain on the fold nodes.
     - Bench ``probe`` (rows ``probe_link1_*`` to ``probe_link3_*``), ``chain_step`` on the extracted
       chain, and ``limamp_rest`` with the new rows ``early_stage_common_mode`` and
       ``gain_stage_common_mode`` (at least 1.25 at every corner).
   * - D3
     - The delay rows were signed off on the schematic, and the drawn configuration was left out of CI.
     - high
     - ``signoff/echo_comp.toml`` keys ec_chain and ec_icomp by their layout, so every whole-circuit
       bench simulates the extracted core. The drawn configuration is gone, and ``make test`` runs every
       configuration in ``signoff/``.
     - Rows ``delay_variation``, ``delay_10mv`` and ``delay_variation_fast_low_supply`` in CI, on the
       extracted core.
   * - D4
     - The sequencer check passed with one of its two runs missing, the model bench did not check its
       whole-circuit tables, and with the chain keyed it would have defined ec_chain twice.
     - medium
     - ``benches/edges.py`` requires sequencer_wide and sequencer_around by name. ``model/bench.py``
       requires the ten whole-circuit tables and leaves the chain out of its decks where the cells
       bring it.
     - Unit tests with a missing run, a missing or extra table and a netlist that brings the chain.
   * - D5
     - A 10 mV crossing that starts close to the reference arrives about 1 ns earlier than one from
       100 mV away, and the datasheet said nothing of it.
     - medium
     - Bench ``rest`` gives the delay at 10 mV after rest levels of 5 to 400 mV on the far side of a
       0.55 V reference, at every corner, and the datasheet plots it.
     - Stretch row ``rest_level_spread`` and the datasheet's curve of delay against rest level.
   * - D6
     - A MOS shunt needs about 200 mV between passing the 3 mV signal and taking the pre-step, where the
       first receiver swings 5 to 7 mV.
     - high
     - No clamp on the first receiver. Its time constant is cut instead (D1), and limits act behind it
       (D2).
     - Bench ``probe``.
   * - D7
     - A limit inside a stage is invisible to inp_step, and limiters strengthened into a shunt could
       fail limamp_rest.
     - high
     - L/s is read where it acts, by the probe on the whole circuit. No limit of new devices was built,
       so limamp_rest's limiter rows still cover every limiter.
     - Bench ``probe``, rows ``first_stage_limiter_rest`` and ``gain_stage_limiter_rest``.
   * - D8
     - At slow and 1.14 V, where both pairs conduct, each input tail and its cascode share about
       0.15 V, and 50 mV over their vdss would need about 0.68 V more in all.
     - medium
     - The input tails keep their cascodes, and the headroom rows stay pending with this arithmetic.
       Constant gm is read directly, as gm against reference.
     - Rows ``headroom`` and ``headroom_fast_low_supply``, pending and out of reach. Stretch row
       ``input_gm_ratio`` (bench ``inp_dc`` at every corner), the largest over the smallest gm at refs
       0.15 to 0.95 V.
   * - D9
     - With the layout keys in the configuration, ofs and nse would run on the extracted chain, and a
       30-sample sigma cannot judge a 0.5 mV change.
     - medium
     - ofs and nse simulate ``echo_comp_schematic``, a copy of the top level that make writes with the
       chain built from its stage schematics and the comparator from its own sheet. Changes are
       costed by a per-device threshold-shift run.
     - Rows ``offset_sigma`` and ``noise``, whose logs name ``echo_comp_schematic``. The design-time
       bench ``ofs_shift`` (``signoff sim signoff/echo_comp.toml ofs_shift``).

Review of the fourth landing
----------------------------

The fourth landing met every locked row with the core extracted in place. The review then timed it on
the signals that its users feed it (echo bursts, sines, square waves, steps from other rest levels
and at references inside the range), with cases that the project did not hold, and found that the
untrimmed offset, not the delay spread, is the largest timing error of a real part. E3 to E5 come
from the review of the first draft of the plan, which raised the chain's gain, and E9 to E13 from
the review of the trim plan that replaced it, and E14 from dly runs at crossings of the ranges that
the locked corners leave out. Figures in the last column name the run that made
them; a design-time run is ``signoff sim`` on one bench, and "the CI run" is ``.ci/run`` on a clean
clone of commit 2c3028b (the README's results).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - One sigma of untrimmed offset (4.7 mV, slow, 0.95 V) moves a 30 mV echo at 2 MHz by 12.5 ns
       and a 300 mV echo by 1.25 ns, an amplitude walk of 11 ns, eight times the delay row.
     - high
     - A trim mode beside the untrimmed offset row: ec_trim, a nine-bit signed current-steering DAC
       on the input stage's upper fold nodes, and a successive-approximation calibration in ec_seq
       with the input held at the reference.
     - Row ``trimmed_offset`` (bench ``ofs``, 30 samples at three references and three corners, at
       most 0.3 mV; 0.145 mV at worst in the CI run) and the ``cal`` rows on the whole circuit (met).
       The untrimmed ``offset_sigma`` row is unchanged; with the DAC's devices in the netlist its
       samples drew new values and it reads 6.19 mV at slow, 0.95 V in the CI run, pending (design
       notes, "Offset with the DAC in place").
   * - E2
     - Sines of 30 to 300 mV at 0.5 to 10 MHz span 1.6 to 2.3 ns, against the reference paper's
       under 1 ns, and the delay rows' steps see neither the chain's switching threshold nor the
       systematic offset.
     - high
     - The trim removes the systematic offset with the random one. A sine bench of the two extreme
       cases, timed from the reference and from the circuit's own DC trip level, prints stretch rows;
       the model runs the same cases and longer records (``make sine-record``).
     - Bench ``sine`` at every corner (stretch rows ``sine_spread`` and ``sine_reference_spread``,
       1.0 ns target, missed: 1.37 ns at tt, 1.91 ns at slow, 1.10 ns at fast from the trip level in
       the CI run). A probe of the same deck puts the extra time of the slow sine in
       ec_icomp, and the model meets the circuit on the fast sine but is 1.2 to 1.3 ns early on the
       slow one, which is recorded in the model notes.
   * - E3
     - One more ec_limamp draws 74 uA (0.089 mW of the 0.137 mW left) and only doubles the gain;
       higher mirror ratios lift the receiver's V_GS into the previous stage's headroom; gain ahead of
       link 2 slows the nodes that make the spread.
     - high
     - None this round. Later gain goes behind link 2, gated on the probe's receiver and link-1
       columns and on the fast, 1.14 V spread.
     - None yet.
   * - E4
     - tloop stopped at 420 ns and needed the 13th edge, so a delay a third longer at slow would have
       left the tracking goals without a figure.
     - high
     - The window is test_en plus 30 half-periods at 1.5 times the slower 10 mV delay measured in the
       same run.
     - Bench ``tloop`` at every corner (windows of 150.8, 165.0 and 148.3 ns at tt, slow, fast,
       ratios unchanged) and the window arithmetic's test in ``tests/``.
   * - E5
     - 70 uVrms over 0.094 mV/ns is about 0.75 ns rms of timing jitter on the slowest sine, which no
       noiseless transient shows.
     - medium
     - The datasheet gives jitter against input slope, noise over slope from ``.noise``, as an
       estimate, and says that the noise over the chain's whole bandwidth is several times the
       in-band figure.
     - Table "Timing jitter" of the datasheet (``tools/jitter_table.py`` and its test).
   * - E6
     - The headroom row is worst at the input tails' cascodes, which no attempt had changed.
     - medium
     - A fourth attempt took the tail cascodes out: the row moved from -242 to -346 mV to -79 to
       -96 mV, with overlap and gm ratio held, and still misses 50 mV at the tails, the Wilson outputs
       and the fold sources. Not kept, so offset and noise were not run on it.
     - ``doc/attempts/headroom_4.rst``; rows ``headroom`` and ``headroom_fast_low_supply``, pending.
   * - E7
     - limamp_rest ended each limited stage on a fixed 0.7 V source.
     - low
     - Each limited stage drives its next receiver and the rest of the chain.
     - Bench ``limamp_rest`` at every corner (common-mode ratios 1.36 to 1.44, limiter rows met).
   * - E8
     - CI took 44 to 54 minutes; dly's 25 ns transients spent most of their time after the decision.
     - medium
     - dly, probe and rest stop 10 ns after the step (dly at tt gave 1.2262 ns in 262 s of analysis,
       the same figure as the 25 ns runs); the new faults aim at the seq bench; the trim search rides
       in each ofs run; the bench-time table stays in CI's output.
     - CI's wall time on a clean clone, in the README: 38 minutes in the CI run, against the 30
       aimed at, with design-time runs sharing the machine for part of it. The faults' stage takes
       8 to 10 minutes, set by the model bench behind fault_circuit_model. A confirming run of commit
       b66fac4 alone on the machine took 44 minutes. Not met.
   * - E9
     - A DAC on stage_p/stage_n adds 4 to 6 fF a side where the fast, 1.14 V delay row has 0.053 ns of
       room.
     - high
     - ec_trim sinks from the upper fold nodes, 13 switch drains and 2 fF of route a side; the returns
       carry most of its mid-code current back; every delay row runs with it at mid-code.
     - Rows ``delay_variation`` and ``delay_variation_fast_low_supply`` with ec_trim in place (1.351 and
       1.476 ns at fast in the CI run, met). Row ``delay_variation_trimmed`` (bench ``dly_trim``, the
       code at 0 and 511 with an offset source in the reference path): 1.746 ns, out of reach after
       three attempts, because a trim behind the pairs leaves them off balance at the trip.
   * - E10
     - Eight bits cannot give both +-18 mV at the highest gm and 0.15 mV steps at the lowest.
     - high
     - Nine bits and a unit near 41 nA, the current division at the fold node included.
     - Rows ``trim_range`` and ``trim_step`` (bench ``trim_dac``, 30 samples at every corner). In the
       CI run each misses in one sample of 90 (17.84 mV at slow, 0.156 mV at fast): the fold nodes'
       current division moves alpha over gm by 1.86 over corners and references, not the 1.52 of gm
       alone. Pending (design notes, "Measured range, step and monotonicity").
   * - E11
     - Binary weights from the bias units cannot hold the carry within a step, and a search cannot
       see a gap.
     - high
     - A unit cell of the DAC's own (0.3/80 um NMOS), seven thermometer segments of 64 units and
       binary weights of 32 to 1, each weight one instance of unit fingers; the worst carry's sigma
       is 9.2 % of a unit.
     - Row ``trim_monotonic`` (every code of 30 samples at every corner, smallest step above zero):
       met in the CI run, smallest step 30.5 nA, after the reference's cascode gate got a branch of
       its own (design notes, "A zero-current state of the reference").
   * - E12
     - Near balance a single decision sees 0.15 to 0.3 mV rms of noise, and a noiseless transient
       rests mid-rail inside the switching band.
     - medium
     - The logic decides t2 to t0 by a majority of 31 synchronised samples; the benches decide at DC
       on out against vdd/2, or on a slow ramp; the trimmed-offset row prints the noise of a single
       and of a majority decision.
     - Stretch rows ``decision_noise`` and ``majority_noise`` (bench ``nse``: 214 to 352 uV and 38 to
       63 uV over the corners in the CI run); row ``cal_time`` (4.11 us against 5 us).
   * - E13
     - 270 searches of transient steps would cost hours of CPU, and a search checked at +5 mV alone
       passes an MSB stuck high.
     - medium
     - The trim rides in each ofs run (two operating points of the trim gain, a bracket check and
       one residual sweep); the cal bench runs at +5 mV at every corner and at -5 mV at tt; the
       sequencer's bench sweeps offsets over the whole range and past it around the model.
     - Rows ``trimmed_offset``, ``cal_residual``, ``cal_residual_below``, ``cal_code_held`` and
       ``seq_bench``, and the planted fault ``fault_cal_votes``.
   * - E14
     - ss and tt at 85 C, 1.14 V: delay spread 1.86 and 1.62 ns.
     - high
     - Less capacitance on the input stage's output, first receiver and link 1; cascode diodes 1.3/1.
     - Rows ``delay_variation_slow_hot_low_supply`` and ``delay_variation_typical_hot_low_supply``:
       1.486 and 1.400 ns in the README's run.
