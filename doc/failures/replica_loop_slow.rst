Replica bias loop unstable at slow
==================================

The replica bias loop (amplifier, starving PMOS of the replica, Miller capacitor with a nulling
resistor) had 53 degrees of phase margin at tt but -1 degree at slow (ss, 1.62 V, -20 C) in the
bias_loop bench (Tian probe at the amplifier output, schematic), and the start-up bench at slow did not
settle in 4 us. A larger Miller capacitor and nulling resistor brought slow to 57 degrees, but the
margin fell again to between -47 and 13 degrees once the comparator units were made faster.

The operating point showed the cause: at slow the replica's 0.42 um input PMOS, with its gate at
VDDA/2, could barely carry the unit current, so the starving PMOS sat in triode with 65 mV across it and
the loop lost its gain through vbp. The fix widened the input PMOS of the replica and of every
comparator unit to 1 um. With that, a 0.6 pF Miller capacitor and about 90 kOhm of nulling resistance
give margins near 100 degrees at every corner, and the bias settles within the row at slow; the sign-off
run gives the figures.
