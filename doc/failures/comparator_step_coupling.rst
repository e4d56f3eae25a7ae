Bus coupling added to the threshold step
========================================

The comparator's gate bus first lay beside the bus of en, the phase whose rise steps the gate through a
10 fF capacitor to set the threshold. The extraction added 10.8 fF between the two, which doubled the
step and lowered the threshold, and the frequency at tt fell from 0.987 to 0.880 MHz (wake bench,
extracted boost network and comparator).

Fix: the gate buses lie between the input bus and the supply rails, and the coupling fell to 1.6 fF.
