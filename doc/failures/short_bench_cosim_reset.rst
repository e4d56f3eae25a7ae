Short bench: the controller ran only in its first analysis
==========================================================

The first cut of the short bench with the controller ran three analyses in one deck: the controller's
two conversions, then the two period runs with EN from a source, each after ``alterparam`` and
``reset``. ngspice's d_cosim loads the Icarus controller once per session: after a reset, and also on a
second ``tran`` without one, it finds no ports ("mismatched XSPICE/co-simulator input counts: 10/0") and
holds its outputs low. The sign-off tool takes those warnings as a failed run, so the run at tt gave no
figure (``signoff sim signoff/ensora.toml short --corner tt``).

Fix: the bench runs once, in four parts 2 us apart or more: the period with the sensor shorted and EN
from a source, the controller's conversion with the sensor shorted, its conversion at 10 kOhm, and the
period at 10 kOhm. EN reaches the core from whichever drives it high.
