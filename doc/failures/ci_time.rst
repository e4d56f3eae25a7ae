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
| the supply bench at tt with a largest step of 2 and 3 ns | 162 and 147 s of CPU against 175 s at 1 ns; at 3 ns the high-supply period still moved by 0.23 ns from its first to its second half, so the post step refused it; not kept |
| reltol 3e-4 instead of 1e-4 in the supply, drift and model benches, the model's loop bench run for six halves past the release and its shorted-sensor run for four of the shortest, seven clocked halves instead of ten in its boost network runs, and each of the shorted-sensor bench's two period parts 1 us shorter | kept. The supply bench at tt took 133 s against 175 s and read 0.7874 against 0.7878 %/V; single periods scatter by up to 0.08 ns, and the mean of four stays within 0.02 ns. Drift at fast read 29.04 against 29.69 ppm/C. The model bench agreed within 0.289, 0.669 and 0.214 % at tt, slow and fast (`make records`), against 0.256, 0.669 and 0.171 % before; at slow the capacitances, stacked levels and thresholds moved by less than 0.3 %, the gap and the noise by less than 1 % and the loop delays by less than 0.06 ns, and the switch's resistance read 62.6 against 66.8 Ohm. The shorted-sensor bench at slow gave the same figures |
| reltol 3e-4 in the wake bench | 85 s against 185 s at slow, but the latch's edges were resolved in steps of 0.08 ns (median) to 0.42 ns against 0.03 to 0.06 ns, which the set-reset overlap row's 0.1 ns bound relies on; not kept, nor tried in the comparator bench, whose delays are read to the same resolution |

With the last change, `.ci/run` on a clean clone of ce01629, limited to two cores with taskset, took
88.6 minutes and 173 CPU-minutes (user and system), within the two-core machine's 120 minutes. Each
bench ran faster on two cores than on eight, for example the wake bench at tt in 137 s against 242 s,
so the eight cores of this machine share more than their count suggests, and the 278 CPU-minutes of the
eight-core run overstate what the benches need. On eight cores `.ci/run` on clean clones of 78fa023 and
1e7bee8, which change only documents and the printing of the open items after ce01629, took 34.4 minutes
with 207 CPU-minutes and 42.2 minutes with 283 CPU-minutes, both over the 30; the comparator bench alone
took 408 s against 574 s at tt, so the same benches took about 40 % longer in the second run than in the
first.

One run of the core costs about 10 s of CPU for each microsecond simulated, and a run's steps are set
by the core's switching rather than by the largest step, so what remains to cut is simulated time. The
sign-off's corners and mismatch samples fix the number of runs, and each bench already stops soon after
the last edge its post step reads. The row stays open in `signoff/pending`.
