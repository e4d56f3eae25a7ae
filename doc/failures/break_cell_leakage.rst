Break cells leak in power-down
==============================

The sign-off run of the timed SHARE showed a power-down current of 218 nA at fast, against 9.3 nA
before (powerdown bench, fast, 1.98 V, 85 C). Each half's two break cells have their inputs high in
power-down, so the PMOS that resets their slow node is off, and at 1 um wide and 0.15 um long it leaks
57 nA at that corner (an operating point with each block on its own supply source, and the devices'
drain currents). The four cells draw 226 nA of it.

A 0.5 um long PMOS brought power-down back to 9.5 nA, but as the input fell it no longer caught the slow
node, which the weak pull-down's channel charge then pushed 0.31 to 0.32 V below VSSA at tt and fast
(headroom bench, 1 um and 0.42 um wide). The 0.15 um device was kept. Power-down is within its 500 nA
limit at 218 nA, and a break cell with a larger capacitor on its slow node, which would allow a weak
reset, is not yet drawn.

The fix keeps the 0.5 um reset PMOS and changes the break load instead. The load was an NMOS gate to
VSSA, which is depleted once the slow node is low and so gave little capacitance just where the
pull-down's kick lands. It is now a PMOS of the same size with its gate on the slow node and its body on
VDDA, which is inverted there. Power-down at fast is 9.5 nA, of which the phase logic draws 2.8 nA and
the replica bias 6.1 nA (powerdown bench, fast, drawn comparator and boost network, `signoff sim`). In the
headroom bench at fast the break cells' slow nodes stay within -0.15 V and +0.20 V of the rails, and the
wake bench's smallest break at fast is 0.16 ns as before.
