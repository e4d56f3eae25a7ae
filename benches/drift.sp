Ensora period at -20 and 85 C, 100 kOhm, from the operating cycle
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

* reset restores the deck's temperature, so each temperature is set after it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply)
reset
option temp=-20
tran 1n 8.5u
wrdata drift_cold.dat v(osc) v(en) v(supply)
reset
option temp=85
tran 1n 8.5u
wrdata drift_hot.dat v(osc) v(en) v(supply)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
