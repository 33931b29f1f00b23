headroom, fourth attempt: long uncascoded input tails
=====================================================

The input pairs' tail cascodes (XMtailncasc, XMtailpcasc) were taken out of a copy of the input
stage's netlist, so that each tail gets the whole drop between its rail and the pair's source node.
The tails were drawn 2 um long with four fingers, 11.2/2 um for the NMOS tail and 45.6/2 um for the
PMOS tail, which carry 34.3 and 38.3 uA at tt and 0.55 V against 36.4 and 38.1 uA with the cascodes. The
copy also ran with tails of the bias unit's length (8/1 and 24/1 um, four fingers). The headroom and
inp_dc benches ran on each copy at every corner.

========================= ============ ============ ============ ============
Figure                    Corner       cascoded     8/1, 24/1    11.2/2, 45.6/2
========================= ============ ============ ============ ============
headroom (mV)             tt           -304         -81          -92
headroom (mV)             slow         -242         -79          -96
headroom (mV)             fast         -346         -90          -90
headroom (mV)             fast, 1.14 V -332         -93          -92
overlap (mV)              tt           374          378          372
overlap (mV)              slow         170          174          174
overlap (mV)              fast         656          660          645
gm ratio                  tt           1.417        1.357        1.376
gm ratio                  slow         1.415        1.371        1.379
gm ratio                  fast         1.414        1.412        1.384
========================= ============ ============ ============ ============

Without the cascodes the row gains about 150 to 260 mV, and overlap and gm ratio hold or improve.
It still misses 50 mV by 129 to 146 mV. With the 2 um tails the tails themselves stay in triode where
both pairs conduct (-92 mV at 0.35 V, tt, for the NMOS tail), and the devices behind them are now as
deep: the Wilson
outputs (XMwilpc, XMwilnb, -77 to -90 mV), the upper fold sources (XMfoldup_p, XMfoldup_n, -72 mV at
slow) and at fast, 1.14 V the first chain stage's cascodes (-92 mV). Not kept, so offset and noise
were not run. The uncascoded tails let the output common mode current move by about 0.7 uA more over
refs 0.15 to 0.95 V at slow (41.5 to 51.3 uA against 42.3 to 51.0 uA).
