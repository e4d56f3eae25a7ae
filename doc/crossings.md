# Corner crossings

The sign-off corners pair slow transistors with low supply, cold and high passives, and fast ones with
high supply, hot and low passives. `make crossings` runs the wake, linearity and headroom benches at the
pairings those corners leave out, with the whole circuit as in the sign-off run (extracted boost network
and comparator, schematics of the other blocks, no mismatch). The table is from one such run on commit
2350af4, whose circuit is the one signed off on 240abef. One figure is missed there, and it stands in
`signoff/pending`.

| Corner | Process | VDDA | Temperature | Passives | Wake error | Frequency | Ready time | Nonlinearity | Headroom |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_low | ss | 1.62 V | -20 C | typical | 0.0016 % | 0.972 MHz | 117 ns | 0.023 % | 0.243 V |
| fast_hot_low | ff | 1.62 V | 85 C | typical | 0.0070 % | 0.970 MHz | 174 ns | 0.052 % | 0.212 V |
| fast_cold_high | ff | 1.98 V | -20 C | typical | 0.0086 % | 0.977 MHz | 106 ns | 0.059 % | 0.304 V, missed |
| slow_passives_low | ss | 1.62 V | -20 C | low | 0.0026 % | 1.086 MHz | 110 ns | 0.011 % | 0.251 V |
| fast_passives_high | ff | 1.98 V | 85 C | high | 0.0086 % | 0.876 MHz | 184 ns | 0.086 % | 0.295 V |

Every pair of switches that must not conduct together stays apart at all five crossings, with the
smallest break 0.12 ns, at fast with high passives. No legal sensor raises the shorted flag at any
crossing, and the first halves alternate at each.

The shorter ready time holds linearity at every crossing: the worst, 0.086 %, is at fast with high
passives, and the crossing with slow transistors and low passives, which read 1.70 % before the SHARE
path was widened, now reads 0.011 %. The longest ready time, 184 ns, comes with fast transistors at
85 C, where the shortest half still lasts about 290 ns.

The headroom miss is on comparator B's gate as EN falls. The preset clears T through SHARE and the
clear switch in about 5 ns while the zero switch ties the gate to the first stage's output, so the
gate, which sits some 0.45 V below T through the input capacitor, is carried below VSSA until the
preset's pull-down and the zero switch bring it back. The forward junctions stop it near 0.3 V, and
they stop it latest when cold (the note on the misses at the corner crossings).

The same target runs the headroom bench at fast with five mismatch samples (design review, Z5). The
largest excursion is 0.289 to 0.298 V over the samples, on the same gate, within the 0.3 V of the row
but short of its margin.
