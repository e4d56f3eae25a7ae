Period moved 2.8%/V with the supply
===================================

With comparator units whose lvt input NMOS was 3 um long, the period at 100 kOhm and 27 C moved
from 1.0273 us at 1.62 V to 1.0168 us at 1.98 V (supply bench, tt, schematic): 2.86%/V against the
specification's 2%/V. The comparator's block bench gave a delay of 13.8 ns at 1.62 V and 10.0 ns at
1.98 V, so its delay change made up about three quarters of the period change. Its unit current is set
by the input NMOS at a gate voltage of VDDA/2 and so more than doubles over the supply range.

Attempt 1 shortened the input NMOS to 1.5 um and ran each comparator only during its own half's
STACK phase, which pays for the faster units: 1.24%/V, but 63 uA at tt against the 60 uA row. Attempt 2
used 2 um: 2.09%/V at 57.6 uA. Attempt 3 used 1.75 um and cut the replica bias current (longer divider,
series bias devices): 1.56%/V at 56.6 uA, both rows met at tt.
