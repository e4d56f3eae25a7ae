Ensora comparators and phase logic with ideal T nodes that decay as the sensor node does
* Each T node is Vc while its half is idle, S0 once stacked, and decays with the time constant of the
* sensor node once on SNS, from values the boost network's bench found at this corner. It freezes
* when SNS opens and returns to Vc as STACK opens, so that a comparator sees what it sees in the core
* up to its decision.
.param supply_volts={vdd}
.param vc_a=${vc_a}
.param vc_b=${vc_b}
.param s0=${s0}
.param tau=${tau}

vsupply supply 0 {supply_volts}
rsupply supply vdda 2

xenable en rst wk pre en_bias vdda 0 ensora_enable
xbias en_bias vbp vbp vbn vref vdda 0 ensora_replica_bias
xcomparator_a ta ca vbp vbn zero_a con_a pre vdda 0 ensora_comparator
xcomparator_b tb cb vbp vbn zero_b con_b pre vdda 0 ensora_comparator
xphase ca cb rst wk pre osc chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b zero_a zero_b
+ settle_a settle_a_b settle_b settle_b_b vdda 0 ensora_phase

* The boost network loads the phase logic's outputs as in the core. Its own T nodes and sensor node are
* left to it, apart from the comparators.
xboost sns_free ta_free tb_free chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b
+ settle_a settle_a_b settle_b settle_b_b vdda 0 ensora_boost
rsensor sns_free 0 ${resistance}
csensor sns_free 0 2p

* wiring as in the core
cwire_ca ca 0 10f
cwire_cb cb 0 10f
cwire_vbp vbp 0 20f
cwire_vbn vbn 0 20f
cosc osc 0 10f

* ideal T nodes
csensor_a sensor_a 0 1p
bdecay_a sensor_a 0 i=1p/tau*v(sensor_a)*min(max(v(con_a)/supply_volts,0),1)
bpull_a sensor_a 0 i=1m*(v(sensor_a)-s0)*(1-min(max(v(stk_a)/supply_volts,0),1))
bt_a ta 0 v=vc_a+(v(sensor_a)-vc_a)*min(max(v(stk_a)/supply_volts,0),1)
csensor_b sensor_b 0 1p
bdecay_b sensor_b 0 i=1p/tau*v(sensor_b)*min(max(v(con_b)/supply_volts,0),1)
bpull_b sensor_b 0 i=1m*(v(sensor_b)-s0)*(1-min(max(v(stk_b)/supply_volts,0),1))
bt_b tb 0 v=vc_b+(v(sensor_b)-vc_b)*min(max(v(stk_b)/supply_volts,0),1)
.ic v(sensor_a)=${s0} v(sensor_b)=${s0}

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ta) v(tb) v(con_a) v(con_b) v(zero_a) v(zero_b) v(xcomparator_a.gate) v(xcomparator_b.gate) v(osc) v(en) v(supply)
tran 0.5n ${stop}
wrdata ${record} v(ta) v(tb) v(con_a) v(con_b) v(zero_a) v(zero_b) v(xcomparator_a.gate) v(xcomparator_b.gate) v(osc) v(en) v(supply)
.endc
.end
