Ensora core period after wake at ${resistance} Ohm
.param rsense=${resistance}
.param supply_volts={vdd}
.include ${root}/spice/ensora_core.spice

vsupply supply 0 {supply_volts}
rsupply supply vdda 2
xcore sns en osc shorted vdda 0 ensora_core
rsensor sns 0 {rsense}
csensor sns 0 2p
cosc osc 0 10f

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.option reltol=3e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst)
tran 1n ${stop}
wrdata ${record} v(osc) v(en) v(supply) v(xcore.rst)
.endc
.end
