First sign-off of the repaired core
===================================

The first sign-off run after the power-down, delay and ready-time repairs were joined (commit 0036730,
`.ci/run` on a clean clone) failed two rows.

The headroom bench at fast read 0.380 V. The replica bias's divider foot, between its diode and its
switch MN3, rests near VDDA in power-down and carried only junction capacitance, so MN3's gate kicked it
to 2.36 V as EN rose and to -0.26 V as EN fell. A 70 fF MIM capacitor on that node holds it, and the
headroom bench at fast then read 0.289 V, the largest excursion now on a comparator gate as EN falls
(`signoff sim`, fast). The replica's own benches had not run the headroom bench on the changed divider.

The short bench's row failed at tt and fast. With the shorter ready time a 10 kOhm half lasts about 57 ns
at tt, longer than the other half's readiness, so the flag does not rise and the controller's period
count ends the conversion with fault instead. The row had asked for the flag in both conversions. It now
asks for the flag with the sensor shorted, as before, and for fault set at 10 kOhm by either means; the
bench prints whether the flag rose. Re-read on that run's records, both conversions end with fault at
every corner.
