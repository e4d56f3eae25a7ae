C1 bottom plate below VSSA at the start of SHARE
================================================

With a SHARE gate of 5 um NMOS and 10 um PMOS, C1 (charged to VDDA) and C2 (cleared) were joined
through about 150 Ohm. The sharing current, about 9 mA, returned through C1's bottom switch and took
the bottom plate to -0.29 V at tt (whole-core transient, schematic), at the headroom limit.

Fix: the SHARE gate was cut to 0.5 um and 1 um, about 2 kOhm. The sharing settles in about 12 ns,
well inside the half period, and the bottom plate now stays within about 0.1 V of VSSA.

For the ready time the SHARE gate later grew to lvt devices of 8 and 24 um. Its current now returns
through a second C1 bottom switch of three 30 um fingers on SHARE's own gate (the note on the settling
gate closed with SHARE).
