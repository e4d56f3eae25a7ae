Via enclosure at the switch strips
==================================

Each switch's source and drain strip carries one long via1 to the metal 2 lane above it. The first
layout ended the metal 2 at the via's end, and the strip's metal 1 is narrower (0.23 um) than the via
(0.26 um), so the end cuts lacked the enclosure on two adjacent sides (m2.5, via.5a). The metal 3 pads
of the via stacks onto the metal 4 buses were 0.4 um square, below the least metal 3 area (m3.6).

Fix: metal 1 and metal 2 of the via's own width now run 0.05 um past both ends of the via, and the
metal 3 pads are 0.5 um square.
