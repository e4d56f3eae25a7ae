Drawn comparator too slow in the core
=====================================

The first comparator layout ran every net on full-length metal 3 buses above and below one device row,
with the gate buses lifted above the input capacitor. Its extraction put about 45 fF on the two starved
stage outputs, against a few femtofarads in the schematic. In the core the comparator then took 24 ns
from its trip to its output at 1.62 V and 16 ns at 1.98 V, and the supply figure at slow became
-4.1 %/V (wake bench at both supplies, slow, 27 C, extracted boost network and comparator).

Shortening each bus to its own connections, moving the devices on the stage outputs together and
bringing the gate buses down beside the row cut those loads to 15 to 20 fF each, which was not enough.
The comparator therefore stays a schematic in the whole-circuit benches. It is drawn, and signed off on
its own with DRC, LVS and its headroom row, but the whole circuit does not yet simulate its extraction.
The stage outputs need short local wiring rather than buses.
