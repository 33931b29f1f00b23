input_step_spread, second attempt: lower fold nodes and a higher receiver common mode
=====================================================================================

The lower fold sinks went to 21.2/2 um with a 0.8/3 drop, so that the lower fold nodes leave triode,
and an extra fold unit raised the receiver's common mode to 35 uA.

The inp_step bench on the schematic gave 0.45 ns at tt, 0.42 ns at slow and 0.50 ns at fast. The
extra fold units raised the offset sigma at 0.95 V by half, so they were taken out again, which left
0.51 ns at tt and 0.63 ns at fast. Halving the PMOS input pair (28.75/0.25) then gave 0.43, 0.39 and
0.53 ns, but the whole-circuit spread at slow rose from 1.39 to 1.44 ns around the pair hand-over,
and it was not kept.
