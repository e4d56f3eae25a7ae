A long enable switch kicked its drain node tens of volts
=======================================================

The replica amplifier's bias current came from a 16 um NMOS that was also the enable switch. When EN
rose, the node above it read 24 to 35 V for about a nanosecond at every corner in the headroom bench
(schematic), a value that no real node reaches but that the headroom row counts. The same edge
lifted the amplifier's bias node 0.64 V above VDDA through the long channel's charge.

Fix: the current is set by two 16 um NMOS whose gates sit at VDDA, and the enable is a short switch
below them. A 0.5 pF MOS capacitor from the bias node to VDDA absorbs what remains of the edge.
