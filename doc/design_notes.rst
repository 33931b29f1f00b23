Design notes
============

Failures met while building the comparator, each with its cause and the fix. Figures called block-bench
figures come from design-time decks of one or two cells that are not kept in the project. All other
figures come from the benches in ``benches/``, run by ``signoff`` on the schematic at the corner named.

Circuits
--------

- **Input stage too slow (first cut).** In a block bench, the zero crossing of the input stage's current after a 3 mV step
  came 1.08 ns later than after a 100 mV step at tt. The 115/0.5 um PMOS pair put its drain capacitance
  on the lower fold nodes, which saw only 0.43 mS of common-gate device. Both pairs moved to
  L = 0.25 um at the same W/L, the common-gate currents rose to 69 and 43 uA and the switch devices were cut
  to a quarter of their width. The spread at the fold nodes came down to about 0.4 ns.
- **Output common mode drifting with the input level.** Channel-length modulation of the tails and the
  fold bias diodes moved the 25 uA common mode by 5 uA at tt and let it fall to 18 uA at the slow corner,
  below the 22 uA that keeps the receiver on under the pre-step. The tails, fold bias diodes and base
  units are now cascoded. In the block bench the common mode stays within 24.2 to 27.4 uA over the input
  range at the three corners.
- **Wilson output out of headroom.** At the slow corner the Wilson output that feeds tail_p ran out of
  headroom once tail_p rose above its diode node, and the N tail starved between 0.2 and 0.45 V.
  A plain Wilson output stack (one V_SG plus a saturation voltage) does not fit there, so each side is
  now a four-transistor Wilson whose diode is level-shifted by a wider shift diode running on half a bias
  unit, with an equal half unit taken back at the input side. The output keeps its current until tail_p
  is within about 0.2 V of vdd. A common-mode step through the hand-over settles in 10 to 18 ns with no
  ringing at every corner in a block bench, and the chatter bench's common-mode step finds no ringing.
- **Bias pin too high.** Stacking the cascode diode on the bench diode put the ibias pin 0.9 V above
  ground, which leaves a real current source no room at 1.14 V. The pin now feeds one unit diode (0.42 V
  at tt), and the cascode gate of the vbp copy comes from a branch of its own. That branch and the PMOS
  line feed each other and could both rest at zero, so a 0.15/10 um PMOS that is always on starts it. The
  bias_start bench ramps the supply at every corner and checks that vbp comes up.
- **Low chain gain and a systematic offset.** The first chain cut had a current gain near 1.2 a stage, so
  the mirror error of the comparator's difference mirror (its copy device sees 0.3 V more V_DS than its
  diode) reached the input as 2.95 mV of systematic offset, and a 3 mV rising step at 0.15 V was missed.
  Small strong-inversion diodes with a moderate-inversion pair and folded cascode outputs give a gain of
  about 2 a stage, and the first stage got its own cell with 4 um2 devices for offset.
- **Loop gates too large.** 20/2 um transmission gates put about 1 pF on node x and made its time constant
  4.8 ns. A 10/1 um drive gate and a 5/0.5 um sense gate stay under 1.4 kohm at the slow corner and give
  1.7 ns.
- **No margin on the offset.** With the six-stage chain the offset sigma over 30 samples came to 6.00 mV
  at 0.15 V, where only the PMOS pair works. A threshold-shift sensitivity run at tt showed that the
  input pairs were not the cause. Stage 1 gains only about 1.2, so the 0.4/0.5 um input diodes of stages
  2 and 3 (2.1 mV each), the lower fold sinks (1.7 mV each) and the first stage's diodes and pair
  (about 1.2 mV each) led. Stages 2 and 3 are now a cell of their own (ec_limamp_early) with 0.8/1 um
  diodes and a 6/0.25 um pair, and the fold sinks and sources run at twice their length with the same
  width, so the fold nodes keep their capacitance. The sigma came to 4.23 mV (4.25 mV in the final run), and the delay spread at the
  fast corner rose from 1.30 to 1.46 ns.
- **Test-mode ratio moving with the passive corners.** With a comparator delay of 3 to 4 ns, the 1.7 ns
  time constant at node x was a large part of the half-period, and the bcs passives at the fast corner
  shortened it. The ratio at the fast corner came 10.1% below the typical one. The capacitor at x went
  from 12x12 um to 6x6 um, which brought the shifts to 1.9% (slow) and 3.3% (fast).
- **Delay variation.** The whole-circuit delay spread took three recorded attempts, each measured by the
  dly bench on the schematic.

  #. First cut (weak-inversion pairs at L = 0.5 um, five chain stages): 1.84 ns at tt and 2.21 ns at
     the slow corner. A path probe put 0.98 ns of the 1.5 ns at 0.55 V on the lower fold node alone.
  #. Faster input stage (pairs at L = 0.25 um, 69 and 43 uA common-gate devices): 1.43 ns at tt, 1.72 ns
     at slow and 1.39 ns at fast. The slow corner still missed.
  #. Six chain stages, a 1:1 difference mirror and smaller receiver diodes in the comparator, and the
     Wilson mirrors restored: 1.28 to 1.41 ns over the three corners, which meets the row. The offset
     change below then moved it to 1.37 to 1.46 ns, and the cascode change of the crossings section to
     1.34 to 1.46 ns. The stretch row of 0.7 ns is still missed.

- **Wire loads on every node.** Only the links between cells and the stage outputs carried estimated
  wire loads, so the chain's internal nodes and the comparator's receivers were unloaded. Every internal
  node of every cell now carries a ``cparasitic`` of about 0.1 fF per um of planned route (1 to 3 fF
  inside a stage, 3 to 5 fF on the input stage's fold and tail nodes). With them the converged spread
  at the fast corner rose from 1.64 to 1.74 ns, and to 1.88 ns at fast, 85 C and 1.14 V.

Delay spread on the schematic with loads
----------------------------------------

The figures in this section come from a design-time deck of the whole circuit that is not kept in the
project. It runs each crossing as its own 25 ns transient from the operating point, with the input
settled 100 mV on the other side, at a maximum step of 0.02 ns, over refs 0.15 to 0.95 V in 0.1 V
steps. Halving the step to 0.01 ns moved the spread by 0.004 ns at fast and 0.003 ns at slow. A path
probe in the same deck reads the zero crossing of each link's differential voltage. At fast, 0.15 V, a
3 mV step crossed the first stage's receiver node 1.1 ns later than a 100 mV step, and the first two
links added 0.3 ns more. The receiver node's time constant was 0.39 ns, mostly the gate of the 4/1
diodes and the 16/0.25 pair, and the lower fold nodes took 0.24 ns with their sinks in triode.

#. Smaller receiver (1.5/0.5 diodes, 8/0.25 pair in ec_limamp_first, 6/0.15 common-gate devices in
   ec_input): 1.48 ns at fast and 1.44 ns at slow, with loads.
#. Lower fold nodes out of triode (21.2/2 sinks, 0.8/3 drop), an output buffer pull-down of 1.5 um
   for rise against fall at slow, and smaller inputs in ec_limamp_early (0.6/0.75 diodes, 4/0.25 pair)
   with a 6/0.25 first-stage pair: 1.29 ns at tt, 1.39 ns at slow, 1.35 ns at fast and 1.50 ns at
   fast, 85 C, 1.14 V. A fold unit added to raise the receiver's common mode to 35 uA sped up the
   receiver, but it raised the offset sigma at 0.95 V by half, so it was taken out again.
#. The ofs deck, run by hand over seeds 1 to 30 with the kit's mismatch sections, put the offset sigma
   of the second attempt at 5.48 mV at tt, 0.95 V, against 3.31 mV before. The same seeds give 4.25 mV
   at tt, 0.15 V for the design before this work, as the last sign-off run did. The first stage went
   back to 2/0.75 diodes and an 8/0.25 pair, which gives 1.33 ns at tt, 1.39 ns at slow, 1.42 ns at
   fast and 1.56 ns at fast, 85 C, 1.14 V. Its offset sigma is 5.33 mV at tt, 5.43 mV at slow and
   5.09 mV at fast at 0.15 V, 4.42 and 4.59 mV at tt and slow at 0.95 V, and 4.18 mV at slow, 0.55 V,
   against 6 mV. The 1.2 ns schematic target, which keeps 0.3 ns for extraction, is missed at every
   corner.

The remaining spread is spread over many nodes. Each node ahead of the first limiting stage recovers
from the pre-step about 2.5 time constants later at 3 mV than at 100 mV, and the normalised gain of a
stage per unit of receiver time constant is fixed by the node capacitance and the current, so further
sizing moves it by a few hundredths of a ns. At 1.14 V the chain's sources and cascodes run in triode.

**First attempt on the extracted core.** With the chain and the comparator extracted from
``layout/ec_core.tcl`` at commit 81f7acd, the dly bench gave 1.43 ns at tt, 1.50 ns at slow, 1.53 ns at
fast and 1.69 ns at fast, 85 C, 1.14 V. The link and fold nodes carry two to three times the wire loads
of the schematic. Each change ran with ``signoff sim`` on the whole circuit with the extracted core,
first on a reduced copy of the dly deck (refs 0.15, 0.25, 0.55 and 0.85 V, 3, 10 and 100 mV both ways,
the same step), then on the dly bench itself.

- A fourth tail unit and a fifth source unit in the first three stages (40 uA tails and 30 uA of common
  mode at the next receiver, 1.5 times the largest signal). Every delay at fast grew by 0.05 to 0.06 ns
  and the reduced spread went from 1.530 to 1.541 ns. The likely causes are the pair in stronger
  inversion, which limits later, and the longer PMOS row, which lengthens the links. Not kept.
- The pair of stages 1 to 3 as two-finger units with the drain in the middle (ng = 4), which halves its
  drain diffusion on the fold nodes. The wiring to the tail and the links grew by 0.5 fF, and the reduced
  spread at fast rose to 1.557 ns. Not kept.
- The two link tracks moved to the edges of the link channel, with the tail, the fold nodes and the
  cascode gate between them. The coupling between the p and n links fell from 1.10 to 0.92 fF and the
  chain's area from 5975 to 5713 um2. Kept. The dly bench gives 1.425 ns at tt, 1.497 ns at slow,
  1.526 ns at fast and 1.684 ns at fast, 85 C, 1.14 V.

The row is met at slow by 3 ps and missed at fast. The rest of the coupling between p and n lies in the
rows: a second spacer between the pair's gate tracks took 0.04 fF off it and added as much to the
risers. Each link keeps about 3.2 fF to vss and the substrate. Cutting that needs a new floorplan with
shorter links, not a change of track order. A clamp on the first receiver was not tried. A MOS device
between iip and iin turns on by one e-fold for about 35 mV, so one that takes the pre-step's current at
50 mV would already load the receiver at rest and cost gain and offset margin.

**Second attempt on the extracted core.** The first attempt left the worst pair at fast as the 3 mV
crossings at refs 0.15 to 0.35 V, where only the PMOS pair conducts, against the 100 mV falling
crossings at 0.75 to 0.85 V. The chain and the comparator layouts stayed as they were, and only
ec_input changed. Each change ran with ``signoff sim`` on the whole circuit with the extracted core,
first on a reduced dly deck (refs 0.15, 0.25, 0.55, 0.85 and 0.95 V, 3 and 100 mV both ways), where
the starting point gives 1.526 ns at fast and 1.403 ns at slow.

- A tenth more Wilson gain into tail_p at low refs (48 to 52.8 um output) made the 3 mV crossings there
  0.01 ns slower at fast, and a fifth more made them 0.02 ns slower. The larger pre-step current costs
  more recovery than the extra gm gains. A 40.8 um output (a ratio of 0.85) with XMfbnadd at 5 um
  made them 0.01 ns faster.
- A larger lower fold addition (XMfbnadd 7.1 um) slowed the low refs by 0.02 to 0.03 ns, and a smaller
  one (4.7 and 3 um) sped them up by 0.01 to 0.02 ns, likely because the receiver keeps more common
  mode.
- The PMOS pair at 46/0.25 instead of 57.5/0.25 took 0.015 to 0.03 ns off every crossing at fast. At
  slow it took 0.01 to 0.025 ns off the 100 mV crossings but nothing off the slowest 3 mV one, so the
  reduced slow spread rose by 0.012 ns. At 36.8 um the same held, a little stronger.
- A 0.8 % wider XMninp trims the systematic offset at fast, high refs (3 mV rise and fall at 0.85 V
  came within 0.03 ns of each other), but at slow the offset there has the other sign and the same trim
  moved rise and fall at 0.85 V from 0.11 to 0.31 ns apart. Not kept.

The best set was the 46/0.25 PMOS pair, the 40.8/0.5 Wilson output and a 3/0.5 XMfbnadd. The dly bench
with the extracted core gave 1.495 ns at fast, 1.510 ns at slow, 1.423 ns at tt and 1.658 ns at fast, 85 C,
1.14 V (1.526, 1.497, 1.425 and 1.684 ns before). The worst corner fell from 1.526 to 1.510 ns, but slow
missed by 10 ps, so the row was missed at both fast and slow, and the set was not kept. The slow worst pair is the 3 mV falling
crossing at 0.45 V, in the pair hand-over, against the 100 mV rising crossing at 0.75 to 0.85 V. On the
schematic, the ofs bench gives an offset sigma of 4.99 mV at tt, 4.93 mV at slow and 4.93 mV at fast
(all at 0.15 V), against 4.41 mV at tt before, so the change costs about 0.6 mV of offset margin. On the
schematic, the inp_dc overlap at slow is 85.6 mV (91 mV before), the supply power at tt 1.05 mW, and the
chatter and func benches at fast find no extra or wrong edges. The headroom margin at slow is -216 mV
(-213 mV before) and input_step_spread at fast 0.70 ns, as before. The other corners of these benches,
nse and the remaining block benches were not run. The ec_input levers left move the fast and slow
corners in opposite directions by a few hundredths of a ns.

**Third attempt on the extracted core, layout.** This attempt aimed at shorter links and fold nodes in
stages 1 to 3, starting from the layout of commit d110b81. Each change was drawn in ``layout/ec_core.tcl``,
its wiring capacitance read net by net from ``signoff extract signoff/ec_chain.toml``, and run with
``signoff sim`` on the whole circuit with the extracted core, on the reduced dly deck of the first
attempt with 3, 10 and 100 mV at fast. That deck gives 1.526 ns on the base layout, the same as the dly
bench. No change was kept.

- **Links in metal5.** Each link track went to metal5, with stacked vias at its drops. On the top edge
  track of the link channel the stacked via of an n-link drop met the metal4 drops of the PMOS row (LVS
  found the short), so the n link moved down beside the tail track. A link lost only 0.1 fF to vss and
  0.5 fF to the fold node of the next stage, the coupling between p and n rose from 0.92 to 1.64 fF, and
  the reduced spread rose to 1.551 ns.
- **Turned stage.** The PMOS row sits at the bottom with its gates down, both rows drop into one fold
  channel between them, and the NMOS row above has its gates up into the link channel at the top edge.
  The pair's gates, the input diodes and the limiters then reach the link tracks with no riser, and each
  link climbs from the outputs of the stage before on a metal4 riser between the two rings. The limiters
  are ordered so that every link strip is tied to a gate. The cell passed DRC and LVS with an area of
  6290 um2 against 5713 um2, but no load fell by more than 0.6 fF (table below), and the coupling
  between p and n rose. The reduced spread was 1.534 ns. The dly bench gave 1.534 ns at fast, 1.501 ns
  at slow and 1.690 ns at fast, 85 C, 1.14 V, against 1.526, 1.497 and 1.684 ns on the base layout.
- **Spacers.** A spacer between the tail and src_p tracks took 0.33 fF off src_p and the tail of stage 1
  and added 0.1 to 0.16 fF to src_n and the n link. A spacer beside the n link and spacers between the
  pair's gate tracks moved the links by less than 0.1 fF. The spacer by the tail, the spacers between
  the gate tracks and twice the gap between the pair's risers together cut the coupling between p and n
  from 0.92 to 0.77 fF and gave 1.525 ns on the reduced deck.

The figures are in fF, p/n, summed over the C elements of each net in the extracted chain.

==================  ==================  ==================  ==================
Node                base (d110b81)      links in metal5     turned stage
==================  ==================  ==================  ==================
link1               6.69/7.65           6.81/7.18           6.73/7.04
link1, p to n       0.92                1.64                1.18
src, stage 1        7.57/8.66           7.19/8.27           7.64/8.67
src, stage 2        7.11/7.81           6.72/7.42           7.18/7.78
==================  ==================  ==================  ==================

The load sits at the devices, not along the route. Stage 1 extracted without the pair's gate drops,
gate tracks and risers had 2.3 and 2.8 fF less on iip and iin, 1.3 fF of it to vss and 0.6 fF between
p and n. The turned stage has no riser or gate track at its inputs, yet they keep 4.8 and 5.3 fF,
against 5.2 and 6.9 fF before, and moving its link tracks away from the gate contacts added load. We
read this as the load of the gate contacts, ties and drops over the devices, which a floorplan does not
shorten. The 1.46 ns goal needs about 1.6 fF off every node of stages 1 to 3, so it is not reached by
the layout alone.

Delay spread with the core in place
-----------------------------------

The attempts above left the whole circuit at 1.526 ns at fast with the core extracted, and the new
``probe`` bench showed where it was made. At fast on the extracted core (``signoff sim`` of the
drawn configuration at commit a018999), the first receiver crossed zero 0.78 to 0.88 ns later after
a 3 mV step than after a 100 mV step, with an L/s of 25 to 29. Links 1 and 2 added 0.14 and 0.13 ns
(L/s of 16 to 20 and 9 to 12), links 3 to 5 another 0.23 ns, and the comparator 0.02 ns. The
receiver cannot be clipped, since the two pairs' currents first add there and a MOS shunt needs about
200 mV between passing the signal and taking the pre-step. Its time constant is the lever.

The input stage, the chain and the layout were worked on side by side, each change judged by the dly
bench on the whole circuit with the core extracted, first on a reduced copy (refs 0.15, 0.25, 0.55,
0.85 and 0.95 V, 3, 10 and 100 mV both ways), then on the full bench. The reduced copy read the same
1.526 ns at fast but about 0.1 ns low at slow.

**Input stage transconductance.** In weak inversion the pairs' gm follows their current, and every
offset behind them is divided by it, so the offset margin that held the receiver back can be bought
with tail current. The per-device sensitivity deck ``ofs_shift`` (a 5 mV threshold shift on one
device at a time, weighted by the kit's 3.9 and 2.2 mV um) costed each step at tt, 0.55 V. It gave
3.80 mV for the starting design, led by the first stage's diodes (1.39 mV each) and pair (1.27 mV
each) and the second stage's diodes (1.10 mV each).

=====  ================================================  =====  =====  ============  ========
Step   Change                                            fast   slow   fast, 1.14 V  ofs_shift
=====  ================================================  =====  =====  ============  ========
A      tails of 2.5 units, 52/1 fold sources             1.451  1.346                3.48 mV
B      tails of 3 units, 56/1 fold sources               1.404  1.325  1.542         3.29 mV
C      B with 2/0.5 receiver diodes                      1.372  1.344                4.04 mV
D      B with 4/0.15 common-gate devices                 1.391
E      tails of 4 units, 62/1 fold sources               1.354  1.293
F      E with 4/0.15 common-gate devices                 1.343  1.353  1.484
G      F with 25/2 fold sinks and 68/1 fold sources      1.347  1.420  1.485
=====  ================================================  =====  =====  ============  ========

The figures are ns on the reduced deck. F was kept. The shorter receiver diodes of C bought speed
with offset, and slow got worse. G was tried because in F the weak side's NMOS common-gate device
falls to 3 uA under the pre-step at slow and refs 0.15 to 0.25 V, and it made slow worse at high
refs. A design-time AC probe at fast put the receiver's time constant at 0.26 ns with step A, and
at 0.13 ns with an ideal source in place of the input stage. The input stage's output carries about
23 fF a side, half of it the common-gate drains, which is why the narrower common-gate devices help
at fast. They cost about 0.06 ns at slow, where E beats F. With F alone the full dly bench gave
1.273, 1.373 and 1.343 ns at tt, slow and fast and 1.501 ns at fast, 1.14 V. The supply power at tt
rose to 1.120 mW, the overlap at slow to 170 mV, and the headroom fell from -213 to -242 mV at slow,
since the tail cascodes now carry four units.

**A limit in the first stage.** A 20 uA tail with 21/1 sources, which keeps link1's common mode, cut
the first stage's transimpedance into link1 by a quarter. A 12/0.25 pair won back some of it but
slowed the receiver from 0.259 to 0.283 ns. A pair in weak inversion limits at about n U_T over the
receiver's swing, so link1's L/s would only fall from about 15 to 13. It was judged in the probe
only and not taken to dly.

**Limits in stages 2 and 3.** A 20 uA tail with 40 uA sources lowered link2's L/s from 6.3 to 5.25,
and a 10 uA tail to 4.3, as planned, but the gain lost in stages 2 and 3 slowed every node behind
them. A chain-alone probe on the schematic (the chain_step drive with ec_icomp, 0.925 ns at fast)
read 0.933 and 1.011 ns, 0.999 ns with a wider 8/0.25 pair and 0.923 to 0.938 ns with stage 2 alone
changed. Combined with the gain-stage cut below, the reduced deck gave 1.790 ns. Not kept.

**Gain stages by whole units.** Stages 4 to 6 at a 20 uA tail and 30 uA sources gave 1.637 ns on the
reduced deck. At 10 uA and 20 uA a 3 mV step no longer limited ahead of the comparator. On the
extracted core the 3 mV signal barely limits at the chain's end, so every unit taken from the gain
stages costs more delay than it saves. Not kept. The freed current was not needed, since the
supply power stays under its limit with the input stage's four-unit tails.

**Short source fingers.** Stages 2 to 6 got sources of four 3/0.5 fingers (12/0.5, ng = 4), the unit's
W/L at a quarter of its area, which halves the source drain on the fold nodes and narrows the rows.
The tails and pairs stay as they were. The short fingers carry about 32.5 uA instead of 40 uA, so the
limit is about 13.3 to 14.5 uA a side and the next receiver sits near 19 uA. limamp_rest now prints
the next receiver's common mode over the limit, 1.35 to 1.44 at every corner, which the rows
``early_stage_common_mode`` and ``gain_stage_common_mode`` hold above 1.25. On its own this change
gave 1.509 ns at fast and 1.308 ns at slow on the full bench. 6/0.25 fingers starved the stages
(2.51 ns), and the short fingers in stages 4 to 6 alone gave 1.519 ns.

**Layout.** The layout script now reads the chain's stage order from its netlist, checks every
device's type and nets against its floorplan table, and draws each stage's PMOS row as tall as its
own fingers, with vdd and vbp jogging between stages. Three variants of resized stages (narrower
gain stages, a smaller and a larger first receiver, an extra stage cell) passed DRC and LVS. The
variants found two faults of the old script: Tcl divided W by the finger count as integers, so 18/1
with ng = 4 drew 4 um fingers (LVS), and a gate track lifted past a short PMOS row shorted cas_gate to
vdd. In the kit's extraction rules the fringe term dominates at about 0.07 fF per um of minimum-width
wire on any layer, so only shorter wire helps. Six track orders in the link channel took 0.3 to
0.9 fF off the n side and raised the p to n coupling from 0.92 to 1.2 to 1.5 fF, and the best of them
gave 1.536 ns at fast against 1.526 ns. A 0.9 um track pitch moved the loads by under 0.2 fF. None
was kept.

**Shorter input section.** A shorter stage was drawn and measured, and is not in the layout script
of this landing, because it came after the landing's sign-off run. It passed DRC and LVS with the
final sizes as well (chain 5021 um2 against 5588 um2). In it the cascodes keep one dummy between
them and none at the ends, since their mismatch reaches the fold only through their output
resistance. The NMOS rows start 1.2 um from the edge and end 2.8 um past the longest row (2.6 um
breaks NW.f). The limiters sit at the input end in the order MLIMP1, MLIMP2, MLIMN1, MLIMN2, which
gives iip the two outer strips, so iin has one drop less climbing the channel, and neighbouring
groups that both end in a dummy share one. The stage narrowed from 34.04 to 30.98 um and the chain
from 5713 to 5213 um2 with the sizes before the short source fingers. The table gives fF, p/n, with
the p to n coupling in brackets, from ``signoff extract signoff/ec_chain.toml``.

======================  ==================  ==================
Node                    before              after
======================  ==================  ==================
stage 1 input           5.23/6.94 (0.98)    5.14/6.28 (0.97)
link1, link2            6.69/7.65 (0.92)    6.38/7.01 (0.88)
link3                   6.39/7.32 (0.82)    6.16/6.78 (0.89)
src, stage 1            7.57/8.66 (0.75)    7.37/8.29 (0.74)
src, stages 2 and 3     7.11/7.81 (0.75)    6.91/7.43 (0.73)
======================  ==================  ==================

On the sizes of that time the full dly bench gave 1.511 ns at fast and 1.668 ns at fast, 1.14 V,
against 1.526 and 1.684 ns. Dropping the cascodes' last dummy as well, moving the limiters behind the
pair, sharing one track between tail and cas_gate and swapping the pair's gate tracks each raised a
coupling or a load elsewhere and were not kept. The fold nodes keep 1.7 to 1.8 fF from the source
strips to vdd and 0.9 to 1.3 fF from the pair's strips to the tail, which belong to the devices.

**Together.** With F and the short source fingers, the full dly bench on the whole circuit with the
core extracted gave 1.226 ns at tt, 1.216 ns at slow, 1.332 ns at fast, 1.447 ns at fast, 1.14 V and
1.289 ns at tt, 1.14 V (design of commit 9e98524, ``signoff sim`` with the layout keys). ofs_shift at
tt, 0.55 V gives 2.97 mV. The stretch row of 0.7 ns is still missed.

**Bench time on the extracted core.** One corner of dly took about 13 minutes of wall time on the
extracted core, against about 4 minutes on the schematic. The func bench's sequencer run took 17
minutes at tt, since its 20 ps step held 37,000 steps over 740 ns for each of two runs. It now runs
at 100 ps, and the count of out edges in the window was 45 at both steps with no error.

Input stage memory of the pre-step
----------------------------------

The row input_step_spread (inp_step bench, every corner) was 0.70 ns at tt before this work. The
figures below come from the inp_step deck run by ``signoff sim`` on the schematic.

#. Smaller receiver and common-gate devices as in the first delay attempt: 0.57 ns at tt, 0.50 ns at
   slow and 0.65 ns at fast.
#. Lower fold nodes out of triode and a 35 uA receiver common mode: 0.45 ns at tt, 0.42 ns at slow and
   0.50 ns at fast. The extra fold units raised the offset sigma and were taken out, which gave 0.51 ns
   at tt and 0.63 ns at fast.
#. Halving the PMOS input pair (28.75/0.25) to cut the lower fold node: 0.43 ns at tt, 0.39 ns at slow
   and 0.53 ns at fast, but the whole-circuit spread at slow rose from 1.39 to 1.44 ns around the pair
   hand-over, so it was not kept.

With the first stage of the last delay attempt the row stands at 0.55 ns at tt, 0.48 ns at slow and
0.70 ns at fast. The four-unit input tails of the section above brought it to 0.49 ns at tt, 0.50 ns
at slow and 0.53 ns at fast. The input stage still hands the receiver about 27 times the 3 mV
signal's level under the pre-step, so the receiver and the lower fold nodes cross zero about 2.6
time constants later at 3 mV than at 100 mV. 0.53 ns at fast puts their time constant near 0.2 ns,
and 0.45 ns needs about 0.17 ns. The row carries its three recorded attempts as out of reach and
stays in the pending list.

Headroom of sources and cascodes
--------------------------------

The headroom bench reads PSP's ``vds`` and ``vdss`` of every current source and cascode of the input
stage and the chain, at refs 0.15 to 0.95 V in 0.2 V steps, at balance and with the input 100 mV to
either side. The figures below are its worst margins, run by ``signoff sim`` on the schematic.

#. Wider fold sinks (21.2/2 with a 4/2 diode) and a larger drop for the lower fold nodes (0.8/3): the
   sinks went from -108 to +14 mV at slow and to +40 mV at fast, 85 C, 1.14 V. With the smaller
   first-stage devices the first stage's tail went from -50 mV to over 60 mV at tt, at slow and at
   1.14 V, but it stands at -4 mV at fast, where the receiver sits lowest.
#. Cascodes of every chain stage at 8/0.2: the chain's sources gained 40 mV at slow, the cascodes lost
   30 mV, and the delay spread at fast, 85 C, 1.14 V over refs 0.15, 0.55 and 0.85 V rose from 1.55 to
   1.61 ns. Not kept.
#. A wider cascode gate diode (1.5/1 and 2/1) in every chain stage to move the split toward the
   cascodes: the spread at fast, 85 C, 1.14 V over refs 0.15, 0.25 and 0.65 V rose from 1.50 to 1.59 and
   1.81 ns. Not kept.

The row stays pending at -213 mV (slow) to -291 mV (fast, 85 C, 1.14 V). The input pairs' tails and
tail cascodes are the worst devices: wherever both pairs conduct in mid range, the tail and its cascode
share about 0.15 V. The chain's source and cascode share vdd less the next receiver, which the limited
side lifts to about 0.8 V, so stages 3 to 5 stand at -52 and -67 mV at slow and -42 and -112 mV at
1.14 V. Both need a change of topology (uncascoded tails with their own compensation, or a lower
receiver at the cost of stage gain) rather than sizing.

The four-unit input tails moved the row to -242 mV at slow, -304 mV at tt, -346 mV at fast and
-332 mV at fast, 85 C, 1.14 V. The tail cascodes (Mtailpcasc and Mtailncasc) are the worst devices
at every corner. Wherever both pairs conduct, a tail and its cascode share about 0.15 V, and 50 mV
over their vdss of about 0.2 V each would need about 0.68 V more over the two tails, which would open
a dead zone in the middle of the reference range. At fast, 1.14 V the chain's folded cascodes come
next at -93 mV. Both rows carry their three recorded attempts as out of reach.

A check that these margins are not an artefact of the bench: At tt, ref 0.55 V, an operating point
printed the raw PSP quantities: the PMOS tail reads vds 0.275 V, vdss 0.198 V and ids 19.2 uA, all
positive, so PSP gives PMOS magnitudes and the margin's sign is right, and the pair currents that
decide whether a tail is listed are positive too. The tail cascode at that point reads vds 25 mV
against vdss 190 mV, a device in triode. The worst margin that the bench printed (-240.7 mV at tt) is
the least of the 650 margins in its log, so its comparison picks the worst as intended.

Benches and measurements
------------------------

- **Late decisions counted as right.** The func bench first accepted any output edge of the right sense
  before the next input crossing, so a 3 mV step that was only answered after the input moved on to
  100 mV passed. A decision now has to come within 50 ns of its crossing, inside the 60 ns hold.
- **Early edges on the slow sine.** The chatter bench takes the trip level from a DC sweep in 0.1 mV
  steps, which is good to some tens of microvolts. On a 9.4 uV/ns crossing that moves the expected
  crossing by a few ns, and an output edge 0.13 ns before it was counted as extra at the fast corner. Each
  crossing now owns the window from 20 ns before it.
- **Noise read at a node that does not exist.** ngspice returned zero noise for a node name that was not
  in the chain, with no error. The bench reads the third stage's input nodes, and the figure is checked
  against the expected range by its row.
- **alter after a DC sweep.** ngspice 45 stopped with an internal error when a source was altered after a
  ``dc`` and a ``noise`` followed. The trip level is now passed as a parameter with ``alterparam`` and
  ``reset``.
- **Time terms in a B source at DC.** A behavioural source with ``time >= 6u`` terms gave a non-zero value
  in the DC sweep, which moved the chatter bench's trip level by 20 mV. The stimulus is now a chain of
  independent sources that are all zero at DC.
- **Lost vectors between analyses.** Each ``dc`` opens its own plot, so a trip level measured in the first
  sweep was gone after the second. The decks keep such values as shell variables.

- **Start-up bench blind to a dead bias loop.** The bias_start bench ramped the supply from zero, and
  the ramp alone pulled vbp below the rail through the node capacitances, so the bias came up with its
  start-up device removed (1.24 us and a 0.55 V vbp drop at tt). The bench now also holds a second
  comparator on a settled supply with vbp at the rail and the cascode bias at ground, and releases it.
  With the start-up device it settles in 0.25 to 0.30 us at every corner. Without it the bias stays dead
  (3 mV of vbp drop at tt), which the planted fault ``bias_start_device`` uses.
- **Stray operating point of a mismatch sample.** In the first sign-off run with offset at every corner,
  sample 22 at tt, 0.55 V gave no offset: the coarse sweep never tripped. Its operating point had vbn
  near -3e16 V and vbp at 0.19 V, with the bias resistor of ec_bias far outside its model's range and
  carrying no current, so the whole comparator sat dead and ngspice raised no error. ofs and nse now
  give vbn a nodeset of 0.45 V, and the sample gives 4.95 mV. The dly and inp_step benches would show
  such a state as an output that never answers, and their figures fail.
- **Delay bench time step.** The first dly bench ran one 1400 ns transient a reference with a 0.5 ns
  maximum step, which timed a slow 3 mV edge 0.10 to 0.15 ns early and read a spread of 1.46 ns at the
  fast corner. The bench now runs every crossing as a transient of its own, 25 ns long, from the
  operating point with the input 100 mV on the far side of the reference. The maximum step is the
  parameter ``max_step`` of ``benches/dly.sp`` and is 20 ps. It was checked on the schematic at the fast
  corner with ``signoff sim signoff/echo_comp.toml dly --corner fast`` and the same command with
  ``--at max_step=10p``: variation_ns came to 1.637 and 1.641 ns (1.793 and 1.796 ns at 1.14 V). A run
  over refs 0.15 and 0.85 alone gave 1.624 ns at 40 ps, 0.013 ns short of 20 ps, which leaves too little
  room for the slower extracted core. At 20 ps the 90 transients of a corner take 238 s of analysis time.
- **Short runs against the long transient.** With the same 20 ps step, the old deck of one 1400 ns
  transient a reference, run in ngspice on the netlist that signoff wrote for the fast corner, gave
  variation_ns of 1.6369 ns against 1.6370 ns from the short runs. No crossing moved by more than
  2.5 ps, so 60 ns of dwell and a fresh operating point give the same delays. The long deck took
  about 20 minutes of CPU time for the corner.
- **Input step bench time step.** inp_step runs the same short transients as dly (refs 0.15, 0.55 and
  0.95 V, 3, 10 and 100 mV both ways) with its own ``max_step`` of 20 ps. On the schematic,
  step_variation_ns came to 0.7258 ns at tt and 0.8751 ns at fast, and ``--at max_step=10p`` gave
  0.7269 and 0.8755 ns. The old deck, one long transient a reference at a 0.1 ns step, had read
  0.698 ns at tt. A corner takes about 20 s.
- **Test-loop bench time step.** tloop timed its 10 mV delays at a 0.5 ns step as well. It now runs
  420 ns instead of 1400 ns (the tenth test-mode period ends near 360 ns) with a ``max_step`` of 20 ps.
  On the schematic at the fast corner the ratio came to 1.1549, and ``--at max_step=10p`` gave 1.1546.
  At 20 ps the ratio is 1.2125 at tt and 1.2558 at slow (1.2221 and 1.2653 from the old deck), which
  puts the shifts from tt at 3.6% (slow) and 4.8% (fast). A run takes about 43 s of analysis time.
- **Operating point of a short run.** When the operating point fails, ngspice falls back to a
  transient operating point and only notes it in the log. ``benches/edges.py`` fails the dly and
  inp_step figures when the run's log holds such a note, when any saved node moves by more than 1 mV
  in the 3 ns before the step, or when out does not start on the input's side. A copy of the deck with
  ``.option itl1=2 gminsteps=0 srcsteps=0`` at the fast corner fell back in this way and edges.py gave
  no figure. The log of that run is kept as a test case, and a copy run with ``uic`` failed on the
  pre-roll.

Crossings of the ranges
-----------------------

The first landing ran the shortest benches at fast transistors, 85 C and 1.14 V and found the delay
spread over its limit there, so that crossing is the row ``delay_variation_fast_low_supply``. A path
probe then put the extra spread in the chain: each stage's PMOS source and folded cascode share vdd less
the next receiver, which leaves 0.46 V at 1.14 V. A 1/1 um cascode gate diode in place of 1/1.5 um
splits that evenly, which brought the crossing from 1.78 to 1.58 ns with the coarse bench.

After the changes of this round each block's shortest bench ran once more with ``signoff sim`` at
fast transistors, 85 C and 1.14 V (``--corner fast --at vdd=1.14``), and tloop with the passives of the
other extreme (a scratch configuration with fast transistors on wcs passives and slow transistors on
bcs passives). Slow and cold transistors on the lowest supply are the locked slow corner, which every
sign-off run covers. The drawn blocks ran on their extracted layout, the others on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Block
     - Bench
     - Fast, 85 C, 1.14 V
     - Note
   * - whole circuit
     - func, chatter, tstart
     - 0 errors, 0 extra edges, start in 12.5 ns
     - met
   * - whole circuit
     - dly
     - 1.56 ns on the schematic, 1.69 ns with the core extracted
     - missed, row ``delay_variation_fast_low_supply`` on the pending list
   * - ec_input
     - inp_dc, inp_step
     - overlap 370 mV; step spread 0.76 ns
     - the step spread misses 0.45 ns as at the locked corners (pending)
   * - ec_input, chain stages
     - headroom
     - -291 mV
     - missed, row ``headroom_fast_low_supply`` on the pending list
   * - chain stages
     - limamp_rest
     - 15 and 84 nA of limiter current
     - met
   * - ec_chain (extracted)
     - chain_step
     - 2.97 ns at 3 mV, 1.11 ns from 3 to 100 mV
     - met
   * - ec_icomp (extracted)
     - icomp_decide
     - 0.76 ns
     - met
   * - ec_bias
     - bias_start
     - 1.00 us from the ramp, 0.30 us from the dead state
     - met
   * - ec_tloop
     - tloop
     - ratio 1.200
     - with ff on wcs passives 1.247 and ss on bcs passives 1.228, against 1.25 at tt

The dly bench on the whole circuit with the extracted core was also run at every locked corner on
1.14 V (``signoff sim signoff/echo_comp_drawn.toml dly --corner tt,slow,fast``, which adds the row's
``at`` to every corner, at commit 47a2ef2). Typical
transistors at 27 C and 1.14 V, a point inside the specified ranges that no locked corner holds, gave
1.534 ns, over the limit as well. Its cause is the one of the fast, 1.14 V crossing, where the chain's
sources and cascodes lose headroom on the lowest supply, and the row ``delay_variation_fast_low_supply``
holds the worse of the two.

Test-mode sequencer and its flow
--------------------------------

- **Clock groups cut the count bus.** The first constraints of ``flow/ec_seq.sdc`` made clk and osc
  asynchronous with ``set_clock_groups``. OpenSTA then left the count bus, which crosses from osc to
  clk, with no timed path, although a ``set_max_delay`` named it: the groups take precedence. Every
  crossing now keeps a ``set_max_delay -ignore_clock_latency`` of one period of its capturing clock and
  loses only its hold check, and the flow's reader fails when a clock has no timed path.
- **Reset released on clk without a synchroniser.** The first ``rtl/ec_seq.sv`` reset its clk flops
  straight from rst_n, so a release near a clk edge could break their recovery time. The clk domain
  now releases the reset through two flops of its own, as the osc domain already did through the
  counter's clear.
- **Density rules of the whole chip.** The kit's KLayout deck, run by the stock flow's ``make drc``,
  reports 12 items on the routed sequencer, all of them global density and 800 um window density of
  Activ, GatPoly and Metal1 to Metal5. They apply to the chip that holds the block and its fill, and
  ``flow/figures.py`` prints them as ``density_items`` apart from ``violations``.
- **Warnings of the bias resistor.** Every whole-circuit log holds two or three lines
  ``n.xdut.xbias.xrlink.nr1: V(i2,c) voltage is greater than specified by vmax``. They come before
  ngspice's gmin stepping of a transient's operating point, while the node voltages are still far from
  their solution, and none comes from a transient step.

Layout
------

Failures met while drawing ``layout/ec_core.tcl``, each found by signoff's DRC, LVS or extraction.

- **Generator vias on narrow fingers.** On fingers under 1 um wide the generator's source and drain via
  came within 0.12 to 0.18 um of the gate contact's via in metal2 (M2.b, 0.21 um). The devices are now
  generated without source and drain vias, and each strip gets its own via beyond the end of the
  diffusion, on a metal1 run that also meets the minimum metal1 area of narrow contacts (M1.d).
- **Drops crossing in a shared gate channel.** With the input row and the pair row facing one gate
  channel, a drop from below and a drop from above at the same x overlapped in metal2, which shorted the
  links to vss (LVS). Each row now has a gate channel of its own, and a metal4 riser joins a net's tracks
  in both.
- **Notches at close vias.** Via pads wider than a track left metal3 notches where two vias sat within
  0.5 um on one track (M3.b). The vias are now as wide as the track across it and take their endcap along
  it.
- **Wire load of the first cut.** The first drawing had one NMOS row, full-length tracks and p and n
  tracks side by side, and put 28 to 32 fF on each link node (12 to 14 fF of it between p and n) and
  23 to 31 fF on the fold nodes. chain_step at tt gave 6.26 ns (3 mV) and 3.92 ns (100 mV) against
  2.44 and 1.47 ns on the schematic without wire loads. Two NMOS rows, cascodes at the output end,
  quiet tracks between the p and n tracks and shorter tracks brought the link nodes to 14 to 15 fF and
  the fold nodes to 11 to 13 fF, and the bench to 3.71 and 2.28 ns. A wider track pitch (1.0 against
  0.7 um) moved them by under 0.7 fF, so the rest is the metal's own load to the substrate and the
  diffusions of the separate matched fingers, not coupling between tracks.
- **Long link and fold routes (second cut).** The second drawing still put 13 to 15 fF on each link
  node and 11 to 13 fF on each fold node. Each link left the cascodes in one channel, climbed a metal4
  riser at the cell edge and ran into three input-side tracks, and both fold nodes crossed two channels.
  Read net by net, about half of a link's load went to vss and the substrate. A fold node carried 4 fF to
  vdd, 2.9 fF to the tail and 1.9 fF to the output, mostly from drops running beside the strips of other
  nets. The stage now has one NMOS row (input diodes and limiters at the input end, the pair under the
  PMOS sources, tail and cascode bias under the cascodes) and a PMOS row aligned to the output end, with
  one link channel between them. A stage's output track and the next stage's input track are one straight
  metal3 track. The fixes in detail:

  - The upper row drops to the link channel in metal4, so its drops never meet the metal2 drops of the
    NMOS row.
  - Diode-connected devices join gate and drain in metal2 over the device, so the input diodes and the
    limiters need no gate track.
  - The limiters are ordered so that their inner nodes join neighbouring strips in metal1 with no track.
  - Every second single-finger unit of a cc group is turned round, so that neighbours share a net and one
    drop.
  - A substrate tap bar under the channel takes the NMOS sources, and the n-tap ring the PMOS sources.
  - Each cascode sits whole between dummies. Its two source strips meet on a metal3 bar and drop once,
    away from the output's drop. The cascodes are no longer interleaved, which is accepted because a
    cascode's mismatch moves its source node more than its current. No mismatch was simulated on the
    layout.
  - The limiters lost their end dummies, since they carry no matched current.
  - Under the shorter rows of the later stages, the pair's gate tracks are lifted to the devices.

  The table gives the wiring capacitance of each node, summed over every C element of the net in the
  netlist of ``signoff extract signoff/ec_chain.toml`` (device capacitance is not included). The old
  column was read at commit 6c36b39, the new one at commit 794626c. The p and n values are given as p/n.

  ========================  ===============  ===============
  Node                      6c36b39 (fF)     794626c (fF)
  ========================  ===============  ===============
  iip, iin (chain input)    13.00/11.94      8.08/8.43
  link1, link2              15.17/14.07      7.38/7.83
  link3                     14.72/13.56      6.73/7.11
  link4, link5              14.72/13.56      6.67/7.25
  iop, ion (chain output)   4.16/3.65        2.23/2.07
  src, stage 1              13.09/11.23      8.72/8.56
  src, stages 2 and 3       12.85/10.73      7.23/7.89
  src, stages 4 to 6        12.76/10.85      7.15/7.67
  ========================  ===============  ===============

  ``signoff run signoff/ec_chain.toml`` at commit 794626c gives chain_step at tt on the extracted chain
  3.03 ns (3 mV) and 1.84 ns (100 mV), a spread of 1.19 ns, against 3.71, 2.28 and 1.43 ns before and
  1.01 ns on the schematic (run at f37099a). The area fell from 8781 to 5975 um2. Both links run on the
  same layers with the same number of drops, but the n link's track lies three tracks higher, so its
  input drops are longer and it carries 0.4 to 0.6 fF more than the p link. The rising and falling 3 mV
  delays differ by 7 ps at tt. The nodes still carry
  two to three times the 2 to 3 fF assumed, and the 4 fF aimed at is not reached. A link keeps about
  3 fF to vss and the substrate along its 24 um or so of track and its riser to the pair's gates, and
  1.1 fF each to its partner of the other side and to the fold node of the stage that drives it. A fold
  node keeps 1.7 to 1.9 fF to vdd beside the 6 um source strips and 1.1 fF to the tail. The largest
  parts left are the width of the input group, which sets the length of the link track, and the riser
  down to the pair's gate tracks.
- **Drops from both rows in one channel.** In the first try at a shared link channel both rows dropped
  in metal2, and a drop from below to a high track met a drop from above to a low one at the same x. LVS
  found the tail shorted to the stage output. The PMOS row now drops in metal4.
- **Gate contacts of short double fingers.** The generator leaves 0.15 um between the gate contacts of
  a two-finger 0.2 um device (M1.b, 0.18 um). The gate contacts of a unit are joined in metal1 and the
  unit drops once. The other finger's via keeps a 0.8 um metal2 stub for the minimum area (M2.d).
- **Riser via lost in the GDS.** A riser centred between two 5 nm grid points kept its via3 in Magic's
  database but not in the GDS that Magic wrote, which left the pair's gates off the link in three stages
  (LVS). Risers of a compact cell now sit on a 0.01 um grid.
- **Whole circuit on the extracted core.** With the stage sizes of the delay section, the chain and the
  comparator extracted in place of their schematics (a scratch copy of the configuration with their
  layout keys, ``signoff sim ... dly``, every corner of the rows), the dly bench gave 1.43 ns at tt,
  1.50 ns at slow, 1.53 ns at fast and 1.69 ns at fast, 85 C, 1.14 V, against 1.32, 1.39, 1.42 and
  1.56 ns on the schematic with loads. Every delay grew by about 0.4 ns, and the spread by 0.11 to
  0.13 ns: the links and fold nodes carry about 3 and 5 fF more than the schematic's loads, at about
  0.04 ns a fF on every node. At fast the longest 3 mV delays (4.35 ns) fall at refs 0.15 to 0.35 V,
  where only the PMOS pair conducts, and the shortest 100 mV delays (2.83 ns) at 0.85 V. The row
  delay_variation is missed at slow and fast on the extracted core, so the whole circuit keeps the
  schematics of the chain and the comparator. Three recorded attempts to close that gap (link order, input stage, floorplan) are in the section
  on the delay spread. The best kept state gives 1.425, 1.497, 1.526 and 1.684 ns.

Trim calibration in the sequencer
---------------------------------

The sequencer finds the trim code by successive approximation on the comparator's own output, with
inp held at the reference and test_en low, so that osc is the plain comparator output. cal_start
passes two synchroniser flops and an edge detector, and out passes a two-flop synchroniser of its
own. Each search starts from mid-code (256, the trial of t8). A trial bit is kept while out is
high, because a higher code raises the trip and out high means that the trip still lies below the
input. The code holds through test mode and until the next cal_start, and reset clears it to
mid-code. Past either end of the range the search ends at 0 or 511 and raises cal_done as usual.

================  =========  ==================================================================
Port              Direction  Function
================  =========  ==================================================================
cal_start         input      a rising edge, seen in idle, starts a search
trim[8:0]         output     the DAC code t8 ... t0, 256 after reset
cal_done          output     low through a search, high from its end to the next cal_start
================  =========  ==================================================================

start and cal_start are taken only in idle, so a test start during a search and a cal_start
during a test are ignored. A start and a cal_start seen on the same clock run the test.

Timing budget
~~~~~~~~~~~~~

=========================  ======  ===================================================
Step                       Clocks  Reason
=========================  ======  ===================================================
cal_start to the search    3       two synchroniser flops and the edge detector
t8 to t3, one sample each  6 x 8   settle count of 8, the sample on its last clock
t2 to t0, majority         3 x 38  settle count of 8, then 31 samples
total                      165     4.125 us at 40 MHz, against 200 clocks (5 us)
=========================  ======  ===================================================

The Icarus bench counts 165 clocks from the clock edge that sees cal_start to cal_done in every
search, and the cal bench's post script measured 4.11 us on a behavioural stand-in of the
comparator (below), where cal_start rose 10 ns before a clock edge.

- **Settle count.** Every trial code is held for 8 clocks before its sample is taken. The sample
  read on the eighth clock left the comparator on the sixth, so 6 clocks (150 ns) are left for the
  DAC's switches, the fold nodes and the chain to settle after the code step and for the comparator
  to decide near balance, and 2 cover the synchroniser. In the real-number model at tt, out answered
  code steps of one code to half the range, ending 0.02 to 0.74 steps from balance, within 2.4 to
  6.0 ns, so the margin is for the DAC and the circuit near balance, which the model does not hold. The cal bench
  will show whether 150 ns is enough once ec_trim is in place.
- **Majority.** The comparator has no hysteresis, and its input noise of 0.15 to 0.3 mV rms over its
  bandwidth is one to three steps of the DAC. One sample one step from balance is wrong about a
  quarter of the time, so t2 to t0 are each decided by a majority of 31 samples, odd so that it never
  ties. At 0.6 sigma from balance one sample errs with a chance of 27% and the majority with 0.4%.
  t8 to t3 take one sample each, because most of their trials lie many sigma from balance.
- **Upper bits decided by noise.** The search has no redundant step, so a one-sample decision of t3
  to t8 that noise flips near balance leaves the code off by about that distance. The error is mostly
  within two sigma of noise (0.3 to 0.6 mV in silicon) and is not seen in a noiseless transient.
  The Icarus bench's noisy run allows 4 sigma on those bits. Closing it needs a redundant decision,
  which the 35 spare clocks of the budget could hold.

Benches
~~~~~~~

The model gained the input offset (port ``offset``), the trim code and the DAC's transfer
(``doc/model.rst``). ``tb/ec_seq_cal_tb.sv`` holds inp at a 0.55 V reference and sets the model's
offset. From the model's fitted offset, the bench's offset and the comparator's threshold referred
back through the static chain it computes the balance code, and it checks every trial code's form
and hold time, every decision against the balance, the final code against the largest code below
balance (0 or 511 past the ends), the clock count, test_en low through the search, the code
through a test-mode run, a test start during a search, cal_start held high, and reset after and
during a search. It runs twice in the seq bench: noiseless over 19 offsets from -45 to +45 mV
(trim range about +-35.8 mV at 0.14 mV a code) and six more searches for the other cases, and with
0.2 mV rms of seeded noise over 32 offsets. The noisy run allows 0.6 sigma either side of balance on t2 to t0 and 4 sigma on the
others.

- **First trial counted twice.** The first bench took any clock with cal_done low as part of the
  search, so after reset, where cal_done is already low, the mid-code before the search counted as
  10 clocks of t8. The bench now starts on the third clock after cal_start, and checks that cal_done
  is low with mid-code there.
- **Model step.** At the model's 10 ps step the calibration cases took minutes. The search decides at
  rest, so its bench runs the model at 0.5 ns. The noiseless run gave the same code for each offset
  at 0.05, 0.2 and 0.5 ns (154, 38 and 16 s), and no failed check at 0.2 and 0.5 ns. The one
  failure at 0.05 ns came from the bench's count of the first trial, above.
- **One sample on the voted bits.** With t2 to t0 each taken on one sample in a scratch copy, the
  noisy run first passed, because the allowance was 1 sigma and only 13 offsets ran. With 0.6 sigma
  and 32 offsets the copy fails 4 checks and the design none. With the noise seeds 1, 2, 3 and 11
  in place of 7 the design still passed, and the copy failed 2 to 6 checks at each.

The seq bench (``signoff sim signoff/echo_comp.toml seq --corner tt``) gave failures = 0 and
unknown_outputs = 0, from 349 checks of the test-mode bench, 68 of the model's test loop, 858 of the
noiseless calibration and 1009 of the noisy one. It took 96 s of CPU time. The reset test now counts
cal_done and trim (as one output) among the outputs that must be known after reset.

The func bench, whose wrapper ties cal_start low, still passed at tt (``signoff sim ... func
--corner tt``: errors = 0, 47 loop edges in the window).

Flow
~~~~

``make -s flow`` routed the grown sequencer in 243 s with 501 cells (7575 um2 of cells in a
19073 um2 core) and no routing, antenna, KLayout DRC or slew, cap and fanout violation. The
12 density items of the whole chip remain, as before. cal_start is timed as a data input, like
start, although it is synchronised. The comparator output reaches the clk synchroniser under the
osc to clk bound of one clk period, with 24.58 ns of slack at slow in OpenSTA on the routed
database.

=======  ============  ===========  ===================================================
Check    Corner        Slack (ns)   Before the calibration (README results)
=======  ============  ===========  ===================================================
setup    slow, osc     2.7855       2.7933
setup    slow, clk     15.7002
hold     fast, clk     0.1087       0.1201
hold     fast, osc     0.1597
=======  ============  ===========  ===================================================

Planted fault
~~~~~~~~~~~~~

``fault_cal_votes`` (``tests/faults/seq_cal_votes.patch``) drops the clear of the vote count after
each decision, so the count carries the samples of earlier bits into t2 to t0 and wraps past 63. On a
patched copy of the design ``benches/seq.sh`` gave failures = 51 and unknown_outputs = 0, the failed
checks being decisions of t1 and t0 against the balance and the final codes.

Calibration bench on the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/cal.sp`` drives echo_comp with its trim pins from ``build/cosim/ec_seq_cal_cosim.so``.
inp is held at ``cal_offset`` (5 mV by default) above a 0.55 V reference. The tester's switch opens
while test_en is high, so the test loop drives inp in the test window, and a ramp 2 mV either side
of the held level then finds the trip. The comparator's lag moves the rising and falling crossings
by equal and opposite amounts and cancels in their mean. The row cal_residual_below runs it at
-5 mV at tt. The bench has not run on the circuit, because echo_comp has no trim pins yet, and its
rows stand in ``signoff/pending``. Its step (1 ns) has not been halved either.

The run is 8.2 us long at a step of at most 1 ns, with clock edges every 12.5 ns and about
0.7 us of test-loop oscillation. The stand-in below took 15285 time points. The func bench at tt
took 132 s of analysis for about 46000 points on the extracted core, so a cal run of 15000 to
25000 points should take about 45 to 75 s a corner, with ec_trim's own devices on top. This is an
estimate, since the circuit's own step control is not the stand-in's.

The deck ran in ngspice against a behavioural stand-in of echo_comp with the new pins (a tanh
comparator whose trip moves 0.14 mV a code from 4 mV above the reference, with a three-pole test
loop), which is not kept in the project. It gave code = 262 against 262 expected, residual_mv =
0.090 against 0.090 expected from the stand-in's balance code 262.64, cal_us = 4.11 and
code_changed = 0. At -5 mV it gave code = 191 and residual_mv = 0.030, as expected from the
balance code 191.21. With the stand-in's first two-pole loop the test window never closed, and the
post script failed as it must, with no figure. ``tests/test_cal.py`` checks the post script on
synthetic tables.

- **Ramp taken from the loop's swing.** The first post script looked for the ramp's low step from
  the moment test_en fell. At -5 mV the stand-in's loop left inp about 50 mV below the reference
  there, which the script took for the low step, so the upward ramp it searched held two crossings
  and the script stopped.
  The search now starts 200 ns after test_en falls, once the tester holds inp again, and the
  synthetic tables swing inp through the test window.

Sines, the test-mode window, receiver loads and jitter
------------------------------------------------------

The runs below are ``signoff sim signoff/echo_comp.toml BENCH --corner X`` at commit 4f4770b, one
corner a run, with the chain and the comparator extracted wherever the bench instantiates them. The
sine bench ran again at commit 1262efb, which also opens its fine window around the trip level's
crossing, and every sine figure and the halving check came out within 0.0002 ns of the table.

**Sine bench.** The input rests at a peak from the operating point through a 5 ns pre-roll, then a SIN
source with a phase of -90 or +90 degrees leaves the peak, so the first crossing comes a quarter
period later (505 ns for 0.5 MHz, 30 ns for 10 MHz). A maximum step fine enough to time the slow
crossing over the whole quarter period would cost an estimated 200 s of CPU a case, so the transient runs at
a 1 ns maximum step and an unconnected PULSE source places a breakpoint every 40 ps from 25 ns before
the earlier of the reference and trip-level crossings to the end. ngspice starts each interval between
breakpoints at a tenth of it, and the largest step taken in that window was 21.3 ps, near dly's 20 ps.
A PULSE with a zero pulse width placed no breakpoints at all, so the grid source has rise, width and
fall of one interval each. The trip level comes from a coarse DC sweep, 0.1 mV steps over 4 mV and
then 5 uV steps over 0.3 mV in each direction, because at 0.094 mV/ns a level 0.05 mV off moves the
slow delay by 0.5 ns. One corner takes 67 to 71 s of analysis time.

============================== ======== ======== ======== ======
Figure                         tt       slow     fast     Unit
============================== ======== ======== ======== ======
30 mV, 0.5 MHz, rise, trip     4.293    5.146    3.891    ns
30 mV, 0.5 MHz, fall, trip     4.263    5.156    3.795    ns
300 mV, 10 MHz, rise, trip     2.946    3.266    2.846    ns
300 mV, 10 MHz, fall, trip     2.955    3.289    2.826    ns
sine_spread_ns                 1.347    1.890    1.065    ns
30 mV, 0.5 MHz, rise, ref      4.575    5.058    4.437    ns
30 mV, 0.5 MHz, fall, ref      4.016    5.239    3.266    ns
300 mV, 10 MHz, rise, ref      2.945    3.264    2.846    ns
300 mV, 10 MHz, fall, ref      2.951    3.288    2.821    ns
sine_ref_spread_ns             1.631    1.975    1.617    ns
trip level, rising, above ref  27       -8       52       uV
trip level, falling, above ref 23       -8       42       uV
============================== ======== ======== ======== ======

Timing from the trip level removes the offset's share: at fast the 42 to 52 uV trip level splits the
slow sine's rising and falling delays from the reference by 1.17 ns, and from the trip level by
0.10 ns. What is left is the slow sine itself, 1.0 to 1.9 ns later than the fast one, which the
review put down to the chain's switching threshold referred to the input. Both stretch rows (1.0 ns)
are missed at every corner.

A design-time copy of the sine deck at tt saved the differential voltage of the first receiver
(stage), link 1, link 3 and the comparator's input (decide), and cmp. Each figure is ns after the
input crosses the DC trip level, to the node's zero crossing or to cmp and out at vdd/2.

============================ ======== ======== ======== ======== ======== ========
Sine                         stage    link1    link3    decide   cmp      out
============================ ======== ======== ======== ======== ======== ========
30 mV, 0.5 MHz, rising       0.06     0.40     1.00     1.77     3.67     4.29
30 mV, 0.5 MHz, falling      0.59     0.94     1.54     2.32     4.06     4.26
300 mV, 10 MHz, rising       0.34     0.69     1.27     1.97     2.61     2.95
300 mV, 10 MHz, falling      0.34     0.69     1.27     1.96     2.75     2.96
============================ ======== ======== ======== ======== ======== ========

The chain passes the slow sine to decide about as fast as the fast one. The gap is made in ec_icomp,
which takes 1.7 to 1.9 ns from decide's zero crossing to cmp on the slow sine against 0.6 to 0.8 ns on
the fast one, because the chain's current into it grows slowly through its switching range. At the
slow slope those 1.1 ns stand for about 0.1 mV at the input, the switching threshold that the review
put at 0.1 to 0.15 mV.

Convergence at tt: with the breakpoint interval halved to 20 ps (largest step 10.6 ps) and the
coarse step halved to 0.5 ns, no delay moved by more than 0.0006 ns and sine_spread_ns went from
1.3473 to 1.3479 ns. Halving the interval alone gave the same figures, so the coarse step does not
bear on them.

**tloop's window.** The transient pauses 5 ns before test_en rises (``stop when``), measures the two
10 mV delays, and resumes up to test_en plus 30 half-periods of 1.5 times the slower delay. The 13th
rising edge after test_en comes about 26 half-periods later, so the window holds four half-periods
more than needed at a ratio of 1.5, 16% above the largest ratio measured so far (1.29). The arithmetic is tested by
running the deck's own WINDOW lines in ngspice on a table of delays. The window came to 150.8 ns at
tt, 165.0 ns at slow and 148.3 ns at fast (the fixed window was 160 ns), and the ratio rows gave
1.2625, 1.2871 and 1.2258, the figures of the last sign-off run.

**limamp_rest with its receivers.** The limited second-stage cell now drives the third stage, and
the rest of the chain and ec_icomp follow it. The lone gain stage drives another ec_limamp in front of
ec_icomp, as the fifth stage does. Zero-volt sources between each limited stage and its receiver
measure the currents.

============================== ======== ======== ======== ======
Figure                         tt       slow     fast     Unit
============================== ======== ======== ======== ======
first_stage_limiter_rest       0.146    0.00045  14.77    nA
gain_stage_limiter_rest        1.083    0.0049   84.05    nA
early_stage_common_mode        1.444    1.437    1.440
gain_stage_common_mode         1.400    1.363    1.418
early receiver, high and low   0.770,   0.791,   0.770,   V
                               0.478    0.534    0.423
gain receiver, high and low    0.806,   0.840,   0.792,   V
                               0.494    0.553    0.434
============================== ======== ======== ======== ======

Every row is met at every corner. With the fixed 0.7 V sources the two ratios were 1.425 and 1.349
at slow. The limited side of a receiver sits 0.07 to 0.14 V above 0.7 V and the other side below
it, and the ratios rose by about 1%. The limiter rows do not
change, since the limiters sit at the inputs.

**Headroom, fourth attempt.** The input tails without their cascodes, as long 2 um tails and as tails
of the bias unit's length, in a copy of the input stage's netlist. The row went from -242 to -346 mV
to -79 to -96 mV, overlap and gm ratio held, and the row is still missed by 129 to 146 mV. The
tails, the Wilson outputs, the upper fold sources and the first stage's cascodes are then all near
-70 to -95 mV. Not kept. The figures are in the fourth headroom attempt record.

**Jitter estimate.** ``tools/jitter_table.py`` divides the largest nse figure of each corner (refs
0.15, 0.55, 0.95 V) by the slope of each sine at its crossing. The nse runs gave 61.8, 59.4 and
69.9 uVrms (tt, slow, fast), which makes 0.63 to 0.74 ns rms for 30 mV at 0.5 MHz and 3.2 to 3.7 ps
for 300 mV at 10 MHz. A design-time copy of the nse deck carried the same ``.noise`` to 2 GHz and
divided the output noise at the third stage's input by the gain at 0.5 MHz (13.9 at tt, 11.7 at
fast). It gave 285 uVrms at tt and 0.55 V and 431 uVrms at fast and 0.15 V, about six times the
in-band figure, so the table is a lower bound wherever the later stages do not filter that noise.

**Model on sines.** ``make sine-record`` with the tt parameters of the model bench at this commit
meets the fast sine within 0.01 ns and comes 1.2 to 1.3 ns early on the slow one, about the time
that ec_icomp takes beyond its step delay in the probe above. The model's comparator switches a fixed
delay after its input passes the threshold, so it cannot show that. The model section has the table.

Trim DAC
--------

ec_trim is a signed current-steering DAC of nine bits that sinks from the input stage's upper fold
nodes, the sources of the PMOS common-gate devices, which ec_input brings out as trim_p and trim_n.
Nothing of it touches the first receiver. Each weight is steered to one side or the other, so the
fold nodes' common-mode current does not move with the code. A code c sinks c units from trim_p and
511 - c from trim_n, so the differential current is (2c - 511) units and mid-code (256) sits one
unit above zero.

=========  =========  =======================================================================
Port       Direction  Function
=========  =========  =======================================================================
vdd, vss   supply
vbn, vbp   input      bias lines of ec_bias; Mref copies one NMOS unit, the returns copy vbp
t8 to t0   input      trim code at CMOS levels, t8 the most significant bit
trim_p     output     sinks c units, to the fold node of Mcgp_p (fold_up_p)
trim_n     output     sinks 511 - c units, to the fold node of Mcgp_n (fold_up_n)
=========  =========  =======================================================================

A higher code sinks more from trim_p, which lowers the current of Mcgp_p into the first receiver, so
inp must rise further to turn the output high: the trip point rises with the code. The
sign was checked on the whole circuit at tt, 0.55 V (echo_comp_schematic, DC sweeps of inp read at link 3 as in
ofs_shift, a design-time deck not kept in the project). Codes 0, 256 and 511 put the trip at 533.19,
550.03 and 566.76 mV, so codes c and 511 - c shift it by opposite amounts.

Sizes and their reasons
~~~~~~~~~~~~~~~~~~~~~~~

- **Unit.** An NMOS of 0.3/80 um at about 41 nA (gm/I of 7 to 9.4). A unit near 35 nA is far from
  strong inversion in any practical size, so its Vt mismatch is multiplied by a gm/I of 8 to 12, and
  only area helps. L = 80 um halves the unit's mismatch against 40 um at the same width.
- **Weights.** Seven thermometer segments of 64 units (t8, t7, t6) and binary weights of 32, 16, 8,
  4, 2 and 1 units (t5 to t0). Each weight of N units is one instance with N unit fingers, so the
  kit scales its mismatch by area and every weight runs at the unit's current density. The array
  holds 511 units (12,260 um2 of gate).
- **Decoder.** Six complex gates (NOR3, NOR2, AOI21, OAI21, NAND2, NAND3) give the complements of the
  segment lines from t8, t7 and t6 in one stage, and inverters give the lines and the complements of
  t8 and t5 to t0. Segment 4 is t8 itself. The logic is 0.3/0.13 NMOS and 0.6/0.13 PMOS, since the
  code is static.
- **Switches.** 0.15/0.13 NMOS, a pair for each weight, both driven to a full CMOS level. A weight's
  drain then sits at vdd less one switch V_GS in either state. Each fold node sees 13 switch drains.
- **Reference.** One bias unit (Mref, 2/1 on vbn, 10 uA) into a 16/4 PMOS diode of 16 fingers, of
  which Mfeed (2/4, two fingers) copies 1.25 uA into the array's diode of 30 unit fingers. Mrefcasc
  (8/1) holds Mref's drain near the bias tree's own diode V_DS. Its gate, vcasc, comes from a branch
  of its own: Mcascsrc (0.75/2 PMOS on vbp, about 0.6 uA) into two stacked NMOS diodes, Mcasctop
  (0.5/1, Mrefcasc's current density, one V_GS above) on Mcascbot (0.15/1.25, which copies vbn).
- **Returns.** Mret_p and Mret_n, 5.5/1 on vbp, return about 8.8 uA a side from vdd, at the fold
  sources' current density, because they work at the same 0.15 to 0.25 V of V_SD. The mid-code sink
  is 255.5 units (10.4 uA), so the common-gate devices run about 1.6 uA (2 %) short at mid-code. A
  full return would take the cell past its 30 uA. The returns are in the cell, rather than
  widening the fold sources in ec_input, because the fold sources follow the N pair's current through
  the fold bias, and a wider source would change that tracking by the DAC's share.
- **Current.** Mref, Mfeed, the cascode branch and the returns draw about 10 + 1.25 + 0.6 + 17.6 uA
  from vdd. A 0 V source in series with the cell's vdd in a design-time copy of the pwr deck
  (operating point, inp at its low level, code 256, not kept) read 29.74 uA with the tt models,
  30.17 uA with ff and 29.23 uA with ss, all at 1.2 V and 27 C: within the 30 uA allowed at tt, and
  0.17 uA over it with the ff models. The sinks take their 20.9 uA from the fold nodes.
- **Wire loads.** trim_p and trim_n carry 2 fF along the switch row inside the cell and 2 fF of route
  in echo_comp. Only the switch row is routed to the fold nodes, and the array sits behind it.

Mismatch arithmetic for the carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst carry sets one segment (64 units) against the six binary weights (63 units). With the
kit's mismatch (3.9 mV um of Vt and 0.5 % um of mobility for NMOS, and 4 nm of width on every
instance) and the unit's gm/I of 9.4 at ss:

- Vt: 9.4 x 3.9 mV / sqrt(0.3 x 80 um2) = 0.75 % of a unit; mobility: 0.5 % / sqrt(24) = 0.10 %.
- Width: 4 nm over the total width of each instance, N x 0.3 um, costs 1.33 % of a unit per instance,
  whatever its N. Seven instances take part in the carry.
- Carry: sigma = sqrt(127 x (0.75 % ^ 2 + 0.10 % ^ 2) + 7 x 1.33 % ^ 2) = 9.2 % of a unit.

A carry stays positive to beyond 10 sigma, and at 4 sigma the carry step is 2 x 1.37 units in the
differential current instead of 2, so the DAC is monotonic by construction. The largest step is the
tighter bound: against the nominal runs' largest step, 0.15 mV leaves 0.24 unit of carry error
(2.6 sigma) at tt and 0.08 unit at fast.

Corner spread of the unit
~~~~~~~~~~~~~~~~~~~~~~~~~

The first reference had a 6.4/1 PMOS diode on Mref's drain and a 0.8/1 Mfeed. Its unit moved from
31.2 nA at slow to 37.2 nA at fast (19 %), because vret follows vdd and both L = 1 um mirrors see a
V_DS that moves with it. At fast the lowest gm (541 uS) and the highest unit left the step limit no
room for mismatch. With the 4 um PMOS mirror and Mrefcasc, the same design-time deck gave 31.1, 31.9
and 32.4 nA at slow, tt and fast (4 %). The unit's sample spread is set by Mref against the bias
tree's diode (2 um2 of NMOS, about 4 % sigma), which moves range and step together.

A zero-current state of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failure.** Mrefcasc's gate first sat on vstack, the 1/1 diode stacked on the array diode, which
only Mfeed feeds. Mfeed copies the PMOS diode's current, and that diode only carries what Mrefcasc
passes, so the loop through Mref, Mrefcasc, the PMOS mirror and the stack also solves with no
current at all. The operating point then depends on where the solver starts. In the slow run of
trim_dac five of nine samples read negative steps of 0.53 to 5.7 uA, each at a code where the sweep
fell back to a transient operating point.

**Fix.** Mrefcasc's gate, vcasc, has a branch of its own that vbp starts with the bias tree:
Mcascsrc (0.75/2 PMOS, about 0.6 uA) into Mcasctop (0.5/1, at Mrefcasc's current density, so one
V_GS above) on Mcascbot (0.15/1.25, which copies vbn at that current). Mref's drain still sits near
vbn plus a little, as before. With it the trim_dac runs below needed the second look at no code
(resolved_codes 0 on all 90 samples), and every slow sample is monotonic.

The trim_dac bench
~~~~~~~~~~~~~~~~~~

The bench runs ec_bias, ec_input with its receiver as in inp_dc and a DAC of its own at mid-code on
the fold nodes, and the DAC under test. It takes three DC analyses in one run:

- the input stage's gm at refs 0.15 to 0.95 V, by 1 mV about balance as in inp_dc;
- the current division at the fold nodes at the same refs: alpha, the change of the output current
  over a differential test current steered from one fold node to the other;
- every code of the DAC under test, with its outputs held by sources at the fold nodes' voltage at
  0.55 V, read from the input stage in the first analysis. The code runs in Gray order, so that one
  bit changes from point to point, and is put back in code order before the steps are taken.

A code's trip shift is its differential current times alpha over gm. range_mv takes the nearer end of
the codes at the reference where alpha over gm is smallest, step_max_mv the largest step at the
reference where it is largest, and step_min_na the smallest step of the differential current itself.

- **Current division.** The first form of the bench divided the DAC's current by gm alone, which
  counts every nA at the fold node as reaching the output. A check of the sign on the whole circuit
  gave 0.066 mV a code at tt, 0.55 V, against 0.077 from the bench. At the fold node the fold
  source, the N pair's drain and the return sit near the edge of saturation, and their output
  conductance takes 10 to 23 % of the current (alpha of 0.77 to 0.90 at tt, lowest at high refs). The
  bench now measures alpha, and with it the range at tt fell from 19.7 to 16.7 mV with a unit of
  31 nA. The unit was raised to about 41 nA (array diode of 39, then 32, then 30 unit fingers).
- **Outputs on the fold nodes.** With the DAC under test on the fold nodes themselves, the code sweep
  stopped at code 326, where the transient fallback of the operating point failed, and with itl2 at
  200 it took 600 s and read a step of -12.9 uA. With held outputs the sweep takes about 10 s.
- **Output cascodes.** A common-gate NMOS on vdd between each side's switch row and its fold node cut
  the fold nodes' load from 13 switch drains to one drain and moved inp_step at fast from 0.576 to
  0.557 ns. It made the code sweep about four times slower (39 s against 8 to 10 s in a design-time
  copy of the deck), and it was taken out again. The same inp_step without it but with the
  shorter route reads 0.574 ns.
- **Convergence of the code sweep.** In binary order one of 30 samples read a point 2.8 uA off at code
  472, and in Gray order with itl2 at 50 one sample fell back to a transient operating point at one
  code and read 250 nA off. Both were solver artefacts, since the same sample in another order or with
  itl2 at 100 is monotonic with steps of 52 to 72 nA. The bench now runs in Gray order with itl2 at
  100.

DAC in place
~~~~~~~~~~~~

Every delay row runs with ec_trim in echo_comp at mid-code, and every bench that instantiates
ec_input directly carries a DAC of its own at mid-code with the 2 fF route. The figures below come
from design-time ``signoff sim`` runs, with the chain and the comparator extracted as in the
configuration; the column without the DAC is the landing before it. The README gives the clean-clone
run with the DAC in place (delay_variation 1.351 ns at fast, 1.476 ns at fast and 1.14 V, power
1.099 mW).

=============================================  ===========  ========  ========  ========
Figure                                         without DAC  attempt 1 attempt 2 kept
=============================================  ===========  ========  ========  ========
inp_step step_variation_ns, fast               0.532        0.576     0.557     0.574
probe receiver spread, fast (ns)               0.58-0.62    0.61-0.68           0.61-0.68
probe decide spread, fast (ns)                 1.13-1.22    1.16-1.24           1.16-1.23
dly variation_ns, fast, 1.14 V                 1.447        1.478               1.476
dly variation_ns, fast                         1.332                            1.349
pwr power_mw, tt                               1.063        1.098               1.098
=============================================  ===========  ========  ========  ========

- Attempt 1 had the switch drains on the fold nodes with 2 fF inside the cell and 4 fF of route,
  and the first reference.
- Attempt 2 put a common-gate NMOS on vdd between each switch row and its fold node, with 1 fF inside
  the cell and 2 fF of route. Only inp_step was run, and the cascodes were taken out for the bench's
  sake (see the bench notes above).
- The kept design has the switch drains on the fold nodes, 2 fF inside the cell and 2 fF of route,
  the 4 um reference and 5.5/1 returns. Its delay runs had an array diode of 32 unit fingers (a unit
  of 38 nA), and the 30 fingers kept change no node's load.

The DAC costs 0.03 ns of delay spread at fast and 1.14 V, which leaves 0.024 ns of room. The probe
puts the loss at the first receiver (0.03 to 0.06 ns later at 3 mV), and shortening the route by
2 fF moved dly by 0.002 ns. What remains comes from the devices on the fold nodes (13 switch drains
and a 5.5/1 return a side), whose shares were not separated. The power rose by 0.035 mW (29.3 uA at 1.2 V), within the 30 uA allowed for the DAC and its
bias.

Measured range, step and monotonicity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/echo_comp.toml trim_dac --corner C -j 5`` (30 samples a corner, schematic of
ec_bias, ec_input, ec_trim and ec_limamp_first) at the commit that gave Mrefcasc its own gate branch
read the figures below, smallest to largest over the samples.

======  =============  ===============  ==============  ===============  ==============
Corner  range_mv       step_max_mv      step_min_na     gain, 0.55 V     unit (nA)
======  =============  ===============  ==============  ===============  ==============
tt      20.47 - 23.12  0.115 - 0.140    39.7 - 70.4     0.081 - 0.091    37.7 - 43.0
fast    22.39 - 24.97  0.131 - 0.156    46.5 - 70.3     0.089 - 0.099    36.6 - 41.0
slow    17.84 - 20.55  0.096 - 0.114    30.5 - 66.5     0.070 - 0.080    37.0 - 42.4
======  =============  ===============  ==============  ===============  ==============

(gain in mV a code.) Every sample of every corner is monotonic, and no code of any sweep needed the
bench's second look (resolved_codes 0). trim_range is missed by slow sample 17 (17.84 mV) and
trim_step by fast sample 23 (0.156 mV); the other 59 samples of each row meet them.

- **Where the two misses come from.** A code's step is 2 units times alpha over gm. The step is
  largest at fast, 0.15 V, where gm is lowest (512 to 566 uS) and alpha highest (0.92 to 0.94); the
  range is least at slow, 0.55 V, where alpha over gm is least (alpha 0.68 to 0.81, gm 762 to
  832 uS). Between them alpha over gm moves by a factor of 1.86 (1.52 from gm and 1.26 from alpha,
  against the 1.52 of gm alone that the unit was first chosen for), so with a perfect DAC and no
  sample spread the range over the largest step is 255.5 / 1.86 = 137 against the 120 that 18 mV over
  0.15 mV needs. The unit's sample spread (4 % sigma at every corner) and the carry error (the largest
  step of fast sample 23 is 7.7 % above its mean step of 0.145 mV) take the rest, each in its own
  sample, so no unit meets both rows: 4 % less unit would bring sample 23 to 0.150 mV and slow
  sample 17 to 17.1 mV.
- **Attempts.** The array diode of 39, 32 and 30 unit fingers (units of 31, 38 and 41 nA), the 4 um
  reference mirror with Mrefcasc that cut the unit's corner spread from 19 % to 4 %, and the cascode
  gate branch below. The levers left are the unit's sample spread (Mref, 2/1 against the bias
  tree's 2/1 diode, is its larger part by Pelgrom's rule) and the current division at slow, set by
  the conductance at the fold node of the N pair's 0.25 um drains and the fold source, both in the
  signal path. The headroom bench at tt (``signoff sim ... headroom --corner tt`` at this commit)
  puts the fold sources 54 mV and the DAC's returns 43 mV below their vdss at the worst level, so
  both sit at the edge of triode, and the weights 0.33 V or more above theirs. A DAC whose weights
  follow alpha over gm of the stage itself is the topology the two rows need together.
- Halving reltol to 5e-5 left every figure of the nominal tt run unchanged to five digits.
- The model bench at tt (``signoff sim ... model --corner tt``) runs with ec_trim at mid-code in its
  whole-circuit and input-stage decks: model_agreement 0.112 ns, model_grid_spread 1.148 ns.
- nse with the DAC in place gave 63.1, 46.7 and 62.2 uV at tt and 72.0, 51.3 and 58.8 uV at fast
  (refs 0.15, 0.55, 0.95 V), against 69.9 uV at fast, 0.15 V without it.

Every bench of ``make test`` runs with ec_trim in place, at mid-code unless it trims; the README's
table gives that run's figures. headroom lists the DAC's returns and weights with the other sources.

Offset with the DAC in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failure.** The first ``make test`` with ec_trim in echo_comp (``.ci/run`` on a clean clone of
commit 115f9cf) read offset_sigma 6.19 mV at slow, 0.95 V against 6 mV, and 5.87 mV at tt, 0.95 V.
The run before the DAC read 4.66 mV at worst.

**Where it comes from.** Each instance draws its mismatch from the kit's sections in the order the
netlist expands, so the DAC's devices give every sample new random values for every device. Design-time
copies of the 30 ofs decks at slow, 0.95 V (not kept) separate the two effects:

- without the DAC, the 30 samples read 4.655 mV, the earlier figure to four digits;
- with the DAC in place but its outputs held at 1.0 V by sources instead of the fold nodes, so the
  draws are those of the failing run, they read 6.22 mV against 6.19 mV with the DAC connected.
  The DAC's mismatch and its load move the offsets by 0.13 mV rms, sample against sample;
- seeds 31 to 60 and 61 to 90 of the same deck read 4.92 and 4.35 mV, and all 90 seeds 5.20 mV.

A threshold-shift budget at slow, 0.95 V (nominal models, each device's delvto raised by its own
Pelgrom sigma in turn, the trip found by a 0.05 mV DC sweep, not kept) puts 4.71 mV on Vt mismatch:
the first receiver 3.03 mV (its 2/0.75 diodes 1.55 mV each, its 8/0.25 pair 1.45 mV each), the
input stage 2.53 mV (the N pair 1.55 mV each, the PMOS common-gate devices 0.7 mV each), the second
stage 2.21 mV, the third 1.06 mV and the rest under 0.7 mV. The DAC's returns give 0.1 mV each.
Current-factor and size mismatch are not in the budget.

The offset is the circuit's own, and the seeds of the row fall at the high end of its spread. A row
that was met stays a gate, so the offset had to come back under 6 mV in the design. The lever is the receivers' inputs: at 0.95 V only
the N pair drives the first receiver, and each receiver device's Vt error reaches the input at about
half its size. Receiver inputs of the same area at lower gm would cut that share without more
capacitance, and any change there must keep the 0.024 ns that delay_variation_fast_low_supply has
left; that was not tried. The attempts below work on the current division instead.

**Attempt 1: the upper fold sources out of triode.** At slow, 0.95 V the fold sources sit 37 mV
below their vdss, and their output conductance (0.20 mS against the common-gate device's 0.53 mS of
gm) takes about a third of the N pair's signal current, so every error behind the fold node reaches
the input about 1.4 times larger. A 2/3 um drop under the vcg_p replica (2/2 before) lowers the fold
nodes by about 30 to 45 mV. In design-time runs of a copy (``signoff sim``, schematic, not kept)
the current division at 0.95 V rose from about 0.69 to 0.81 at slow, offset_sigma at slow, 0.95 V
fell from 6.19 to 5.75 mV on the same seeds, and trim_dac's nominal range at slow rose from 19.06 to
20.56 mV. But delay_variation_fast_low_supply rose from 1.476 to 1.513 ns against 1.5 ns: the fold
node's pole slows once its source stops loading it. A drop between the two would need about two
thirds of the change to leave 0.1 mV on the offset, and that costs the whole 0.024 ns of the delay
row, so the fold node trades the offset's margin against the delay's. Not kept.

**Attempt 2, kept: a drop between the two.** Design-time copies with 2/2.4 and 2/2.6 drops
(``signoff sim``, ofs at slow and tt, 0.95 V, and dly at fast, 1.14 V, on the same seeds) gave:

============  ====================  ==================  =================================
vcg_p drop    offset_sigma, slow    offset_sigma, tt    delay_variation_fast_low_supply
============  ====================  ==================  =================================
2/2           6.19 mV               5.87 mV             1.476 ns
2/2.4         5.94 mV               5.70 mV             1.482 ns
2/2.6         5.86 mV               5.66 mV             1.491 ns
2/3           5.75 mV                                   1.513 ns
============  ====================  ==================  =================================

The 2/2.6 drop is kept: it leaves 0.14 mV on the offset and 9 ps on the delay row, against the
under 5 ps that halving the delay benches' time step moves them. With it trim_dac at slow and fast
(30 samples each) read a range of 18.81 to 21.25 mV at slow and 22.63 to 25.30 mV at fast, so
trim_range is met, and a largest step of 0.134 to 0.159 mV at fast, so trim_step is still missed by
sample 23. The figures of the whole circuit are those of the README's run.

**Dead-state operating point.** In the same run the planted fault bias_start_device was not caught:
with the start-up device left out, bias_start at slow found no operating point, and signoff counts a
run with no value as no catch. A design-time copy without ec_trim solved it. The bench now puts
1 pA/V of leakage on every node (``rshunt``); with it the faulted copy stays dead at tt and slow (vbp
drops 4.8 and 0.6 mV against the 0.3 V that bias_running needs), starts by itself at fast in 3.3 us
as it did without rshunt, and the unfaulted runs give the same settling times within 1 %.

Trimmed offset, trimmed delay and the shorter delay benches
-----------------------------------------------------------

**Shorter transients.** dly, probe and rest ran 25 ns transients of which the last 15 to 20 ns
follow the decision. They now stop 10 ns after the step, which still holds the slowest decision
(under 5 ns) and the 5 ns after the crossing over which ``edges.py`` reads the overdrive. dly at tt
on the extracted core (before the DAC) gave variation_ns 1.2262 and delay_10mv_ns 3.4646, the
figures of the 25 ns runs to the last digit, in 262 s of analysis against about 1000 s.

**Trim in ofs.** After its untrimmed sweeps each ofs run trims. The first receiver is linear over a
few mV about balance, so its differential voltage at codes 272 and 240 (at the mid-code trip) over
its voltage at -0.5 and +0.5 mV (at mid-code) gives the trip's shift per code. The nearest code to
the reference is then checked at DC: out must be high at the lower code of a pair and low at the
next one, or the pair moves by one code, six times at most, before the nearer code is kept and swept
up and down in 10 uV steps. In the first form every figure was kept as a vector, and each analysis
opens a plot of its own, so the vectors of the earlier analyses were gone by the time they were
used. They are ngspice variables now. A design-time run at tt, 0.55 V gave trim steps of 0.070 mV
(first DAC) and 0.086 mV (kept DAC) a code and residuals of 0.005 to 0.095 mV.

**Decision noise.** nse now runs a second ``.noise`` at the comparator's input (decide_p, decide_n)
from 1 kHz to 10 GHz and divides the output noise by the gain at 1 kHz, which is the noise that one
decision of the search sees over the chain's own bandwidth. At tt it gave 227 to 311 uV for a single
decision and 46 to 63 uV for the majority of 31. The check that the chain nodes make noise compared
with ``<=``, which ngspice can read as a redirection. It compares with ``le`` now, and fails the run.

**Cal on the whole circuit.** With the trim pins in place the cal bench ran at every corner
(design-time ``signoff sim``, first DAC): codes 327 (tt), 313 (fast) and the -5 mV runs 183 (tt),
168 (slow) and 196 (fast), residuals 0.001 to 0.045 mV, 4.11 us, no code change through the test
window. At tt the two codes differ in t8 to t3 and not in t2 to t0, which are set in both (327 and
183, against the complement 184 of a part without systematic offset), so on the whole circuit the
last three bits are decided only one way. The sequencer's bench in Icarus decides every bit both
ways.

**Trimmed delay.** dly_trim runs the steps of dly at 0.15, 0.55 and 0.95 V with the code at 0 and
511. At each code and reference a source in the reference path cancels the code's shift. Its first
form set the source from a sweep with the source at zero, which missed the trip by about 1 mV,
because the code's shift follows the common mode that the source moves. The source is now corrected
by two fine sweeps with it in place. The row stands out of reach after three attempts
(``doc/attempts/delay_variation_trimmed_*.rst``): the ends of the code cancel offsets of 21 to
33 mV behind the input pairs, and the pairs then sit that far off their balance at the trip, so the
100 mV pre-step lands unevenly on the two sides of their tanh. A trim that moves the pairs' own
balance is the topology that the row needs.

Delay spread at 85 C on the lowest supply
-----------------------------------------

**The fault.** The locked corners run slow transistors at -20 C and fast ones at 85 C, so no row ran
slow or typical transistors at 85 C on 1.14 V. Rows delay_variation_slow_hot_low_supply and
delay_variation_typical_hot_low_supply now do. dly there, with the core extracted (design-time
``signoff sim``, full grid), gave 1.859 ns at ss and 1.621 ns at tt against 1.5 ns. How much later
each node crosses zero after a 3 mV step than after a 100 mV step (refs 0.15 and 0.95 V, both
directions) showed where: at ss, 85 C, 1.14 V the first receiver took 0.81 to 0.87 ns, link 1 1.17 to
1.24 ns, link 3 1.47 to 1.54 ns and the comparator's input 1.66 to 1.72 ns, against 0.51 to 0.59,
0.71 to 0.79, 0.92 to 1.00 and 1.04 to 1.12 ns at the slow corner. Of the 0.66 ns that heat and the
low supply add, about 0.3 ns is made at the first receiver and about 0.16 ns between it and link 1.
Two causes meet there. The input pairs run in weak inversion, whose gm/I falls with absolute
temperature while the level that the 100 mV pre-step leaves does not, so the 3 mV step starts from a
larger L/s. And at 1.14 V the chain's sources and cascodes lose their headroom: at ss, 85 C and
1.14 V the 1/1 cascode diodes left the sources 11 to 18 mV above their vdss and the cascodes 60 to
90 mV below it (design-time operating point).

**Budget.** The first receiver's time constant is its diodes' gm against all that hangs on the node:
the input stage's output (the fold sources' and sinks' drains, the common-gate devices' drains, the
DAC's returns) and the first stage's diodes and pair gates. Link 1 is the first stage's fold node and
sources against the second stage's pair gates. More gm on either costs current, and the power row
had about a tenth of its 1.2 mW left, so the repair takes capacitance off both nodes.

**Fix.** The fold sources went from 62/1 in 14 fingers to 22/0.35 in five, with their diode from 6/1
to 2.1/0.35; the sinks from 21.2/2 in eight fingers to 10.6/1 in four, with their diode from 4/2 to
2/1; the DAC's returns from 5.5/1 to 2.75/0.5. The switch drops went from 1.8/1 to 1.2/1.2 and from
7.5/1 to 5/1.2, which moves the switch points and narrows the overlap of the two pairs: with all else
as kept, the old drops gave 1.514 ns at ss, 85 C, 1.14 V, the latest delay being the 3 mV fall at
0.35 V (4.80 ns against 4.77 ns at 0.45 V with the new drops), and 169 mV of overlap at the slow corner
(design-time ``signoff sim``). In the first stage the diodes went from
2/0.75 to 1.75/0.65, the pair from 8/0.25 to 6/0.25 and the sources from 24/1 to 12/0.5, the short
fingers of the later stages; the early stages' pair from 4/0.25 to 3/0.25. The cascode diodes of
every stage went from 1/1 to 1.3/1, which at ss, 85 C and 1.14 V leaves both the sources and the
cascodes 10 to 40 mV below their vdss. The chain was redrawn from the netlists by ``make layout``
(DRC clean, LVS matched, 4772 um2).

Design-time dly with the core extracted, full grid, every crossing of tt, ss and ff with 1.14 and
1.32 V and -20 and 85 C (ns):

=========  =============  =============  =============  =============
Devices    85 C, 1.14 V   85 C, 1.32 V   -20 C, 1.14 V  -20 C, 1.32 V
=========  =============  =============  =============  =============
ss before  1.859          1.442          1.201          1.067
ss after   1.486          1.329          1.149          1.010
tt before  1.621          1.392          1.163          1.061
tt after   1.400          1.303          1.077          0.987
ff before  1.491          1.357          1.087          1.046
ff after   1.346          1.282          1.038          0.978
=========  =============  =============  =============  =============

The worst crossing is ss at 85 C and 1.14 V, 14 ps inside the row. dly there with a 10 ps maximum
step in place of 20 ps read 1.490 ns, 3.6 ps later. The probe at that crossing now reads 0.60 to
0.70 ns at the first receiver, 0.85 to 0.92 ns at link 1, 1.15 to 1.20 ns at link 3, 1.30 to 1.36 ns
at link 5 and 1.31 to 1.38 ns at the comparator's input (refs 0.15, 0.55 and 0.95 V, design-time
``signoff sim``); the first receiver's L/s is 28 to 31.

**Against the design before it.** The clean-clone run of the README (commit 277aee6) against that of
db69e24, the design before this change: offset_sigma 5.65 mV at tt, 0.95 V and 5.61 mV at slow,
0.95 V against 5.86 mV at slow, 0.95 V; power 1.070 against 1.103 mW; input_step_spread 0.534 against
0.569 ns at fast; trim_step 0.150 against 0.159 mV at fast; headroom -334 against
-388 mV at fast. The overlap at slow fell from 169 to 111 mV (at least 1 mV), with the switch drops
above. The sines moved apart: the stretch row sine_spread reads 2.26 ns at slow against 1.86 ns
(1.0 ns, missed before and after). At slow the 30 mV sine at 0.5 MHz now comes 5.44 to 5.47 ns after
the trip level and the 300 mV sine at 10 MHz 3.21 ns.

**ofs operating points.** In a clean-clone run of these sizes before the change below, two of the 270
ofs runs solved their operating point only by the transient fallback. The deck now starts the current input from its
own level as well as vbn and puts 1 pA/V from every node to ground (``rshunt``); design-time runs of
all 270 gave the same offsets with no fallback.

**Trim reference after power-up.** vunit, the gate line of every 0.3/80 DAC unit, is fed by about
1.25 uA and settles long after the bias. bias_start now follows one 64-unit segment to 150 us after
the ramp (row trim_reference_settle). At tt it carries 4.2 % of its final current 5 us after the ramp
began and comes within 1 % of it at 64.7 us. A calibration started before that trims against part of
the DAC's weight and ends off once the reference has settled, so the datasheet gives the wait. The
first form stepped at most 80 ns through the 150 us. In the first clean-clone run with it (commit
f88ec82) the copy of the planted fault bias_start_device, whose dead comparator stays dead, stopped
on a time step too small on node ibias at tt and fast, so its bias_running had no value and the fault
counted as not caught. Design-time runs of the faulted copy stopped with 40 ns as well, at 90 us, and
ran through at every corner with 20 and 10 ns. The bench now steps at most 20 ns; the unfaulted
settling time at tt read 64.70, 64.76 and 64.78 us with 80, 40 and 20 ns steps.
