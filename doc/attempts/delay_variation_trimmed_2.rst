delay_variation_trimmed, second attempt: the kept trim DAC
==========================================================

The kept ec_trim has its own 4 um reference, 5.5/1 returns on vbp and 2 fF of route a side, which
brought the mid-code delay rows back to 1.349 ns at fast and 1.476 ns at fast and 1.14 V. In
dly_trim at fast with the core extracted it gave 1.752 ns at 1.32 V and 1.726 ns at 1.14 V, against
1.707 and 1.690 ns for the first DAC, because its range is a little wider (trip shifts of -31 to
+33 mV at 0.15 V).

The worst cases are the same as in the first attempt. At each end of the code the 3 mV step in one
direction comes 0.1 to 0.3 ns later than at mid-code and the 100 mV step in the other direction 0.05
to 0.1 ns earlier, at every reference (at 0.95 V, 1.32 V and code 511, 4.35 ns rising against
3.81 ns falling). The effect follows the size of the offset that the code cancels, not the
references at which the pair that carries it folds into the DAC's own nodes: at 0.95 V the N pair
folds into the upper nodes with the DAC and the spread is as wide as at 0.15 V. The pair runs about
X off its balance at the trip, so its 100 mV pre-step is 100 + X on one side and 100 - X on the
other, and its gain for the 3 mV step is lower on one side of its tanh.
