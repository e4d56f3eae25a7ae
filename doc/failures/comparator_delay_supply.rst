Comparator delay moved the period with the supply
=================================================

With the threshold made ratiometric by auto-zeroing, the loop delay became the largest term of the
supply figure. With the first cut's unit sizes (input NMOS 0.42 / 1.6 um) the comparator took 13.9 ns
from its trip to its output at 1.62 V and 9.8 ns at 1.98 V, and the period moved by -3.6 %/V (wake bench
at both supplies, fast, 27 C, 0.25 ns step, schematic). The standard-Vt STACK and sensor gates added a
series resistance that grows at low supply near mid-rail.

The attempts, on the same runs:

| Change | Supply figure |
|---|---|
| settling gate added, first-cut unit sizes | -3.63 %/V |
| input NMOS 0.42 / 0.15 um in both stages | -1.85 %/V |
| and input PMOS 0.42 / 0.35 um | -1.77 %/V |
| STACK and sensor gates 2x wider, standard Vt | -1.92 %/V |
| STACK and sensor gates lvt, same widths | -1.40 %/V |
| both stages' starving sources doubled | -1.38 %/V, 4 uA more active current |

The lvt gates and the small units were kept. The doubled starving sources gained little for their
current and were not.
