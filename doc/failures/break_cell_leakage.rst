Break cells leaked in power-down
================================

The sign-off run of the timed SHARE showed a power-down current of 218 nA at fast, against 9.3 nA
before (powerdown bench, fast, 1.98 V, 85 C). Each half's two break cells have their inputs high in
power-down, so the PMOS that resets their slow node is off, and at 1 um wide and 0.15 um long it leaked
57 nA at that corner (an operating point with each block on its own supply source, and the devices'
drain currents). The four cells drew 226 nA of it.

Fix: that PMOS is 0.5 um long. Power-down is 9.5 nA at fast, and the smallest break at fast is
unchanged at 0.15 ns (wake bench).
