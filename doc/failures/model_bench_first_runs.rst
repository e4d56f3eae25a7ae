Model and controller benches failed on their first runs
=======================================================

The model bench's first run at tt stopped in its loop bench. The ideal T nodes used G sources with an
expression, which ngspice refuses; they are B sources now. The noise deck went through Python's string
template, which took ngspice's own `$name` variables for placeholders; the bench now fills in only
`${name}` and refuses one it does not set. Its second noise analysis wrote a plot whose number depends on
the runs before it, so the deck takes the plot before the integrated noise instead of naming one. The
loop run with a 1 kOhm sensor took S0 from boost runs at its own resistance, of which there are none, and
got NaN; it takes the 50 kOhm runs. At slow the loop runs ended before two whole halves of comparator B;
they now last seven of the slowest halves.

The controller bench's open-sensor case expected the fault 512 cycles after EN rose. The controller
counts the timeout from the last edge, and the model's osc rises once as the core is released, so the
case now measures from the last edge.
