* Conversion controller run in Icarus through d_cosim, with bridges to analog nodes

.subckt ensora_ctrl_cosim clk rst_n start continuous window0 window1 window2 window3 osc shorted en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ valid busy fault vdd vss

* Input bridges
* Every input swings rail to rail, so one threshold at 0.9 V (mid-rail at 1.8 V, 0.56 VDD at
* 1.62 V) serves all corners. in_low equals in_high because the bridge gives unknown between them.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(continuous vss)
+ %vd(window3 vss) %vd(window2 vss) %vd(window1 vss) %vd(window0 vss) %vd(osc vss) %vd(shorted vss)]
+ [d_clk d_rst_n d_start d_continuous d_window3 d_window2 d_window1 d_window0 d_osc d_shorted] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* Controller
* A multi-bit port takes its bits most significant first.
acontroller [d_clk d_rst_n d_start d_continuous d_window3 d_window2 d_window1 d_window0 d_osc d_shorted]
+ [d_en d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11
+ d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_busy d_fault] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ensora_ctrl.vvp"]
+ delay=300p

* Output bridges
* The bridge gives a 0 to 1 V level with 0.5 ns edges, and a behavioural source scales it
* between vss and vdd so that the high level follows the supply at every corner.
aoutputs [d_en d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17 d_code18 d_code19
+ d_valid d_busy d_fault]
+ [l_en l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8 l_code9
+ l_code10 l_code11 l_code12 l_code13 l_code14 l_code15 l_code16 l_code17 l_code18 l_code19
+ l_valid l_busy l_fault] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n

ben en 0 v = v(vss) + v(l_en) * (v(vdd) - v(vss))
bcode0 code0 0 v = v(vss) + v(l_code0) * (v(vdd) - v(vss))
bcode1 code1 0 v = v(vss) + v(l_code1) * (v(vdd) - v(vss))
bcode2 code2 0 v = v(vss) + v(l_code2) * (v(vdd) - v(vss))
bcode3 code3 0 v = v(vss) + v(l_code3) * (v(vdd) - v(vss))
bcode4 code4 0 v = v(vss) + v(l_code4) * (v(vdd) - v(vss))
bcode5 code5 0 v = v(vss) + v(l_code5) * (v(vdd) - v(vss))
bcode6 code6 0 v = v(vss) + v(l_code6) * (v(vdd) - v(vss))
bcode7 code7 0 v = v(vss) + v(l_code7) * (v(vdd) - v(vss))
bcode8 code8 0 v = v(vss) + v(l_code8) * (v(vdd) - v(vss))
bcode9 code9 0 v = v(vss) + v(l_code9) * (v(vdd) - v(vss))
bcode10 code10 0 v = v(vss) + v(l_code10) * (v(vdd) - v(vss))
bcode11 code11 0 v = v(vss) + v(l_code11) * (v(vdd) - v(vss))
bcode12 code12 0 v = v(vss) + v(l_code12) * (v(vdd) - v(vss))
bcode13 code13 0 v = v(vss) + v(l_code13) * (v(vdd) - v(vss))
bcode14 code14 0 v = v(vss) + v(l_code14) * (v(vdd) - v(vss))
bcode15 code15 0 v = v(vss) + v(l_code15) * (v(vdd) - v(vss))
bcode16 code16 0 v = v(vss) + v(l_code16) * (v(vdd) - v(vss))
bcode17 code17 0 v = v(vss) + v(l_code17) * (v(vdd) - v(vss))
bcode18 code18 0 v = v(vss) + v(l_code18) * (v(vdd) - v(vss))
bcode19 code19 0 v = v(vss) + v(l_code19) * (v(vdd) - v(vss))
bvalid valid 0 v = v(vss) + v(l_valid) * (v(vdd) - v(vss))
bbusy busy 0 v = v(vss) + v(l_busy) * (v(vdd) - v(vss))
bfault fault 0 v = v(vss) + v(l_fault) * (v(vdd) - v(vss))

.ends ensora_ctrl_cosim
