Switch step scattered at the default tolerance
==============================================

At the default reltol of 1e-3 the auto-zero bench at tt read the step on comparator A's gate as -0.10 mV
and on B's as -0.83 mV, although the two comparators are identical and see the same edges. At 1e-4 both
read -0.23 mV, and a run at 1e-5 agreed within 0.001 mV, so the auto-zero and hold benches run at 1e-4.
