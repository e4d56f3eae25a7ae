Period moved 2.8%/V with the supply
===================================

With comparator units whose lvt input NMOS was 3 um long, the period at 100 kOhm and 27 C moved
from 1.0273 us at 1.62 V to 1.0168 us at 1.98 V (supply bench, tt, schematic): 2.86%/V against the
specification's 2%/V. The comparator's block bench gave a delay of 13.8 ns at 1.62 V and 10.0 ns at
1.98 V, so its delay change made up about three quarters of the period change. Its unit current is set
by the input NMOS at a gate voltage of VDDA/2 and so more than doubles over the supply range.

The attempts, each at tt with the supply bench unless stated:

| Change | Supply figure | Active current |
|---|---|---|
| input NMOS 1.5 um, each comparator on only while its half stacks | 1.24%/V | 63.4 uA, over the 60 uA row |
| input NMOS 2 um | 2.09%/V | 57.6 uA |
| input NMOS 1.75 um, replica bias current cut | 1.56%/V | 56.6 uA |
| input PMOS widened to 1 um for the slow corner, input NMOS 1.5 um | 1.92%/V; 2.07%/V in the next whole run, 1.99%/V over six periods | 56.4 uA |
| a third input unit in each comparator (first-stage gain 3), input NMOS 1.6 um | 1.66%/V (slow 1.35, fast 1.85) | 58.0 uA |

The supply bench first averaged three periods, and its figure moved by about 0.15%/V between runs that
changed nothing in the oscillator's path, so it now averages six. The last row is the design as it
stands; the margin to the row is thin at fast.
