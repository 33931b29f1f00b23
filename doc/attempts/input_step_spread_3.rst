input_step_spread, third attempt: input transconductance
========================================================

The input tails went from two to four bias units, the fold sources to 62/1 um and the common-gate
devices to 4/0.15 um (ng = 2), which doubles the pairs' gm and raises the receiver's common mode to
about 50 uA. The design notes give the steps, each costed by the ofs_shift deck.

The inp_step bench on the schematic gave 0.49 ns at tt, 0.50 ns at slow and 0.53 ns at fast, against
0.59, 0.51 and 0.73 ns before. The input stage still hands the first receiver about 27 times the
3 mV signal's level under the 100 mV pre-step, so the receiver and the lower fold nodes cross zero
about 2.6 time constants later at 3 mV than at 100 mV. 0.53 ns at fast puts their time constant near
0.2 ns, against the 0.17 ns that 0.45 ns needs. With an ideal source in place of the input stage the
receiver reaches about 0.13 ns in a design-time AC probe, and the rest is the input stage's output
capacitance of about 23 fF a side, half of it the common-gate drains. A shunt on the receiver cannot
help, since it needs about 200 mV between passing the 3 mV signal and taking the pre-step, where the
receiver swings 5 to 7 mV.
