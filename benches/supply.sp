Ensora period at 1.62 and 1.98 V, 100 kOhm, from the operating cycle
.param rsense=100k
.include harness.spice
.include operating_cycle.spice

* EN held high through its source impedance
ven en_source 0 {supply_volts}
ren en_source en 1k
cen en 0 20f

* At the default reltol of 1e-3 the integrator steps over the comparator's decision, and single periods
* scatter by about 1 ns. At 3e-4 they scatter by less than 0.1 ns and the mean of four within 0.02 ns of
* the mean at 1e-4, for a quarter less CPU time.
.option reltol=3e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply)
alterparam supply_volts=1.62
reset
tran 1n 8.5u
wrdata supply_low.dat v(osc) v(en) v(supply)
alterparam supply_volts=1.98
reset
tran 1n 8.5u
wrdata supply_high.dat v(osc) v(en) v(supply)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
