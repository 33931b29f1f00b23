headroom, second attempt: shorter chain cascodes
================================================

Every chain stage's cascodes went to 8/0.2 um, to move the split of vdd less the next receiver
toward the sources. The chain's sources gained 40 mV at slow and the cascodes lost 30 mV, and the
delay spread at fast, 85 C, 1.14 V over refs 0.15, 0.55 and 0.85 V rose from 1.55 to 1.61 ns on the
schematic. Not kept.
