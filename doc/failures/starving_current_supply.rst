Starving current rose with the supply
=====================================

With the threshold auto-zeroed, the comparators' loop delay set the supply figure: 1.66 %/V at slow and
1.80 %/V at fast (supply bench, 27 C, extracted boost network and comparator), against the 1.2 %/V aimed
at, and 1.5 %/V under mismatch. The replica's load was a long lvt NMOS at a gate of VDDA/2, and the
stages' starving current rose 2.2 to 2.6 times from 1.62 to 1.98 V (operating point of one zeroed
comparator with its replica bias, schematic).

The attempts ran on a copy of the supply bench's two runs that also saves the comparator nodes, so that
each gives the loop delay as well (slow and fast processes at 27 C, extracted boost network, and the
comparator extracted as drawn before its zero switch moved):

| Replica bias | Supply, slow | Supply, fast | Loop delay 1.62 to 1.98 V, slow | Same, fast |
|---|---|---|---|---|
| long lvt NMOS load, vref at VDDA/2, as it was | 1.66 %/V | 1.81 %/V | 9.40 to 5.67 ns | 6.95 to 4.30 ns |
| poly resistor load, 224 um, vref at VDDA/2 | 1.34 %/V | 1.03 %/V | 8.87 to 6.07 ns | 7.03 to 5.92 ns |
| the same, replica input PMOS 0.42 um wide | 1.38 %/V | 0.98 %/V | 8.22 to 5.43 ns | 6.87 to 5.88 ns |
| the same, 270 um load | 1.11 %/V | 1.04 %/V | 8.56 to 6.39 ns | 7.65 to 6.51 ns |
| vref from a diode-connected lvt NMOS alone, 250 um load, replica input PMOS 0.42 / 0.47 um | 0.58 %/V | 0.77 %/V | 8.72 to 7.80 ns | 8.89 to 8.25 ns |
| 0.2 MOhm above that diode, 340 um load, replica input PMOS 1 / 0.35 um | 0.70 %/V | 0.89 %/V | 9.51 to 8.15 ns | 9.22 to 8.33 ns |

With the current in proportion to the supply, the stage's starving source at slow and 1.62 V had 0.10 V
across it against the replica's 0.18 V, since the stage's input PMOS is narrower for its current, so the
stages' current still rose 1.67 times over the range. The output inverter and the phase logic, which run
from the supply, fell by a further 1.4 ns at slow.

vref from the diode alone held the current nearly constant and gave the best figures, but the replica
loop lost its hold at the extremes (bias_loop bench, schematic). At slow, 1.62 V and -20 C the replica
reached 0.665 V against vref at 0.722 V with vbp at 0.03 V, and the bench found no unity-gain crossing.
At fast and 85 C the amplifier's output could not rise to the 0.91 V that vbp needs, for a loop gain of
18 dB.

The last row is kept. The resistor above the diode lifts vref by 0.15 of the supply left above the
diode's gate voltage, so that the current rises a little with the supply and the amplifier's output
reaches vbp, and the wider replica input PMOS gives the replica room at slow. The loop gain is 44 to 50
dB, and 33 dB at fast and 85 C. On the supply bench itself, with the zero switch moved, the figure is
0.70 %/V at slow and 0.88 %/V at fast.

The resistor load then discharged the replica output at wake through 340 kOhm, and vbp, which follows it
through the Miller capacitor, still stood at 1.4 to 1.8 V when the preset ended. Its fall pulled the
stages' source nodes 0.21 to 0.25 V below VSSA (comparator bench of the block's configuration), where
they had reached 0.14 to 0.15 V. A pull-down on the replica output, gated by vref above the diode's
drain, brought them to 0.19 to 0.21 V.
