Hold observer zeroed differently from the core
==============================================

The first hold bench drove the observer's zero switch source from a behavioural copy of the observer's
first stage output. The copy, not the first stage, then supplied the current that zeroes the gate, so the
observer's zeroing loop ran faster than the core's. At fast and 200 kOhm its gate sat 0.58 to 0.66 mV
from the core's at the end of each zeroing, larger than the loss to be measured. The current through the
copy is now drawn from the observer's first stage while the switch zeroes, and the two gates agree to
better than 1 uV then. The post fails when they part by more than 0.05 mV before an opening.
