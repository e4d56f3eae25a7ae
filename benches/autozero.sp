Ensora comparator zeroing from wake, and the switch charge at each opening, 100 kOhm
.param rsense=100k
.include harness.spice

* EN through a 1 kOhm source with 1 ns edges
ven en_source 0 pulse(0 {vdd} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* At the default reltol of 1e-3 the step on the gate read -0.10 mV in one comparator and -0.83 mV in the
* other. At 1e-4 both read -0.23 mV, within 0.001 mV of a run at 1e-5.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(xcore.zero_a) v(xcore.zero_b) v(xcore.con_a) v(xcore.con_b) v(xcore.ta) v(xcore.tb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate)
tran 1n 4.5u
wrdata autozero.dat v(osc) v(en) v(supply) v(xcore.rst) v(xcore.zero_a) v(xcore.zero_b) v(xcore.con_a) v(xcore.con_b) v(xcore.ta) v(xcore.tb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
