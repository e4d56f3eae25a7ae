Zeroed threshold moved with the supply because SHARE had not settled
====================================================================

The comparators are zeroed against their own T node while SHARE holds it at Vc. At 1.62 V the small
SHARE gate (0.5 um NMOS, 1 um PMOS) is weak near mid-rail, and T was still 0.007 VDDA above Vc when
zeroing ended: 0.5625 VDDA against 0.5557 VDDA at 1.98 V (wake bench at 1.62 and 1.98 V, fast, 27 C,
schematic). The threshold followed it, and the period moved by +3.3 %/V.

Fix: a wide lvt transmission gate (4 um NMOS, 8 um PMOS) joins T to C2's top plate 40 ns after SHARE
starts, once little charge is left to move, so the sharing current stays limited by the small gate. T
now reaches Vc within 0.0001 VDDA at both supplies.

That held at fast. At slow and 27 C T was still 1.80 mV above C2's top plate as the settling gate began
to open at 1.62 V and 0.38 mV at 1.98 V, and 5.8 mV at slow and -20 C (wake bench, ready-time post,
extracted boost network and comparators). The faster SHARE path of the design notes settles it at every
corner (the note on the supply figure once SHARE settles).
