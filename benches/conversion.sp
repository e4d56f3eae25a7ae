Ensora conversion of a 100 kOhm sensor by the core and the controller
.param rsense=100k
.include harness.spice
.include ../spice/ensora_ctrl_cosim.spice

* digital supply for the controller's bridges
vdigital vdigital 0 {vdd}

* 32 MHz reference through 50 Ohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclock clock_source clk 50
cclock clk 0 20f

* reset, start and window 2 (N = 4 periods), single mode
vreset reset_source 0 pwl(0 0 0.1u 0 0.102u {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
rstart start_source start 1k
rcontinuous continuous 0 1k
rwindow0 window0 0 1k
rwindow1 vdigital window1 1k
rwindow2 window2 0 1k
rwindow3 window3 0 1k

xcontroller clk rst_n start continuous window0 window1 window2 window3 osc shorted en_controller
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ valid busy fault vdigital 0 ensora_ctrl_cosim

* EN reaches the core through the controller's output impedance
ren en_controller en 1k
cen en 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(valid) v(fault) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
tran 1n 10.5u
wrdata conversion.dat v(osc) v(en) v(supply) v(xcore.rst) v(valid) v(fault) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
