Ensora supply current in power-down, clock stopped
.param rsense=100k
.include harness.spice

* EN held low through its source impedance; no reference clock reaches the core
ven en_source 0 0
ren en_source en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(en) v(supply) i(v.xcore.vmeter_enable) i(v.xcore.vmeter_bias) i(v.xcore.vmeter_comparator_a)
+ i(v.xcore.vmeter_comparator_b) i(v.xcore.vmeter_phase) i(v.xcore.vmeter_boost)
tran 1n 3u
wrdata powerdown.dat i(vsupply) v(en) v(supply) i(v.xcore.vmeter_enable) i(v.xcore.vmeter_bias)
+ i(v.xcore.vmeter_comparator_a) i(v.xcore.vmeter_comparator_b) i(v.xcore.vmeter_phase) i(v.xcore.vmeter_boost)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
