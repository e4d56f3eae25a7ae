Benches that still assumed the comparator's schematic
=====================================================

Once the main configuration simulated the drawn comparator, two parts of the sign-off run failed
(`.ci/run` on a clean clone of d9b0350).

The hold bench compares each comparator's gate with an observer, a copy of the comparator whose zero
switch cannot leak. The copy was still made from the schematic netlist, and with the extraction in the
core its gate rested 7.2 mV from the core's while both zeroed, against the 0.05 mV that the post allows,
so the post failed. The copy is now made from a flat Magic extraction of the drawn comparator with the
sign-off's extraction settings (`layout/extract.tcl`, `ensora/observer.py`). Its devices and its
capacitances between each pair of nets equal those of the sign-off's own extraction, and the bench gives
0.0087 mV at fast.

The planted fault that puts the second stage's foot switch on the bias enable (then named vbn, now run)
patched only the schematic, which the core no longer simulates, so the active current did not move and
the fault went uncaught. The patch now makes the same slip in the layout script, and the fault's build
step draws the layout again. The extracted core then draws 64.2 uA at tt against the 60 uA limit.

The replica bias that halved the starving current also shrinks the fight. At the operating point of one
idle comparator with the second stage's foot on run, it draws 4.9 uA more at tt, against 8.7 uA more
before (schematic), which would leave the core near 54 uA, inside the limit. The planted fault has not
been run again.
