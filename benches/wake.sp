Ensora wake from power-down at 100 kOhm
.param rsense=100k
.include harness.spice

* EN through a 1 kOhm source with 1 ns edges
ven en_source 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* At the default reltol of 1e-3 the integrator steps over the latch's set and reset pulses and scatters
* single periods by about 1 ns. At 1e-4 it resolves them in steps of 0.01 to 0.05 ns.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(xcore.xphase.r) v(xcore.xphase.s) v(xcore.gnd_a) v(xcore.stk_a) v(xcore.stk_a_b) v(xcore.shr_a) v(xcore.shr_a_b) v(xcore.settle_a) v(xcore.settle_a_b) v(xcore.con_a) v(xcore.con_a_b) v(xcore.chg_a_b) v(xcore.clr_a) v(xcore.gnd_b) v(xcore.stk_b) v(xcore.stk_b_b) v(xcore.shr_b) v(xcore.shr_b_b) v(xcore.settle_b) v(xcore.settle_b_b) v(xcore.con_b) v(xcore.con_b_b) v(xcore.chg_b_b) v(xcore.clr_b) v(xcore.zero_a) v(xcore.zero_b) v(xcore.ta) v(xcore.tb) v(xcore.xboost.ma) v(xcore.xboost.mb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate)
tran 1n 11u
wrdata wake.dat v(osc) v(en) v(supply) v(xcore.rst) v(xcore.xphase.r) v(xcore.xphase.s) v(xcore.gnd_a) v(xcore.stk_a) v(xcore.stk_a_b) v(xcore.shr_a) v(xcore.shr_a_b) v(xcore.settle_a) v(xcore.settle_a_b) v(xcore.con_a) v(xcore.con_a_b) v(xcore.chg_a_b) v(xcore.clr_a) v(xcore.gnd_b) v(xcore.stk_b) v(xcore.stk_b_b) v(xcore.shr_b) v(xcore.shr_b_b) v(xcore.settle_b) v(xcore.settle_b_b) v(xcore.con_b) v(xcore.con_b_b) v(xcore.chg_b_b) v(xcore.clr_b) v(xcore.zero_a) v(xcore.zero_b) v(xcore.ta) v(xcore.tb) v(xcore.xboost.ma) v(xcore.xboost.mb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
