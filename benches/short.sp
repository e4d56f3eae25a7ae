Ensora with the sensor shorted and at 10 kOhm: the period, and the controller's fault
.param rsense=10k
.include harness.spice
.include ../spice/ensora_ctrl_cosim.spice

* One run in four parts, each EN rise at least 2 us after the fall before it: the period with the sensor
* shorted, EN from a source from 0.1 to 2.1 us; the controller's conversion with the sensor shorted,
* requested at 4.1 us; its conversion at 10 kOhm, requested at 6 us and started once EN has been low for
* 64 cycles; the period at 10 kOhm, EN from the source from 10.8 us on. Each period part lasts the
* release and four rising edges of osc at slow, with 0.5 us to spare. d_cosim runs only in the first
* analysis of an ngspice session, so the four parts share one.

* digital supply for the controller's bridges
vdigital vdigital 0 {vdd}

* 32 MHz reference through 50 Ohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclock clock_source clk 50
cclock clk 0 20f

* reset, two requests and window 0 (N = 1 period), single mode
vreset reset_source 0 pwl(0 0 0.1u 0 0.102u {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 4.1u 0 4.102u {vdd} 4.2u {vdd} 4.202u 0 6u 0 6.002u {vdd} 6.1u {vdd} 6.102u 0)
rstart start_source start 1k
rcontinuous continuous 0 1k
rwindow0 window0 0 1k
rwindow1 window1 0 1k
rwindow2 window2 0 1k
rwindow3 window3 0 1k

xcontroller clk rst_n start continuous window0 window1 window2 window3 osc shorted en_controller
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ valid busy fault vdigital 0 ensora_ctrl_cosim

* A shorted sensor is 1 Ohm, since ngspice takes no resistor of zero: a switch of 1 Ohm across the
* 10 kOhm sensor, opened at 6 us while the core is powered down.
vshort short_control 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
sshort sns 0 short_control 0 sensor_short
.model sensor_short sw vt={vdd / 2} vh=0 ron=1 roff=1e12

* EN reaches the core from the source or the controller, whichever is high
ven en_source 0 pwl(0 0 0.1u 0 0.101u {supply_volts} 2.1u {supply_volts} 2.101u 0 10.8u 0 10.801u {supply_volts})
ben en_drive 0 v = max(v(en_source), v(en_controller))
ren en_drive en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(shorted) v(valid) v(fault)
tran 1n 12.8u
wrdata short.dat v(osc) v(en) v(supply) v(xcore.rst) v(shorted) v(valid) v(fault)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
