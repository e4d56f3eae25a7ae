Hold observer without its drain junction read T's swing as a loss
=================================================================

To stop junction leakage as well, the hold observer's switch body was once bootstrapped to its gate with
the source. That took the drain junction's capacitance, about 0.14 fF, off the observer's gate, so the
observer followed T slightly more than the core's gate did. At fast the difference between the gates
tracked T at -1.4e-4 V/V and read about 0.09 mV over a half, several times the real loss. The body now
stays on VSSA in both, which keeps the capacitances equal. The junction leakage that the observer shares
with the core is about 0.5 pA at 85 C by the kit's saturation currents, under 1 uV over a half.
