Supply figure at fast short of its margin
=========================================

With the drawn comparator in the core the supply figure at fast is 1.80 %/V, and five mismatch samples
give 1.76 to 1.91 %/V, against the 2 %/V limit and the 1.8 %/V aimed at for margin (supply bench, fast,
extracted boost network and comparator, `signoff sim`). The comparator's schematic gave 1.37 %/V there.

The extra 0.43 %/V is the wiring on the comparator's stage nodes. The extraction with every wiring
capacitance taken out reads 1.37 %/V, with only the gate's wiring 1.42 %/V, and with only the wiring of
first, second and the sources and feet of the two stages 1.76 %/V. With the wiring on first alone scaled
to 0.4 of its value it reads 1.63 %/V, so first carries most of it.

Three attempts were made, each on the supply bench at fast:

1. The preset's hold device on first narrowed from 2 to 0.5 um and the starving sources raised from 0.9
   to 1.35 of the replica's current, which the supply row at slow needed (the note on the comparator
   layout): 1.80 %/V. Kept.
2. The second stage doubled, every device repeated, so that it takes less swing on first: 1.99 %/V, and
   1.80 %/V at slow, since its input adds to first's load. Not kept.
3. The starving sources at 1.6 of the replica's current (3.2 um wide): 1.79 %/V. The figure at fast does
   not follow the stage current. Not kept.

The next step is the layout. first reaches the zero switch, the source tie and the preset's hold device
on a metal 2 track three device pitches long along the top of row C, and those devices would have to
stand beside the first stage, out of the dummies' places.

The zero switch has since taken the dummy's place west of the first stage, which shortened that track to
a device pitch and a half and took first's extracted capacitance from 4.5 to 4.2 fF, worth about
0.01 %/V. The margin came from the replica bias (the note on the starving current and the supply): the
figure at fast is 0.88 %/V, and 0.83 to 0.95 %/V over five mismatch samples (supply bench, fast, 27 C,
extracted boost network and comparator).
