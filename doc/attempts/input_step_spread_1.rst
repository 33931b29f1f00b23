input_step_spread, first attempt: smaller receiver
==================================================

The first chain stage's receiver diodes went to 1.5/0.5 um and its pair to 8/0.25 um, and the input
stage's common-gate devices to 6/0.15 um, to cut the receiver node's time constant (0.39 ns at fast
before, mostly the 4/1 diode gates and the 16/0.25 pair).

The inp_step bench on the schematic (``signoff sim signoff/echo_comp.toml inp_step``) gave 0.57 ns
at tt, 0.50 ns at slow and 0.65 ns at fast, against 0.70 ns at tt before and the row's 0.45 ns.
The smaller receiver raised the offset sigma, and the first stage later went back to 2/0.75 diodes
and an 8/0.25 pair.
