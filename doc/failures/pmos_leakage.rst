Short-channel PMOS leakage at fast and 85 C
===========================================

After the bias was mended, the power-down bench at fast still read 4.1 uA. A 0.15 um pfet_01v8 leaks
about 52 nA per um of width at ff, 1.98 V and 85 C, against about 5 pA per um at 0.25 um (a one-device
operating-point check at fast). The two 20 um CHARGE switches, which hold VDDA off a grounded plate,
took 1.7 uA, and the PMOS of the logic and drivers about 2 uA.

Fix: every PMOS that blocks VDDA in power-down has L = 0.25 um or more, and the CHARGE switch went
to 30 um to keep its resistance. The power-down current at fast is 9 nA.
