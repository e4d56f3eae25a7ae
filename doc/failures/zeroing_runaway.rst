Halves ran away at 50 kOhm and slow
===================================

The comparators were first zeroed from x1, as soon as a half ended. The gate then followed T through
CHARGE and SHARE and had to be pulled back by the starved first stage, which at slow slews the 1 pF
input capacitor at about a microamp. At 50 kOhm the idle half was too short for that, so each comparator
was released with its gate far from its trip point, tripped early, and shortened the other half's idle
time in turn. The period fell from about 0.57 us to 0.32 us or, without any gating, to 28 ns
(linearity bench, slow, schematic).

Gating the end of a half on the other half's x5 or x6 alone held the halves near 240 ns, still short.

Fix: zeroing starts at x5, when SHARE has settled, so the gate only has to move a few tens of mV, and
a half can end only once the other half has reached x6. The linearity bench then gives 0.35 % at slow,
0.06 % at tt and 0.11 % at fast.
