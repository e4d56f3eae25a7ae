* Ensora oscillator core
.subckt ensora_core sns en osc shorted vdda vssa
* Each block draws through its own meter, so that a bench can print its share of the supply current.
vmeter_enable vdda vdda_enable 0
vmeter_bias vdda vdda_bias 0
vmeter_comparator_a vdda vdda_comparator_a 0
vmeter_comparator_b vdda vdda_comparator_b 0
vmeter_phase vdda vdda_phase 0
vmeter_boost vdda vdda_boost 0

xenable en rst wk pre en_bias vdda_enable vssa ensora_enable
xbias en_bias vbp vbp run vref vdda_bias vssa ensora_replica_bias

* Each comparator is zeroed against its own T node, which SHARE holds at Vc, while the other half stacks.
* Its second stage and threshold step follow the T-to-SNS phase con.
xcomparator_a ta ca vbp run zero_a con_a pre vdda_comparator_a vssa ensora_comparator
xcomparator_b tb cb vbp run zero_b con_b pre vdda_comparator_b vssa ensora_comparator

xphase ca cb rst wk pre osc chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b zero_a zero_b
+ settle_a settle_a_b settle_b settle_b_b shorted vdda_phase vssa ensora_phase
xboost sns ta tb chg_a_b clr_a gnd_a shr_a shr_a_b stk_a stk_a_b con_a con_a_b
+ chg_b_b clr_b gnd_b shr_b shr_b_b stk_b stk_b_b con_b con_b_b
+ settle_a settle_a_b settle_b settle_b_b vdda_boost vssa ensora_boost

* wiring estimates between blocks, and from SNS to the pad
cwire_ca ca vssa 10f
cwire_cb cb vssa 10f
cwire_vbp vbp vssa 20f
cwire_run run vssa 20f
cwire_sns sns vssa 50f
.ends
