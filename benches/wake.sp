Ensora wake from power-down at 100 kOhm
.param rsense=100k
.include harness.spice

* EN through a 1 kOhm source with 1 ns edges
ven en_source 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(xcore.ta) v(xcore.tb) v(xcore.stk_a) v(xcore.stk_b) v(xcore.xphase.r) v(xcore.xphase.s) v(xcore.rst)
tran 1n 13u
wrdata wake.dat v(osc) v(en) v(xcore.stk_a) v(xcore.stk_b) v(xcore.xphase.r) v(xcore.xphase.s) v(xcore.rst)
.endc
.end
