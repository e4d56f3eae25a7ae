A legal sensor raises the shorted flag at one corner crossing
=============================================================

Aim: no sensor of 50 kOhm or more raises the phase logic's shorted flag, at any corner. The linearity
bench counts the runs at 50, 100 and 200 kOhm in which the flag rose. It rose in none at tt, slow and
fast, but at the crossing with ss transistors, low passives, 1.62 V and -20 C it rose in the 50 kOhm run
(``signoff sim signoff/crossings/ensora.toml linearity --corner slow_passives_low``, flagged_runs 1).
There the controller would end a legal conversion as a fault.

Cause: the same as that crossing's nonlinearity (the note on the crossing misses). With low passives the
50 kOhm half is short, and with slow transistors the other half's ready timer is long, so the comparator
decides before the other half is ready, which is what the flag marks. At slow, with the same timer, the
50 kOhm decision comes 34 ns after the other half is ready (a 50 kOhm run of the linearity deck at slow
with the phase logic's ready nodes saved).

Fix: a shorter ready time, so that the shortest legal half ends well after its readiness at every
crossing. Not in this tree.
