Ensora boost network on the sensor node, each half ended by a clock instead of its comparator
* The comparators stay on T as its load, their outputs left open. Each half is ended by a 20 ns pulse on
* its decision input at times the bench sets, from the first one after the release, which starts from a
* sensor node at 0 V. The halves' lengths vary around their length in the core, so that each half starts
* from several levels of the sensor node's memory.
.param rsense=${resistance}
.param supply_volts={vdd}

vsupply supply 0 {supply_volts}
rsupply supply vdda 2

xenable en rst wk pre en_bias vdda 0 ensora_enable
xbias en_bias vbp vbp run vref vdda 0 ensora_replica_bias
xcomparator_a ta open_a vbp run zero_a con_a pre vdda 0 ensora_comparator
xcomparator_b tb open_b vbp run zero_b con_b pre vdda 0 ensora_comparator
xphase ca cb rst wk pre osc chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b zero_a zero_b
+ settle_a settle_a_b settle_b settle_b_b shorted vdda 0 ensora_phase
xboost sns ta tb chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b
+ settle_a settle_a_b settle_b settle_b_b vdda 0 ensora_boost

* wiring as in the core
cwire_vbp vbp 0 20f
cwire_run run 0 20f
cwire_sns sns 0 50f
copen_a open_a 0 10f
copen_b open_b 0 10f
cosc osc 0 10f

* sensor bench model
rsensor sns 0 {rsense}
csensor sns 0 2p

* decisions
vdecide_a ca 0 pwl(${decisions_a})
vdecide_b cb 0 pwl(${decisions_b})

ven en_source 0 pulse(0 {supply_volts} 0.2u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.option reltol=3e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ta) v(tb) v(sns) v(con_a) v(con_b) v(stk_a) v(stk_b) v(zero_a) v(zero_b) v(en) v(supply)
tran 0.5n ${stop}
wrdata ${record} v(ta) v(tb) v(sns) v(con_a) v(con_b) v(stk_a) v(stk_b) v(zero_a) v(zero_b) v(en) v(supply)
.endc
.end
