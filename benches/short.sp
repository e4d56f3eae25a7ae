Ensora period with the sensor shorted and at 10 kOhm
.param rsense=10k
.include harness.spice

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* A shorted sensor is 1 Ohm, since ngspice takes no resistor of zero.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst)
alterparam rsense=1
reset
tran 1n 3u
wrdata short_0k.dat v(osc) v(en) v(supply) v(xcore.rst)
alterparam rsense=10k
reset
tran 1n 3u
wrdata short_10k.dat v(osc) v(en) v(supply) v(xcore.rst)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
