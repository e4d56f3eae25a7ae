Replica bias loop unstable at slow
==================================

With a 0.3 pF Miller capacitor and a 28 kOhm nulling resistor, the replica bias loop had 53 degrees of
phase margin at tt but -1 degree at slow (ss, 1.62 V, -20 C), from the bias_loop bench (Tian probe at
the amplifier output, schematic). The start-up bench at slow did not settle in 4 us. At slow the
replica's starving PMOS has little transconductance, so the resistor no longer cancels the Miller
capacitor's right-half-plane zero.

Fix: a 1 pF Miller capacitor and about 90 kOhm of nulling resistance. The margin is then 108, 57 and
117 degrees at tt, slow and fast, and the bias settles in 1.07 us at slow.
