Headroom bench missed SHARE at slow
===================================

The headroom bench meant its second EN fall to land in SHARE, 250 ns after a crossing. At slow SHARE
runs from about 155 to 240 ns after the crossing, so that fall came after SHARE had ended, and the
bench had only judged falls in CHARGE and in STACK there (headroom bench, slow, drawn comparator and boost
network, `signoff sim`, EN and the SHARE gates read at each fall). The offset was chosen at tt.

The fall is now timed from the SHARE gate itself: 10 ns after either half's SHARE gate rises past the
arming time. At slow EN then falls with half B's SHARE on, and the excursion is 0.249 V, within 0.3 V.
