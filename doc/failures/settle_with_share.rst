Settling gate closed with SHARE
===============================

A second cut closed the settling gate two gates after SHARE, from SHARE's own gate, so that T reached
Vc within the first delay of SHARE and the zero switch could close at x5 on a settled T. The ready time
met its aim, 133 ns at slow, 91 ns at tt and 74 ns at fast (wake bench, `signoff sim`, extracted boost
network and comparators). But both gates then closed on the whole difference between C1 at VDDA and a
cleared C2, and their current returned through the 60 um C1 bottom switch alone: the bottom plate went
0.19 V below VSSA at tt and 0.27 V at fast in the same runs, against the headroom limit of 0.3 V.
That switch could not simply grow, since its gate falls at the crossing before STACK closes, and the
break there had already shrunk from 0.16 to 0.10 ns at fast.

Fix: the settling gate closes one delay after SHARE, as before. SHARE itself is an lvt gate of 8 and
24 um, and a second C1 bottom switch of three 30 um fingers on SHARE's own gate carries the sharing
current, away from the crossing, while the 30 um switch on the C1 bottom gate carries CHARGE. The
bottom plate now stays within 0.03 V of VSSA at slow and 0.06 V at fast (wake bench, as above).
