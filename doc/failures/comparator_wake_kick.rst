Comparator nodes pushed past the rails at wake
==============================================

In power-down the comparator's first stage is off and its gate follows T down to VSSA. With the stage
output held at VSSA, the node between the starving source and the input PMOS was isolated, and vbp's
fall as the bias starts pulled it to -0.38 V (headroom bench, tt, schematic). Holding the stage at VDDA
instead kept that node in the rails, but at fast the gate, zeroed from VDDA, was lifted to 0.35 V above
VDDA by the first CHARGE.

Fix: the stage output and its gate are held at VSSA in power-down (through the preset), and the isolated
node is held at VDDA by a small PMOS on the bias enable. The headroom bench now gives 0.25 V at tt,
0.24 V at slow and 0.23 V at fast.
