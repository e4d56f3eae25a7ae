Ensora period at -20 and 85 C, 100 kOhm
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
reset
option temp=-20
tran 1n 12u
wrdata drift_cold.dat v(osc) v(en)
reset
option temp=85
tran 1n 12u
wrdata drift_hot.dat v(osc) v(en)
.endc
.end
