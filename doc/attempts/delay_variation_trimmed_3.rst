delay_variation_trimmed, third attempt: the smallest range
==========================================================

The range row asks for 18 mV at the highest gm, and the kept DAC gives 19.4 mV least at tt. A
design-time copy of ec_trim with an array diode of 36 unit fingers in place of 30 cut the unit, and
with it the offset that each end of the code cancels, by 17 % (trip shifts of -29.9 to +31.2 mV at
0.15 V). dly_trim at fast with the core extracted gave 1.667 ns at 1.32 V and 1.677 ns at 1.14 V,
against 1.752 and 1.726 ns for the kept DAC. The copy would miss the range row at every corner, so
it was not kept.

The spread falls with the size of the cancelled offset and no further. With a tanh pair of slope
voltage a (about 80 mV at fast) balanced by a current added behind it, the pair sits at X off its
balance at the trip, so the first receiver starts from tanh((X + 100 mV)/a) - tanh(X/a) on one
side and tanh(X/a) - tanh((X - 100 mV)/a) on the other, while the 3 mV signal falls by
sech^2(X/a). At X = 24 mV the levels are 0.62 and 1.03 of the tail current against 0.85 at X = 0,
and L/s on the slow side grows by about a third, which is the 0.2 to 0.3 ns seen. Any trim that adds
its current behind the pair does the same for the same offset, and an offset of the size of the
code's ends (four to six sigma of the untrimmed offset) cannot be cancelled there within 1.5 ns.
A trim that moves the pair's own balance (a voltage in the reference gate's path, or an unbalance
inside the pair) would keep the pre-step symmetric, and is the topology this row needs.
