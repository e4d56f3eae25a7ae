Readiness gate's inner node kicked above VDDA at power-down
===========================================================

The first cut of the SHARE timer judged a half ready with a NOR of its SHARE and settling gates. At
power-down the preset turns both switches on together, so both inputs of that NOR rose at once and the
node between its two series PMOS, left floating, took the charge of both channels. It reached 2.157 V,
0.357 V above VDDA (headroom bench, tt, schematic phase logic with the extracted boost network). Putting
the settling gate on the outer PMOS left it at 0.356 V.

Fix: a half counts as ready on its SHARE gate alone. The settling gate opens from the same timer two
gates earlier, so the one inverter on SHARE's PMOS gate senses the later of the two. The headroom bench
then gave 0.226, 0.244 and 0.223 V at tt, slow and fast.
