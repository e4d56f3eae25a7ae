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

Once SHARE ended on a timer the schematic's figure at slow fell to 1.22 %/V and the drawn comparator
read 2.05 %/V there. With the break cells' reset PMOS back at 0.15 um it read 1.91 %/V, with the period
falling as the supply rises, and five mismatch samples at slow gave 1.80 to 2.08 %/V (supply bench,
slow, extracted boost network and comparator, `signoff sim`). The drawn stage output adds about 4.8 ns to
each crossing at 1.62 V and 3.4 ns at 1.98 V, since the starving current that slews it rises with the
supply.

Two changes cut the stage's share of the figure. The preset's hold device on first went from 2 um to
0.5 um wide, which took about 1.2 fF off that node and gave 1.77 %/V. The gates then go 0.20 V below VSSA as the
preset clears T at fast, against 0.17 V with the wide device. The starving sources went from 0.9
to 1.35 of the replica's current (1.8 to 2.7 um wide), which gave 1.79 %/V alone and 1.69 %/V with the
narrower hold device, both on the extraction edited by hand. Drawn and extracted with both changes, the
comparator gives 1.66 %/V at slow and 1.55 to 1.77 %/V over the five mismatch samples, and the main
configuration now simulates it. The active current at tt rose from 54.9 to 57.0 uA.
