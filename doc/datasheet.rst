strand-cross echo-timing comparator
===================================

strand-cross is the echo-timing comparator of an ultrasound flow and level sensor, a continuous-time
level-crossing comparator on IHP SG13G2. Its propagation delay is deliberately long (about 3 to 4 ns)
and stays nearly constant across input overdrive and reference level, because echo time-of-flight
depends on that constancy rather than on absolute speed. A rail-to-rail constant-gm input stage turns
the input into a differential current, a chain of six limiting current amplifiers brings even a 3 mV
step into limiting, and a current comparator with a CMOS buffer drives the output. A test loop closes
the comparator into an oscillation whose half-period tracks its delay, and a small sequencer counts it
against window pins in production test.

Block diagram
-------------

::

              +----------+ stage_p/n +-------------+ decide_p/n +----------+ cmp +-----------+
    inp ---+->| ec_input |---------->| ec_chain    |----------->| ec_icomp |---->| ec_outbuf |---> out
    ref ---|->| N+P WI   |           | six stages  |            | Traff    |     |           |--+ outb
           |  +----------+           +-------------+            +----------+     +-----------+  |
           |       ^ trim_p/n              ^                          ^                         |
           |  +----------+                 |                          |                         |
  t8..t0 ---->| ec_trim  |                 |                          |                         |
           |  +----------+                 |                          |                         |
           |       ^ vbn/vbp               |                          |                         |
           |  +----------+                 |                          |                         |
    ibias --->| ec_bias  |-----------------+--------------------------+                         |
           |  +----------+                                                                      |
           |  +-------------------------------------------------------------+                   |
           +--| ec_tloop: gates x->inp and outb->R1, R1/R2 rsil to ref,    |<------------------+
              | cap_cmim at x, closed while test_en is high                 |
              +-------------------------------------------------------------+

    ec_seq (logic): clk, rst_n, start, win_len, win_lo, win_hi, cal_start in; osc from out;
                    test_en, done, pass, fail, trim[8:0] to t8..t0, cal_done out

Pins
----

============ ========= ======================================================================
Pin          Direction Function
============ ========= ======================================================================
vdd, vss     supply    1.14 to 1.32 V
inp          input     signal, compared with ref; the tester releases it in test mode
ref          input     reference level, 0.15 to 0.95 V
ibias        input     10 uA into the pin, which sits about 0.42 V above vss
test_en      input     high closes the test loop
out          output    high while inp is above ref; drives 50 fF
t8 to t0     input     trim code at CMOS levels, t8 the most significant bit; mid-code is 256
============ ========= ======================================================================

Operating conditions
--------------------

============================== ===================================================
Supply                         1.14 to 1.32 V, sg13_lv devices
Temperature                    -20 to 85 C
Bias                           10 uA from the tester into ibias
Input                          0.15 to 0.95 V reference, driven through 50 ohm
Load                           50 fF on out
============================== ===================================================

The signed-off corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives) and fast (ff,
1.32 V, 85 C, bcs passives).

Characteristics
---------------

Every figure in the table comes from ``make test`` run by ``.ci/run`` on a clean clone of commit 277aee6 on
2026-12-25 with an empty HOME, with ec_trim at mid-code unless a bench trims. Worst is the worst figure over every corner that the row names, and
Where is the corner that gave it. Source says whether the figure comes from the whole circuit with the
drawn chain and comparator extracted (capacitance only) and every other cell as its schematic with
estimated wire loads, from a block bench or the offset and noise benches on the schematic, from the
model, or from the routed sequencer. The table is written by ``tools/results_table.py --rst`` from
that run's report.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - function_tt
     - at most 0
     - 0
     - edges
     - tt
     - whole circuit, core extracted
     - met
   * - function
     - at most 0
     - 0
     - edges
     - tt
     - whole circuit, core extracted
     - met
   * - delay_variation
     - at most 1.5
     - 1.282
     - ns
     - fast
     - whole circuit, core extracted
     - met
   * - delay_10mv
     - at most 30
     - 3.6329
     - ns
     - slow
     - whole circuit, core extracted
     - met
   * - power
     - at most 1.2
     - 1.0696
     - mW
     - tt
     - whole circuit, core extracted
     - met
   * - offset_sigma
     - at most 6
     - 5.6479
     - mV
     - tt vref=0.95, sigma of 30 samples
     - schematic
     - met
   * - noise
     - at most 300
     - 74.219
     - uV
     - fast vref=0.15
     - schematic
     - met
   * - overlap
     - at least 1
     - 110.87
     - mV
     - slow
     - schematic
     - met
   * - stability
     - at most 0
     - 0
     - edges
     - tt
     - whole circuit, core extracted
     - met
   * - startup
     - at most 500
     - 14.071
     - ns
     - slow
     - whole circuit, core extracted
     - met
   * - model_agreement
     - at most 0.5
     - 0.11868
     - ns
     - fast
     - model against the whole circuit, core extracted
     - met
   * - seq_bench
     - at most 0
     - 0
     - checks
     - tt
     - RTL and model in Icarus
     - met
   * - seq_reset
     - at most 0
     - 0
     - outputs
     - tt
     - RTL in Icarus
     - met
   * - seq_setup_slack
     - at least 0
     - 2.7855
     - ns
     - tt
     - routed sequencer
     - met
   * - seq_hold_slack
     - at least 0
     - 0.1087
     - ns
     - tt
     - routed sequencer
     - met
   * - seq_violations
     - at most 0
     - 0
     - violations
     - tt
     - routed sequencer
     - met
   * - delay_variation_fast_low_supply
     - at most 1.5
     - 1.3462
     - ns
     - fast vdd=1.14
     - whole circuit, core extracted
     - met
   * - delay_variation_slow_hot_low_supply
     - at most 1.5
     - 1.4861
     - ns
     - slow temp=85 vdd=1.14
     - whole circuit, core extracted
     - met
   * - delay_variation_typical_hot_low_supply
     - at most 1.5
     - 1.3996
     - ns
     - tt temp=85 vdd=1.14
     - whole circuit, core extracted
     - met
   * - headroom_fast_low_supply
     - at least 50
     - -334.31
     - mV
     - fast vdd=1.14
     - schematic
     - missed
   * - cal_residual
     - at most 0.3
     - 0.074766
     - mV
     - fast
     - whole circuit and sequencer, core extracted
     - met
   * - cal_residual_below
     - at most 0.3
     - 0.07589
     - mV
     - tt cal_offset=-0.005
     - whole circuit and sequencer, core extracted
     - met
   * - cal_time
     - at most 5
     - 4.1101
     - us
     - tt
     - whole circuit and sequencer, core extracted
     - met
   * - cal_code_held
     - at most 0
     - 0
     - -
     - tt
     - whole circuit and sequencer, core extracted
     - met
   * - delay_variation_trimmed
     - at most 1.5
     - 1.5534
     - ns
     - fast vdd=1.14
     - whole circuit, core extracted
     - missed
   * - input_step_spread
     - at most 0.45
     - 0.53407
     - ns
     - fast
     - schematic
     - missed
   * - first_stage_limiter_rest
     - at most 250
     - 14.417
     - nA
     - fast
     - schematic
     - met
   * - headroom
     - at least 50
     - -334.33
     - mV
     - fast
     - schematic
     - missed
   * - gain_stage_limiter_rest
     - at most 250
     - 84.053
     - nA
     - fast
     - schematic
     - met
   * - early_stage_common_mode
     - at least 1.25
     - 1.4779
     - -
     - fast
     - schematic
     - met
   * - gain_stage_common_mode
     - at least 1.25
     - 1.3463
     - -
     - slow
     - schematic
     - met
   * - bias_startup
     - at most 2
     - 0.99707
     - us
     - fast
     - whole circuit, core extracted
     - met
   * - bias_running
     - at least 0.3
     - 0.47734
     - V
     - fast
     - whole circuit, core extracted
     - met
   * - model_grid_spread
     - at most 1.5
     - 1.1989
     - ns
     - fast
     - model fitted to block benches
     - met
   * - trim_range
     - at least 18
     - 20.465
     - mV
     - slow sample 28
     - schematic
     - met
   * - trim_step
     - at most 0.15
     - 0.15039
     - mV
     - fast sample 23
     - schematic
     - missed
   * - trim_monotonic
     - at least 0.001
     - 30.36
     - nA
     - slow sample 10
     - schematic
     - met
   * - trimmed_offset
     - at most 0.3
     - 0.12
     - mV
     - fast vref=0.15 sample 29
     - schematic
     - met

startup runs from the rise of test_en to the third edge of the test-mode oscillation (bench tstart),
not from power-up. bias_startup times the bias from the supply ramp, and the trim mode below gives
the wait before a calibration.

The delay rows were run on the extracted core at tt, slow and fast, and at 85 C on 1.14 V with fast,
slow (wcs passives) and typical transistors, and are met at each. In the same run the dly bench gave
these figures. Design-time runs of dly at the other crossings of tt, ss and ff with 1.14 and 1.32 V
and -20 and 85 C gave 0.978 to 1.329 ns.

============================== ====== ====== ====== ============ ================== ================== ======
Figure                         tt     slow   fast   fast, 1.14 V slow, 85 C, 1.14 V tt, 85 C, 1.14 V   Unit
============================== ====== ====== ====== ============ ================== ================== ======
delay spread (delay_variation) 1.152  1.149  1.282  1.346        1.486              1.400              ns
delay at 10 mV (delay_10mv)    3.346  3.633  3.292  3.491        4.107              3.764              ns
============================== ====== ====== ====== ============ ================== ================== ======

Sine crossings
--------------

An echo crosses the reference as a sine, not as a step. The sine bench runs the two extreme sines
about a 0.55 V reference, 30 mV at 0.5 MHz (0.094 mV/ns at the crossing) and 300 mV at 10 MHz
(18.8 mV/ns), each from rest at a peak and in both directions, on the whole circuit with the core
extracted. Each delay is timed to the output edge from the input's crossing of the reference and from
its crossing of the circuit's own DC trip level, found by a DC sweep in the same run. The figures
below come from the sine bench of the run above, with the core extracted and ec_trim at mid-code.

============================== ========== ========== ========== ======
Figure                         tt         slow       fast       Unit
============================== ========== ========== ========== ======
30 mV, 0.5 MHz, from trip      4.35-4.37  5.44-5.47  3.81-3.90  ns
300 mV, 10 MHz, from trip      2.88       3.21       2.76-2.78  ns
spread from trip level         1.485      2.265      1.138      ns
30 mV, 0.5 MHz, from ref       3.64-5.07  5.19-5.72  2.75-4.99  ns
300 mV, 10 MHz, from ref       2.88       3.21       2.75-2.79  ns
spread from reference          2.195      2.507      2.235      ns
DC trip level above ref        68         23         92-103     uV
============================== ========== ========== ========== ======

The slow sine arrives last at every corner. Timed from the reference, its rising and falling delays
also split by twice the trip level's distance over the slope. The project's target for both spreads
is 1.0 ns (stretch rows sine_spread and sine_reference_spread), which is missed at every corner.

Timing jitter
-------------

ngspice's devices make no noise in a transient, so the timing jitter of a crossing is estimated as
the input-referred noise over the input's slope at the crossing. The noise is the largest of the nse
bench's figures at refs 0.15, 0.55 and 0.95 V at each corner (64.7, 58.3 and 74.2 uVrms at tt, slow
and fast over 0.5 to 10 MHz, on the schematic with ec_trim at mid-code), from the nse bench of the run
above. ``tools/jitter_table.py`` writes the table from that run's nse folder.

=========== =========== ============= ============ ============ ============
Amplitude   Frequency   Slope         tt (ns)      slow (ns)    fast (ns)
=========== =========== ============= ============ ============ ============
30 mV       0.5 MHz     0.0942 mV/ns  0.687        0.619        0.787
30 mV       2 MHz       0.377 mV/ns   0.172        0.155        0.197
100 mV      2 MHz       1.26 mV/ns    0.0515       0.0464       0.0591
30 mV       10 MHz      1.88 mV/ns    0.0343       0.0309       0.0394
300 mV      2 MHz       3.77 mV/ns    0.0172       0.0155       0.0197
300 mV      10 MHz      18.8 mV/ns    0.00343      0.00309      0.00394
=========== =========== ============= ============ ============ ============

The figures are rms and are estimates. The nse bench counts only the noise from 0.5 to 10 MHz, and
the chain passes noise far above 10 MHz. Its second ``.noise``, the output noise at the comparator's
input from 1 kHz to 10 GHz over the gain at 1 kHz, gave 234 to 303 uVrms at tt, 243 to 260 uVrms at
slow and 260 to 341 uVrms at fast in the run above (row decision_noise), so the jitter can be up to
about five times the table where the chain's own bandwidth does not filter that noise before the
decision.

Curves
------

.. image:: delay_vs_overdrive.png

Delay against overdrive at every reference from 0.15 to 0.95 V, both directions, at the three corners,
with the drawn core extracted, from the dly bench of the run above (drawn by ``make plots``).

.. image:: delay_vs_reference.png

The same delays against the reference, one line for each overdrive.

.. image:: delay_vs_rest.png

The delay at 10 mV overdrive depends on where the input rested before the crossing, because the
nodes ahead of the first limiting stage remember the rest level. The rest bench of the run above
steps a 0.55 V reference by 10 mV from rest levels 5 to 400 mV on the far side, with the core
extracted. The specification's rows start every step 100 mV away.

=============== ======== ======== ======== ======
Rest distance   tt       slow     fast     Unit
=============== ======== ======== ======== ======
5 mV            2.678    3.018    2.571    ns
10 mV           2.828    3.167    2.728    ns
20 mV           2.974    3.314    2.887    ns
50 mV           3.141    3.487    3.080    ns
100 mV          3.244    3.599    3.222    ns
200 mV          3.359    3.680    3.377    ns
400 mV          3.501    3.808    3.526    ns
=============== ======== ======== ======== ======

Each figure is the later of the rising and falling crossings. From 5 to 400 mV of rest distance the
delay moves by 0.83 ns at tt, 0.83 ns at slow and 0.99 ns at fast (row rest_level_spread, the largest
minus the smallest delay of either direction). An echo burst whose first crossing
starts close to the reference therefore arrives earlier than the step rows suggest.

.. image:: offset_histogram.png

Input offset of 30 fixed-seed mismatch samples at each of the refs 0.15, 0.55 and 0.95 V, on the
schematic, from the ofs bench of the run above.

.. image:: noise_density.png

Input-referred noise density at the trip point from ``.noise`` on the schematic (nse bench of the run
above). ngspice's devices are silent in transient, so this is an estimate from the small-signal
analysis.

.. image:: model_against_transistors.png

The model's delay (lines) against the whole circuit's dly runs (marks) at refs 0.15, 0.55 and 0.95 V,
both fitted and simulated at the same corner in the run above, with the core extracted.

.. image:: echo_record.png

A long echo record through the model at tt (``make echo-record``): 12 bursts of a 1 MHz carrier with
amplitudes from 3 to 100 mV, with the tt parameters of the clean-clone run of commit 9e98524, before
the trim mode. With the parameters of the run above the record stops: the model, which now trips
half a trim step above its fitted offset at mid-code, puts the falling edge of the 3.96 mV burst
ahead of its ideal crossing, and the record's delay search takes only edges after a crossing.
That item is on ``signoff/pending``. In the earlier run the 72 crossings came 1.93 to
4.19 ns after their ideal crossings, a spread of 2.25 ns, most of it from the smallest bursts, whose
slow sine takes over a nanosecond to cover the comparator's trip level. The figures are from the
model only.

.. image:: ec_chain_layout.png

.. image:: ec_icomp_layout.png

The drawn core: the six-stage chain (4772 um2) and the current comparator (891 um2), from
``layout/ec_core.tcl`` (``make layout-plot``).

Test mode
---------

In test mode the tester releases inp, holds ref at 0.55 V and raises test_en. The test-mode figures
hold with nothing on inp but its own wire. Capacitance left on inp (a pad, a driver's output)
lengthens the half-period, so the window must be set with it in place. The loop cell ec_tloop
then drives node x from outb through R1 (about 27 kohm), with R2 (about 3 kohm) to ref and a 6x6 um
cap_cmim at x, and closes a second gate from x to inp. x steps about 60 mV either side of ref, so the
comparator oscillates with a half-period of its own delay plus the RC edge. In normal mode both gates
are open and x rests at ref through R2.

The sequencer ``rtl/ec_seq.sv`` runs the test.

============ ========= ================================================================
Pin          Direction Function
============ ========= ================================================================
clk          input     bench clock, 40 MHz
rst_n        input     asynchronous reset, active low, released through a synchroniser
start        input     a rising edge starts a test
osc          input     the comparator's out
win_len[1:0] input     counting window of 16, 32, 64 or 128 clk cycles
win_lo[9:0]  input     least count that passes
win_hi[9:0]  input     greatest count that passes
test_en      output    high during the test, closes the loop
done         output    high once the result stands, until the next start or reset
pass, fail   output    the result
cal_start    input     a rising edge starts a calibration
trim[8:0]    output    trim code for t8 to t0; 256 after reset, held until the next calibration
cal_done     output    high once a calibration has ended, until the next cal_start or reset
============ ========= ================================================================

On a rising edge of start the sequencer raises test_en, lets the loop settle for 8 clk cycles and
counts rising osc edges over the window in a 10-bit saturating counter in the osc domain. The
counter's enable and clear cross into the osc domain through two-flop synchronisers. After the window
the clk domain waits until the osc-side enable has come back low through two clk flops, so that the
count is stable, and compares it with win_lo and win_hi. A count of 0 or 1023 fails whatever the pins
say, and a loop that never answers the enable fails after 64 clk cycles. test_en then falls and done
holds pass or fail. A start during a test is ignored.

At 40 MHz a 16-clock window counted 48 edges at tt in the func bench of the run above (core extracted). The
sequencer is synthesised and routed by the stock OpenROAD flow for ihp-sg13g2 (``make flow``) with clk at
25 ns and osc at 5 ns, against the fastest loop period of 7.7 ns, and is timed at the kit's slow and
fast Liberty corners with a 5% derate. In the run above the worst setup slack was 2.79 ns (osc domain)
and the worst hold slack 0.11 ns, with no routing, antenna, DRC, slew, capacitance or fanout violation.

Trim mode
---------

A slow crossing is timed where the input passes the trip point, so an untrimmed offset moves the
edge by Vos over the input slope: one sigma (5.6 mV at the worst corner and reference in the run
above) moves a 30 mV echo at 2 MHz by 15 ns and a 300 mV echo by 1.5 ns. The trim mode nulls the offset at the reference in use.

ec_trim is a signed current-steering DAC of nine bits that sinks from the input stage's upper fold
nodes. A code c sinks c units (about 41 nA each) from one fold node and 511 - c from the other, and
two PMOS returns on vbp carry most of the mid-code current back, so the common-gate devices keep
their current. A higher code raises the trip point, by about 0.08 to 0.10 mV a code at 0.55 V
over the corners and mismatch samples (trim_dac bench of the run above). The upper three bits drive seven thermometer segments of 64 units and the lower six
are binary, each weight made of the DAC's own unit fingers, so the DAC is monotonic by construction.
The DAC and its bias took 29.7 uA at tt in a design-time operating point of the pwr deck with the
earlier 5.5/1 returns (design notes); the 2.75/0.5 returns carry about 0.6 uA less each.

The system holds inp at the reference, as the receiver's front end does between echoes, and raises
cal_start. Start a calibration no sooner than 75 us after power-up, once the DAC's reference has
settled. Until then a code has only part of its effect: the DAC carries 2 to 8 % of its final current
5 us after a 1 us supply ramp began and comes within 1 % of it 58 to 71 us after (row
trim_reference_settle, bias_start bench of the run above, tt, slow and fast).

The sequencer starts from mid-code and decides one bit a step from t8 down, keeping a trial bit while
out is high. Each trial code is held for 8 clk cycles, t8 to t3 are decided on one synchronised sample
of out, and t2 to t0 on a majority of 31 samples. Near balance a single decision sees 0.23 to 0.34 mV
rms of noise (row decision_noise in the run above), and the majority lowers it for the last three
bits only. A calibration takes 165 clk cycles (4.1 us at 40 MHz). The code holds through test mode until the next cal_start, and reset sets it to mid-code.
Because the currents derive from the bench's 10 uA, the trim holds at the operating point where it
was taken, and the system calibrates again when that moves.

The table gives the trim rows of the run above: trim_range, trim_step and trim_monotonic from the
trim_dac bench (ec_bias, ec_input, ec_trim and the first receiver as schematics, 30 mismatch samples
at every corner), trimmed_offset from the ofs bench (the schematic, every sample at refs 0.15, 0.55
and 0.95 V at every corner), the cal rows from the whole circuit with the sequencer in d_cosim and the
core extracted, and delay_variation_trimmed from dly_trim on the extracted core. The cal rows come
from transients in which the devices make no noise. t8 to t3 rest on single decisions, so under
decision noise a calibration can end more than 0.3 mV off.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - trim_range
     - at least 18
     - 20.465
     - mV
     - slow sample 28
     - schematic
     - met
   * - trim_step
     - at most 0.15
     - 0.15039
     - mV
     - fast sample 23
     - schematic
     - missed
   * - trim_monotonic
     - at least 0.001
     - 30.36
     - nA
     - slow sample 10
     - schematic
     - met
   * - trimmed_offset
     - at most 0.3
     - 0.12
     - mV
     - fast vref=0.15 sample 29
     - schematic
     - met
   * - cal_residual
     - at most 0.3
     - 0.074766
     - mV
     - fast
     - whole circuit and sequencer, core extracted
     - met
   * - cal_residual_below
     - at most 0.3
     - 0.07589
     - mV
     - tt cal_offset=-0.005
     - whole circuit and sequencer, core extracted
     - met
   * - cal_time
     - at most 5
     - 4.1101
     - us
     - tt
     - whole circuit and sequencer, core extracted
     - met
   * - cal_code_held
     - at most 0
     - 0
     - -
     - tt
     - whole circuit and sequencer, core extracted
     - met
   * - delay_variation_trimmed
     - at most 1.5
     - 1.5534
     - ns
     - fast vdd=1.14
     - whole circuit, core extracted
     - missed

In the same run the DAC's range at its nearer end was 20.65 to 23.61 mV at tt, 22.15 to 24.96 mV at
fast and 20.46 to 24.31 mV at slow, and its largest step 0.113 to 0.139, 0.127 to 0.150 and 0.099 to
0.122 mV; one fast sample misses the 0.15 mV step, by 0.0004 mV. Every sample was monotonic (smallest
step 30.4 nA). The trimmed offset was at most 0.12 mV (3 of 270 runs above the 0.1 mV stretch limit),
and its noise for the logic's majority of 31 samples is 42 to 61 uV rms (row majority_noise). The cal
bench found codes whose trip lay 0.027 to 0.075 mV from the held level at +5 mV and 0.076 mV at -5 mV
(tt), in 4.11 us, with the code unchanged through test mode.

A code at either end of the range cancels an offset of 21 to 33 mV behind the input pairs, which then
sit that far off their balance at the trip. The delay spread with the code at 0 or 511 and an offset
source in the reference path is 1.46 ns at fast and 1.55 ns at fast and 1.14 V, against 1.28 and
1.35 ns untrimmed, so parts whose offset needs most of the range show a wider spread after the trim,
over the 1.5 ns row at 1.14 V. At one
sigma of offset the pairs sit about 5 mV off balance, and the effect is a few hundredths of a ns.

Model
-----

``model/ec_model.sv`` is a real-number SystemVerilog model with ports inp, reference (real, V),
test_en and out. Its parameters come from block benches at the same corner (``doc/model.rst``), and
with test_en high it oscillates through its own test loop. In the run above it agreed with the
whole circuit with the core extracted at 10 mV within 0.099 to 0.119 ns over the corners, and its own
delay spread over 12 overdrives, 33 references and both directions was 0.993 to 1.199 ns. The model
bench runs ec_trim at mid-code in its whole-circuit and input-stage decks.

Not measured and open
---------------------

- The offset is untrimmed and measured on the schematic only, with 30 samples a reference and corner,
  as the specification defines it. The comparator in that bench is its schematic too.
- Noise is a ``.noise`` estimate on the schematic.
- Only the chain and the comparator are drawn. The input stage, bias, buffer and test loop are
  schematics with estimated wire loads in every bench.
- The sequencer's density items (global and 800 um window density rules of the whole chip) are not
  counted as violations. Its flow ran 12 of them on a 140 um block.
- The locked row offset_sigma is met in the run above with 0.35 mV of room: 5.65 mV at tt, 0.95 V,
  on the 30 samples of seeds 1 to 30.
- The delay rows ran at the three corners and at 85 C on 1.14 V with fast, slow and typical
  transistors. The other crossings of supply and temperature ran in design-time runs only.
- Open rows of the project's own, each on ``signoff/pending``: input_step_spread (0.534 ns at fast
  against 0.45 ns), headroom (-334 mV at fast against 50 mV), headroom_fast_low_supply (-334 mV) and
  delay_variation_trimmed (1.55 ns at fast, 1.14 V against 1.5 ns), out of reach after three
  recorded attempts each; trim_step (0.1504 mV in one fast sample against 0.15 mV), which no unit
  meets together with trim_range at the present current division.
- The stretch row delay_variation_stretch (0.7 ns) is missed at 1.28 ns, and trimmed_offset_stretch
  (0.1 mV) in 3 of 270 runs, at up to 0.12 mV.
- The sine rows sine_spread and sine_reference_spread (1.0 ns, stretch) are missed at every corner,
  at up to 2.26 and 2.51 ns (slow).
- The cal rows come from noiseless transients; under decision noise a calibration can end more than
  0.3 mV off (trim mode above).
- Timing jitter is an estimate from ``.noise`` over 0.5 to 10 MHz, not a transient with noise.
- The model does not fit slow sines yet. In the sine record of an earlier run it came 1.2 to 1.3 ns
  early on 30 mV at 0.5 MHz at tt.
