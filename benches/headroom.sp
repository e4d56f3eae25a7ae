Ensora node excursions through wake, run, power-down entry in CHARGE, SHARE and STACK, and quick restarts
.param rsense=100k
.include harness.spice

* EN sequencer, part of the bench only: EN rises at 0.2 us and falls three times, each time at a set delay
* after the first rising edge of osc past an arming time, and rises again 2 us later, the controller's
* shortest EN-low time. 10 ns after an edge lands in the CHARGE pulse of the half that has just ended,
* 38 ns in its SHARE at every corner, and 400 ns late in the other half's STACK; the other half stacks
* throughout.
vstart start_level 0 pwl(0 0 0.2u 0 0.201u 1)
varm1 arm1_level 0 pwl(0 0 5u 0 5.001u 1)
varm2 arm2_level 0 pwl(0 0 10.5u 0 10.501u 1)
varm3 arm3_level 0 pwl(0 0 16u 0 16.001u 1)
aarm [start_level arm1_level arm2_level arm3_level osc] [start arm1 arm2 arm3 osc_logic] sequencer_in
.model sequencer_in adc_bridge in_low={supply_volts/2} in_high={supply_volts/2} rise_delay=10p fall_delay=10p
aedge1 osc_logic edge1 charge_offset
aedge2 osc_logic edge2 share_offset
aedge3 osc_logic edge3 stack_offset
.model charge_offset d_buffer rise_delay=10n fall_delay=10n
.model share_offset d_buffer rise_delay=38n fall_delay=38n
.model stack_offset d_buffer rise_delay=400n fall_delay=400n
aflop1 arm1 edge1 zero zero fall1 unused1 flop
aflop2 arm2 edge2 zero zero fall2 unused2 flop
aflop3 arm3 edge3 zero zero fall3 unused3 flop
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p
azero zero logic_zero
.model logic_zero d_pulldown
* The 2 us restart runs through a 2 us RC and a threshold at 1 - 1/e, because a digital delay starts unknown
afall [fall1 fall2 fall3] [fall1_level fall2_level fall3_level] sequencer_out
rdelay1 fall1_level rise1_level 2k
rdelay2 fall2_level rise2_level 2k
rdelay3 fall3_level rise3_level 2k
cdelay1 rise1_level 0 1n
cdelay2 rise2_level 0 1n
cdelay3 rise3_level 0 1n
arise [rise1_level rise2_level rise3_level] [rise1 rise2 rise3] level_in
.model level_in adc_bridge in_low=0.632 in_high=0.632 rise_delay=10p fall_delay=10p
alow1 [fall1 ~rise1] low1 both
alow2 [fall2 ~rise2] low2 both
alow3 [fall3 ~rise3] low3 both
.model both d_and rise_delay=10p fall_delay=10p
aany [low1 low2 low3] any_low either
.model either d_or rise_delay=10p fall_delay=10p
aenable [start ~any_low] enable_logic both
aout [enable_logic] [enable_level] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
ben en_source 0 v = v(enable_level) * v(vdda)
ren en_source en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 20u
wrdata headroom.dat allv
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
