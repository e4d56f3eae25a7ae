Ensora comparators and phase logic with ideal T nodes that follow the boost network's bench
* While its half is idle each T node replays the boost network's bench at this corner and resistance, by
* the time since its T-to-SNS switch last opened, so that its comparator zeroes against T as it moves in
* the core. Once the replay has passed STACK's end, a new STACK lifts T to the stacked level, and once on
* SNS it starts from S0 and decays with the sensor node's time constant.
.param supply_volts={vdd}
.param stacked_a=${stacked_a}
.param stacked_b=${stacked_b}
.param tail_a=${tail_a}
.param tail_b=${tail_b}
.param s0=${s0}
.param tau=${tau}

vsupply supply 0 {supply_volts}
rsupply supply vdda 2

xenable en rst wk pre en_bias vdda 0 ensora_enable
xbias en_bias vbp vbp run vref vdda 0 ensora_replica_bias
xcomparator_a ta ca vbp run zero_a con_a pre vdda 0 ensora_comparator
xcomparator_b tb cb vbp run zero_b con_b pre vdda 0 ensora_comparator
xphase ca cb rst wk pre osc chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b zero_a zero_b
+ settle_a settle_a_b settle_b settle_b_b shorted vdda 0 ensora_phase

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
cwire_run run 0 20f
cosc osc 0 10f

* ideal T nodes, the timers in volts per microsecond
ctimer_a timer_a 0 1p
btimer_a 0 timer_a i=1u*(1-min(max(v(con_a)/supply_volts,0),1))-1m*v(timer_a)*min(max(v(con_a)/supply_volts,0),1)
bidle_a idle_a 0 v=pwl(v(timer_a), ${idle_a})
bstack_a stack_a 0 v=v(idle_a)+(stacked_a-v(idle_a))*min(max(v(stk_a)/supply_volts,0),1)*(v(timer_a) > tail_a ? 1 : 0)
csensor_a sensor_a 0 1p
bdecay_a sensor_a 0 i=1p/tau*v(sensor_a)*min(max(v(con_a)/supply_volts,0),1)
bpull_a sensor_a 0 i=1m*(v(sensor_a)-s0)*(1-min(max(v(con_a)/supply_volts,0),1))
bt_a ta 0 v=v(stack_a)+(v(sensor_a)-v(stack_a))*min(max(v(con_a)/supply_volts,0),1)
ctimer_b timer_b 0 1p
btimer_b 0 timer_b i=1u*(1-min(max(v(con_b)/supply_volts,0),1))-1m*v(timer_b)*min(max(v(con_b)/supply_volts,0),1)
bidle_b idle_b 0 v=pwl(v(timer_b), ${idle_b})
bstack_b stack_b 0 v=v(idle_b)+(stacked_b-v(idle_b))*min(max(v(stk_b)/supply_volts,0),1)*(v(timer_b) > tail_b ? 1 : 0)
csensor_b sensor_b 0 1p
bdecay_b sensor_b 0 i=1p/tau*v(sensor_b)*min(max(v(con_b)/supply_volts,0),1)
bpull_b sensor_b 0 i=1m*(v(sensor_b)-s0)*(1-min(max(v(con_b)/supply_volts,0),1))
bt_b tb 0 v=v(stack_b)+(v(sensor_b)-v(stack_b))*min(max(v(con_b)/supply_volts,0),1)
.ic v(sensor_a)=${s0} v(sensor_b)=${s0}

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

.option reltol=3e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ta) v(tb) v(con_a) v(con_b) v(zero_a) v(zero_b) v(xcomparator_a.gate) v(xcomparator_b.gate) v(osc) v(en) v(supply)
tran 0.5n ${stop}
wrdata ${record} v(ta) v(tb) v(con_a) v(con_b) v(zero_a) v(zero_b) v(xcomparator_a.gate) v(xcomparator_b.gate) v(osc) v(en) v(supply)
.endc
.end
