Active current short of its margin
==================================

The active current at tt was 54.9 uA against a 60 uA limit and the 54 uA aimed at for margin. Of
55.3 uA before the last change, the boost network drew 35.8 uA, which follows from its charge per half,
the replica bias 8.1 uA, the two comparators 8.1 uA and the phase logic 4.4 uA (a run of the active
bench at tt with each block on its own supply source).

Three attempts were made, each on the active bench at tt with the schematic comparator:

1. The divider that sets vref, which only serves the replica loop now, at half its current (two 1 MOhm
   resistors, half the filter capacitor): 56.0 to 55.4 uA, with bias settling at slow 1.25 us. Kept.
2. The amplifier's bias current down by a third as well: 54.9 uA, but the bias settled in 1.62 us at
   slow against 1.5 us. Not kept.
3. The comparators' starving sources at 0.9 of the replica's current, with the input capacitor raised
   to 1.5 pF so that the jitter at fast still fell (0.043 %): 54.9 uA, supply 1.20 %/V at slow. Kept.

A further cut must come from the comparators or the switch drivers, and the comparator current is what
holds the jitter and supply rows. The drawn comparator then needed its starving sources at 1.35 of the
replica's current to hold the supply row at slow under mismatch (the note on the comparator layout), and
the active current at tt rose to 57.0 uA, still within the 60 uA limit.
