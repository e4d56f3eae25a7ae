Drawn comparator too slow in the core
=====================================

The first comparator layout ran every net on full-length metal 3 buses above and below one device row,
with the gate buses lifted above the input capacitor. Its extraction put about 45 fF on the two starved
stage outputs, against a few femtofarads in the schematic. In the core the comparator then took 24 ns
from its trip to its output at 1.62 V and 16 ns at 1.98 V, and the supply figure at slow became
-4.1 %/V (wake bench at both supplies, slow, 27 C, extracted boost network and comparator).

Shortening each bus to its own connections, moving the devices on the stage outputs together and
bringing the gate buses down beside the row cut those loads to 26 fF on first and 14 fF on second,
which was not enough.

The comparator was then drawn again in four rows, with each stage in one column and its outputs on
short metal 1 in the gap between the PMOS and NMOS rows. That cut the wiring to 4.9 fF on first and
2.9 fF on second, of which about 1.8 and 1.0 fF lie inside the generated devices. The supply figure at
slow became 2.45 %/V against the schematic's 1.77 %/V and the limit of 2 %/V (supply bench, slow,
extracted boost network and comparator, `signoff sim`). With the wiring of first and second scaled down
to what the devices carry on their own it still read about 2.02 %/V, so no routing of these devices
meets the row. The main configuration keeps simulating the comparator's schematic, and the circuit
needs more room on the supply row at slow before its drawn comparator can stand in.

Once SHARE ended on a timer the schematic's figure at slow fell to 1.22 %/V, but the same drawn
comparator still read 2.05 %/V there, with the period now rising with the supply (supply bench, slow,
extracted boost network and comparator). The extraction does not only slow the stage. It turns the
sign of the supply figure, so the drawn comparator waits on a change of the stage itself rather than
of its wiring.
