=========== =========== =========== =========== =========== ===========
Amplitude   0.5 MHz     1 MHz       2 MHz       5 MHz       10 MHz
=========== =========== =========== =========== =========== ===========
30 mV       2.84-3.26   2.95-3.15   3.00-3.10   3.03-3.06   3.03-3.04
100 mV      2.99-3.11   3.02-3.07   3.03-3.05   3.03-3.03   3.00-3.00
300 mV      3.03-3.06   3.03-3.04   3.02-3.02   2.98-2.98   2.94-2.95
=========== =========== =========== =========== =========== ===========
