Switch gates shorted to their guard rings
=========================================

The layout script finds the generator's pads by selecting metal 1 inside a box of the device cell, and
Magic clips the selection to that box. The box that found the guard ring's metal ended inside it, so the
ring's top edge came out 0.03 um low, and the box for the lower gate pad then took in a sliver of the
ring as well. The pad extension drawn over that bounding box joined every gate to its ring, and LVS
reported each gate port shorted to the substrate or to VDDA.

Fix: the ring box reaches 0.45 um into the cell, past the ring's metal, and the pad box starts 0.01 um
above the ring's top edge.
