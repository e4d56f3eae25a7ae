Ensora supply current while converting 100 kOhm
.param rsense=100k
.include harness.spice

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) i(vsupply) i(v.xcore.vmeter_enable) i(v.xcore.vmeter_bias)
+ i(v.xcore.vmeter_comparator_a) i(v.xcore.vmeter_comparator_b) i(v.xcore.vmeter_phase) i(v.xcore.vmeter_boost)
tran 1n 8u
wrdata active.dat v(osc) v(en) v(supply) v(xcore.rst) i(vsupply) i(v.xcore.vmeter_enable) i(v.xcore.vmeter_bias)
+ i(v.xcore.vmeter_comparator_a) i(v.xcore.vmeter_comparator_b) i(v.xcore.vmeter_phase) i(v.xcore.vmeter_boost)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
