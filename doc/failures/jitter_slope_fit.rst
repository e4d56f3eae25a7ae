Jitter bench fitted the slope across the end of the half
========================================================

The jitter bench fitted the T node's slope over 10 ns on either side of each threshold crossing. The half
ends a few nanoseconds after the crossing and its switches then move the node in steps, so the fit read
+1.8 V/us at tt and +15 V/us at fast instead of about -1.1 V/us, and the jitter came out five to ten times
too small (0.004 to 0.025%). The fit now takes the 20 ns before each crossing, with 50 mV of hysteresis
against re-crossings, and the shallowest crossing. A synthetic test with a step right after the crossing
covers it.
