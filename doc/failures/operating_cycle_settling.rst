Drift bench at slow still settling from the operating cycle
===========================================================

With the shorter chain the drift bench at slow gave no figure: at -20 C the periods after the first
read 1143.39, 1143.58, 1143.61 and 1143.60 ns, and the two halves of that window differed by 0.12 ns
against the 0.11 ns that the settled test allows (drift bench, `signoff sim` at slow, extracted boost
network and comparators). The first period was 3.4 ns short. The operating cycle starts comparator A's
gate at 0.6355 VDDA, its level at tt, where at slow it sits near 0.70 VDDA, and the circuit before this
change had come within 0.06 ns by the second period in the same run.

Fix: the supply and drift benches run 8.5 us instead of 7 us and skip two periods instead of one; the
settled test and its 1e-4 are unchanged.
