A 20 um nfet_01v8 fails the slow model
======================================

nfet_01v8 with W = 0.42 um and L = 20 um gives a non-positive Pclm in the ss model, so ngspice stops
or returns NaN node voltages at the slow corner. Seen while sizing the replica bias at slow.

Fix: no nfet_01v8 is longer than 16 um. The enable's hold current comes from one 16 um device.
