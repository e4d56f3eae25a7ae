Sign-off run over its 30 minutes
================================

The sign-off run took 39.5 minutes on eight cores on commit 85ee764 and 43.0 minutes on 240abef, against
the 30 aimed at, with 278 CPU-minutes on the second. A two-core machine would then need at least 139
minutes against its 120-minute hard limit; this is an estimate from the CPU time, and no two-core run
was made.

The attempts, each on the wake bench at fast copied from a `signoff sim` run, or on the whole run:

| Change | Result |
|---|---|
| ngspice's Sparse solver in place of KLU | 107 and 122 s of CPU against 112 and 147 s for KLU in runs side by side; no gain beyond the scatter of CPU time under load |
| the transient's largest step 3 ns instead of 1 ns | 45 % less CPU, but a 3.7 ns overlap of the C1 bottom switch and STACK and a 0.3 % shift in the period appeared, so not kept |
| the drawn blocks' configurations beside the main one, the benches listed longest first, and the linearity, model core, headroom and block benches shortened to what their post steps read | kept; the block configurations now end while the main one runs, but the sign-off starts benches in the order of the rows, so the model and headroom benches still start late, and the shorted-sensor bench with the controller, the longer supply and drift runs and the comparator's delay runs added more than was saved |

The row stays open in `signoff/pending`. The model bench, which simulates the whole core ten times at
each corner, is the next place to look.
