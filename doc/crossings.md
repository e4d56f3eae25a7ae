# Corner crossings

The sign-off corners pair slow transistors with low supply, cold and high passives, and fast ones with
high supply, hot and low passives. `make crossings` runs the wake, linearity and headroom benches at the
pairings those corners leave out, with the whole circuit as in the sign-off run (extracted boost network,
schematics of the other blocks, no mismatch). The table is from one such run of this commit. Two rows are
missed there, and both stand in `signoff/pending`.

| Corner | Process | VDDA | Temperature | Passives | Wake error | Frequency | Nonlinearity | Headroom |
|---|---|---|---|---|---|---|---|---|
| slow_cold_low | ss | 1.62 V | -20 C | typical | 0.0011 % | 0.978 MHz | 0.65 % | 0.241 V |
| fast_hot_low | ff | 1.62 V | 85 C | typical | 0.0012 % | 0.975 MHz | 0.022 % | 0.235 V |
| fast_cold_high | ff | 1.98 V | -20 C | typical | 0.0030 % | 0.989 MHz | 0.073 % | 0.321 V, missed |
| slow_passives_low | ss | 1.62 V | -20 C | low | 0.0018 % | 1.093 MHz | 1.32 %, missed | 0.242 V |
| fast_passives_high | ff | 1.98 V | 85 C | high | 0.0034 % | 0.885 MHz | 0.83 % | 0.270 V |

Linearity worsens with slow transistors and with a short period, since the 50 kOhm half is then shortest
against the slow phase chain. The headroom miss at fast and cold is the inner node of the NAND that gates comparator A into the latch, pulled below VSSA as EN falls. Swapping that gate's inputs, which mended the same fault in the latch's set gate, made it worse (0.37 V), so it was put back.
