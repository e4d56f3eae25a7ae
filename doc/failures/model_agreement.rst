Model read Vc and the stack from the wrong moments
==================================================

The first model bench read Vc as T where STACK began to rise and took each half's stacked voltage and the
sensor node's capacitance from every half, the first after wake included. At tt the model ran 2.6 % long
at all three resistances. A core run with the internal nodes saved showed why: the switches' charge moves
T by some 15 mV in the last nanosecond before the stack, and the comparator zeroes against T where its
zero switch opens, 0.977 V rather than 0.962 V. Reading Vc there brought tt to 0.41 % and slow to 0.72 %,
but fast stayed at 1.49 %.

At fast the first half after wake starts from a SHARE that has not yet settled from power-down (Vc
1.055 V against 1.073 V in steady running), and the bench's clocked halves were 20 % longer than the
core's, so every later half began from one level of memory. The capacitance of the sensor node then came
from the first half alone and the stacked voltage came out 10 mV high. The bench now ends its halves at
0.42, 0.5 and 0.58 of R times 9 pF in turn, around their length in the core, so that each half starts
from three levels of memory, and fits the node's capacitance and each half's stacked charge by least
squares over the halves after the first. The model bench at fast then read 0.12 %.

At slow the model still ran 0.7 % long at 50 kOhm and 0.7 % short at 100 and 200 kOhm. In the core at
50 kOhm the comparator decided 3 ns after its gate crossed the zeroed level, where the loop bench, whose
idle T stood still at Vc, took 8.4 ns: the core's zeroing does not settle against T while SHARE still
moves it. The loop bench now replays the idle T of the boost network's bench by the time since its half
ended. Its 50 kOhm delay came to 4.2 ns, and the model at slow to between -0.50 and -0.59 % at the three
resistances.
