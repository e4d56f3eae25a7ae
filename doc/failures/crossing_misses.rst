Misses at the corner crossings
==============================

At ff, 1.98 V and -20 C the inner node of the NAND that gates comparator A into the latch went 0.321 V
below VSSA as EN fell (headroom bench, extracted boost network, schematic otherwise). The same fault at
the latch's set gate had been mended by swapping its inputs, so that the input that moves at power-down
drives the lower device. Here the swap made it worse, 0.37 V at that corner and 0.34 V at tt, and was
put back.

With ss transistors, low passives, 1.62 V and -20 C the nonlinearity was 1.32 %, against 1 %. The
50 kOhm half is then the shortest against the slowest phase chain, and its period falls below the line.

Neither is mended yet; both are listed as open.
