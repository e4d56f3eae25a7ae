Ensora hold of each comparator's stored offset through a long stacked half, 200 kOhm
.param rsense=200k
.include harness.spice
.include ../build/netlist/ensora_comparator_observer.spice

* EN through a 1 kOhm source with 1 ns edges
ven en_source 0 pulse(0 {vdd} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* Observers
* Each observer is a copy of a comparator fed from the core's nodes through behavioural sources, so it
* loads nothing. It zeroes and opens through its own copy of the zero switch, which injects the same
* charge. While it zeroes, the switch's source follows the observer's first stage, which also supplies the
* switch's current, as in the core. Once the switch is off, its source is bootstrapped to the observer's
* gate, so no channel current can leave that gate. Both gates then see the same T, en and bias through the
* same capacitors, and so the real gate's fall against the observer's over the half is the charge lost.
* The body stays on VSSA, so the drain junction and its leakage are the same in both. The kit's junction
* saturation current puts that leakage near 0.5 pA at 85 C, under 1 uV over a half, and its lvt model has
* no GIDL or gate current.
.param bootstrap_level={0.1*supply_volts}
.func bootstrap(zero) {1/(1 + exp((zero - bootstrap_level)/0.01))}
bobserver_vdda observer_vdda 0 v=v(vdda)
bobserver_vbp observer_vbp 0 v=v(xcore.vbp)
bobserver_run observer_run 0 v=v(xcore.run)
bobserver_pre observer_pre 0 v=v(xcore.pre)

bobserver_ta observer_ta 0 v=v(xcore.ta)
bobserver_zero_a observer_zero_a 0 v=v(xcore.zero_a)
bobserver_con_a observer_con_a 0 v=v(xcore.con_a)
bswitch_source_a switch_drive_a 0 v=v(observer_first_a) + bootstrap(v(observer_zero_a))*(v(observer_gate_a) - v(observer_first_a))
vswitch_sense_a switch_drive_a switch_source_a 0
bswitch_return_a observer_first_a 0 i=(1 - bootstrap(v(observer_zero_a)))*i(vswitch_sense_a)
xobserver_a observer_ta observer_out_a observer_vbp observer_run observer_zero_a observer_con_a observer_pre observer_vdda 0
+ observer_gate_a observer_first_a observer_zero_a switch_source_a 0 ensora_comparator_observer
cobserver_out_a observer_out_a 0 10f

bobserver_tb observer_tb 0 v=v(xcore.tb)
bobserver_zero_b observer_zero_b 0 v=v(xcore.zero_b)
bobserver_con_b observer_con_b 0 v=v(xcore.con_b)
bswitch_source_b switch_drive_b 0 v=v(observer_first_b) + bootstrap(v(observer_zero_b))*(v(observer_gate_b) - v(observer_first_b))
vswitch_sense_b switch_drive_b switch_source_b 0
bswitch_return_b observer_first_b 0 i=(1 - bootstrap(v(observer_zero_b)))*i(vswitch_sense_b)
xobserver_b observer_tb observer_out_b observer_vbp observer_run observer_zero_b observer_con_b observer_pre observer_vdda 0
+ observer_gate_b observer_first_b observer_zero_b switch_source_b 0 ensora_comparator_observer
cobserver_out_b observer_out_b 0 10f

* At the default reltol of 1e-3 the two gates part by a few microvolts more over a half than at 1e-4.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(xcore.zero_a) v(xcore.zero_b) v(xcore.con_a) v(xcore.con_b) v(xcore.ta) v(xcore.tb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate) v(observer_gate_a) v(observer_gate_b)
tran 1n 4.5u
wrdata hold.dat v(osc) v(en) v(supply) v(xcore.rst) v(xcore.zero_a) v(xcore.zero_b) v(xcore.con_a) v(xcore.con_b) v(xcore.ta) v(xcore.tb) v(xcore.xcomparator_a.gate) v(xcore.xcomparator_b.gate) v(observer_gate_a) v(observer_gate_b)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
