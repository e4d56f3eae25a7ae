Ensora period at 1.62 and 1.98 V, 100 kOhm
.param rsense=100k
.include harness.spice

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en)
alterparam supply_volts=1.62
reset
tran 1n 12u
wrdata supply_low.dat v(osc) v(en)
alterparam supply_volts=1.98
reset
tran 1n 12u
wrdata supply_high.dat v(osc) v(en)
.endc
.end
