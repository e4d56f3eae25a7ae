v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=ca}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=cb}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=rst}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=wk}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=pre}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=osc}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=chg_a_b}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=clr_a}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=gnd_a}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=shr_a}
C {iopin.sym} -400 -100 0 0 {name=p10 lab=shr_a_b}
C {iopin.sym} -400 -80 0 0 {name=p11 lab=stk_a}
C {iopin.sym} -400 -60 0 0 {name=p12 lab=stk_a_b}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=con_a}
C {iopin.sym} -400 -20 0 0 {name=p14 lab=con_a_b}
C {iopin.sym} -400 0 0 0 {name=p15 lab=chg_b_b}
C {iopin.sym} -400 20 0 0 {name=p16 lab=clr_b}
C {iopin.sym} -400 40 0 0 {name=p17 lab=gnd_b}
C {iopin.sym} -400 60 0 0 {name=p18 lab=shr_b}
C {iopin.sym} -400 80 0 0 {name=p19 lab=shr_b_b}
C {iopin.sym} -400 100 0 0 {name=p20 lab=stk_b}
C {iopin.sym} -400 120 0 0 {name=p21 lab=stk_b_b}
C {iopin.sym} -400 140 0 0 {name=p22 lab=con_b}
C {iopin.sym} -400 160 0 0 {name=p23 lab=con_b_b}
C {iopin.sym} -400 180 0 0 {name=p40 lab=zero_a}
C {iopin.sym} -400 200 0 0 {name=p41 lab=zero_b}
C {iopin.sym} -400 220 0 0 {name=p42 lab=settle_a}
C {iopin.sym} -400 240 0 0 {name=p43 lab=settle_a_b}
C {iopin.sym} -400 260 0 0 {name=p44 lab=settle_b}
C {iopin.sym} -400 280 0 0 {name=p45 lab=settle_b_b}
C {iopin.sym} -400 300 0 0 {name=p24 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p25 lab=vssa}
T {Latch: qa high while half A stacks. A comparator can end only its own half, and only once the other half is ready, its timer run out and its SHARE gate open again, so ca and cb are gated by their own STACK phases and the other half's readiness. osc stays low until the latch is released.} 0 -450 0 0 0.25 0.25 {}
T {Each half runs from its active signal act through lag, lag, 40 ns delay, lag, 40 ns delay, 40 ns delay (x1..x6). Rising act: the C1 ground opens, STACK closes at x1 once that ground's gate has fallen, T joins SNS at x2 once the other half's SNS gate has fallen. Falling act: SNS and STACK open, the C1 ground closes a break after their gates have fallen, CHARGE runs from then to x3, SHARE from x4 a break after the CHARGE gate has risen, the settling gate and zeroing from x5. SHARE and the settling gate open at x6 on a timer, well before the shortest half.} 0 -420 0 0 0.25 0.25 {}
C {ensora_inverter.sym} 0 -300 0 0 {name=xri}
C {lab_pin.sym} -60 -300 0 0 {name=lxria lab=rst}
C {lab_pin.sym} 60 -300 0 1 {name=lxriy lab=rstb}
C {lab_pin.sym} 0 -360 0 1 {name=lxrip lab=vdda}
C {lab_pin.sym} 0 -240 0 1 {name=lxrin lab=vssa}
C {ensora_inverter.sym} 200 -300 0 0 {name=xwi}
C {lab_pin.sym} 140 -300 0 0 {name=lxwia lab=wk}
C {lab_pin.sym} 260 -300 0 1 {name=lxwiy lab=wkb}
C {lab_pin.sym} 200 -360 0 1 {name=lxwip lab=vdda}
C {lab_pin.sym} 200 -240 0 1 {name=lxwin lab=vssa}
C {ensora_nand.sym} 400 -300 0 0 {name=xrg}
C {lab_pin.sym} 340 -320 0 0 {name=lxrga lab=ca}
C {lab_pin.sym} 340 -280 0 0 {name=lxrgb lab=ea}
C {lab_pin.sym} 460 -300 0 1 {name=lxrgy lab=rn}
C {lab_pin.sym} 400 -360 0 1 {name=lxrgp lab=vdda}
C {lab_pin.sym} 400 -240 0 1 {name=lxrgn lab=vssa}
C {ensora_inverter.sym} 600 -300 0 0 {name=xri2}
C {lab_pin.sym} 540 -300 0 0 {name=lxri2a lab=rn}
C {lab_pin.sym} 660 -300 0 1 {name=lxri2y lab=r}
C {lab_pin.sym} 600 -360 0 1 {name=lxri2p lab=vdda}
C {lab_pin.sym} 600 -240 0 1 {name=lxri2n lab=vssa}
C {ensora_nand.sym} 800 -300 0 0 {name=xsg}
C {lab_pin.sym} 740 -320 0 0 {name=lxsga lab=cb}
C {lab_pin.sym} 740 -280 0 0 {name=lxsgb lab=eb}
C {lab_pin.sym} 860 -300 0 1 {name=lxsgy lab=sbn}
C {lab_pin.sym} 800 -360 0 1 {name=lxsgp lab=vdda}
C {lab_pin.sym} 800 -240 0 1 {name=lxsgn lab=vssa}
C {ensora_nand.sym} 1000 -300 0 0 {name=xsr}
C {lab_pin.sym} 940 -320 0 0 {name=lxsra lab=sbn}
C {lab_pin.sym} 940 -280 0 0 {name=lxsrb lab=rstb}
C {lab_pin.sym} 1060 -300 0 1 {name=lxsry lab=s}
C {lab_pin.sym} 1000 -360 0 1 {name=lxsrp lab=vdda}
C {lab_pin.sym} 1000 -240 0 1 {name=lxsrn lab=vssa}
C {ensora_nor.sym} 1200 -300 0 0 {name=xla}
C {lab_pin.sym} 1140 -320 0 0 {name=lxlaa lab=r}
C {lab_pin.sym} 1140 -280 0 0 {name=lxlab lab=qb}
C {lab_pin.sym} 1260 -300 0 1 {name=lxlay lab=qa}
C {lab_pin.sym} 1200 -360 0 1 {name=lxlap lab=vdda}
C {lab_pin.sym} 1200 -240 0 1 {name=lxlan lab=vssa}
C {ensora_nor.sym} 1400 -300 0 0 {name=xlb}
C {lab_pin.sym} 1340 -320 0 0 {name=lxlba lab=s}
C {lab_pin.sym} 1340 -280 0 0 {name=lxlbb lab=qa}
C {lab_pin.sym} 1460 -300 0 1 {name=lxlby lab=qb}
C {lab_pin.sym} 1400 -360 0 1 {name=lxlbp lab=vdda}
C {lab_pin.sym} 1400 -240 0 1 {name=lxlbn lab=vssa}
C {ensora_nand.sym} 1600 -300 0 0 {name=xoi}
C {lab_pin.sym} 1540 -320 0 0 {name=lxoia lab=qa}
C {lab_pin.sym} 1540 -280 0 0 {name=lxoib lab=rstb}
C {lab_pin.sym} 1660 -300 0 1 {name=lxoiy lab=oscn}
C {lab_pin.sym} 1600 -360 0 1 {name=lxoip lab=vdda}
C {lab_pin.sym} 1600 -240 0 1 {name=lxoin lab=vssa}
C {ensora_driver.sym} 1800 -300 0 0 {name=xod}
C {lab_pin.sym} 1740 -300 0 0 {name=lxoda lab=oscn}
C {lab_pin.sym} 1860 -300 0 1 {name=lxody lab=osc}
C {lab_pin.sym} 1800 -360 0 1 {name=lxodp lab=vdda}
C {lab_pin.sym} 1800 -240 0 1 {name=lxodn lab=vssa}
C {ensora_nand.sym} 0 0 0 0 {name=xe1a}
C {lab_pin.sym} -60 -20 0 0 {name=lxe1aa lab=qa}
C {lab_pin.sym} -60 20 0 0 {name=lxe1ab lab=rstb}
C {lab_pin.sym} 60 0 0 1 {name=lxe1ay lab=e1a}
C {lab_pin.sym} 0 -60 0 1 {name=lxe1ap lab=vdda}
C {lab_pin.sym} 0 60 0 1 {name=lxe1an lab=vssa}
C {ensora_nand.sym} 200 0 0 0 {name=xe2a}
C {lab_pin.sym} 140 -20 0 0 {name=lxe2aa lab=e1a}
C {lab_pin.sym} 140 20 0 0 {name=lxe2ab lab=wkb}
C {lab_pin.sym} 260 0 0 1 {name=lxe2ay lab=acta}
C {lab_pin.sym} 200 -60 0 1 {name=lxe2ap lab=vdda}
C {lab_pin.sym} 200 60 0 1 {name=lxe2an lab=vssa}
C {ensora_lag.sym} 400 0 0 0 {name=xd1a}
C {lab_pin.sym} 340 0 0 0 {name=lxd1aa lab=acta}
C {lab_pin.sym} 460 0 0 1 {name=lxd1ay lab=x1a}
C {lab_pin.sym} 400 -60 0 1 {name=lxd1ap lab=vdda}
C {lab_pin.sym} 400 60 0 1 {name=lxd1an lab=vssa}
C {ensora_lag.sym} 600 0 0 0 {name=xd2a}
C {lab_pin.sym} 540 0 0 0 {name=lxd2aa lab=x1a}
C {lab_pin.sym} 660 0 0 1 {name=lxd2ay lab=x2a}
C {lab_pin.sym} 600 -60 0 1 {name=lxd2ap lab=vdda}
C {lab_pin.sym} 600 60 0 1 {name=lxd2an lab=vssa}
C {ensora_delay.sym} 800 0 0 0 {name=xd3a}
C {lab_pin.sym} 740 0 0 0 {name=lxd3aa lab=x2a}
C {lab_pin.sym} 860 0 0 1 {name=lxd3ay lab=x3a}
C {lab_pin.sym} 800 -60 0 1 {name=lxd3ap lab=vdda}
C {lab_pin.sym} 800 60 0 1 {name=lxd3an lab=vssa}
C {ensora_lag.sym} 1000 0 0 0 {name=xd4a}
C {lab_pin.sym} 940 0 0 0 {name=lxd4aa lab=x3a}
C {lab_pin.sym} 1060 0 0 1 {name=lxd4ay lab=x4a}
C {lab_pin.sym} 1000 -60 0 1 {name=lxd4ap lab=vdda}
C {lab_pin.sym} 1000 60 0 1 {name=lxd4an lab=vssa}
C {ensora_nand.sym} 0 200 0 0 {name=xca}
C {lab_pin.sym} -60 180 0 0 {name=lxcaa lab=ona}
C {lab_pin.sym} -60 220 0 0 {name=lxcab lab=x2a}
C {lab_pin.sym} 60 200 0 1 {name=lxcay lab=cna}
C {lab_pin.sym} 0 140 0 1 {name=lxcap lab=vdda}
C {lab_pin.sym} 0 260 0 1 {name=lxcan lab=vssa}
C {ensora_driver.sym} 200 200 0 0 {name=xc1a}
C {lab_pin.sym} 140 200 0 0 {name=lxc1aa lab=cqa}
C {lab_pin.sym} 260 200 0 1 {name=lxc1ay lab=con_a_b}
C {lab_pin.sym} 200 140 0 1 {name=lxc1ap lab=vdda}
C {lab_pin.sym} 200 260 0 1 {name=lxc1an lab=vssa}
C {ensora_driver.sym} 400 200 0 0 {name=xc2a}
C {lab_pin.sym} 340 200 0 0 {name=lxc2aa lab=con_a_b}
C {lab_pin.sym} 460 200 0 1 {name=lxc2ay lab=con_a}
C {lab_pin.sym} 400 140 0 1 {name=lxc2ap lab=vdda}
C {lab_pin.sym} 400 260 0 1 {name=lxc2an lab=vssa}
C {ensora_nand.sym} 600 200 0 0 {name=xsa}
C {lab_pin.sym} 540 180 0 0 {name=lxsaa lab=acta}
C {lab_pin.sym} 540 220 0 0 {name=lxsab lab=x1a}
C {lab_pin.sym} 660 200 0 1 {name=lxsay lab=sna}
C {lab_pin.sym} 600 140 0 1 {name=lxsap lab=vdda}
C {lab_pin.sym} 600 260 0 1 {name=lxsan lab=vssa}
C {ensora_driver.sym} 800 200 0 0 {name=xs1a}
C {lab_pin.sym} 740 200 0 0 {name=lxs1aa lab=sqa}
C {lab_pin.sym} 860 200 0 1 {name=lxs1ay lab=stk_a_b}
C {lab_pin.sym} 800 140 0 1 {name=lxs1ap lab=vdda}
C {lab_pin.sym} 800 260 0 1 {name=lxs1an lab=vssa}
C {ensora_driver.sym} 1000 200 0 0 {name=xs2a}
C {lab_pin.sym} 940 200 0 0 {name=lxs2aa lab=stk_a_b}
C {lab_pin.sym} 1060 200 0 1 {name=lxs2ay lab=stk_a}
C {lab_pin.sym} 1000 140 0 1 {name=lxs2ap lab=vdda}
C {lab_pin.sym} 1000 260 0 1 {name=lxs2an lab=vssa}
C {ensora_nor.sym} 1200 200 0 0 {name=xga}
C {lab_pin.sym} 1140 180 0 0 {name=lxgaa lab=acta}
C {lab_pin.sym} 1140 220 0 0 {name=lxgab lab=x1a}
C {lab_pin.sym} 1260 200 0 1 {name=lxgay lab=gna}
C {lab_pin.sym} 1200 140 0 1 {name=lxgap lab=vdda}
C {lab_pin.sym} 1200 260 0 1 {name=lxgan lab=vssa}
C {ensora_driver.sym} 1600 200 0 0 {name=xg2a}
C {lab_pin.sym} 1540 200 0 0 {name=lxg2aa lab=gba}
C {lab_pin.sym} 1660 200 0 1 {name=lxg2ay lab=gnd_a}
C {lab_pin.sym} 1600 140 0 1 {name=lxg2ap lab=vdda}
C {lab_pin.sym} 1600 260 0 1 {name=lxg2an lab=vssa}
C {ensora_nand.sym} 0 400 0 0 {name=xha}
C {lab_pin.sym} -60 380 0 0 {name=lxhaa lab=gnd_a}
C {lab_pin.sym} -60 420 0 0 {name=lxhab lab=x3a}
C {lab_pin.sym} 60 400 0 1 {name=lxhay lab=hna}
C {lab_pin.sym} 0 340 0 1 {name=lxhap lab=vdda}
C {lab_pin.sym} 0 460 0 1 {name=lxhan lab=vssa}
C {ensora_driver.sym} 200 400 0 0 {name=xh1a}
C {lab_pin.sym} 140 400 0 0 {name=lxh1aa lab=hna}
C {lab_pin.sym} 260 400 0 1 {name=lxh1ay lab=cha}
C {lab_pin.sym} 200 340 0 1 {name=lxh1ap lab=vdda}
C {lab_pin.sym} 200 460 0 1 {name=lxh1an lab=vssa}
C {ensora_driver.sym} 400 400 0 0 {name=xh2a}
C {lab_pin.sym} 340 400 0 0 {name=lxh2aa lab=cha}
C {lab_pin.sym} 460 400 0 1 {name=lxh2ay lab=chg_a_b}
C {lab_pin.sym} 400 340 0 1 {name=lxh2ap lab=vdda}
C {lab_pin.sym} 400 460 0 1 {name=lxh2an lab=vssa}
C {ensora_nor.sym} 600 400 0 0 {name=xka}
C {lab_pin.sym} 540 380 0 0 {name=lxkaa lab=cha}
C {lab_pin.sym} 540 420 0 0 {name=lxkab lab=pre}
C {lab_pin.sym} 660 400 0 1 {name=lxkay lab=kna}
C {lab_pin.sym} 600 340 0 1 {name=lxkap lab=vdda}
C {lab_pin.sym} 600 460 0 1 {name=lxkan lab=vssa}
C {ensora_driver.sym} 800 400 0 0 {name=xk1a}
C {lab_pin.sym} 740 400 0 0 {name=lxk1aa lab=kna}
C {lab_pin.sym} 860 400 0 1 {name=lxk1ay lab=clr_a}
C {lab_pin.sym} 800 340 0 1 {name=lxk1ap lab=vdda}
C {lab_pin.sym} 800 460 0 1 {name=lxk1an lab=vssa}
C {ensora_driver.sym} 1200 400 0 0 {name=xr1a}
C {lab_pin.sym} 1140 400 0 0 {name=lxr1aa lab=rna}
C {lab_pin.sym} 1260 400 0 1 {name=lxr1ay lab=shr_a}
C {lab_pin.sym} 1200 340 0 1 {name=lxr1ap lab=vdda}
C {lab_pin.sym} 1200 460 0 1 {name=lxr1an lab=vssa}
C {ensora_driver.sym} 1400 400 0 0 {name=xr2a}
C {lab_pin.sym} 1340 400 0 0 {name=lxr2aa lab=shr_a}
C {lab_pin.sym} 1460 400 0 1 {name=lxr2ay lab=shr_a_b}
C {lab_pin.sym} 1400 340 0 1 {name=lxr2ap lab=vdda}
C {lab_pin.sym} 1400 460 0 1 {name=lxr2an lab=vssa}
C {ensora_nand.sym} 0 700 0 0 {name=xe1b}
C {lab_pin.sym} -60 680 0 0 {name=lxe1ba lab=qb}
C {lab_pin.sym} -60 720 0 0 {name=lxe1bb lab=rstb}
C {lab_pin.sym} 60 700 0 1 {name=lxe1by lab=e1b}
C {lab_pin.sym} 0 640 0 1 {name=lxe1bp lab=vdda}
C {lab_pin.sym} 0 760 0 1 {name=lxe1bn lab=vssa}
C {ensora_nand.sym} 200 700 0 0 {name=xe2b}
C {lab_pin.sym} 140 680 0 0 {name=lxe2ba lab=e1b}
C {lab_pin.sym} 140 720 0 0 {name=lxe2bb lab=wkb}
C {lab_pin.sym} 260 700 0 1 {name=lxe2by lab=actb}
C {lab_pin.sym} 200 640 0 1 {name=lxe2bp lab=vdda}
C {lab_pin.sym} 200 760 0 1 {name=lxe2bn lab=vssa}
C {ensora_lag.sym} 400 700 0 0 {name=xd1b}
C {lab_pin.sym} 340 700 0 0 {name=lxd1ba lab=actb}
C {lab_pin.sym} 460 700 0 1 {name=lxd1by lab=x1b}
C {lab_pin.sym} 400 640 0 1 {name=lxd1bp lab=vdda}
C {lab_pin.sym} 400 760 0 1 {name=lxd1bn lab=vssa}
C {ensora_lag.sym} 600 700 0 0 {name=xd2b}
C {lab_pin.sym} 540 700 0 0 {name=lxd2ba lab=x1b}
C {lab_pin.sym} 660 700 0 1 {name=lxd2by lab=x2b}
C {lab_pin.sym} 600 640 0 1 {name=lxd2bp lab=vdda}
C {lab_pin.sym} 600 760 0 1 {name=lxd2bn lab=vssa}
C {ensora_delay.sym} 800 700 0 0 {name=xd3b}
C {lab_pin.sym} 740 700 0 0 {name=lxd3ba lab=x2b}
C {lab_pin.sym} 860 700 0 1 {name=lxd3by lab=x3b}
C {lab_pin.sym} 800 640 0 1 {name=lxd3bp lab=vdda}
C {lab_pin.sym} 800 760 0 1 {name=lxd3bn lab=vssa}
C {ensora_lag.sym} 1000 700 0 0 {name=xd4b}
C {lab_pin.sym} 940 700 0 0 {name=lxd4ba lab=x3b}
C {lab_pin.sym} 1060 700 0 1 {name=lxd4by lab=x4b}
C {lab_pin.sym} 1000 640 0 1 {name=lxd4bp lab=vdda}
C {lab_pin.sym} 1000 760 0 1 {name=lxd4bn lab=vssa}
C {ensora_nand.sym} 0 900 0 0 {name=xcb}
C {lab_pin.sym} -60 880 0 0 {name=lxcba lab=onb}
C {lab_pin.sym} -60 920 0 0 {name=lxcbb lab=x2b}
C {lab_pin.sym} 60 900 0 1 {name=lxcby lab=cnb}
C {lab_pin.sym} 0 840 0 1 {name=lxcbp lab=vdda}
C {lab_pin.sym} 0 960 0 1 {name=lxcbn lab=vssa}
C {ensora_driver.sym} 200 900 0 0 {name=xc1b}
C {lab_pin.sym} 140 900 0 0 {name=lxc1ba lab=cqb}
C {lab_pin.sym} 260 900 0 1 {name=lxc1by lab=con_b_b}
C {lab_pin.sym} 200 840 0 1 {name=lxc1bp lab=vdda}
C {lab_pin.sym} 200 960 0 1 {name=lxc1bn lab=vssa}
C {ensora_driver.sym} 400 900 0 0 {name=xc2b}
C {lab_pin.sym} 340 900 0 0 {name=lxc2ba lab=con_b_b}
C {lab_pin.sym} 460 900 0 1 {name=lxc2by lab=con_b}
C {lab_pin.sym} 400 840 0 1 {name=lxc2bp lab=vdda}
C {lab_pin.sym} 400 960 0 1 {name=lxc2bn lab=vssa}
C {ensora_nand.sym} 600 900 0 0 {name=xsb}
C {lab_pin.sym} 540 880 0 0 {name=lxsba lab=actb}
C {lab_pin.sym} 540 920 0 0 {name=lxsbb lab=x1b}
C {lab_pin.sym} 660 900 0 1 {name=lxsby lab=snb}
C {lab_pin.sym} 600 840 0 1 {name=lxsbp lab=vdda}
C {lab_pin.sym} 600 960 0 1 {name=lxsbn lab=vssa}
C {ensora_driver.sym} 800 900 0 0 {name=xs1b}
C {lab_pin.sym} 740 900 0 0 {name=lxs1ba lab=sqb}
C {lab_pin.sym} 860 900 0 1 {name=lxs1by lab=stk_b_b}
C {lab_pin.sym} 800 840 0 1 {name=lxs1bp lab=vdda}
C {lab_pin.sym} 800 960 0 1 {name=lxs1bn lab=vssa}
C {ensora_driver.sym} 1000 900 0 0 {name=xs2b}
C {lab_pin.sym} 940 900 0 0 {name=lxs2ba lab=stk_b_b}
C {lab_pin.sym} 1060 900 0 1 {name=lxs2by lab=stk_b}
C {lab_pin.sym} 1000 840 0 1 {name=lxs2bp lab=vdda}
C {lab_pin.sym} 1000 960 0 1 {name=lxs2bn lab=vssa}
C {ensora_nor.sym} 1200 900 0 0 {name=xgb}
C {lab_pin.sym} 1140 880 0 0 {name=lxgba lab=actb}
C {lab_pin.sym} 1140 920 0 0 {name=lxgbb lab=x1b}
C {lab_pin.sym} 1260 900 0 1 {name=lxgby lab=gnb}
C {lab_pin.sym} 1200 840 0 1 {name=lxgbp lab=vdda}
C {lab_pin.sym} 1200 960 0 1 {name=lxgbn lab=vssa}
C {ensora_driver.sym} 1600 900 0 0 {name=xg2b}
C {lab_pin.sym} 1540 900 0 0 {name=lxg2ba lab=gbb}
C {lab_pin.sym} 1660 900 0 1 {name=lxg2by lab=gnd_b}
C {lab_pin.sym} 1600 840 0 1 {name=lxg2bp lab=vdda}
C {lab_pin.sym} 1600 960 0 1 {name=lxg2bn lab=vssa}
C {ensora_nand.sym} 0 1100 0 0 {name=xhb}
C {lab_pin.sym} -60 1080 0 0 {name=lxhba lab=gnd_b}
C {lab_pin.sym} -60 1120 0 0 {name=lxhbb lab=x3b}
C {lab_pin.sym} 60 1100 0 1 {name=lxhby lab=hnb}
C {lab_pin.sym} 0 1040 0 1 {name=lxhbp lab=vdda}
C {lab_pin.sym} 0 1160 0 1 {name=lxhbn lab=vssa}
C {ensora_driver.sym} 200 1100 0 0 {name=xh1b}
C {lab_pin.sym} 140 1100 0 0 {name=lxh1ba lab=hnb}
C {lab_pin.sym} 260 1100 0 1 {name=lxh1by lab=chb}
C {lab_pin.sym} 200 1040 0 1 {name=lxh1bp lab=vdda}
C {lab_pin.sym} 200 1160 0 1 {name=lxh1bn lab=vssa}
C {ensora_driver.sym} 400 1100 0 0 {name=xh2b}
C {lab_pin.sym} 340 1100 0 0 {name=lxh2ba lab=chb}
C {lab_pin.sym} 460 1100 0 1 {name=lxh2by lab=chg_b_b}
C {lab_pin.sym} 400 1040 0 1 {name=lxh2bp lab=vdda}
C {lab_pin.sym} 400 1160 0 1 {name=lxh2bn lab=vssa}
C {ensora_nor.sym} 600 1100 0 0 {name=xkb}
C {lab_pin.sym} 540 1080 0 0 {name=lxkba lab=chb}
C {lab_pin.sym} 540 1120 0 0 {name=lxkbb lab=pre}
C {lab_pin.sym} 660 1100 0 1 {name=lxkby lab=knb}
C {lab_pin.sym} 600 1040 0 1 {name=lxkbp lab=vdda}
C {lab_pin.sym} 600 1160 0 1 {name=lxkbn lab=vssa}
C {ensora_driver.sym} 800 1100 0 0 {name=xk1b}
C {lab_pin.sym} 740 1100 0 0 {name=lxk1ba lab=knb}
C {lab_pin.sym} 860 1100 0 1 {name=lxk1by lab=clr_b}
C {lab_pin.sym} 800 1040 0 1 {name=lxk1bp lab=vdda}
C {lab_pin.sym} 800 1160 0 1 {name=lxk1bn lab=vssa}
C {ensora_driver.sym} 1200 1100 0 0 {name=xr1b}
C {lab_pin.sym} 1140 1100 0 0 {name=lxr1ba lab=rnb}
C {lab_pin.sym} 1260 1100 0 1 {name=lxr1by lab=shr_b}
C {lab_pin.sym} 1200 1040 0 1 {name=lxr1bp lab=vdda}
C {lab_pin.sym} 1200 1160 0 1 {name=lxr1bn lab=vssa}
C {ensora_driver.sym} 1400 1100 0 0 {name=xr2b}
C {lab_pin.sym} 1340 1100 0 0 {name=lxr2ba lab=shr_b}
C {lab_pin.sym} 1460 1100 0 1 {name=lxr2by lab=shr_b_b}
C {lab_pin.sym} 1400 1040 0 1 {name=lxr2bp lab=vdda}
C {lab_pin.sym} 1400 1160 0 1 {name=lxr2bn lab=vssa}
T {Zeroing and settling, half A} 1600 480 0 0 0.25 0.25 {}
C {ensora_nor.sym} 1600 600 0 0 {name=xza}
C {lab_pin.sym} 1540 580 0 0 {name=lxzaa lab=acta}
C {lab_pin.sym} 1540 620 0 0 {name=lxzab lab=x5a}
C {lab_pin.sym} 1660 600 0 1 {name=lxzay lab=zero_a}
C {lab_pin.sym} 1600 540 0 1 {name=lxzap lab=vdda}
C {lab_pin.sym} 1600 660 0 1 {name=lxzan lab=vssa}
C {ensora_delay.sym} 1800 600 0 0 {name=xd5a}
C {lab_pin.sym} 1740 600 0 0 {name=lxd5aa lab=x4a}
C {lab_pin.sym} 1860 600 0 1 {name=lxd5ay lab=x5a}
C {lab_pin.sym} 1800 540 0 1 {name=lxd5ap lab=vdda}
C {lab_pin.sym} 1800 660 0 1 {name=lxd5an lab=vssa}
C {ensora_nor.sym} 2000 600 0 0 {name=xta}
C {lab_pin.sym} 1940 580 0 0 {name=lxtaa lab=enda}
C {lab_pin.sym} 1940 620 0 0 {name=lxtab lab=x5a}
C {lab_pin.sym} 2060 600 0 1 {name=lxtay lab=tna}
C {lab_pin.sym} 2000 540 0 1 {name=lxtap lab=vdda}
C {lab_pin.sym} 2000 660 0 1 {name=lxtan lab=vssa}
C {ensora_driver.sym} 2200 600 0 0 {name=xt1a}
C {lab_pin.sym} 2140 600 0 0 {name=lxt1aa lab=tna}
C {lab_pin.sym} 2260 600 0 1 {name=lxt1ay lab=settle_a_b}
C {lab_pin.sym} 2200 540 0 1 {name=lxt1ap lab=vdda}
C {lab_pin.sym} 2200 660 0 1 {name=lxt1an lab=vssa}
C {ensora_driver.sym} 2400 600 0 0 {name=xt2a}
C {lab_pin.sym} 2340 600 0 0 {name=lxt2aa lab=settle_a_b}
C {lab_pin.sym} 2460 600 0 1 {name=lxt2ay lab=settle_a}
C {lab_pin.sym} 2400 540 0 1 {name=lxt2ap lab=vdda}
C {lab_pin.sym} 2400 660 0 1 {name=lxt2an lab=vssa}
T {Zeroing and settling, half B} 1600 1180 0 0 0.25 0.25 {}
C {ensora_nor.sym} 1600 1300 0 0 {name=xzb}
C {lab_pin.sym} 1540 1280 0 0 {name=lxzba lab=actb}
C {lab_pin.sym} 1540 1320 0 0 {name=lxzbb lab=x5b}
C {lab_pin.sym} 1660 1300 0 1 {name=lxzby lab=zero_b}
C {lab_pin.sym} 1600 1240 0 1 {name=lxzbp lab=vdda}
C {lab_pin.sym} 1600 1360 0 1 {name=lxzbn lab=vssa}
C {ensora_delay.sym} 1800 1300 0 0 {name=xd5b}
C {lab_pin.sym} 1740 1300 0 0 {name=lxd5ba lab=x4b}
C {lab_pin.sym} 1860 1300 0 1 {name=lxd5by lab=x5b}
C {lab_pin.sym} 1800 1240 0 1 {name=lxd5bp lab=vdda}
C {lab_pin.sym} 1800 1360 0 1 {name=lxd5bn lab=vssa}
C {ensora_nor.sym} 2000 1300 0 0 {name=xtb}
C {lab_pin.sym} 1940 1280 0 0 {name=lxtba lab=endb}
C {lab_pin.sym} 1940 1320 0 0 {name=lxtbb lab=x5b}
C {lab_pin.sym} 2060 1300 0 1 {name=lxtby lab=tnb}
C {lab_pin.sym} 2000 1240 0 1 {name=lxtbp lab=vdda}
C {lab_pin.sym} 2000 1360 0 1 {name=lxtbn lab=vssa}
C {ensora_driver.sym} 2200 1300 0 0 {name=xt1b}
C {lab_pin.sym} 2140 1300 0 0 {name=lxt1ba lab=tnb}
C {lab_pin.sym} 2260 1300 0 1 {name=lxt1by lab=settle_b_b}
C {lab_pin.sym} 2200 1240 0 1 {name=lxt1bp lab=vdda}
C {lab_pin.sym} 2200 1360 0 1 {name=lxt1bn lab=vssa}
C {ensora_driver.sym} 2400 1300 0 0 {name=xt2b}
C {lab_pin.sym} 2340 1300 0 0 {name=lxt2ba lab=settle_b_b}
C {lab_pin.sym} 2460 1300 0 1 {name=lxt2by lab=settle_b}
C {lab_pin.sym} 2400 1240 0 1 {name=lxt2bp lab=vdda}
C {lab_pin.sym} 2400 1360 0 1 {name=lxt2bn lab=vssa}
T {Readiness of the other half} 1600 -520 0 0 0.25 0.25 {}
C {ensora_nor.sym} 1800 -400 0 0 {name=xra2}
C {lab_pin.sym} 1740 -420 0 0 {name=lxra2a lab=stk_a_b}
C {lab_pin.sym} 1740 -380 0 0 {name=lxra2b lab=busyb}
C {lab_pin.sym} 1860 -400 0 1 {name=lxra2y lab=ea}
C {lab_pin.sym} 1800 -460 0 1 {name=lxra2p lab=vdda}
C {lab_pin.sym} 1800 -340 0 1 {name=lxra2n lab=vssa}
C {ensora_nor.sym} 2000 -400 0 0 {name=xsb2}
C {lab_pin.sym} 1940 -420 0 0 {name=lxsb2a lab=stk_b_b}
C {lab_pin.sym} 1940 -380 0 0 {name=lxsb2b lab=busya}
C {lab_pin.sym} 2060 -400 0 1 {name=lxsb2y lab=eb}
C {lab_pin.sym} 2000 -460 0 1 {name=lxsb2p lab=vdda}
C {lab_pin.sym} 2000 -340 0 1 {name=lxsb2n lab=vssa}
C {ensora_delay.sym} 2600 600 0 0 {name=xd6a}
C {lab_pin.sym} 2540 600 0 0 {name=lxd6aa lab=x5a}
C {lab_pin.sym} 2660 600 0 1 {name=lxd6ay lab=x6a}
C {lab_pin.sym} 2600 540 0 1 {name=lxd6ap lab=vdda}
C {lab_pin.sym} 2600 660 0 1 {name=lxd6an lab=vssa}
C {ensora_delay.sym} 2600 1300 0 0 {name=xd6b}
C {lab_pin.sym} 2540 1300 0 0 {name=lxd6ba lab=x5b}
C {lab_pin.sym} 2660 1300 0 1 {name=lxd6by lab=x6b}
C {lab_pin.sym} 2600 1240 0 1 {name=lxd6bp lab=vdda}
C {lab_pin.sym} 2600 1360 0 1 {name=lxd6bn lab=vssa}
T {Interlocks and the SHARE timer} 0 1480 0 0 0.25 0.25 {}
C {ensora_inverter.sym} 0 1600 0 0 {name=xona}
C {lab_pin.sym} -60 1600 0 0 {name=lxonaa lab=e1a}
C {lab_pin.sym} 60 1600 0 1 {name=lxonay lab=ona}
C {lab_pin.sym} 0 1540 0 1 {name=lxonap lab=vdda}
C {lab_pin.sym} 0 1660 0 1 {name=lxonan lab=vssa}
C {ensora_nor.sym} 200 1600 0 0 {name=xcqa}
C {lab_pin.sym} 140 1580 0 0 {name=lxcqaa lab=cna}
C {lab_pin.sym} 140 1620 0 0 {name=lxcqab lab=con_b}
C {lab_pin.sym} 260 1600 0 1 {name=lxcqay lab=cqa}
C {lab_pin.sym} 200 1540 0 1 {name=lxcqap lab=vdda}
C {lab_pin.sym} 200 1660 0 1 {name=lxcqan lab=vssa}
C {ensora_nor.sym} 400 1600 0 0 {name=xsqa}
C {lab_pin.sym} 340 1580 0 0 {name=lxsqaa lab=sna}
C {lab_pin.sym} 340 1620 0 0 {name=lxsqab lab=gnd_a}
C {lab_pin.sym} 460 1600 0 1 {name=lxsqay lab=sqa}
C {lab_pin.sym} 400 1540 0 1 {name=lxsqap lab=vdda}
C {lab_pin.sym} 400 1660 0 1 {name=lxsqan lab=vssa}
C {ensora_nor.sym} 600 1600 0 0 {name=xgsa}
C {lab_pin.sym} 540 1580 0 0 {name=lxgsaa lab=stk_a}
C {lab_pin.sym} 540 1620 0 0 {name=lxgsab lab=con_a}
C {lab_pin.sym} 660 1600 0 1 {name=lxgsay lab=gsa}
C {lab_pin.sym} 600 1540 0 1 {name=lxgsap lab=vdda}
C {lab_pin.sym} 600 1660 0 1 {name=lxgsan lab=vssa}
C {ensora_nand.sym} 800 1600 0 0 {name=xg1a}
C {lab_pin.sym} 740 1580 0 0 {name=lxg1aa lab=gna}
C {lab_pin.sym} 740 1620 0 0 {name=lxg1ab lab=gda}
C {lab_pin.sym} 860 1600 0 1 {name=lxg1ay lab=gba}
C {lab_pin.sym} 800 1540 0 1 {name=lxg1ap lab=vdda}
C {lab_pin.sym} 800 1660 0 1 {name=lxg1an lab=vssa}
C {ensora_nor.sym} 1000 1600 0 0 {name=xenda}
C {lab_pin.sym} 940 1580 0 0 {name=lxendaa lab=x6a}
C {lab_pin.sym} 940 1620 0 0 {name=lxendab lab=pre}
C {lab_pin.sym} 1060 1600 0 1 {name=lxenday lab=enda}
C {lab_pin.sym} 1000 1540 0 1 {name=lxendap lab=vdda}
C {lab_pin.sym} 1000 1660 0 1 {name=lxendan lab=vssa}
C {ensora_nor.sym} 1200 1600 0 0 {name=xwa}
C {lab_pin.sym} 1140 1580 0 0 {name=lxwaa lab=x4a}
C {lab_pin.sym} 1140 1620 0 0 {name=lxwab lab=enda}
C {lab_pin.sym} 1260 1600 0 1 {name=lxway lab=wa}
C {lab_pin.sym} 1200 1540 0 1 {name=lxwap lab=vdda}
C {lab_pin.sym} 1200 1660 0 1 {name=lxwan lab=vssa}
C {ensora_nand.sym} 1400 1600 0 0 {name=xra}
C {lab_pin.sym} 1340 1580 0 0 {name=lxraa lab=wa}
C {lab_pin.sym} 1340 1620 0 0 {name=lxrab lab=cda}
C {lab_pin.sym} 1460 1600 0 1 {name=lxray lab=rna}
C {lab_pin.sym} 1400 1540 0 1 {name=lxrap lab=vdda}
C {lab_pin.sym} 1400 1660 0 1 {name=lxran lab=vssa}
C {ensora_inverter.sym} 1600 1600 0 0 {name=xpia}
C {lab_pin.sym} 1540 1600 0 0 {name=lxpiaa lab=shr_a_b}
C {lab_pin.sym} 1660 1600 0 1 {name=lxpiay lab=pia}
C {lab_pin.sym} 1600 1540 0 1 {name=lxpiap lab=vdda}
C {lab_pin.sym} 1600 1660 0 1 {name=lxpian lab=vssa}
C {ensora_nor.sym} 1800 1600 0 0 {name=xreadya}
C {lab_pin.sym} 1740 1580 0 0 {name=lxreadyaa lab=x6a}
C {lab_pin.sym} 1740 1620 0 0 {name=lxreadyab lab=pia}
C {lab_pin.sym} 1860 1600 0 1 {name=lxreadyay lab=readya}
C {lab_pin.sym} 1800 1540 0 1 {name=lxreadyap lab=vdda}
C {lab_pin.sym} 1800 1660 0 1 {name=lxreadyan lab=vssa}
C {ensora_inverter.sym} 2000 1600 0 0 {name=xbusya}
C {lab_pin.sym} 1940 1600 0 0 {name=lxbusyaa lab=readya}
C {lab_pin.sym} 2060 1600 0 1 {name=lxbusyay lab=busya}
C {lab_pin.sym} 2000 1540 0 1 {name=lxbusyap lab=vdda}
C {lab_pin.sym} 2000 1660 0 1 {name=lxbusyan lab=vssa}
C {ensora_inverter.sym} 0 2300 0 0 {name=xonb}
C {lab_pin.sym} -60 2300 0 0 {name=lxonba lab=e1b}
C {lab_pin.sym} 60 2300 0 1 {name=lxonby lab=onb}
C {lab_pin.sym} 0 2240 0 1 {name=lxonbp lab=vdda}
C {lab_pin.sym} 0 2360 0 1 {name=lxonbn lab=vssa}
C {ensora_nor.sym} 200 2300 0 0 {name=xcqb}
C {lab_pin.sym} 140 2280 0 0 {name=lxcqba lab=cnb}
C {lab_pin.sym} 140 2320 0 0 {name=lxcqbb lab=con_a}
C {lab_pin.sym} 260 2300 0 1 {name=lxcqby lab=cqb}
C {lab_pin.sym} 200 2240 0 1 {name=lxcqbp lab=vdda}
C {lab_pin.sym} 200 2360 0 1 {name=lxcqbn lab=vssa}
C {ensora_nor.sym} 400 2300 0 0 {name=xsqb}
C {lab_pin.sym} 340 2280 0 0 {name=lxsqba lab=snb}
C {lab_pin.sym} 340 2320 0 0 {name=lxsqbb lab=gnd_b}
C {lab_pin.sym} 460 2300 0 1 {name=lxsqby lab=sqb}
C {lab_pin.sym} 400 2240 0 1 {name=lxsqbp lab=vdda}
C {lab_pin.sym} 400 2360 0 1 {name=lxsqbn lab=vssa}
C {ensora_nor.sym} 600 2300 0 0 {name=xgsb}
C {lab_pin.sym} 540 2280 0 0 {name=lxgsba lab=stk_b}
C {lab_pin.sym} 540 2320 0 0 {name=lxgsbb lab=con_b}
C {lab_pin.sym} 660 2300 0 1 {name=lxgsby lab=gsb}
C {lab_pin.sym} 600 2240 0 1 {name=lxgsbp lab=vdda}
C {lab_pin.sym} 600 2360 0 1 {name=lxgsbn lab=vssa}
C {ensora_nand.sym} 800 2300 0 0 {name=xg1b}
C {lab_pin.sym} 740 2280 0 0 {name=lxg1ba lab=gnb}
C {lab_pin.sym} 740 2320 0 0 {name=lxg1bb lab=gdb}
C {lab_pin.sym} 860 2300 0 1 {name=lxg1by lab=gbb}
C {lab_pin.sym} 800 2240 0 1 {name=lxg1bp lab=vdda}
C {lab_pin.sym} 800 2360 0 1 {name=lxg1bn lab=vssa}
C {ensora_nor.sym} 1000 2300 0 0 {name=xendb}
C {lab_pin.sym} 940 2280 0 0 {name=lxendba lab=x6b}
C {lab_pin.sym} 940 2320 0 0 {name=lxendbb lab=pre}
C {lab_pin.sym} 1060 2300 0 1 {name=lxendby lab=endb}
C {lab_pin.sym} 1000 2240 0 1 {name=lxendbp lab=vdda}
C {lab_pin.sym} 1000 2360 0 1 {name=lxendbn lab=vssa}
C {ensora_nor.sym} 1200 2300 0 0 {name=xwb}
C {lab_pin.sym} 1140 2280 0 0 {name=lxwba lab=x4b}
C {lab_pin.sym} 1140 2320 0 0 {name=lxwbb lab=endb}
C {lab_pin.sym} 1260 2300 0 1 {name=lxwby lab=wb}
C {lab_pin.sym} 1200 2240 0 1 {name=lxwbp lab=vdda}
C {lab_pin.sym} 1200 2360 0 1 {name=lxwbn lab=vssa}
C {ensora_nand.sym} 1400 2300 0 0 {name=xrb}
C {lab_pin.sym} 1340 2280 0 0 {name=lxrba lab=wb}
C {lab_pin.sym} 1340 2320 0 0 {name=lxrbb lab=cdb}
C {lab_pin.sym} 1460 2300 0 1 {name=lxrby lab=rnb}
C {lab_pin.sym} 1400 2240 0 1 {name=lxrbp lab=vdda}
C {lab_pin.sym} 1400 2360 0 1 {name=lxrbn lab=vssa}
C {ensora_inverter.sym} 1600 2300 0 0 {name=xpib}
C {lab_pin.sym} 1540 2300 0 0 {name=lxpiba lab=shr_b_b}
C {lab_pin.sym} 1660 2300 0 1 {name=lxpiby lab=pib}
C {lab_pin.sym} 1600 2240 0 1 {name=lxpibp lab=vdda}
C {lab_pin.sym} 1600 2360 0 1 {name=lxpibn lab=vssa}
C {ensora_nor.sym} 1800 2300 0 0 {name=xreadyb}
C {lab_pin.sym} 1740 2280 0 0 {name=lxreadyba lab=x6b}
C {lab_pin.sym} 1740 2320 0 0 {name=lxreadybb lab=pib}
C {lab_pin.sym} 1860 2300 0 1 {name=lxreadyby lab=readyb}
C {lab_pin.sym} 1800 2240 0 1 {name=lxreadybp lab=vdda}
C {lab_pin.sym} 1800 2360 0 1 {name=lxreadybn lab=vssa}
C {ensora_inverter.sym} 2000 2300 0 0 {name=xbusyb}
C {lab_pin.sym} 1940 2300 0 0 {name=lxbusyba lab=readyb}
C {lab_pin.sym} 2060 2300 0 1 {name=lxbusyby lab=busyb}
C {lab_pin.sym} 2000 2240 0 1 {name=lxbusybp lab=vdda}
C {lab_pin.sym} 2000 2360 0 1 {name=lxbusybn lab=vssa}
C {ensora_break.sym} 0 1800 0 0 {name=xgda}
C {lab_pin.sym} -60 1800 0 0 {name=lxgdaa lab=gsa}
C {lab_pin.sym} 60 1800 0 1 {name=lxgday lab=gda}
C {lab_pin.sym} 0 1740 0 1 {name=lxgdap lab=vdda}
C {lab_pin.sym} 0 1860 0 1 {name=lxgdan lab=vssa}
C {ensora_break.sym} 200 1800 0 0 {name=xcda}
C {lab_pin.sym} 140 1800 0 0 {name=lxcdaa lab=chg_a_b}
C {lab_pin.sym} 260 1800 0 1 {name=lxcday lab=cda}
C {lab_pin.sym} 200 1740 0 1 {name=lxcdap lab=vdda}
C {lab_pin.sym} 200 1860 0 1 {name=lxcdan lab=vssa}
C {ensora_break.sym} 0 1900 0 0 {name=xgdb}
C {lab_pin.sym} -60 1900 0 0 {name=lxgdba lab=gsb}
C {lab_pin.sym} 60 1900 0 1 {name=lxgdby lab=gdb}
C {lab_pin.sym} 0 1840 0 1 {name=lxgdbp lab=vdda}
C {lab_pin.sym} 0 1960 0 1 {name=lxgdbn lab=vssa}
C {ensora_break.sym} 200 1900 0 0 {name=xcdb}
C {lab_pin.sym} 140 1900 0 0 {name=lxcdba lab=chg_b_b}
C {lab_pin.sym} 260 1900 0 1 {name=lxcdby lab=cdb}
C {lab_pin.sym} 200 1840 0 1 {name=lxcdbp lab=vdda}
C {lab_pin.sym} 200 1960 0 1 {name=lxcdbn lab=vssa}
