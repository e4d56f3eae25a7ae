Replica bias drew 10 to 14 uA in power-down
===========================================

In power-down the bias line vbp is pulled to VDDA while the amplifier tail floats. Current ran from
vbp through the input pair into the mirror, and, once the mirror was turned off, through the forward-
biased drain junction of the input PMOS into its floating well. Seen in the power-down bench at fast
(schematic): 14.6 uA, then 10.5 uA, then 14.1 uA as each path was closed.

Fix: in power-down the mirror gate is pulled to VSSA, and vref, the replica output and the amplifier
tail (with its well) are pulled to VDDA, so both inputs of the pair are off and no junction is forward
biased. The bias now draws about 10 nA at fast.
