headroom, third attempt: wider cascode gate diodes
==================================================

A wider cascode gate diode (1.5/1 and 2/1 um) in every chain stage moved the split toward the
cascodes. The delay spread at fast, 85 C, 1.14 V over refs 0.15, 0.25 and 0.65 V rose from 1.50 to
1.59 and 1.81 ns on the schematic. Not kept. The chain's source and cascode share vdd less the next
receiver, which the limited side lifts to about 0.8 V, so the margin needs a change of topology (a
lower receiver at the cost of stage gain), and the input tails need uncascoded tails with their own
compensation, which the overlap cannot pay for.
