delay_variation_trimmed, first attempt: the trim DAC as first built
===================================================================

The first ec_trim (steering switches straight on the upper fold nodes, unit about 32 nA, mid-code
returned by two 5/1 PMOS copies on vbp) was run in dly_trim at fast with the core extracted. The code
at either end moves the trip by 21 to 33 mV, which the offset source in the reference path cancels.

The first run set the offset source from a sweep taken with the source at zero. Because the code's
shift follows the input common mode, which the source moves, the steps then landed about 1 mV off
the trip at refs 0.15 and 0.95 V (the first receiver settled at +3.7 and -7.9 mV after +3 and -3 mV
steps at code 511, 0.15 V). That run gave 1.738 ns at 1.32 V and 1.779 ns at 1.14 V. The bench now
corrects the source from two fine sweeps with it in place, and gave 1.707 ns at 1.32 V and
1.690 ns at 1.14 V.

At code 511, ref 0.15 V and 1.14 V the common-gate devices carry 73 and 89 uA (upper) and 24 and
40 uA (lower) where mid-code gives 81 and 32 uA a side: the DAC's 18 uA of imbalance enters at the
upper fold, while at 0.15 V the P pair, whose drains fold into the lower nodes, carries the opposite
16 uA. The 3 mV step in the slow direction at each end comes 0.1 to 0.2 ns later than at mid-code,
and the 100 mV step in the fast direction 0.05 to 0.1 ns earlier.
