Real-number model
=================

``model/ec_model.sv`` is a real-number SystemVerilog model of the comparator for chip-level
simulation and long echo records. It runs in Icarus (``iverilog -g2012``), and Verilator reads it
with ``--timing``. The model integrates its own equations at a fixed step of 10 ps and takes every
figure from a parameter file of ``name value`` lines, which the model bench writes at each corner
from the block benches alone. No parameter comes from the whole-circuit delay.

Ports
-----

========== ========= ===================================================================
Port       Direction Function
========== ========= ===================================================================
inp        input     real, V
reference  input     real, V
offset     input     real, V, added to the fitted offset (a mismatch sample's own offset)
trim[8:0]  input     the trim DAC's code, 256 at mid-code
test_en    input     high closes the test loop, and inp is then ignored
out        output    high while the input is above the trip point, after the model's delay
========== ========= ===================================================================

The parameter file is named by the plusarg ``+ec_model_params=FILE`` or else by the parameter
``PARAMETERS``. A missing file, a missing parameter, a line that is not ``name value`` or a dead time
longer than the delay line stops the simulation with ``$fatal`` and a non-zero exit.

Equations
---------

- **Input stage.** The differential current is ``L tanh(gm (inp - trip) / L)``, with the
  limit ``L`` taken separately above and below the reference. The trip is
  ``ref + offset_fit + offset + trim_step (trim - 255.5)``, where ``offset_fit`` is the fitted
  offset and ``offset`` the port. ``gm``, both limits, the offset, the
  time constant and the dead time are measured at refs 0.15 to 0.95 V in 0.1 V steps and
  interpolated linearly between them. The current passes a dead time and one pole, and the pole's
  state carries the recovery from the 100 mV pre-step.
- **Receiver.** The first stage's input node is one more pole.
- **Chain.** Stage k follows di_k/dt = (A_k clip(i_(k-1), L_k) - i_k) / tau_k behind a dead time of
  its own. ``clip`` is a soft limiter, ``L_k tanh(i / L_k)``, because the stages' DC transfer
  bends over rather than breaking. A hard clip fitted the same crossings 0.1 to 0.2 ns worse.
- **Comparator and buffer.** out follows the last stage's current crossing the comparator's trip
  current, after the comparator's and the buffer's delays of that direction.
- **Test loop.** With test_en high, the input stage sees the loop node, which heads for
  ``ref + divider (outb - ref)`` with the loop's time constant, and outb follows out after the loop
  delay.

Each pole is integrated exactly for an input that moves linearly over the step, and the
comparator's crossing is interpolated within the step.

Trim and noise
--------------

The trim DAC moves the trip by ``trim_step`` a code, and a higher code raises it. Codes c and
511 - c move it by equal and opposite amounts. ``trim_step`` is the module parameter
``TRIM_STEP`` (0.14 mV a code, inside the 0.10 to 0.17 mV expected over corners and references)
unless the parameter file holds a line ``trim_step``. The model bench does not fit it yet. Once
ec_trim is in place, a DC sweep of its codes can write it at each corner. An unknown code keeps
the last known one (mid-code before the first), because a sequencer's code is unknown until its
reset. The benches check the code for unknown bits themselves.

The parameter ``NOISE_RMS`` (V, 0 by default) adds input-referred noise, drawn from a normal
distribution every ``NOISE_NS`` (5 ns) with the seed ``NOISE_SEED``. Draws 5 ns apart stand for
the comparator's wide noise bandwidth, so the sequencer's samples 25 ns apart are independent.
The sequencer's calibration bench uses it for the majority of the last three bits.

The model bench, the echo record and the unit tests tie trim to 256 and offset to 0. Mid-code
leaves the trip half a step (about 0.07 mV) above the untrimmed one. The model bench figures
below were taken before the trim inputs were added. Rerun at tt with trim tied to 256
(``signoff sim ... model --corner tt``, chain and comparator extracted), it gave delay_error_ns =
0.110 and grid_spread_ns = 1.110, against 0.107 and 1.100 in the table. The same fitted parameters
gave a grid spread of 1.0996 ns with the trim's shift set to zero, so the half step adds about
10 ps to the slowest 3 mV delay.

Parameters and their benches
----------------------------

=================================== ============================================================
Parameters                          Block bench (``benches/model_*.sp``)
=================================== ============================================================
input_offset, input_gm,             model_input: DC sweep of the input stage into the first
input_limit_rise, input_limit_fall  stage at nine refs
input_tau, input_lag                model_input: 3, 10 and 100 mV steps both ways from the
                                    100 mV pre-step, zero crossing of the current into the receiver
stage_gain, stage_limit_rise,       model_stage: DC sweep of each stage schematic into the stage
stage_limit_fall                    that follows it in ec_chain
compare_threshold                   model_stage: DC sweep of ec_icomp
receiver_tau, stage_tau, stage_lag  model_chain: ec_chain driven at its ports from the pre-step,
                                    read at its ports, at link1 to link5 and at its output currents
compare_delay, buffer_delay         model_chain: ec_icomp and ec_outbuf behind the chain
loop_divider, loop_tau, loop_delay  model_loop: ec_outbuf into ec_tloop, loaded by the input stage
=================================== ============================================================

``model/fit.py`` fits the time constants and dead times one node after the other, each against
the crossings of the six chain steps or the six input steps of a reference, with the model's own
waveform of the node before as its drive. The chain's nodes are read only at the link nodes, so
the bench serves the drawn chain, which the configuration keys by its layout. In the sign-off run of
commit 9e98524 at tt the fitted model missed the extracted chain's crossings by 2.3 to 5.5 ps rms a
node, the receiver's by 10.8 ps and the input stage's by 2.1 to 22 ps rms a reference.

Model bench
-----------

The command bench ``model`` runs the block benches, the fit, the model and the whole circuit at
the corner it is given, in about 4 minutes of CPU time at tt on the extracted core. The whole circuit is stepped by 10 mV from
the 100 mV pre-step at refs 0.15, 0.35, 0.55, 0.75 and 0.95 V both ways, as in dly. It prints:

- ``delay_error_ns``, the worst absolute difference between model and circuit at those points
  (row model_agreement),
- ``grid_spread_ns``, the model's own delay spread over 12 overdrives from 3 to 100 mV, log
  spaced, with 10 mV added, 33 refs from 0.15 to 0.95 V and both directions (row
  model_grid_spread),
- ``model_delay_10mv_ns`` and ``circuit_delay_10mv_ns``, the worst 10 mV delays, and
  ``model_half_period_ns``, the model's test-mode half-period at 0.55 V.

The figures below come from the model bench of the sign-off run of commit 9e98524 (``make test`` on
a clean clone), one corner a run. The chain and the comparator are the extracted core there, in
the whole circuit and in the chain's block bench, and the stage and input benches use their
schematics.

======== ============== ============== ============== ============== ==============
Corner   delay_error_ns grid_spread_ns model at 10 mV circuit 10 mV  half-period
======== ============== ============== ============== ============== ==============
tt       0.107          1.100          3.382          3.465          4.02
slow     0.097          1.121          3.683          3.775          4.57
fast     0.087          1.219          3.325          3.381          3.73
======== ============== ============== ============== ============== ==============

The model is 0.06 to 0.09 ns faster than the circuit at 10 mV. The block benches leave out the
wire loads between the blocks of echo_comp, and the input stage's fit is at its worst at the
low refs. The tloop bench of the same run gave a half-period of 4.223 ns at tt against the model's
4.02 ns, so the model's test-mode ratio is about 5% below the circuit's 1.263. The circuit's dly
bench puts the spread at 1.216 to 1.332 ns over the corners, on a coarser grid, and the model reads
within 0.12 ns of it.

Halving the model's step from 10 to 5 ps moved no delay of the tt grid by more than 0.7 ps,
which includes every 3 mV delay, and moved the spread by under 0.1 ps. A partial run of the grid
at 2 ps with the first model cut agreed with the 10 ps step within 2.3 ps.

Planted fault
-------------

The fault ``fault_circuit_model`` draws the input stage's NMOS common-gate devices 1.5 um long
instead of 0.15 um. The model bench refits every block from the faulted copy, so model_agreement
still holds. The refitted model's grid spread rises, and model_grid_spread fails. On the design of
commit 9e98524 a patched copy run with ``signoff sim ... model --corner fast`` gave a grid spread of
1.765 ns and a delay error of 0.119 ns, against 1.219 and 0.087 ns on the clean circuit. Before the
four-unit input tails it gave 1.580 ns at tt, 1.468 ns at slow and 2.160 ns at fast, with delay
errors of 0.133 to 0.152 ns.

Two slips were tried before it and left out, because the fit of the faulted blocks stops and the
bench gives no figure at some corner: the first stage's receiver diodes drawn 7.5 um long instead of
0.75 um (spread 4.44 ns at tt and 3.73 ns at slow, but at fast the input stage's fit misses its
crossings by 0.172 ns rms, over the 0.1 ns that ``model/fit.py`` accepts), and the same diodes drawn
2.75 um long (0.101 and 0.132 ns rms at tt and fast). Diodes 20 um wide, or a first-stage pair
0.8 um wide, leave the first stage unlimited over the stage bench's sweep, and the fit stops there
too. The first landing's receiver diodes (4/1 um) gave 1.217 ns at tt and 1.408 ns at fast and are
caught nowhere.

A first stage whose tail is drawn for half its current moves neither figure: with it the model
bench gave a grid spread of 1.171 ns and a delay error of 0.129 ns at tt, against 1.174 and
0.133 ns on the clean circuit. Even a 3 mV step leaves that stage in its linear range, since its
gain is only 1.25. The first cut's receiver sizes (4/1 diodes and a 16/0.25 pair) gave
1.278 ns. Neither is used as the fault.

Echo record
-----------

``make echo-record`` runs the model on 12 bursts of three 1 MHz cycles, each with an amplitude
drawn log-uniformly from 3 to 100 mV and a reference drawn from 0.15 to 0.95 V, and prints the
spread of the output edges against the ideal crossings of the sine. Each burst starts from rest at
the bottom of its sine, and the reference moves between bursts. It draws
``doc/echo_record.png`` and needs matplotlib. Its parameter file is ``ECHO_PARAMS``, by default the
tt file of the last sign-off run (``build/signoff/echo_comp/spec/model/tt/ec_model.params``).

With the tt parameters of the model bench run above, the 72 crossings of the record came 1.93 to
4.19 ns after their ideal crossings, a spread of 2.25 ns (3.14 ns with the model of the design before
the four-unit input tails). The spread comes from the smallest bursts. A 4 mV sine at 1 MHz moves by
only 25 uV a ns, so the few tens of microvolts at the input that the comparator's trip current stands
for take over a nanosecond to cover, and rising edges come late and falling edges early. The
specification's step rows do not cover sine crossings, so this record is printed and bound by no row.

.. image:: echo_record.png

Sine records
------------

``make sine-record`` runs the model on the sine bench's two sines (30 mV at 0.5 MHz and 300 mV at
10 MHz about 0.55 V, each from rest at a peak, both directions) and on a grid of sines from 30 to
300 mV and 0.5 to 10 MHz, four crossings each from rest at the lower peak (``model/tb_sine.sv``,
``model/sine_record.py``). Each delay is timed from the sine's crossing of the reference. It prints
the two sines' delays and their spread, and writes the grid to ``doc/sine_record.rst``, whose cells
give the range of the four crossings' delays in ns. Its parameter file is ``ECHO_PARAMS``, as for the
echo record.

The table below came from the tt parameters of ``signoff sim signoff/echo_comp.toml model --corner tt``
at commit 4f4770b (delay_error 0.107 ns, grid_spread 1.100 ns, as in the sign-off run above).

.. include:: sine_record.rst

================================ ============== ==============
Delay from the reference (ns)    model, tt      circuit, tt
================================ ============== ==============
30 mV at 0.5 MHz, rising         3.258          4.575
30 mV at 0.5 MHz, falling        2.839          4.016
300 mV at 10 MHz, rising         2.944          2.945
300 mV at 10 MHz, falling        2.950          2.951
spread                           0.419          1.631
================================ ============== ==============

The circuit's figures come from the sine bench at tt with the core extracted. The model meets the
fast sine within 0.01 ns but comes 1.2 to 1.3 ns early on the slow one (0.094 mV/ns), so it does not
yet fit slow slopes, and the grid's slow cells are optimistic by about that much. Its rising and
falling delays split by 0.42 ns against the circuit's 0.56 ns, which puts the model's systematic
offset near 20 uV against the 23 to 27 uV of the circuit's DC trip level. The rest of the gap, 1.25 ns
on the mean of the two directions, stands for about 0.12 mV of input at that slope. A probe of the
circuit's slow sine puts it in ec_icomp, which takes 1.7 to 1.9 ns from its input's zero crossing to
cmp there, against 0.6 to 0.8 ns on the fast sine. The model's comparator switches a fixed delay
(compare_delay, fitted on limited steps) after its input passes compare_threshold, so it has no term
for an input current that grows slowly through the comparator's switching range.
