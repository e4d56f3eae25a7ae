Ensora comparators in the core, both halves cycling, at 50, 100 and 200 kOhm, and their loop delay at 1.62 and 1.98 V
* The other blocks are their schematics, the boost network with its estimated loads, so that the real T
* nodes drive the comparator inputs and the real latch loads their outputs.
.include ../build/netlist/ensora_enable.spice
.include ../build/netlist/ensora_replica_bias.spice
.include ../build/netlist/ensora_boost_estimated.spice
.include ../build/netlist/ensora_phase.spice
.param rsense=100k
.include harness.spice

* EN through a 1 kOhm source with 1 ns edges
ven en_source 0 pulse(0 {supply_volts} 0.2u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* The starving feet are a few fF once drawn and float while their stage is off. At the default reltol
* of 1e-3 the integrator left one at 2.7 V, so the bench runs at 1e-4 as the wake bench does.
.option reltol=1e-4

* Each run at the corner's supply lasts the wake and three stacks of each half at slow, and writes every
* node. Two runs at 100 kOhm, at each end of the supply range, last the wake and about three periods, and
* write the nodes that time the loop delay of each comparator.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam rsense=50k
reset
tran 1n 3.2u
wrdata comparator_50k.dat allv
alterparam rsense=100k
reset
tran 1n 4.5u
wrdata comparator_100k.dat allv
alterparam rsense=200k
reset
tran 1n 7.5u
wrdata comparator_200k.dat allv
save v(supply) v(xcore.ta) v(xcore.tb) v(xcore.con_a) v(xcore.con_b) v(xcore.zero_a) v(xcore.zero_b) v(xcore.ca) v(xcore.cb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate) v(xcore.xcomparator_a.second) v(xcore.xcomparator_b.second)
alterparam rsense=100k
alterparam supply_volts=1.62
reset
tran 1n 4u
wrdata comparator_1v62.dat v(supply) v(xcore.ta) v(xcore.tb) v(xcore.con_a) v(xcore.con_b) v(xcore.zero_a) v(xcore.zero_b) v(xcore.ca) v(xcore.cb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate) v(xcore.xcomparator_a.second) v(xcore.xcomparator_b.second)
alterparam supply_volts=1.98
reset
tran 1n 4u
wrdata comparator_1v98.dat v(supply) v(xcore.ta) v(xcore.tb) v(xcore.con_a) v(xcore.con_b) v(xcore.zero_a) v(xcore.zero_b) v(xcore.ca) v(xcore.cb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate) v(xcore.xcomparator_a.second) v(xcore.xcomparator_b.second)
.endc
.end
