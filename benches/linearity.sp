Ensora period at 50, 100 and 200 kOhm
.param rsense=100k
.include harness.spice

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* Each run ends about half a period after the fifth rising edge of osc at slow, the last that the post
* step needs.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(shorted)
alterparam rsense=50k
reset
tran 1n 4.5u
wrdata linearity_50k.dat v(osc) v(en) v(supply) v(xcore.rst) v(shorted)
alterparam rsense=100k
reset
tran 1n 6.5u
wrdata linearity_100k.dat v(osc) v(en) v(supply) v(xcore.rst) v(shorted)
alterparam rsense=200k
reset
tran 1n 11u
wrdata linearity_200k.dat v(osc) v(en) v(supply) v(xcore.rst) v(shorted)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
