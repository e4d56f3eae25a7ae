Supply figure at slow once SHARE settles
========================================

With the shorter chain and the faster SHARE path the supply figure at slow reads 2.14 %/V, against the
2 %/V limit and the 1.66 %/V it had before (supply bench, `signoff sim` at slow, extracted boost network
and comparators). The figure rose because T now settles, not because the chain is shorter. The runs
below took the periods after the first, as the bench then did; they were run before it skipped two.

The earlier 1.66 %/V rested on a SHARE that had not settled. At ss, 27 C, where the row is judged at
slow, T was still 1.80 mV above C2's top plate as the settling gate began to open at 1.62 V and 0.38 mV
at 1.98 V (wake bench at both supplies, ready-time post on the earlier circuit). The zeroed threshold
follows T, so the low-supply period came out short, by about 1.5 ns per millivolt, and that hid about
0.5 %/V of the loop's own supply dependence. Widening only the settling gate of the earlier circuit to
16 and 32 um, with its 40 ns chain, gave 2.03 %/V; doubling only its CHARGE switch gave 1.66 %/V.

Much of what remains is the phase logic at the crossing. From comparator A's output to half B's T
joining SNS takes 2.98 ns at 1.62 V and 1.95 ns at 1.98 V (wake bench, ss, 27 C): the latch and its
gating, the two lags, and the gates and drivers of the sensor switch. That difference alone is about
0.5 %/V.

Three attempts were made, each on the supply bench at slow:

| Change | Supply figure |
|---|---|
| the circuit as described in the design notes | 2.13 %/V |
| the same switches with the 40 ns chain | 2.15 %/V |
| SHARE and the settling gate mostly NMOS (16 and 12 um, 32 and 12 um), so that their opening puts less charge on T that does not scale with VDDA | 2.15 %/V |

It needed a shorter path from the comparator to the sensor switch, or a comparator whose delay moves
less with the supply. The second came with the replica bias whose current follows the stage's trip point
(the note on the starving current): with both, the supply figure at slow is 1.13 %/V (supply bench, slow,
27 C, extracted boost network and comparator, `signoff sim`).
