Ensora boost network in the core, both halves cycling, at 50, 100 and 200 kOhm
* The other blocks are their schematics, so that the real phase logic and comparators drive the boost network
.include ../build/netlist/ensora_enable.spice
.include ../build/netlist/ensora_replica_bias.spice
.include ../build/netlist/ensora_comparator.spice
.include ../build/netlist/ensora_phase.spice
.param rsense=100k
.include harness.spice

* EN through a 1 kOhm source with 1 ns edges
ven en_source 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* Each run lasts the wake and three stacks of each half at slow, and writes every node.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam rsense=50k
reset
tran 1n 3.2u
wrdata boost_50k.dat allv
alterparam rsense=100k
reset
tran 1n 4.5u
wrdata boost_100k.dat allv
alterparam rsense=200k
reset
tran 1n 7.5u
wrdata boost_200k.dat allv
.endc
.end
