Misses at the corner crossings
==============================

At ff, 1.98 V and -20 C the inner node of the NAND that gates comparator A into the latch went 0.321 V
below VSSA as EN fell (headroom bench, extracted boost network, schematic otherwise). The same fault at
the latch's set gate had been mended by swapping its inputs, so that the input that moves at power-down
drives the lower device. Here the swap made it worse, 0.37 V at that corner and 0.34 V at tt, and was
put back.

With ss transistors, low passives, 1.62 V and -20 C the nonlinearity was 1.32 %, against 1 %. The
50 kOhm half is then the shortest against the slowest phase chain, and its period falls below the line.

Both were found before SHARE ended on a timer. A first version of that change used chain delays of
about 20 ns instead of 40 ns, so that the other half was ready sooner. It cured the linearity miss,
0.07 % at ss with low passives and 0.04 % at ss, 1.62 V, -20 C, but the supply figure at slow went to
4.7 %/V, because SHARE and the settling gate then had too little time at 1.62 V (the failure of the note
on SHARE not settling). Keeping 40 ns of CHARGE and giving SHARE and the zeroing 23 ns each still gave
2.1 %/V. The delays went back to 40 ns, and the linearity crossing is still missed.

With the timer the headroom miss moved to the NAND that gates half B's activity with the release, 0.379 V
below VSSA at the same corner. Its cause is the NAND's stack node, which carries only the junctions and
overlaps of its two devices. Both gates fall together as EN falls, and their overlap charge pushes the
node down by most of a volt's share. A PMOS of 1 um by 1 um with its gate on that node, inverted since
the node sits near VSSA, now adds about 9 fF to every NAND, as the NOR already had on its own stack node.
The excursion at ff, 1.98 V and -20 C fell to 0.233 V (headroom bench, `signoff sim` at fast_cold_high,
drawn comparator and boost network).

The linearity miss is mended by a shorter chain and a faster SHARE path (the design notes, phase logic):
each half is now ready about 130 ns after its crossing at slow, well before the 232 ns of the shortest
half, and the nonlinearity with ss transistors, low passives, 1.62 V and -20 C is 0.035 % (linearity
bench, `signoff sim` of the crossings configuration at that corner, extracted boost network and
comparators). The supply figure at slow rose to 2.14 %/V with it (the note on the supply figure once
SHARE settles).

After the repairs of the power-down current, the loop delay and the ready time, the headroom crossing
at ff, 1.98 V and -20 C is missed again, 0.304 V (``make crossings`` on 2350af4), now on comparator B's
gate as EN falls; at fast it reads 0.289 V, and 0.289 to 0.298 V over five mismatch samples. The zero
switch closes about 20 ns before the preset, and the preset then clears T from about 1.08 V through
SHARE and the clear switch in some 5 ns. The gate holds T's level less about 0.45 V on the 1 pF input
capacitor, so it is carried to that much below VSSA, and only the zero switch in series with the
preset's 0.5 um pull-down on the first stage's output draws it back, against some 0.2 mA through the
input capacitor. Not yet mended. The remedies are a clear that discharges T over tens of nanoseconds at
power-down only, or a wider path from the gate to VSSA during the preset; both change a drawn block,
and the second adds junction leakage to the held gate.

Three trials of the second remedy, each on a copy of that crossing's headroom run with the devices
widened in the comparator's extracted netlist, not drawn:

| Preset pull-down on the first stage's output | Zero switch | Largest excursion | On the gates |
|---|---|---|---|
| 0.5 um (as drawn) | 0.42 um (as drawn) | 0.304 V | 0.304 V |
| 2 um | 0.42 um | 0.277 V | 0.277 V |
| 4 um | 0.42 um | 0.273 V | 0.273 V |
| 2 um | 0.84 um | 0.247 V, on comparator A's second-stage source | 0.225 V |

The zero switch in series carries most of the drop once the pull-down is 2 um wide. A zero switch of
twice the width also injects about twice the charge as it opens and leaks about twice as much on the
held gate, so the threshold step, the auto-zero and hold rows and the frequency at tt would all have to
be run again on a redrawn comparator before it can land.
