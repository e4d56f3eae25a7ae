Supply bench started with comparator A already tripped
======================================================

Once SHARE ended on a timer, the supply bench at slow failed its own settling check: the second period
at 1.62 V was 0.86 ns shorter than the later ones. The bench starts from initial conditions with half A
stacking, but the operating point left comparator A's input gate, a floating node between two
capacitors, near VSSA. A tripped at once, half A ended at time zero, and half A's first idle half started
from a state the cycle never has.

Fix: the operating cycle also sets A's gate to the level it has at that moment of a steady cycle,
0.6355 VDDA (wake bench, tt). The supply figure at slow then read 1.22 %/V with its periods settled
(supply bench, slow, schematic comparator, extracted boost network).
