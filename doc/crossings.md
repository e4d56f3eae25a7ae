# Corner crossings

The sign-off corners pair slow transistors with low supply, cold and high passives, and fast ones with
high supply, hot and low passives. `make crossings` runs the wake, linearity and headroom benches at the
pairings those corners leave out, with the whole circuit as in the sign-off run (extracted boost network,
schematics of the other blocks, no mismatch). The table is from one such run of the circuit with SHARE
on a timer and the 1.5 pF comparator input, before the break cells' reset PMOS was lengthened, which
changes only their power-down leakage. Three figures are missed there, and all stand in
`signoff/pending`.

| Corner | Process | VDDA | Temperature | Passives | Wake error | Frequency | Nonlinearity | Headroom |
|---|---|---|---|---|---|---|---|---|
| slow_cold_low | ss | 1.62 V | -20 C | typical | 0.0018 % | 0.982 MHz | 1.0003 %, missed | 0.243 V |
| fast_hot_low | ff | 1.62 V | 85 C | typical | 0.0060 % | 0.973 MHz | 0.0046 % | 0.236 V |
| fast_cold_high | ff | 1.98 V | -20 C | typical | 0.0061 % | 0.988 MHz | 0.057 % | 0.379 V, missed |
| slow_passives_low | ss | 1.62 V | -20 C | low | 0.0004 % | 1.095 MHz | 2.03 %, missed | 0.244 V |
| fast_passives_high | ff | 1.98 V | 85 C | high | 0.0077 % | 0.884 MHz | 0.0011 % | 0.223 V |

Every pair of switches that must not conduct together stays apart at all five crossings, with the
smallest break 0.15 ns, at fast and cold.

Linearity worsens with slow transistors and a short period. At 50 kOhm the other half is not yet ready
when the comparator decides, so the decision waits for it and the 50 kOhm period lies above the line.
Shorter chain delays cured that, but they broke the supply row at slow (design review, Z3). The headroom
miss at fast and cold is the inner node of a NAND in the phase logic as EN falls, now the one that gates
half B's activity with the release. Swapping the inputs of the similar NAND on comparator A's path made
that one worse (0.37 V) in an earlier run, so no swap was kept.
