headroom, first attempt: fold sinks and the first stage's tail
==============================================================

The fold sinks went to 21.2/2 um with a 4/2 diode and the lower fold drop to 0.8/3 um. The sinks went
from -108 to +14 mV at slow and to +40 mV at fast, 85 C, 1.14 V (headroom bench, schematic). With the
smaller first-stage devices the first stage's tail went from -50 mV to over 60 mV at tt, at slow and
at 1.14 V, but it stands at -4 mV at fast, where the receiver sits lowest.

The worst devices were left as they were: the input pairs' tail cascodes. Wherever both pairs
conduct, a tail and its cascode share about 0.15 V, and 50 mV over their vdss of about 0.2 V each
would need about 0.68 V more over the two tails, which would open a dead zone in the middle of the
reference range, where the overlap row has 91 mV (170 mV with the four-unit tails).
