Post steps passed broken runs
=============================

The first post steps printed passing figures for runs that had gone wrong. A comparator noise printed
as nan gave a jitter of nan, and one of -0.296 mV a passing 0.0372%. An osc that never left the
threshold band gave a wake error of 0.05% and a frequency of nan. A headroom record cut after its
first row gave 1.4e-295 V. The supply post given the 1.98 V record twice printed 0%/V. Every one of
these exited 0, and one-line slips in the post code, such as the fourth period taken for the third or
the supply current's sign flipped, left every test passing.

The wake bench's order of halves read BABA at tt and fast while the circuit ran A, B, A, B. Half A's
STACK rises with the release, so it was already above half supply when rst crossed it, and its first
rise was lost.

The post steps now fail on any figure that is not finite, on a record that stops before its deck's
stop time, on EN edges other than those the deck drives, on a supply or temperature other than the
intended one, and on a noise that is not positive. Edges come from one function with hysteresis and a
50 ns minimum pulse, and are counted before a figure is taken. The halves are counted from the last
moment before the release at which neither half stacks. Each post function has tests on synthetic
runs with a known answer, in both orders where it picks one of two values, and with a damaged input,
and each of the slips above now fails a test.
