# strand-cross

strand-cross is the echo-timing comparator of an ultrasound flow and level sensor. It is a
continuous-time level-crossing comparator on IHP SG13G2 whose propagation delay must stay within 1.5 ns
for every input overdrive from 3 to 100 mV and every reference level from 0.15 to 0.95 V. It runs from
1.14 to 1.32 V on sg13_lv devices over -20 to 85 C, with a 10 uA bias current from the tester. The
results below show where the delay and the other figures stand.

A rail-to-rail constant-gm input stage with complementary weak-inversion pairs turns the single-ended
input into a differential current. A chain of six limiting current amplifiers brings even a 3 mV step
into limiting, so that the comparator behind it always sees the same current. A Traff current
comparator and an inverter chain drive the output. In test mode a loop of transmission gates and an
rsil/cap_cmim network closes the comparator into an oscillation whose half-period tracks the delay.

```
           +----------+ stage_p/n +-----------------+ decide_p/n +----------+ cmp +-----------+
 inp ---+->| ec_input |---------->| ec_chain        |----------->| ec_icomp |---->| ec_outbuf |----> out
 ref ---|->|  N+P WI  |           | six stages      |            |  Traff   |     |           |--+ outb
        |  +----------+           +-----------------+            +----------+     +-----------+  |
        |       ^ trim_p/n               ^                             ^                         |
        |  +----------+                  |                             |                         |
 t8..t0 -->| ec_trim  | nine-bit DAC     |                             |                         |
        |  +----------+                  |                             |                         |
        |       ^ vbn/vbp                |                             |                         |
        |  +----------+                  |                             |                         |
 ibias --->| ec_bias  |------------------+-----------------------------+                         |
        |  +----------+                                                                          |
        |  +-----------------------------------------------------------+                         |
        +--| ec_tloop: gate x->inp, gate outb->R1, R1/R2 rsil to ref,  |<------------------------+
           | cap_cmim at x, closed while test_en is high               |
           +-----------------------------------------------------------+

 ec_seq (logic): counts the loop's edges in test mode, and on cal_start sets t8..t0 by
 successive approximation on out with inp held at the reference
```

## Results

The figures below come from `make test` (signoff 1.6c), run by `.ci/run` on a clean clone of commit
277aee6 on 2026-12-25 with an empty HOME and a copy of the locked limits beside it. It exited 0 after
75 minutes of wall time on 8 cores, with nothing else running on the machine, against the 30
minutes aimed at. The whole circuit ran with the drawn chain and comparator extracted (capacitance
only), ec_trim at mid-code unless the bench trims, and every other cell as its schematic with
estimated wire loads on every internal node. The offset, noise and trim DAC benches ran on the
schematic, as the specification defines the first two, and the block benches on the cells they name.
Where names the worst corner, and every row ran at every corner it names. The table was written by
`tools/results_table.py` from that run's `report.json` and `spec/table.md`.

The verdicts were SIGNOFF PASS for `ec_chain` and `ec_icomp` and SIGNOFF OPEN for `echo_comp`: every
failed row is in `signoff/pending`, and LOCK passed against the locked limits. The rows below the
locked ones are the project's own. Every locked row is met, offset_sigma with 0.35 mV of room (5.65 mV
at tt, 0.95 V). The delay rows hold at every crossing that ran: the locked corners, and fast, slow and
typical transistors at 85 C on 1.14 V, the last two 14 and 100 ps inside the row. trim_step is missed
by sample 23 of 90 at fast (0.1504 mV against 0.15 mV), and delay_variation_trimmed (1.553 ns at fast,
1.14 V), input_step_spread (0.534 ns at fast), headroom and headroom_fast_low_supply stand as out of
reach, each with its three attempt records in `doc/attempts/`. The five planted faults were caught:
`layout_crossed_links` (links between stages crossed) by LVS of `ec_chain`, `bias_start_device` (the
bias cell's start-up device left out) by bias_running, `fault_logic` (the sequencer compares before
the count is stable) and `fault_cal_votes` (the calibration's vote count carried from one bit to the
next) by seq_bench, and `fault_circuit_model` (the input stage's NMOS common-gate devices drawn
1.5 um long) by model_grid_spread.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 | edges | tt | whole circuit, core extracted | met |
| function | at most 0 | 0 | edges | tt | whole circuit, core extracted | met |
| delay_variation | at most 1.5 | 1.282 | ns | fast | whole circuit, core extracted | met |
| delay_10mv | at most 30 | 3.6329 | ns | slow | whole circuit, core extracted | met |
| power | at most 1.2 | 1.0696 | mW | tt | whole circuit, core extracted | met |
| offset_sigma | at most 6 | 5.6479 | mV | tt vref=0.95, sigma of 30 samples | schematic | met |
| noise | at most 300 | 74.219 | uV | fast vref=0.15 | schematic | met |
| overlap | at least 1 | 110.87 | mV | slow | schematic | met |
| stability | at most 0 | 0 | edges | tt | whole circuit, core extracted | met |
| startup | at most 500 | 14.071 | ns | slow | whole circuit, core extracted | met |
| model_agreement | at most 0.5 | 0.11868 | ns | fast | model against the whole circuit, core extracted | met |
| seq_bench | at most 0 | 0 | checks | tt | RTL and model in Icarus | met |
| seq_reset | at most 0 | 0 | outputs | tt | RTL in Icarus | met |
| seq_setup_slack | at least 0 | 2.7855 | ns | tt | routed sequencer | met |
| seq_hold_slack | at least 0 | 0.1087 | ns | tt | routed sequencer | met |
| seq_violations | at most 0 | 0 | violations | tt | routed sequencer | met |
| delay_variation_fast_low_supply | at most 1.5 | 1.3462 | ns | fast vdd=1.14 | whole circuit, core extracted | met |
| delay_variation_slow_hot_low_supply | at most 1.5 | 1.4861 | ns | slow temp=85 vdd=1.14 | whole circuit, core extracted | met |
| delay_variation_typical_hot_low_supply | at most 1.5 | 1.3996 | ns | tt temp=85 vdd=1.14 | whole circuit, core extracted | met |
| headroom_fast_low_supply | at least 50 | -334.31 | mV | fast vdd=1.14 | schematic | missed |
| cal_residual | at most 0.3 | 0.074766 | mV | fast | whole circuit and sequencer, core extracted | met |
| cal_residual_below | at most 0.3 | 0.07589 | mV | tt cal_offset=-0.005 | whole circuit and sequencer, core extracted | met |
| cal_time | at most 5 | 4.1101 | us | tt | whole circuit and sequencer, core extracted | met |
| cal_code_held | at most 0 | 0 |  | tt | whole circuit and sequencer, core extracted | met |
| delay_variation_trimmed | at most 1.5 | 1.5534 | ns | fast vdd=1.14 | whole circuit, core extracted | missed |
| input_step_spread | at most 0.45 | 0.53407 | ns | fast | schematic | missed |
| first_stage_limiter_rest | at most 250 | 14.417 | nA | fast | schematic | met |
| headroom | at least 50 | -334.33 | mV | fast | schematic | missed |
| gain_stage_limiter_rest | at most 250 | 84.053 | nA | fast | schematic | met |
| early_stage_common_mode | at least 1.25 | 1.4779 |  | fast | schematic | met |
| gain_stage_common_mode | at least 1.25 | 1.3463 |  | slow | schematic | met |
| bias_startup | at most 2 | 0.99707 | us | fast | whole circuit, core extracted | met |
| bias_running | at least 0.3 | 0.47734 | V | fast | whole circuit, core extracted | met |
| model_grid_spread | at most 1.5 | 1.1989 | ns | fast | model fitted to block benches | met |
| trim_range | at least 18 | 20.465 | mV | slow sample 28 | schematic | met |
| trim_step | at most 0.15 | 0.15039 | mV | fast sample 23 | schematic | missed |
| trim_monotonic | at least 0.001 | 30.36 | nA | slow sample 10 | schematic | met |
| trimmed_offset | at most 0.3 | 0.12 | mV | fast vref=0.15 sample 29 | schematic | met |
| delay spread, stretch limit | at most 0.7 | 1.282 | ns | fast | - | missed (stretch) |
| input-referred noise, stretch limit | at most 250 | 74.219 | uV | fast vref=0.15 | - | met (stretch) |
| test-mode half-period over normal-mode delay at 10 mV overdrive, for the tracking goals | no limit | 1.2821 |  | tt | - | measured (stretch) |
| the same ratio at the slow corner | no limit | 1.2996 |  | slow | - | measured (stretch) |
| the same ratio at the fast corner | no limit | 1.2336 |  | fast | - | measured (stretch) |
| largest over smallest transconductance of the input stage at refs 0.15 to 0.95 V in 0.1 V steps | no limit | 1.3175 |  | tt | - | measured (stretch) |
| path probe: how much later the first receiver crosses zero after a 3 mV step than after a 100 mV step, worst of refs 0.15, 0.55, 0.95 V and both directions | no limit | 0.52525 | ns | tt | - | measured (stretch) |
| path probe: level of the first receiver under the 100 mV pre-step over its final level after a 3 mV step, largest | no limit | 30.095 |  | tt | - | measured (stretch) |
| path probe: how much later link 1 crosses zero after a 3 mV step than after a 100 mV step, worst of refs 0.15, 0.55, 0.95 V and both directions | no limit | 0.71355 | ns | tt | - | measured (stretch) |
| path probe: level of link 1 under the 100 mV pre-step over its final level after a 3 mV step, largest | no limit | 16.183 |  | tt | - | measured (stretch) |
| path probe: how much later link 2 crosses zero after a 3 mV step than after a 100 mV step, worst of refs 0.15, 0.55, 0.95 V and both directions | no limit | 0.83905 | ns | tt | - | measured (stretch) |
| path probe: level of link 2 under the 100 mV pre-step over its final level after a 3 mV step, largest | no limit | 9.163 |  | tt | - | measured (stretch) |
| path probe: how much later link 3 crosses zero after a 3 mV step than after a 100 mV step, worst of refs 0.15, 0.55, 0.95 V and both directions | no limit | 0.92992 | ns | tt | - | measured (stretch) |
| path probe: level of link 3 under the 100 mV pre-step over its final level after a 3 mV step, largest | no limit | 5.0278 |  | tt | - | measured (stretch) |
| delay at 10 mV overdrive from rest levels 5 to 400 mV on the far side of a 0.55 V reference, largest minus smallest | no limit | 0.82714 | ns | tt | - | measured (stretch) |
| delay from the DC trip level of 30 mV at 0.5 MHz and 300 mV at 10 MHz about 0.55 V, both directions from rest at a peak, largest minus smallest | at most 1 | 2.2647 | ns | slow | - | missed (stretch) |
| the same sines timed from the input's crossing of the reference, largest minus smallest | at most 1 | 2.5071 | ns | slow | - | missed (stretch) |
| trimmed offset, stretch limit | at most 0.1 | 0.12 | mV | fast vref=0.15 sample 29 | - | missed (stretch) |
| input-referred noise of a single trim decision, output noise at the comparator's input over the chain's bandwidth divided by its gain, .noise estimate on the schematic | no limit | 303.43 | uV | tt vref=0.15 | - | measured (stretch) |
| the same over the root of the samples in the search's majority decision | no limit | 54.498 | uV | tt vref=0.15 | - | measured (stretch) |

startup runs from the rise of test_en to the third edge of the test-mode oscillation (bench tstart),
not from power-up; bias_startup and trim_reference_settle time the start from the supply ramp.
The tracking goals came to 1.37% (ratio_shift_slow_pct) and 3.78% (ratio_shift_fast_pct), against 10%.
The delay rows are measured by 90 short transients a corner at a 20 ps step. Halving it moved them by
under 0.005 ns on the schematic, and by 3.6 ps on the extracted core at slow transistors, 85 C and
1.14 V, where the row has least room (design notes). The model rows come from the real-number model,
fitted at each corner to block benches, with the chain's bench on the extracted chain. The seq rows
come from the RTL and the model in Icarus and from the routed sequencer. The flow's KLayout DRC also
reported 12 items of the kit's chip-level density rules (global and 800 um window densities), which the
flow's reader prints apart and does not count as violations of the 140 um block. The stretch row
trim_reference_settle gives the time after the supply ramp at which the trim DAC carries its full
weight: 58.3 to 71.4 us over the corners.

In the same run the dly bench on the extracted core, with ec_trim at mid-code, gave these figures at
every crossing that the configuration runs. A design-time run of dly at each of the other crossings of
tt, ss and ff with 1.14 and 1.32 V and -20 and 85 C gave 0.978 to 1.329 ns (design notes, "Delay
spread at 85 C on the lowest supply").

| Figure | tt | slow | fast | fast, 1.14 V | slow, 85 C, 1.14 V | tt, 85 C, 1.14 V | Unit |
|---|---|---|---|---|---|---|---|
| delay spread (delay_variation) | 1.152 | 1.149 | 1.282 | 1.346 | 1.486 | 1.400 | ns |
| delay at 10 mV (delay_10mv) | 3.346 | 3.633 | 3.292 | 3.491 | 4.107 | 3.764 | ns |

The probe bench of the same run gives, for each node along the signal, how much later it crosses zero
after a 3 mV step than after a 100 mV step (ns, the range over refs 0.15, 0.55 and 0.95 V and both
directions), and in brackets its L/s, its level under the 100 mV pre-step over its final level after
the 3 mV step. Most of the spread is still made at the first receiver, which the input stage drives
from about 27 to 32 times the 3 mV signal's level.

| Corner | first receiver | link1 | link2 | link3 | link4 | link5 | decide |
|---|---|---|---|---|---|---|---|
| tt | 0.46-0.53 (27-30) | 0.65-0.71 (12-16) | 0.77-0.84 (6.8-9.2) | 0.86-0.93 (3.7-5.0) | 0.93-1.00 (1.8-2.4) | 0.97-1.04 (1.1-1.3) | 0.98-1.06 (1.0) |
| slow | 0.40-0.52 (26-28) | 0.60-0.66 (13-14) | 0.71-0.77 (7.4-8.3) | 0.80-0.86 (4.1-4.7) | 0.87-0.93 (2.0-2.3) | 0.91-0.97 (1.1-1.2) | 0.92-0.99 (1.0) |
| fast | 0.57-0.62 (27-32) | 0.75-0.81 (13-17) | 0.89-0.94 (7.1-9.4) | 0.99-1.03 (3.7-4.9) | 1.06-1.11 (1.7-2.2) | 1.10-1.15 (1.1-1.2) | 1.11-1.17 (1.0) |

The spec group of `echo_comp` took 3417 s of wall time and its four planted faults 878 s, so
the 30 minutes aimed at are not met on this machine: the analysis time of the deck benches alone is
about 48 minutes of 8 cores before the faults' stage. `signoff run --release` was not run on
this landing.

![Delay against overdrive at the three corners](doc/delay_vs_overdrive.png)

The plot was drawn by the commands of `make plots` (`tools/plot_delay.py`) from the dly tables of the run above, with
the core extracted. The datasheet (`doc/datasheet.rst`) has the other curves.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| inp | input | signal, compared with ref |
| ref | input | reference level, 0.15 to 0.95 V |
| ibias | input | 10 uA bench current into the pin, which sits one V_GS (about 0.42 V) above vss |
| test_en | input | high closes the test loop |
| out | output | high while inp is above ref, drives 50 fF |
| t8 to t0 | input | trim code at CMOS levels, t8 the most significant bit; a higher code raises the trip point, and mid-code is 256 |

## Cells

| Cell | Source | Function |
|---|---|---|
| ec_bias | cells/ec_bias.sch | bench current into unit-device gate voltages vbn and vbp, with a cascode branch and its start-up device |
| ec_input | cells/ec_input.sch | N and P weak-inversion pairs on four-unit tails, Wilson constant-gm compensation, folded summing with common-mode compensation; the upper fold nodes are brought out as trim_p and trim_n |
| ec_trim | cells/ec_trim.sch | nine-bit current-steering trim DAC sinking from the upper fold nodes: seven thermometer segments and six binary weights of a 0.3/80 unit, its own reference from one bias unit, and returns of the mid-code current |
| ec_limamp_first | cells/ec_limamp_first.sch | first chain stage, small receiver diodes and pair for a fast receiver node |
| ec_limamp_early | cells/ec_limamp_early.sch | second and third chain stages, larger input devices for offset, sources of four 3/0.5 fingers |
| ec_limamp | cells/ec_limamp.sch | limiting current amplifier: diode inputs, pair limited by its 30 uA tail, folded cascode outputs from sources of four 3/0.5 fingers, diode-stack limiters between the inputs |
| ec_chain | spice/ec_chain.spice, layout/ec_core.tcl | ec_limamp_first, two ec_limamp_early and three ec_limamp |
| ec_icomp | cells/ec_icomp.sch, layout/ec_core.tcl | difference mirror and Traff current comparator |
| ec_outbuf | cells/ec_outbuf.sch | inverter chain for out and outb |
| ec_tloop | cells/ec_tloop.sch | production test loop, open in normal mode |
| echo_comp | spice/echo_comp.spice | top level, with estimated wire loads between the cells |
| echo_comp_schematic | build/spice/echo_comp_schematic.spice, written by make | the top level with the chain from its stage schematics and the comparator from its sheet, for the offset and noise benches |
| ec_seq | rtl/ec_seq.sv | test-mode sequencer: counts the loop's osc edges over a window of clk cycles and raises pass or fail against win_lo and win_hi. On cal_start it searches the trim code trim[8:0] on the comparator's own output and raises cal_done |
| ec_seq_cosim | rtl/ec_seq_cosim.sv | ec_seq with one input and one output vector, for d_cosim in the func bench |
| ec_seq_cal_cosim | rtl/ec_seq_cal_cosim.sv | one ec_seq with its trim code, for d_cosim in the cal bench |
| ec_model | model/ec_model.sv | real-number model of the comparator, its test loop included, with parameters from the model bench |

Every leaf cell is a wired schematic with a symbol. The signal runs from the input pins on the left to
the output pins on the right, rails and most bias lines are labels, each device has its size beside it
and the reasons stand in note blocks. The wire loads that stand for the planned routes are `cparasitic`
elements, which LVS leaves out in the drawn cells. The Makefile netlists every cell with xschem.

## Layout

The chain and the current comparator are drawn by one Magic script, `layout/ec_core.tcl`, from the
kit's sg13_lv_nmos and sg13_lv_pmos generators. It reads W, L and the finger count of every device from
the netlisted schematics, so a resized cell is redrawn by `make layout`, and it stops with an error
where a device's type or nets differ from its floorplan table or a finger leaves the 10 nm grid. It
takes the chain's stage order from `spice/ec_chain.spice`. Each chain stage has one NMOS
row, with the input diodes and limiters at the input end, the pair under the PMOS sources and the tail
and cascode bias under the cascodes. The PMOS sources and cascodes sit in an n-well with its own tap
ring, aligned to the output end, as tall as its own fingers, and the whole stage sits inside its own
substrate ring. Both rows drop
into one link channel between them, the NMOS row in metal2 and the PMOS row in metal4, so a stage's
output and the next stage's input share one straight metal3 track. The input pair, the PMOS sources and
the input diodes are interleaved ABBA with a dummy at each end of the group, and each cascode sits whole
between dummies. The six stages sit in one row along the signal, with bias and supply tracks running
through, and jog between stages of unequal PMOS rows. The p and n links run on the same layers with
the same number of drops.

![Drawn chain](doc/ec_chain_layout.png)

![Drawn current comparator](doc/ec_icomp_layout.png)

The pictures are drawn by `make layout-plot` (`tools/plot_layout.py`). Each drawn cell has its own
configuration of kind analog with one row, and `signoff/echo_comp.toml` keys both by their layout, so
every whole-circuit bench simulates them as extracted, without the schematic wire loads. LVS compares
against netlists that xschem writes with `lvs_ignore` set, which leaves out those loads (`cparasitic`,
marked `lvs_ignore=open`).

The figures below come from the same `make test` run of commit 277aee6, on the extracted layout
(capacitance only). Both configurations gave SIGNOFF PASS: no DRC error in the kit's KLayout deck, an
LVS match (90 devices and 8 ports for the chain, 12 devices and 7 ports for the comparator), and the
planted fault `layout_crossed_links` (the links between stages crossed) caught by LVS. The chain covers
4772 um2 with 277 fF of wiring capacitance in all, and the comparator 891 um2 with 52 fF.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| chain_delay_3mv | at most 10 | 2.325 | 2.258 | 2.451 | ns |
| icomp_decide | at most 4 | 0.845 | 1.080 | 0.737 | ns |

The limits are the chain's and the comparator's shares of the planned delay at 10 mV. Halving the time
step moved chain_delay_3mv at fast by 0.0001 ns, and icomp_decide at slow by 0.001 ns, in the runs
recorded in the design notes, on an earlier layout. In the same run chain_step gave a spread of 0.84
to 0.93 ns between its 3 mV and 100 mV steps. The design notes give the wiring capacitance node by
node for an earlier layout of the chain; this run's extraction was not read node by node.

## Tools

The project needs ngspice 45 with its XSPICE code models, xschem, Magic, KLayout, Icarus Verilog,
Verilator with g++, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and the
IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the
specification. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make netlists` | netlists every cell with xschem and builds the sequencer's d_cosim libraries `build/cosim/ec_seq_cosim.so` and `build/cosim/ec_seq_cal_cosim.so` with Verilator (vlnggen) |
| `make sim` | netlists the cells and runs the func bench at the typical corner |
| `make flow` | takes `rtl/ec_seq.sv` through the stock OpenROAD flow for ihp-sg13g2 (`flow/run.sh`, `flow/config.mk`, `flow/ec_seq.sdc`) into `build/flow/` and prints its slack and violations (`flow/figures.py`) |
| `make plots` | draws the datasheet's curves from the last sign-off run (needs matplotlib) |
| `make sine-record` | runs the model on the sine bench's two sines and a grid of sines from 30 to 300 mV and 0.5 to 10 MHz, and writes the grid to `doc/sine_record.rst` |
| `make layout` | draws ec_chain and ec_icomp with Magic into `build/layout/` from the sizes in the netlisted schematics |
| `make layout-plot` | draws `doc/ec_chain_layout.png` and `doc/ec_icomp_layout.png` from that GDS with KLayout (`$PYTHON_EXE`) |
| `make test` | netlists the cells, runs the unit tests of the measurement scripts, draws the core, runs `signoff run` whole on every configuration in `signoff/` (`ec_chain.toml`, `ec_icomp.toml`, then `echo_comp.toml`), then prints each bench's analysis time and the pending list |

`.ci/run` calls `make test`.

## Benches

Every bench is a plain ngspice deck in `benches/`. Signals come through 50 ohm with 0.1 ns edges, the bias
from a 10 uA bench source, and out carries 50 fF. `benches/edges.py` turns the waveforms of func, dly,
inp_step, chatter, probe and rest into figures, and `tests/` holds its tests. The whole-circuit benches
simulate the chain and the comparator as extracted. ofs, nse and ofs_shift simulate
`echo_comp_schematic`, since the specification holds offset and noise on the schematic.

| Bench | Figures | What it runs |
|---|---|---|
| func | errors | steps of 3 and 100 mV both ways at refs 0.15, 0.55 and 0.95 V; missed, wrong and extra decisions. Then the sequencer (Verilator through d_cosim, 40 MHz bench clock, 16-clock window) runs the test mode at 0.55 V with the tester's switch open: first with a wide window, then with windows one edge either side of the count. A wrong verdict, a missing done, a missing run, or a count more than one edge from the bench's own count of out edges in the window adds errors or fails the figure. The sequencer runs at a 100 ps step |
| dly | variation_ns, delay_10mv_ns, rise_spread_ns, fall_spread_ns | 3, 5, 10, 30 and 100 mV both ways at refs 0.15 to 0.95 V in 0.1 V steps, each crossing a transient of its own from the operating point with the input 100 mV on the other side, ending 10 ns after the step, 20 ps maximum step |
| dly_trim | variation_ns, delay_10mv_ns | the steps of dly at refs 0.15, 0.55 and 0.95 V with the trim code at 0 and at 511; at each code and ref a source in the reference path cancels the code's shift, set from a coarse sweep and corrected by two fine sweeps with it in place, and the steps are taken about the trip |
| pwr | power_mw | supply current with the bench current, times 1.2 V, 10 MHz steps at 0.55 V |
| ofs | offset_mv, residual_mv, trim_code | a coarse DC sweep to find the trip point at mid-code, then sweeps up and down over 8 mV around it in 0.1 mV steps, one mismatch sample a run. Then the same run trims: the trim gain from the first receiver at two codes and two input levels, the code pair that brackets the reference at DC, the nearer code, and sweeps up and down over 1 mV in 10 uV steps for the residual |
| nse | noise_uv, decision_noise_uv, majority_noise_uv | `.noise` at the trip point, 0.5 to 10 MHz, referred to inp; then the output noise at the comparator's input from 1 kHz to 10 GHz over the low-frequency gain, for one decision of the trim search, and over the root of the 31 samples of its majority |
| inp_dc | overlap_mv, gm_ratio, gm at each ref, gm/I and V_GS of each input device | input stage and bias alone, common mode swept from 0 to vdd, and the transconductance from inp to the output current at refs 0.15 to 0.95 V |
| chatter | extra_edges, noisy_extra_edges | 2 us at the trip point, two periods of a 3 mV sine at 0.5 MHz, then inp and ref stepped together through the pair hand-over and back while the Wilson currents and the comparator's follower node are watched for ringing; then the same with a seeded random input of the `.noise` rms |
| tstart | start_ns | test_en raised and inp released, time to the third out edge |
| tloop | ratio, window_ns, gate resistances | 10 mV delays at 0.55 V, then ten test-mode periods, 20 ps maximum step; the transient pauses before test_en rises and runs on for 30 half-periods of 1.5 times the slower measured delay |
| inp_step | step_variation_ns | input stage into the first chain stage's schematic, zero crossing of the differential current, short transients as in dly |
| limamp_rest | limiter currents, input excursions, early_ratio, gain_ratio | stage schematics held by the input stage's pre-step, each limited stage loaded by its next receiver and the rest of the chain; the next receiver's common mode over the limit of a limited stage |
| probe | NODE_spread_min_ns, NODE_spread_max_ns, NODE_ls_min, NODE_ls_max | whole circuit, 3 and 100 mV both ways at refs 0.15, 0.55 and 0.95 V as in dly; for the first receiver, links 1 to 5 and the comparator's input, how much later its differential voltage crosses zero after 3 mV than after 100 mV, and its level under the pre-step over its final level at 3 mV (L/s) |
| rest | delay_from_Nmv_ns, rest_spread_ns | whole circuit, a 10 mV step from rest levels 5 to 400 mV on the far side of a 0.55 V ref, both ways |
| sine | delay_trip_CASE_ns, delay_ref_CASE_ns, sine_spread_ns, sine_ref_spread_ns | whole circuit, 30 mV at 0.5 MHz and 300 mV at 10 MHz about a 0.55 V ref, both ways, each from rest at a peak; timed from the DC trip level found in the same run and from the ref; breakpoints every 40 ps around the crossing |
| ofs_shift | each device's offset for a 5 mV threshold shift, threshold_sigma_mv | design time only, run by `signoff sim`: one device at a time of the input stage and stages 1 to 3, weighted by the kit's mismatch coefficients |
| bias_start | settle_us, vbp_drop_v, trim_reference_settle_us, trim_reference_share_5us_pct | 1 us supply ramp, and a second comparator released from the dead bias state; bias and supply current settling over 4 us; then a second run from the same start to 150 us, at most 20 ns a step, in which one 64-unit segment of the trim DAC is followed to within 1 % of its final current |
| chain_step | delay_3mv_ns, spread_ns | ec_chain alone, fed 25 uA +- 17.7 uA by bench sources and stepped by 0.9 and 17.7 uA both ways, into ec_icomp; to the zero crossing of its output currents |
| icomp_decide | decide_ns | ec_icomp behind one ec_limamp held limited and switched both ways; from the crossing of its input currents to cmp at half the supply |
| seq | failures, unknown_outputs | no corners: the self-checking Icarus bench of `rtl/ec_seq.sv` (`tb/ec_seq_tb.sv`, exact windows at every window length, dead, stuck and runaway loops, half-periods of 13 and 31 ns, a slow loop whose last edge comes after the window, reset and start during a run), the calibration around the real-number model (`tb/ec_seq_cal_tb.sv`, offsets over the trim range and past both ends, every trial code, its hold time and its decision, the final code against the ideal one, the code through a test-mode run and after reset, once noiseless and once with 0.2 mV rms of seeded noise) and a reset test that counts outputs still unknown after reset, the trim code included (`tb/ec_seq_reset_tb.sv`) |
| cal | residual_mv, cal_us, code_changed, code | the whole circuit with the sequencer through d_cosim at a 40 MHz clock: inp held at cal_offset (5 mV) from a 0.55 V reference through a calibration, a 16-clock test-mode window, then a ramp 2 mV either side of the held level at 4 uV/ns, up and down; the trip is the mean of the two inp levels where out passes vdd/2 (`benches/cal.py`) |
| flow | setup_slack_ns, hold_slack_ns, violations | no corners: `make flow`, worst slack of clk and osc over the slow and fast Liberty corners with a 5% derate, and routing DRC, antenna nets, KLayout DRC items and slew, cap and fanout violations of the routed sequencer |
| trim_dac | range_mv, step_max_mv, step_min_na, gain_055_mv | ec_trim over every code in Gray order with its outputs held at the fold nodes' voltage, referred to the input by the input stage's gm and fold-node current division at refs 0.15 to 0.95 V; 30 mismatch samples at every corner |
| headroom | margin_mv | operating points of the bias, input stage, stage cells and comparator at balance and limited; worst Vds - Vdsat of every current source and cascode of the input stage and the chain |

### Analysis time

ngspice analysis time of each deck bench in the same run, summed over its runs, as `make test` prints
it: 22976 s in all, about 48 minutes of 8 cores. The command benches (model, seq, flow) are not
in it. In this run the spec group of `echo_comp` took 3417 s of wall time and its four planted faults
878 s. The project's rows whose benches run longest (dly at the crossings of 85 C and 1.14 V,
dly_trim and cal) come first in the configuration, so that their runs start with the locked rows'.

| Bench | Runs | Analysis time (s) |
|---|---|---|
| bias_start | 3 | 864.1 |
| cal | 4 | 2166.8 |
| chatter | 3 | 135.9 |
| dly | 6 | 4294.6 |
| dly_trim | 2 | 1285.2 |
| func | 3 | 998.7 |
| headroom | 4 | 4.1 |
| inp_dc | 3 | 32.0 |
| inp_step | 3 | 287.2 |
| limamp_rest | 3 | 6.1 |
| nse | 9 | 15.8 |
| ofs | 270 | 4615.0 |
| probe | 3 | 333.3 |
| pwr | 1 | 46.4 |
| rest | 3 | 409.7 |
| sine | 3 | 635.5 |
| tloop | 3 | 561.9 |
| trim_dac | 90 | 5825.9 |
| tstart | 3 | 457.7 |

## Documents

- `doc/datasheet.rst`: the datasheet for the user of the IP, with its curves.
- `doc/model.rst`: the real-number model, its equations, its bench and its planted fault.
- `doc/design_review.rst`: the findings of the design reviews and what covers each.
- `doc/design_notes.rst`: failures met on the way, with cause and fix.
- `doc/attempts/`: the three recorded attempts behind each row that stands as out of reach, and a fourth for headroom.
- `doc/sine_record.rst`: the model's sine records, written by `make sine-record`.
