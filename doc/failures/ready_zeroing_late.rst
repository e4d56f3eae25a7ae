Zeroing started after the settling gate had opened
==================================================

The first cut of the shorter chain had delays of about 27 ns at slow, a 60 um CHARGE switch, a 60 um C1
bottom switch, an lvt SHARE gate of 2 and 4 um and a settling gate of 32 and 64 um. So that the settling
gate's opening could not kick the zeroed gate, it closed the zero switch at x6, as SHARE and the settling
gate opened. The half was ready 175 ns after its crossing at slow and 116 ns at tt (wake bench,
`signoff sim` at slow and tt, extracted boost network and comparators), against the 150 ns aimed at.

The zeroing set the ready time. The loop, slewed by the starved first stage, settles with a time
constant of about 35 ns at slow, and each idle half it starts 5 to 6 mV off: T drifts down by about
6 mV over an idle half, coupled from the other half's falling nodes, and the next SHARE takes it back
to Vc, so the gate comes back that far above its zeroed level. Starting that correction one delay later
cost about 35 ns.

Fix: the zero switch closes at x5 again, and SHARE is made strong enough to bring T within about 10 mV
of Vc by then at slow (the design notes, boost network). T's remaining fall then takes the gate back
towards its zeroed level instead of away from it.
