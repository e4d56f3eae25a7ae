# Corner crossings

The sign-off corners pair slow transistors with low supply, cold and high passives, and fast ones with
high supply, hot and low passives. `make crossings` runs the wake, linearity and headroom benches at the
pairings those corners leave out, with the whole circuit as in the sign-off run (extracted boost network
and comparator, schematics of the other blocks, no mismatch). The table is from one such run of the
circuit with the drawn comparator in the core and a capacitor on every NAND's stack node. One figure is
missed there, and it stands in `signoff/pending`.

| Corner | Process | VDDA | Temperature | Passives | Wake error | Frequency | Nonlinearity | Headroom |
|---|---|---|---|---|---|---|---|---|
| slow_cold_low | ss | 1.62 V | -20 C | typical | 0.0012 % | 0.976 MHz | 0.78 % | 0.248 V |
| fast_hot_low | ff | 1.62 V | 85 C | typical | 0.0055 % | 0.970 MHz | 0.031 % | 0.212 V |
| fast_cold_high | ff | 1.98 V | -20 C | typical | 0.0060 % | 0.985 MHz | 0.028 % | 0.233 V |
| slow_passives_low | ss | 1.62 V | -20 C | low | 0.0004 % | 1.088 MHz | 1.70 %, missed | 0.253 V |
| fast_passives_high | ff | 1.98 V | 85 C | high | 0.0077 % | 0.883 MHz | 0.023 % | 0.225 V |

Every pair of switches that must not conduct together stays apart at all five crossings, with the
smallest break 0.16 ns, at fast and cold.

Linearity worsens with slow transistors and a short period. At 50 kOhm the other half is not yet ready
when the comparator decides, so the decision waits for it and the 50 kOhm period lies above the line.
Shorter chain delays cured that, but they broke the supply row at slow (design review, Z3). The same
wait raises the phase logic's shorted flag in the 50 kOhm run with low passives (linearity bench at that
crossing alone, flagged_runs 1), so the controller would end that conversion as a fault. Against the
previous run, with the comparator's schematic at 0.9 of the replica's current, the slow, cold, low-supply
crossing fell from 1.0003 % to 0.78 % and the one with low passives from 2.03 % to 1.70 %.

The same target runs the headroom bench at fast with five mismatch samples (design review, Z5). Every
node stays within 0.224 to 0.234 V of the rails over the samples, and the comparator gates within 0.197
to 0.206 V.
