A shorted sensor counted as ready halves
========================================

The first run of the shorted-sensor bench (1 Ohm) found no true period at all: halves of about 40 ns,
which the edge finder drops as too narrow. With the sensor shorted, T fell at once and the comparator
decided at once, and the other half counted as ready because its SHARE gate was open, although its SHARE
had not started yet. It then began to stack with C1 still at VDDA from CHARGE.

Fix: a half is ready only once its timer has run out (x6 low) and its SHARE gate has opened again. The
shorted period is then twice the ready time, 9.8 reference cycles at tt, 15.9 at slow and 7.6 at fast
(short bench, schematic comparator), which the controller's 8-cycle threshold does not flag. That is
listed as open, with the flag that would mend it, in the design review (Z4).
