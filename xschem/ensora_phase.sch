v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 1280 0 1 {name=p0 lab=ca}
C {iopin.sym} -1800 1580 0 1 {name=p1 lab=cb}
C {iopin.sym} -1800 900 0 1 {name=p2 lab=rst}
C {iopin.sym} -1800 700 0 1 {name=p3 lab=wk}
C {iopin.sym} -1800 2100 0 1 {name=p4 lab=pre}
C {iopin.sym} -340 1300 0 0 {name=p5 lab=osc}
C {iopin.sym} 1600 1600 0 0 {name=p6 lab=chg_a_b}
C {iopin.sym} 1600 1800 0 0 {name=p7 lab=clr_a}
C {iopin.sym} 1600 800 0 0 {name=p8 lab=gnd_a}
C {iopin.sym} 1600 1960 0 0 {name=p9 lab=shr_a}
C {iopin.sym} 1600 2060 0 0 {name=p10 lab=shr_a_b}
C {iopin.sym} 1600 500 0 0 {name=p11 lab=stk_a}
C {iopin.sym} 1600 400 0 0 {name=p12 lab=stk_a_b}
C {iopin.sym} 1600 1320 0 0 {name=p13 lab=con_a}
C {iopin.sym} 1600 1220 0 0 {name=p14 lab=con_a_b}
C {iopin.sym} 4000 1600 0 0 {name=p15 lab=chg_b_b}
C {iopin.sym} 4000 1800 0 0 {name=p16 lab=clr_b}
C {iopin.sym} 4000 800 0 0 {name=p17 lab=gnd_b}
C {iopin.sym} 4000 1960 0 0 {name=p18 lab=shr_b}
C {iopin.sym} 4000 2060 0 0 {name=p19 lab=shr_b_b}
C {iopin.sym} 4000 500 0 0 {name=p20 lab=stk_b}
C {iopin.sym} 4000 400 0 0 {name=p21 lab=stk_b_b}
C {iopin.sym} 4000 1320 0 0 {name=p22 lab=con_b}
C {iopin.sym} 4000 1220 0 0 {name=p23 lab=con_b_b}
C {iopin.sym} 1600 2480 0 0 {name=p40 lab=zero_a}
C {iopin.sym} 4000 2480 0 0 {name=p41 lab=zero_b}
C {iopin.sym} 1600 2600 0 0 {name=p42 lab=settle_a}
C {iopin.sym} 1600 2700 0 0 {name=p43 lab=settle_a_b}
C {iopin.sym} 4000 2600 0 0 {name=p44 lab=settle_b}
C {iopin.sym} 4000 2700 0 0 {name=p45 lab=settle_b_b}
C {iopin.sym} -1800 300 0 1 {name=p24 lab=vdda}
C {iopin.sym} -1800 340 0 1 {name=p25 lab=vssa}
T {Latch: qa high while half A stacks. A comparator can end only its own half, and only once the other half is ready, its timer run out and its SHARE gate open again,
so ca and cb are gated by their own STACK phases and the other half's readiness. osc stays low until the latch is released.} -1800 -200 0 0 0.25 0.25 {}
T {Each half runs from its active signal act through lag, lag, delay, lag, delay, delay (x1..x6, each delay about 17 ns at tt). Rising act: the C1 ground opens, STACK closes at x1 once that ground's gate has fallen,
T joins SNS at x2 once the other half's SNS gate has fallen. Falling act: SNS and STACK open, the C1 ground closes a break after their gates have fallen, CHARGE runs from then to x3,
SHARE from x4 a break after the CHARGE gate has risen, the settling gate and zeroing from x5. SHARE and the settling gate open at x6 on a timer, well before the shortest half.} -1800 -100 0 0 0.25 0.25 {}
T {Input buffers} -1600 560 0 0 0.3 0.3 {}
C {ensora_inverter.sym} -1500 700 0 0 {name=xwi}
C {lab_pin.sym} -1500 640 0 1 {name=lxwip lab=vdda}
C {lab_pin.sym} -1500 760 0 1 {name=lxwin lab=vssa}
C {ensora_inverter.sym} -1500 900 0 0 {name=xri}
C {lab_pin.sym} -1500 840 0 1 {name=lxrip lab=vdda}
C {lab_pin.sym} -1500 960 0 1 {name=lxrin lab=vssa}
C {lab_wire.sym} -1400 700 0 0 {name=nwkb lab=wkb}
C {lab_wire.sym} -1400 900 0 0 {name=nrstb lab=rstb}
T {Set-reset latch} -1600 1120 0 0 0.3 0.3 {}
C {ensora_nand.sym} -1300 1300 0 0 {name=xrg}
C {lab_pin.sym} -1300 1240 0 1 {name=lxrgp lab=vdda}
C {lab_pin.sym} -1300 1360 0 1 {name=lxrgn lab=vssa}
C {ensora_inverter.sym} -1100 1300 0 0 {name=xri2}
C {lab_pin.sym} -1100 1240 0 1 {name=lxri2p lab=vdda}
C {lab_pin.sym} -1100 1360 0 1 {name=lxri2n lab=vssa}
C {ensora_nor.sym} -900 1300 0 0 {name=xla}
C {lab_pin.sym} -900 1240 0 1 {name=lxlap lab=vdda}
C {lab_pin.sym} -900 1360 0 1 {name=lxlan lab=vssa}
C {ensora_nand.sym} -1300 1600 0 0 {name=xsg}
C {lab_pin.sym} -1300 1540 0 1 {name=lxsgp lab=vdda}
C {lab_pin.sym} -1300 1660 0 1 {name=lxsgn lab=vssa}
C {ensora_nand.sym} -1100 1600 0 0 {name=xsr}
C {lab_pin.sym} -1100 1540 0 1 {name=lxsrp lab=vdda}
C {lab_pin.sym} -1100 1660 0 1 {name=lxsrn lab=vssa}
C {ensora_nor.sym} -900 1600 0 0 {name=xlb}
C {lab_pin.sym} -900 1540 0 1 {name=lxlbp lab=vdda}
C {lab_pin.sym} -900 1660 0 1 {name=lxlbn lab=vssa}
C {lab_wire.sym} -1200 1300 0 0 {name=nrn lab=rn}
C {lab_wire.sym} -1020 1300 0 0 {name=nr lab=r}
C {lab_wire.sym} -1220 1600 0 0 {name=nsbn lab=sbn}
C {lab_wire.sym} -1020 1600 0 0 {name=ns lab=s}
C {lab_wire.sym} -820 1300 0 0 {name=nqa lab=qa}
C {lab_wire.sym} -810 1600 0 0 {name=nqb lab=qb}
T {Oscillator output} -720 1080 0 0 0.3 0.3 {}
C {ensora_nand.sym} -660 1300 0 0 {name=xoi}
C {lab_pin.sym} -660 1240 0 1 {name=lxoip lab=vdda}
C {lab_pin.sym} -660 1360 0 1 {name=lxoin lab=vssa}
C {ensora_driver.sym} -460 1300 0 0 {name=xod}
C {lab_pin.sym} -460 1240 0 1 {name=lxodp lab=vdda}
C {lab_pin.sym} -460 1360 0 1 {name=lxodn lab=vssa}
C {lab_wire.sym} -560 1300 0 0 {name=noscn lab=oscn}
T {Readiness gating} -1720 1800 0 0 0.3 0.3 {}
C {ensora_nor.sym} -1560 1400 0 0 {name=xra2}
C {lab_pin.sym} -1560 1340 0 1 {name=lxra2p lab=vdda}
C {lab_pin.sym} -1560 1460 0 1 {name=lxra2n lab=vssa}
C {ensora_nor.sym} -1560 1700 0 0 {name=xsb2}
C {lab_pin.sym} -1560 1640 0 1 {name=lxsb2p lab=vdda}
C {lab_pin.sym} -1560 1760 0 1 {name=lxsb2n lab=vssa}
C {lab_pin.sym} -1620 1380 0 0 {name=lxra2a lab=stk_a_b}
C {lab_pin.sym} -1620 1680 0 0 {name=lxsb2a lab=stk_b_b}
C {lab_wire.sym} -1460 1400 0 0 {name=nea lab=ea}
C {lab_wire.sym} -1460 1700 0 0 {name=neb lab=eb}
T {Half A} 300 -240 0 0 0.5 0.5 {}
T {Timing chain} 300 -140 0 0 0.3 0.3 {}
C {ensora_nand.sym} 400 0 0 0 {name=xe1a}
C {lab_pin.sym} 400 -60 0 1 {name=lxe1ap lab=vdda}
C {lab_pin.sym} 400 60 0 1 {name=lxe1an lab=vssa}
C {ensora_nand.sym} 640 0 0 0 {name=xe2a}
C {lab_pin.sym} 640 -60 0 1 {name=lxe2ap lab=vdda}
C {lab_pin.sym} 640 60 0 1 {name=lxe2an lab=vssa}
C {ensora_lag.sym} 840 0 0 0 {name=xd1a}
C {lab_pin.sym} 840 -60 0 1 {name=lxd1ap lab=vdda}
C {lab_pin.sym} 840 60 0 1 {name=lxd1an lab=vssa}
C {ensora_lag.sym} 1040 0 0 0 {name=xd2a}
C {lab_pin.sym} 1040 -60 0 1 {name=lxd2ap lab=vdda}
C {lab_pin.sym} 1040 60 0 1 {name=lxd2an lab=vssa}
C {ensora_delay.sym} 1240 0 0 0 {name=xd3a}
C {lab_pin.sym} 1240 -60 0 1 {name=lxd3ap lab=vdda}
C {lab_pin.sym} 1240 60 0 1 {name=lxd3an lab=vssa}
C {ensora_lag.sym} 1440 0 0 0 {name=xd4a}
C {lab_pin.sym} 1440 -60 0 1 {name=lxd4ap lab=vdda}
C {lab_pin.sym} 1440 60 0 1 {name=lxd4an lab=vssa}
C {ensora_delay.sym} 1640 0 0 0 {name=xd5a}
C {lab_pin.sym} 1640 -60 0 1 {name=lxd5ap lab=vdda}
C {lab_pin.sym} 1640 60 0 1 {name=lxd5an lab=vssa}
C {ensora_delay.sym} 1840 0 0 0 {name=xd6a}
C {lab_pin.sym} 1840 -60 0 1 {name=lxd6ap lab=vdda}
C {lab_pin.sym} 1840 60 0 1 {name=lxd6an lab=vssa}
C {lab_wire.sym} 500 0 0 0 {name=ne1a lab=e1a}
C {lab_wire.sym} 760 0 0 0 {name=nacta lab=acta}
C {lab_wire.sym} 920 0 0 0 {name=nx1a lab=x1a}
C {lab_wire.sym} 1120 0 0 0 {name=nx2a lab=x2a}
C {lab_wire.sym} 1320 0 0 0 {name=nx3a lab=x3a}
C {lab_wire.sym} 1520 0 0 0 {name=nx4a lab=x4a}
C {lab_wire.sym} 1720 0 0 0 {name=nx5a lab=x5a}
C {lab_wire.sym} 1920 0 0 0 {name=nx6a lab=x6a}
T {STACK switch} 300 380 0 0 0.3 0.3 {}
C {ensora_nand.sym} 400 500 0 0 {name=xsa}
C {lab_pin.sym} 400 440 0 1 {name=lxsap lab=vdda}
C {lab_pin.sym} 400 560 0 1 {name=lxsan lab=vssa}
C {ensora_nor.sym} 640 500 0 0 {name=xsqa}
C {lab_pin.sym} 640 440 0 1 {name=lxsqap lab=vdda}
C {lab_pin.sym} 640 560 0 1 {name=lxsqan lab=vssa}
C {ensora_driver.sym} 880 500 0 0 {name=xs1a}
C {lab_pin.sym} 880 440 0 1 {name=lxs1ap lab=vdda}
C {lab_pin.sym} 880 560 0 1 {name=lxs1an lab=vssa}
C {ensora_driver.sym} 1120 500 0 0 {name=xs2a}
C {lab_pin.sym} 1120 440 0 1 {name=lxs2ap lab=vdda}
C {lab_pin.sym} 1120 560 0 1 {name=lxs2an lab=vssa}
C {lab_wire.sym} 490 500 0 0 {name=nsna lab=sna}
C {lab_pin.sym} 580 520 0 0 {name=lxsqab lab=gnd_a}
C {lab_wire.sym} 760 500 0 0 {name=nsqa lab=sqa}
T {C1 ground switch} 300 660 0 0 0.3 0.3 {}
C {ensora_nor.sym} 400 780 0 0 {name=xga}
C {lab_pin.sym} 400 720 0 1 {name=lxgap lab=vdda}
C {lab_pin.sym} 400 840 0 1 {name=lxgan lab=vssa}
C {ensora_nor.sym} 400 1000 0 0 {name=xgsa}
C {lab_pin.sym} 400 940 0 1 {name=lxgsap lab=vdda}
C {lab_pin.sym} 400 1060 0 1 {name=lxgsan lab=vssa}
C {ensora_break.sym} 640 1000 0 0 {name=xgda}
C {lab_pin.sym} 640 940 0 1 {name=lxgdap lab=vdda}
C {lab_pin.sym} 640 1060 0 1 {name=lxgdan lab=vssa}
C {ensora_nand.sym} 880 800 0 0 {name=xg1a}
C {lab_pin.sym} 880 740 0 1 {name=lxg1ap lab=vdda}
C {lab_pin.sym} 880 860 0 1 {name=lxg1an lab=vssa}
C {ensora_driver.sym} 1120 800 0 0 {name=xg2a}
C {lab_pin.sym} 1120 740 0 1 {name=lxg2ap lab=vdda}
C {lab_pin.sym} 1120 860 0 1 {name=lxg2an lab=vssa}
C {lab_pin.sym} 340 980 0 0 {name=lxgsaa lab=stk_a}
C {lab_pin.sym} 340 1020 0 0 {name=lxgsab lab=con_a}
C {lab_wire.sym} 540 780 0 0 {name=ngna lab=gna}
C {lab_wire.sym} 520 1000 0 0 {name=ngsa lab=gsa}
C {lab_wire.sym} 730 1000 0 0 {name=ngda lab=gda}
C {lab_wire.sym} 1000 800 0 0 {name=ngba lab=gba}
T {T to SNS} 300 1120 0 0 0.3 0.3 {}
C {ensora_inverter.sym} 400 1220 0 0 {name=xona}
C {lab_pin.sym} 400 1160 0 1 {name=lxonap lab=vdda}
C {lab_pin.sym} 400 1280 0 1 {name=lxonan lab=vssa}
C {ensora_nand.sym} 640 1320 0 0 {name=xca}
C {lab_pin.sym} 640 1260 0 1 {name=lxcap lab=vdda}
C {lab_pin.sym} 640 1380 0 1 {name=lxcan lab=vssa}
C {ensora_nor.sym} 880 1320 0 0 {name=xcqa}
C {lab_pin.sym} 880 1260 0 1 {name=lxcqap lab=vdda}
C {lab_pin.sym} 880 1380 0 1 {name=lxcqan lab=vssa}
C {ensora_driver.sym} 1120 1320 0 0 {name=xc1a}
C {lab_pin.sym} 1120 1260 0 1 {name=lxc1ap lab=vdda}
C {lab_pin.sym} 1120 1380 0 1 {name=lxc1an lab=vssa}
C {ensora_driver.sym} 1360 1320 0 0 {name=xc2a}
C {lab_pin.sym} 1360 1260 0 1 {name=lxc2ap lab=vdda}
C {lab_pin.sym} 1360 1380 0 1 {name=lxc2an lab=vssa}
C {lab_wire.sym} 490 1220 0 0 {name=nona lab=ona}
C {lab_wire.sym} 730 1320 0 0 {name=ncna lab=cna}
C {lab_pin.sym} 820 1340 0 0 {name=lxcqab lab=con_b}
C {lab_wire.sym} 1000 1320 0 0 {name=ncqa lab=cqa}
T {CHARGE and clear} 300 1480 0 0 0.3 0.3 {}
C {ensora_nand.sym} 400 1600 0 0 {name=xha}
C {lab_pin.sym} 400 1540 0 1 {name=lxhap lab=vdda}
C {lab_pin.sym} 400 1660 0 1 {name=lxhan lab=vssa}
C {ensora_driver.sym} 640 1600 0 0 {name=xh1a}
C {lab_pin.sym} 640 1540 0 1 {name=lxh1ap lab=vdda}
C {lab_pin.sym} 640 1660 0 1 {name=lxh1an lab=vssa}
C {ensora_driver.sym} 880 1600 0 0 {name=xh2a}
C {lab_pin.sym} 880 1540 0 1 {name=lxh2ap lab=vdda}
C {lab_pin.sym} 880 1660 0 1 {name=lxh2an lab=vssa}
C {ensora_nor.sym} 880 1800 0 0 {name=xka}
C {lab_pin.sym} 880 1740 0 1 {name=lxkap lab=vdda}
C {lab_pin.sym} 880 1860 0 1 {name=lxkan lab=vssa}
C {ensora_driver.sym} 1120 1800 0 0 {name=xk1a}
C {lab_pin.sym} 1120 1740 0 1 {name=lxk1ap lab=vdda}
C {lab_pin.sym} 1120 1860 0 1 {name=lxk1an lab=vssa}
C {lab_pin.sym} 340 1580 0 0 {name=lxhaa lab=gnd_a}
C {lab_wire.sym} 520 1600 0 0 {name=nhna lab=hna}
C {lab_wire.sym} 730 1600 0 0 {name=ncha lab=cha}
C {lab_wire.sym} 1000 1800 0 0 {name=nkna lab=kna}
T {SHARE timer} 300 1920 0 0 0.3 0.3 {}
C {ensora_nor.sym} 400 2140 0 0 {name=xenda}
C {lab_pin.sym} 400 2080 0 1 {name=lxendap lab=vdda}
C {lab_pin.sym} 400 2200 0 1 {name=lxendan lab=vssa}
C {ensora_nor.sym} 640 2040 0 0 {name=xwa}
C {lab_pin.sym} 640 1980 0 1 {name=lxwap lab=vdda}
C {lab_pin.sym} 640 2100 0 1 {name=lxwan lab=vssa}
C {ensora_break.sym} 640 2260 0 0 {name=xcda}
C {lab_pin.sym} 640 2200 0 1 {name=lxcdap lab=vdda}
C {lab_pin.sym} 640 2320 0 1 {name=lxcdan lab=vssa}
C {ensora_nand.sym} 880 2060 0 0 {name=xra}
C {lab_pin.sym} 880 2000 0 1 {name=lxrap lab=vdda}
C {lab_pin.sym} 880 2120 0 1 {name=lxran lab=vssa}
C {ensora_driver.sym} 1120 2060 0 0 {name=xr1a}
C {lab_pin.sym} 1120 2000 0 1 {name=lxr1ap lab=vdda}
C {lab_pin.sym} 1120 2120 0 1 {name=lxr1an lab=vssa}
C {ensora_driver.sym} 1360 2060 0 0 {name=xr2a}
C {lab_pin.sym} 1360 2000 0 1 {name=lxr2ap lab=vdda}
C {lab_pin.sym} 1360 2120 0 1 {name=lxr2an lab=vssa}
C {lab_wire.sym} 480 2140 0 0 {name=nenda lab=enda}
C {lab_pin.sym} 580 2260 0 0 {name=lxcdaa lab=chg_a_b}
C {lab_wire.sym} 760 2040 0 0 {name=nwa lab=wa}
C {lab_wire.sym} 730 2260 0 0 {name=ncda lab=cda}
C {lab_wire.sym} 1000 2060 0 0 {name=nrna lab=rna}
T {Zeroing and settling} 300 2360 0 0 0.3 0.3 {}
C {ensora_nor.sym} 400 2480 0 0 {name=xza}
C {lab_pin.sym} 400 2420 0 1 {name=lxzap lab=vdda}
C {lab_pin.sym} 400 2540 0 1 {name=lxzan lab=vssa}
C {ensora_nor.sym} 640 2600 0 0 {name=xta}
C {lab_pin.sym} 640 2540 0 1 {name=lxtap lab=vdda}
C {lab_pin.sym} 640 2660 0 1 {name=lxtan lab=vssa}
C {ensora_driver.sym} 880 2600 0 0 {name=xt1a}
C {lab_pin.sym} 880 2540 0 1 {name=lxt1ap lab=vdda}
C {lab_pin.sym} 880 2660 0 1 {name=lxt1an lab=vssa}
C {ensora_driver.sym} 1120 2600 0 0 {name=xt2a}
C {lab_pin.sym} 1120 2540 0 1 {name=lxt2ap lab=vdda}
C {lab_pin.sym} 1120 2660 0 1 {name=lxt2an lab=vssa}
C {lab_wire.sym} 760 2600 0 0 {name=ntna lab=tna}
T {Half readiness} 300 2780 0 0 0.3 0.3 {}
C {ensora_nor.sym} 640 2900 0 0 {name=xreadya}
C {lab_pin.sym} 640 2840 0 1 {name=lxreadyap lab=vdda}
C {lab_pin.sym} 640 2960 0 1 {name=lxreadyan lab=vssa}
C {ensora_inverter.sym} 400 3000 0 0 {name=xpia}
C {lab_pin.sym} 400 2940 0 1 {name=lxpiap lab=vdda}
C {lab_pin.sym} 400 3060 0 1 {name=lxpian lab=vssa}
C {ensora_inverter.sym} 880 2900 0 0 {name=xbusya}
C {lab_pin.sym} 880 2840 0 1 {name=lxbusyap lab=vdda}
C {lab_pin.sym} 880 2960 0 1 {name=lxbusyan lab=vssa}
C {lab_pin.sym} 340 3000 0 0 {name=lxpiaa lab=shr_a_b}
C {lab_wire.sym} 490 3000 0 0 {name=npia lab=pia}
C {lab_wire.sym} 760 2900 0 0 {name=nreadya lab=readya}
C {lab_wire.sym} 960 2900 0 0 {name=nbusya lab=busya}
T {Half B} 2700 -240 0 0 0.5 0.5 {}
T {Timing chain} 2700 -140 0 0 0.3 0.3 {}
C {ensora_nand.sym} 2800 0 0 0 {name=xe1b}
C {lab_pin.sym} 2800 -60 0 1 {name=lxe1bp lab=vdda}
C {lab_pin.sym} 2800 60 0 1 {name=lxe1bn lab=vssa}
C {ensora_nand.sym} 3040 0 0 0 {name=xe2b}
C {lab_pin.sym} 3040 -60 0 1 {name=lxe2bp lab=vdda}
C {lab_pin.sym} 3040 60 0 1 {name=lxe2bn lab=vssa}
C {ensora_lag.sym} 3240 0 0 0 {name=xd1b}
C {lab_pin.sym} 3240 -60 0 1 {name=lxd1bp lab=vdda}
C {lab_pin.sym} 3240 60 0 1 {name=lxd1bn lab=vssa}
C {ensora_lag.sym} 3440 0 0 0 {name=xd2b}
C {lab_pin.sym} 3440 -60 0 1 {name=lxd2bp lab=vdda}
C {lab_pin.sym} 3440 60 0 1 {name=lxd2bn lab=vssa}
C {ensora_delay.sym} 3640 0 0 0 {name=xd3b}
C {lab_pin.sym} 3640 -60 0 1 {name=lxd3bp lab=vdda}
C {lab_pin.sym} 3640 60 0 1 {name=lxd3bn lab=vssa}
C {ensora_lag.sym} 3840 0 0 0 {name=xd4b}
C {lab_pin.sym} 3840 -60 0 1 {name=lxd4bp lab=vdda}
C {lab_pin.sym} 3840 60 0 1 {name=lxd4bn lab=vssa}
C {ensora_delay.sym} 4040 0 0 0 {name=xd5b}
C {lab_pin.sym} 4040 -60 0 1 {name=lxd5bp lab=vdda}
C {lab_pin.sym} 4040 60 0 1 {name=lxd5bn lab=vssa}
C {ensora_delay.sym} 4240 0 0 0 {name=xd6b}
C {lab_pin.sym} 4240 -60 0 1 {name=lxd6bp lab=vdda}
C {lab_pin.sym} 4240 60 0 1 {name=lxd6bn lab=vssa}
C {lab_wire.sym} 2900 0 0 0 {name=ne1b lab=e1b}
C {lab_wire.sym} 3160 0 0 0 {name=nactb lab=actb}
C {lab_wire.sym} 3320 0 0 0 {name=nx1b lab=x1b}
C {lab_wire.sym} 3520 0 0 0 {name=nx2b lab=x2b}
C {lab_wire.sym} 3720 0 0 0 {name=nx3b lab=x3b}
C {lab_wire.sym} 3920 0 0 0 {name=nx4b lab=x4b}
C {lab_wire.sym} 4120 0 0 0 {name=nx5b lab=x5b}
C {lab_wire.sym} 4320 0 0 0 {name=nx6b lab=x6b}
T {STACK switch} 2700 380 0 0 0.3 0.3 {}
C {ensora_nand.sym} 2800 500 0 0 {name=xsb}
C {lab_pin.sym} 2800 440 0 1 {name=lxsbp lab=vdda}
C {lab_pin.sym} 2800 560 0 1 {name=lxsbn lab=vssa}
C {ensora_nor.sym} 3040 500 0 0 {name=xsqb}
C {lab_pin.sym} 3040 440 0 1 {name=lxsqbp lab=vdda}
C {lab_pin.sym} 3040 560 0 1 {name=lxsqbn lab=vssa}
C {ensora_driver.sym} 3280 500 0 0 {name=xs1b}
C {lab_pin.sym} 3280 440 0 1 {name=lxs1bp lab=vdda}
C {lab_pin.sym} 3280 560 0 1 {name=lxs1bn lab=vssa}
C {ensora_driver.sym} 3520 500 0 0 {name=xs2b}
C {lab_pin.sym} 3520 440 0 1 {name=lxs2bp lab=vdda}
C {lab_pin.sym} 3520 560 0 1 {name=lxs2bn lab=vssa}
C {lab_wire.sym} 2890 500 0 0 {name=nsnb lab=snb}
C {lab_pin.sym} 2980 520 0 0 {name=lxsqbb lab=gnd_b}
C {lab_wire.sym} 3160 500 0 0 {name=nsqb lab=sqb}
T {C1 ground switch} 2700 660 0 0 0.3 0.3 {}
C {ensora_nor.sym} 2800 780 0 0 {name=xgb}
C {lab_pin.sym} 2800 720 0 1 {name=lxgbp lab=vdda}
C {lab_pin.sym} 2800 840 0 1 {name=lxgbn lab=vssa}
C {ensora_nor.sym} 2800 1000 0 0 {name=xgsb}
C {lab_pin.sym} 2800 940 0 1 {name=lxgsbp lab=vdda}
C {lab_pin.sym} 2800 1060 0 1 {name=lxgsbn lab=vssa}
C {ensora_break.sym} 3040 1000 0 0 {name=xgdb}
C {lab_pin.sym} 3040 940 0 1 {name=lxgdbp lab=vdda}
C {lab_pin.sym} 3040 1060 0 1 {name=lxgdbn lab=vssa}
C {ensora_nand.sym} 3280 800 0 0 {name=xg1b}
C {lab_pin.sym} 3280 740 0 1 {name=lxg1bp lab=vdda}
C {lab_pin.sym} 3280 860 0 1 {name=lxg1bn lab=vssa}
C {ensora_driver.sym} 3520 800 0 0 {name=xg2b}
C {lab_pin.sym} 3520 740 0 1 {name=lxg2bp lab=vdda}
C {lab_pin.sym} 3520 860 0 1 {name=lxg2bn lab=vssa}
C {lab_pin.sym} 2740 980 0 0 {name=lxgsba lab=stk_b}
C {lab_pin.sym} 2740 1020 0 0 {name=lxgsbb lab=con_b}
C {lab_wire.sym} 2940 780 0 0 {name=ngnb lab=gnb}
C {lab_wire.sym} 2920 1000 0 0 {name=ngsb lab=gsb}
C {lab_wire.sym} 3130 1000 0 0 {name=ngdb lab=gdb}
C {lab_wire.sym} 3400 800 0 0 {name=ngbb lab=gbb}
T {T to SNS} 2700 1120 0 0 0.3 0.3 {}
C {ensora_inverter.sym} 2800 1220 0 0 {name=xonb}
C {lab_pin.sym} 2800 1160 0 1 {name=lxonbp lab=vdda}
C {lab_pin.sym} 2800 1280 0 1 {name=lxonbn lab=vssa}
C {ensora_nand.sym} 3040 1320 0 0 {name=xcb}
C {lab_pin.sym} 3040 1260 0 1 {name=lxcbp lab=vdda}
C {lab_pin.sym} 3040 1380 0 1 {name=lxcbn lab=vssa}
C {ensora_nor.sym} 3280 1320 0 0 {name=xcqb}
C {lab_pin.sym} 3280 1260 0 1 {name=lxcqbp lab=vdda}
C {lab_pin.sym} 3280 1380 0 1 {name=lxcqbn lab=vssa}
C {ensora_driver.sym} 3520 1320 0 0 {name=xc1b}
C {lab_pin.sym} 3520 1260 0 1 {name=lxc1bp lab=vdda}
C {lab_pin.sym} 3520 1380 0 1 {name=lxc1bn lab=vssa}
C {ensora_driver.sym} 3760 1320 0 0 {name=xc2b}
C {lab_pin.sym} 3760 1260 0 1 {name=lxc2bp lab=vdda}
C {lab_pin.sym} 3760 1380 0 1 {name=lxc2bn lab=vssa}
C {lab_wire.sym} 2890 1220 0 0 {name=nonb lab=onb}
C {lab_wire.sym} 3130 1320 0 0 {name=ncnb lab=cnb}
C {lab_pin.sym} 3220 1340 0 0 {name=lxcqbb lab=con_a}
C {lab_wire.sym} 3400 1320 0 0 {name=ncqb lab=cqb}
T {CHARGE and clear} 2700 1480 0 0 0.3 0.3 {}
C {ensora_nand.sym} 2800 1600 0 0 {name=xhb}
C {lab_pin.sym} 2800 1540 0 1 {name=lxhbp lab=vdda}
C {lab_pin.sym} 2800 1660 0 1 {name=lxhbn lab=vssa}
C {ensora_driver.sym} 3040 1600 0 0 {name=xh1b}
C {lab_pin.sym} 3040 1540 0 1 {name=lxh1bp lab=vdda}
C {lab_pin.sym} 3040 1660 0 1 {name=lxh1bn lab=vssa}
C {ensora_driver.sym} 3280 1600 0 0 {name=xh2b}
C {lab_pin.sym} 3280 1540 0 1 {name=lxh2bp lab=vdda}
C {lab_pin.sym} 3280 1660 0 1 {name=lxh2bn lab=vssa}
C {ensora_nor.sym} 3280 1800 0 0 {name=xkb}
C {lab_pin.sym} 3280 1740 0 1 {name=lxkbp lab=vdda}
C {lab_pin.sym} 3280 1860 0 1 {name=lxkbn lab=vssa}
C {ensora_driver.sym} 3520 1800 0 0 {name=xk1b}
C {lab_pin.sym} 3520 1740 0 1 {name=lxk1bp lab=vdda}
C {lab_pin.sym} 3520 1860 0 1 {name=lxk1bn lab=vssa}
C {lab_pin.sym} 2740 1580 0 0 {name=lxhba lab=gnd_b}
C {lab_wire.sym} 2920 1600 0 0 {name=nhnb lab=hnb}
C {lab_wire.sym} 3130 1600 0 0 {name=nchb lab=chb}
C {lab_wire.sym} 3400 1800 0 0 {name=nknb lab=knb}
T {SHARE timer} 2700 1920 0 0 0.3 0.3 {}
C {ensora_nor.sym} 2800 2140 0 0 {name=xendb}
C {lab_pin.sym} 2800 2080 0 1 {name=lxendbp lab=vdda}
C {lab_pin.sym} 2800 2200 0 1 {name=lxendbn lab=vssa}
C {ensora_nor.sym} 3040 2040 0 0 {name=xwb}
C {lab_pin.sym} 3040 1980 0 1 {name=lxwbp lab=vdda}
C {lab_pin.sym} 3040 2100 0 1 {name=lxwbn lab=vssa}
C {ensora_break.sym} 3040 2260 0 0 {name=xcdb}
C {lab_pin.sym} 3040 2200 0 1 {name=lxcdbp lab=vdda}
C {lab_pin.sym} 3040 2320 0 1 {name=lxcdbn lab=vssa}
C {ensora_nand.sym} 3280 2060 0 0 {name=xrb}
C {lab_pin.sym} 3280 2000 0 1 {name=lxrbp lab=vdda}
C {lab_pin.sym} 3280 2120 0 1 {name=lxrbn lab=vssa}
C {ensora_driver.sym} 3520 2060 0 0 {name=xr1b}
C {lab_pin.sym} 3520 2000 0 1 {name=lxr1bp lab=vdda}
C {lab_pin.sym} 3520 2120 0 1 {name=lxr1bn lab=vssa}
C {ensora_driver.sym} 3760 2060 0 0 {name=xr2b}
C {lab_pin.sym} 3760 2000 0 1 {name=lxr2bp lab=vdda}
C {lab_pin.sym} 3760 2120 0 1 {name=lxr2bn lab=vssa}
C {lab_wire.sym} 2880 2140 0 0 {name=nendb lab=endb}
C {lab_pin.sym} 2980 2260 0 0 {name=lxcdba lab=chg_b_b}
C {lab_wire.sym} 3160 2040 0 0 {name=nwb lab=wb}
C {lab_wire.sym} 3130 2260 0 0 {name=ncdb lab=cdb}
C {lab_wire.sym} 3400 2060 0 0 {name=nrnb lab=rnb}
T {Zeroing and settling} 2700 2360 0 0 0.3 0.3 {}
C {ensora_nor.sym} 2800 2480 0 0 {name=xzb}
C {lab_pin.sym} 2800 2420 0 1 {name=lxzbp lab=vdda}
C {lab_pin.sym} 2800 2540 0 1 {name=lxzbn lab=vssa}
C {ensora_nor.sym} 3040 2600 0 0 {name=xtb}
C {lab_pin.sym} 3040 2540 0 1 {name=lxtbp lab=vdda}
C {lab_pin.sym} 3040 2660 0 1 {name=lxtbn lab=vssa}
C {ensora_driver.sym} 3280 2600 0 0 {name=xt1b}
C {lab_pin.sym} 3280 2540 0 1 {name=lxt1bp lab=vdda}
C {lab_pin.sym} 3280 2660 0 1 {name=lxt1bn lab=vssa}
C {ensora_driver.sym} 3520 2600 0 0 {name=xt2b}
C {lab_pin.sym} 3520 2540 0 1 {name=lxt2bp lab=vdda}
C {lab_pin.sym} 3520 2660 0 1 {name=lxt2bn lab=vssa}
C {lab_wire.sym} 3160 2600 0 0 {name=ntnb lab=tnb}
T {Half readiness} 2700 2780 0 0 0.3 0.3 {}
C {ensora_nor.sym} 3040 2900 0 0 {name=xreadyb}
C {lab_pin.sym} 3040 2840 0 1 {name=lxreadybp lab=vdda}
C {lab_pin.sym} 3040 2960 0 1 {name=lxreadybn lab=vssa}
C {ensora_inverter.sym} 2800 3000 0 0 {name=xpib}
C {lab_pin.sym} 2800 2940 0 1 {name=lxpibp lab=vdda}
C {lab_pin.sym} 2800 3060 0 1 {name=lxpibn lab=vssa}
C {ensora_inverter.sym} 3280 2900 0 0 {name=xbusyb}
C {lab_pin.sym} 3280 2840 0 1 {name=lxbusybp lab=vdda}
C {lab_pin.sym} 3280 2960 0 1 {name=lxbusybn lab=vssa}
C {lab_pin.sym} 2740 3000 0 0 {name=lxpiba lab=shr_b_b}
C {lab_wire.sym} 2890 3000 0 0 {name=npib lab=pib}
C {lab_wire.sym} 3160 2900 0 0 {name=nreadyb lab=readyb}
C {lab_wire.sym} 3360 2900 0 0 {name=nbusyb lab=busyb}
T {Shorted-sensor flag} -1720 2240 0 0 0.3 0.3 {}
T {Set when a comparator has decided while the other half is not yet ready, a decision that had to wait for readiness.
Blocked while rst is high, so the wake pulse cannot set it, and cleared by the preset.} -1720 2280 0 0 0.2 0.2 {}
C {ensora_nor.sym} -1560 2400 0 0 {name=xwait_a}
C {lab_pin.sym} -1560 2340 0 1 {name=lxwait_ap lab=vdda}
C {lab_pin.sym} -1560 2460 0 1 {name=lxwait_an lab=vssa}
C {ensora_nor.sym} -1560 2640 0 0 {name=xwait_b}
C {lab_pin.sym} -1560 2580 0 1 {name=lxwait_bp lab=vdda}
C {lab_pin.sym} -1560 2700 0 1 {name=lxwait_bn lab=vssa}
C {ensora_nand.sym} -1320 2380 0 0 {name=xearly_a}
C {lab_pin.sym} -1320 2320 0 1 {name=lxearly_ap lab=vdda}
C {lab_pin.sym} -1320 2440 0 1 {name=lxearly_an lab=vssa}
C {ensora_nand.sym} -1320 2620 0 0 {name=xearly_b}
C {lab_pin.sym} -1320 2560 0 1 {name=lxearly_bp lab=vdda}
C {lab_pin.sym} -1320 2680 0 1 {name=lxearly_bn lab=vssa}
C {ensora_nand.sym} -1040 2500 0 0 {name=xearly}
C {lab_pin.sym} -1040 2440 0 1 {name=lxearlyp lab=vdda}
C {lab_pin.sym} -1040 2560 0 1 {name=lxearlyn lab=vssa}
C {ensora_nand.sym} -800 2520 0 0 {name=xset}
C {lab_pin.sym} -800 2460 0 1 {name=lxsetp lab=vdda}
C {lab_pin.sym} -800 2580 0 1 {name=lxsetn lab=vssa}
C {ensora_inverter.sym} -800 2760 0 0 {name=xpreset}
C {lab_pin.sym} -800 2700 0 1 {name=lxpresetp lab=vdda}
C {lab_pin.sym} -800 2820 0 1 {name=lxpresetn lab=vssa}
C {ensora_nand.sym} -560 2540 0 0 {name=xflag}
C {lab_pin.sym} -560 2480 0 1 {name=lxflagp lab=vdda}
C {lab_pin.sym} -560 2600 0 1 {name=lxflagn lab=vssa}
C {ensora_nand.sym} -560 2740 0 0 {name=xflag_b}
C {lab_pin.sym} -560 2680 0 1 {name=lxflag_bp lab=vdda}
C {lab_pin.sym} -560 2800 0 1 {name=lxflag_bn lab=vssa}
C {ensora_driver.sym} -320 2740 0 0 {name=xshorted}
C {lab_pin.sym} -320 2680 0 1 {name=lxshortedp lab=vdda}
C {lab_pin.sym} -320 2800 0 1 {name=lxshortedn lab=vssa}
C {lab_pin.sym} -1620 2380 0 0 {name=lwait_aa lab=stk_a_b}
C {lab_pin.sym} -1620 2420 0 0 {name=lwait_ab lab=readyb}
C {lab_pin.sym} -1620 2620 0 0 {name=lwait_ba lab=stk_b_b}
C {lab_pin.sym} -1620 2660 0 0 {name=lwait_bb lab=readya}
C {lab_pin.sym} -1380 2360 0 0 {name=learly_aa lab=ca}
C {lab_pin.sym} -1380 2600 0 0 {name=learly_ba lab=cb}
C {lab_pin.sym} -860 2540 0 0 {name=lsetb lab=rstb}
C {lab_pin.sym} -860 2760 0 0 {name=lpreseta lab=pre}
C {lab_wire.sym} -1440 2400 0 0 {name=nwait_a lab=wait_a}
C {lab_wire.sym} -1440 2640 0 0 {name=nwait_b lab=wait_b}
C {lab_wire.sym} -1170 2380 0 0 {name=nearly_a_b lab=early_a_b}
C {lab_wire.sym} -1150 2620 0 0 {name=nearly_b_b lab=early_b_b}
C {lab_wire.sym} -870 2500 0 0 {name=nearly lab=early}
C {lab_wire.sym} -630 2520 0 0 {name=nset_b lab=set_b}
C {lab_wire.sym} -630 2760 0 0 {name=npre_b lab=pre_b}
C {lab_wire.sym} -465 2540 0 0 {name=nflag lab=flag}
C {lab_wire.sym} -400 2740 0 0 {name=nflag_b lab=flag_b}
C {iopin.sym} -200 2740 0 0 {name=p46 lab=shorted}
N -1800 700 -1560 700 {lab=wk}
N -1800 900 -1560 900 {lab=rst}
N -1440 700 -1400 700 {lab=wkb}
N -1400 700 -160 700 {lab=wkb}
N -1440 900 -1400 900 {lab=rstb}
N -1400 900 -1180 900 {lab=rstb}
N -1180 900 -740 900 {lab=rstb}
N -740 900 -180 900 {lab=rstb}
N -160 -360 -160 100 {lab=wkb}
N -160 100 -160 700 {lab=wkb}
N -160 -360 2220 -360 {lab=wkb}
N 2220 -360 2220 100 {lab=wkb}
N -180 -380 -180 20 {lab=rstb}
N -180 20 -180 900 {lab=rstb}
N -180 -380 2240 -380 {lab=rstb}
N 2240 -380 2240 20 {lab=rstb}
N -1800 1280 -1360 1280 {lab=ca}
N -1800 1580 -1360 1580 {lab=cb}
N -1240 1300 -1200 1300 {lab=rn}
N -1200 1300 -1160 1300 {lab=rn}
N -1040 1300 -1020 1300 {lab=r}
N -1020 1300 -1000 1300 {lab=r}
N -1000 1280 -1000 1300 {lab=r}
N -1000 1280 -960 1280 {lab=r}
N -1240 1600 -1220 1600 {lab=sbn}
N -1220 1600 -1200 1600 {lab=sbn}
N -1200 1580 -1200 1600 {lab=sbn}
N -1200 1580 -1160 1580 {lab=sbn}
N -1040 1600 -1020 1600 {lab=s}
N -1020 1600 -1000 1600 {lab=s}
N -1000 1580 -1000 1600 {lab=s}
N -1000 1580 -960 1580 {lab=s}
N -1180 900 -1180 1620 {lab=rstb}
N -1180 1620 -1160 1620 {lab=rstb}
N -840 1300 -820 1300 {lab=qa}
N -820 1300 -800 1300 {lab=qa}
N -800 1300 -800 1420 {lab=qa}
N -980 1420 -800 1420 {lab=qa}
N -980 1420 -980 1620 {lab=qa}
N -980 1620 -960 1620 {lab=qa}
N -840 1600 -810 1600 {lab=qb}
N -810 1600 -780 1600 {lab=qb}
N -780 1440 -780 1600 {lab=qb}
N -1020 1440 -780 1440 {lab=qb}
N -1020 1320 -1020 1440 {lab=qb}
N -1020 1320 -960 1320 {lab=qb}
N -800 1160 -800 1300 {lab=qa}
N -800 1160 -140 1160 {lab=qa}
N -140 -20 -140 1160 {lab=qa}
N -780 1600 -120 1600 {lab=qb}
N -120 -340 -120 1600 {lab=qb}
N -120 -340 2200 -340 {lab=qb}
N 2200 -340 2200 -20 {lab=qb}
N -800 1300 -760 1300 {lab=qa}
N -760 1280 -760 1300 {lab=qa}
N -760 1280 -720 1280 {lab=qa}
N -740 900 -740 1320 {lab=rstb}
N -740 1320 -720 1320 {lab=rstb}
N -600 1300 -560 1300 {lab=oscn}
N -560 1300 -520 1300 {lab=oscn}
N -400 1300 -340 1300 {lab=osc}
N -1500 1400 -1460 1400 {lab=ea}
N -1460 1400 -1420 1400 {lab=ea}
N -1420 1320 -1420 1400 {lab=ea}
N -1420 1320 -1360 1320 {lab=ea}
N -1500 1700 -1460 1700 {lab=eb}
N -1460 1700 -1420 1700 {lab=eb}
N -1420 1620 -1420 1700 {lab=eb}
N -1420 1620 -1360 1620 {lab=eb}
N -1680 1420 -1620 1420 {lab=busyb}
N -1680 1420 -1680 1900 {lab=busyb}
N -1680 1900 -80 1900 {lab=busyb}
N -80 1900 -80 3200 {lab=busyb}
N -1660 1720 -1620 1720 {lab=busya}
N -1660 1720 -1660 1960 {lab=busya}
N -1660 1960 -100 1960 {lab=busya}
N -100 1960 -100 3100 {lab=busya}
N -1800 2100 -200 2100 {lab=pre}
N -200 -400 -200 1820 {lab=pre}
N -200 1820 -200 2100 {lab=pre}
N -200 2100 -200 2160 {lab=pre}
N -200 -400 2260 -400 {lab=pre}
N 2260 -400 2260 1820 {lab=pre}
N 2260 1820 2260 2160 {lab=pre}
N -140 -20 340 -20 {lab=qa}
N -180 20 340 20 {lab=rstb}
N -160 100 560 100 {lab=wkb}
N 560 20 560 100 {lab=wkb}
N 560 20 580 20 {lab=wkb}
N 460 0 480 0 {lab=e1a}
N 480 0 500 0 {lab=e1a}
N 500 0 520 0 {lab=e1a}
N 520 -20 520 0 {lab=e1a}
N 520 -20 580 -20 {lab=e1a}
N 700 0 740 0 {lab=acta}
N 740 0 760 0 {lab=acta}
N 760 0 780 0 {lab=acta}
N 900 0 920 0 {lab=x1a}
N 920 0 940 0 {lab=x1a}
N 940 0 980 0 {lab=x1a}
N 1100 0 1120 0 {lab=x2a}
N 1120 0 1140 0 {lab=x2a}
N 1140 0 1180 0 {lab=x2a}
N 1300 0 1320 0 {lab=x3a}
N 1320 0 1340 0 {lab=x3a}
N 1340 0 1380 0 {lab=x3a}
N 1500 0 1520 0 {lab=x4a}
N 1520 0 1540 0 {lab=x4a}
N 1540 0 1580 0 {lab=x4a}
N 1700 0 1720 0 {lab=x5a}
N 1720 0 1740 0 {lab=x5a}
N 1740 0 1780 0 {lab=x5a}
N 1900 0 1920 0 {lab=x6a}
N 1920 0 1940 0 {lab=x6a}
N 480 0 480 120 {lab=e1a}
N 80 120 480 120 {lab=e1a}
N 740 0 740 140 {lab=acta}
N 100 140 740 140 {lab=acta}
N 940 0 940 160 {lab=x1a}
N 120 160 940 160 {lab=x1a}
N 1140 0 1140 180 {lab=x2a}
N 140 180 1140 180 {lab=x2a}
N 1340 0 1340 200 {lab=x3a}
N 160 200 1340 200 {lab=x3a}
N 1540 0 1540 220 {lab=x4a}
N 180 220 1540 220 {lab=x4a}
N 1740 0 1740 240 {lab=x5a}
N 200 240 1740 240 {lab=x5a}
N 1940 0 1940 260 {lab=x6a}
N 220 260 1940 260 {lab=x6a}
N 100 480 340 480 {lab=acta}
N 120 520 340 520 {lab=x1a}
N 460 500 490 500 {lab=sna}
N 490 500 520 500 {lab=sna}
N 520 480 520 500 {lab=sna}
N 520 480 580 480 {lab=sna}
N 700 500 760 500 {lab=sqa}
N 760 500 820 500 {lab=sqa}
N 940 500 1000 500 {lab=stk_a_b}
N 1000 500 1060 500 {lab=stk_a_b}
N 1000 400 1000 500 {lab=stk_a_b}
N 1000 400 1600 400 {lab=stk_a_b}
N 1180 500 1600 500 {lab=stk_a}
N 100 760 340 760 {lab=acta}
N 120 800 340 800 {lab=x1a}
N 120 160 120 520 {lab=x1a}
N 120 520 120 800 {lab=x1a}
N 460 780 540 780 {lab=gna}
N 540 780 820 780 {lab=gna}
N 460 1000 520 1000 {lab=gsa}
N 520 1000 580 1000 {lab=gsa}
N 700 1000 730 1000 {lab=gda}
N 730 1000 760 1000 {lab=gda}
N 760 820 760 1000 {lab=gda}
N 760 820 820 820 {lab=gda}
N 940 800 1000 800 {lab=gba}
N 1000 800 1060 800 {lab=gba}
N 1180 800 1600 800 {lab=gnd_a}
N 80 1220 340 1220 {lab=e1a}
N 80 120 80 1220 {lab=e1a}
N 140 1340 580 1340 {lab=x2a}
N 140 180 140 1340 {lab=x2a}
N 460 1220 490 1220 {lab=ona}
N 490 1220 520 1220 {lab=ona}
N 520 1220 520 1300 {lab=ona}
N 520 1300 580 1300 {lab=ona}
N 700 1320 730 1320 {lab=cna}
N 730 1320 760 1320 {lab=cna}
N 760 1300 760 1320 {lab=cna}
N 760 1300 820 1300 {lab=cna}
N 940 1320 1000 1320 {lab=cqa}
N 1000 1320 1060 1320 {lab=cqa}
N 1180 1320 1240 1320 {lab=con_a_b}
N 1240 1320 1300 1320 {lab=con_a_b}
N 1240 1220 1240 1320 {lab=con_a_b}
N 1240 1220 1600 1220 {lab=con_a_b}
N 1420 1320 1600 1320 {lab=con_a}
N 160 1620 340 1620 {lab=x3a}
N 160 200 160 1620 {lab=x3a}
N 460 1600 520 1600 {lab=hna}
N 520 1600 580 1600 {lab=hna}
N 700 1600 730 1600 {lab=cha}
N 730 1600 760 1600 {lab=cha}
N 760 1600 820 1600 {lab=cha}
N 760 1600 760 1780 {lab=cha}
N 760 1780 820 1780 {lab=cha}
N -200 1820 820 1820 {lab=pre}
N 940 1800 1000 1800 {lab=kna}
N 1000 1800 1060 1800 {lab=kna}
N 940 1600 1600 1600 {lab=chg_a_b}
N 1180 1800 1600 1800 {lab=clr_a}
N 220 2120 340 2120 {lab=x6a}
N 180 2020 580 2020 {lab=x4a}
N 180 220 180 2020 {lab=x4a}
N -200 2160 340 2160 {lab=pre}
N 460 2140 480 2140 {lab=enda}
N 480 2140 500 2140 {lab=enda}
N 500 2060 500 2140 {lab=enda}
N 500 2060 580 2060 {lab=enda}
N 700 2040 760 2040 {lab=wa}
N 760 2040 820 2040 {lab=wa}
N 700 2260 730 2260 {lab=cda}
N 730 2260 760 2260 {lab=cda}
N 760 2080 760 2260 {lab=cda}
N 760 2080 820 2080 {lab=cda}
N 940 2060 1000 2060 {lab=rna}
N 1000 2060 1060 2060 {lab=rna}
N 1180 2060 1240 2060 {lab=shr_a}
N 1240 2060 1300 2060 {lab=shr_a}
N 1240 1960 1240 2060 {lab=shr_a}
N 1240 1960 1600 1960 {lab=shr_a}
N 1420 2060 1600 2060 {lab=shr_a_b}
N 100 2460 340 2460 {lab=acta}
N 100 140 100 480 {lab=acta}
N 100 480 100 760 {lab=acta}
N 100 760 100 2460 {lab=acta}
N 200 2500 340 2500 {lab=x5a}
N 200 2620 580 2620 {lab=x5a}
N 200 240 200 2500 {lab=x5a}
N 200 2500 200 2620 {lab=x5a}
N 500 2140 500 2580 {lab=enda}
N 500 2580 580 2580 {lab=enda}
N 700 2600 760 2600 {lab=tna}
N 760 2600 820 2600 {lab=tna}
N 940 2600 1000 2600 {lab=settle_a_b}
N 1000 2600 1060 2600 {lab=settle_a_b}
N 460 2480 1600 2480 {lab=zero_a}
N 1000 2600 1000 2700 {lab=settle_a_b}
N 1000 2700 1600 2700 {lab=settle_a_b}
N 1180 2600 1600 2600 {lab=settle_a}
N 220 2880 580 2880 {lab=x6a}
N 220 260 220 2120 {lab=x6a}
N 220 2120 220 2880 {lab=x6a}
N 460 3000 490 3000 {lab=pia}
N 490 3000 520 3000 {lab=pia}
N 520 2920 520 3000 {lab=pia}
N 520 2920 580 2920 {lab=pia}
N 700 2900 760 2900 {lab=readya}
N 760 2900 820 2900 {lab=readya}
N 940 2900 960 2900 {lab=busya}
N 960 2900 980 2900 {lab=busya}
N 980 2900 980 3100 {lab=busya}
N -100 3100 980 3100 {lab=busya}
N 2200 -20 2740 -20 {lab=qb}
N 2240 20 2740 20 {lab=rstb}
N 2220 100 2960 100 {lab=wkb}
N 2960 20 2960 100 {lab=wkb}
N 2960 20 2980 20 {lab=wkb}
N 2860 0 2880 0 {lab=e1b}
N 2880 0 2900 0 {lab=e1b}
N 2900 0 2920 0 {lab=e1b}
N 2920 -20 2920 0 {lab=e1b}
N 2920 -20 2980 -20 {lab=e1b}
N 3100 0 3140 0 {lab=actb}
N 3140 0 3160 0 {lab=actb}
N 3160 0 3180 0 {lab=actb}
N 3300 0 3320 0 {lab=x1b}
N 3320 0 3340 0 {lab=x1b}
N 3340 0 3380 0 {lab=x1b}
N 3500 0 3520 0 {lab=x2b}
N 3520 0 3540 0 {lab=x2b}
N 3540 0 3580 0 {lab=x2b}
N 3700 0 3720 0 {lab=x3b}
N 3720 0 3740 0 {lab=x3b}
N 3740 0 3780 0 {lab=x3b}
N 3900 0 3920 0 {lab=x4b}
N 3920 0 3940 0 {lab=x4b}
N 3940 0 3980 0 {lab=x4b}
N 4100 0 4120 0 {lab=x5b}
N 4120 0 4140 0 {lab=x5b}
N 4140 0 4180 0 {lab=x5b}
N 4300 0 4320 0 {lab=x6b}
N 4320 0 4340 0 {lab=x6b}
N 2880 0 2880 120 {lab=e1b}
N 2480 120 2880 120 {lab=e1b}
N 3140 0 3140 140 {lab=actb}
N 2500 140 3140 140 {lab=actb}
N 3340 0 3340 160 {lab=x1b}
N 2520 160 3340 160 {lab=x1b}
N 3540 0 3540 180 {lab=x2b}
N 2540 180 3540 180 {lab=x2b}
N 3740 0 3740 200 {lab=x3b}
N 2560 200 3740 200 {lab=x3b}
N 3940 0 3940 220 {lab=x4b}
N 2580 220 3940 220 {lab=x4b}
N 4140 0 4140 240 {lab=x5b}
N 2600 240 4140 240 {lab=x5b}
N 4340 0 4340 260 {lab=x6b}
N 2620 260 4340 260 {lab=x6b}
N 2500 480 2740 480 {lab=actb}
N 2520 520 2740 520 {lab=x1b}
N 2860 500 2890 500 {lab=snb}
N 2890 500 2920 500 {lab=snb}
N 2920 480 2920 500 {lab=snb}
N 2920 480 2980 480 {lab=snb}
N 3100 500 3160 500 {lab=sqb}
N 3160 500 3220 500 {lab=sqb}
N 3340 500 3400 500 {lab=stk_b_b}
N 3400 500 3460 500 {lab=stk_b_b}
N 3400 400 3400 500 {lab=stk_b_b}
N 3400 400 4000 400 {lab=stk_b_b}
N 3580 500 4000 500 {lab=stk_b}
N 2500 760 2740 760 {lab=actb}
N 2520 800 2740 800 {lab=x1b}
N 2520 160 2520 520 {lab=x1b}
N 2520 520 2520 800 {lab=x1b}
N 2860 780 2940 780 {lab=gnb}
N 2940 780 3220 780 {lab=gnb}
N 2860 1000 2920 1000 {lab=gsb}
N 2920 1000 2980 1000 {lab=gsb}
N 3100 1000 3130 1000 {lab=gdb}
N 3130 1000 3160 1000 {lab=gdb}
N 3160 820 3160 1000 {lab=gdb}
N 3160 820 3220 820 {lab=gdb}
N 3340 800 3400 800 {lab=gbb}
N 3400 800 3460 800 {lab=gbb}
N 3580 800 4000 800 {lab=gnd_b}
N 2480 1220 2740 1220 {lab=e1b}
N 2480 120 2480 1220 {lab=e1b}
N 2540 1340 2980 1340 {lab=x2b}
N 2540 180 2540 1340 {lab=x2b}
N 2860 1220 2890 1220 {lab=onb}
N 2890 1220 2920 1220 {lab=onb}
N 2920 1220 2920 1300 {lab=onb}
N 2920 1300 2980 1300 {lab=onb}
N 3100 1320 3130 1320 {lab=cnb}
N 3130 1320 3160 1320 {lab=cnb}
N 3160 1300 3160 1320 {lab=cnb}
N 3160 1300 3220 1300 {lab=cnb}
N 3340 1320 3400 1320 {lab=cqb}
N 3400 1320 3460 1320 {lab=cqb}
N 3580 1320 3640 1320 {lab=con_b_b}
N 3640 1320 3700 1320 {lab=con_b_b}
N 3640 1220 3640 1320 {lab=con_b_b}
N 3640 1220 4000 1220 {lab=con_b_b}
N 3820 1320 4000 1320 {lab=con_b}
N 2560 1620 2740 1620 {lab=x3b}
N 2560 200 2560 1620 {lab=x3b}
N 2860 1600 2920 1600 {lab=hnb}
N 2920 1600 2980 1600 {lab=hnb}
N 3100 1600 3130 1600 {lab=chb}
N 3130 1600 3160 1600 {lab=chb}
N 3160 1600 3220 1600 {lab=chb}
N 3160 1600 3160 1780 {lab=chb}
N 3160 1780 3220 1780 {lab=chb}
N 2260 1820 3220 1820 {lab=pre}
N 3340 1800 3400 1800 {lab=knb}
N 3400 1800 3460 1800 {lab=knb}
N 3340 1600 4000 1600 {lab=chg_b_b}
N 3580 1800 4000 1800 {lab=clr_b}
N 2620 2120 2740 2120 {lab=x6b}
N 2580 2020 2980 2020 {lab=x4b}
N 2580 220 2580 2020 {lab=x4b}
N 2260 2160 2740 2160 {lab=pre}
N 2860 2140 2880 2140 {lab=endb}
N 2880 2140 2900 2140 {lab=endb}
N 2900 2060 2900 2140 {lab=endb}
N 2900 2060 2980 2060 {lab=endb}
N 3100 2040 3160 2040 {lab=wb}
N 3160 2040 3220 2040 {lab=wb}
N 3100 2260 3130 2260 {lab=cdb}
N 3130 2260 3160 2260 {lab=cdb}
N 3160 2080 3160 2260 {lab=cdb}
N 3160 2080 3220 2080 {lab=cdb}
N 3340 2060 3400 2060 {lab=rnb}
N 3400 2060 3460 2060 {lab=rnb}
N 3580 2060 3640 2060 {lab=shr_b}
N 3640 2060 3700 2060 {lab=shr_b}
N 3640 1960 3640 2060 {lab=shr_b}
N 3640 1960 4000 1960 {lab=shr_b}
N 3820 2060 4000 2060 {lab=shr_b_b}
N 2500 2460 2740 2460 {lab=actb}
N 2500 140 2500 480 {lab=actb}
N 2500 480 2500 760 {lab=actb}
N 2500 760 2500 2460 {lab=actb}
N 2600 2500 2740 2500 {lab=x5b}
N 2600 2620 2980 2620 {lab=x5b}
N 2600 240 2600 2500 {lab=x5b}
N 2600 2500 2600 2620 {lab=x5b}
N 2900 2140 2900 2580 {lab=endb}
N 2900 2580 2980 2580 {lab=endb}
N 3100 2600 3160 2600 {lab=tnb}
N 3160 2600 3220 2600 {lab=tnb}
N 3340 2600 3400 2600 {lab=settle_b_b}
N 3400 2600 3460 2600 {lab=settle_b_b}
N 2860 2480 4000 2480 {lab=zero_b}
N 3400 2600 3400 2700 {lab=settle_b_b}
N 3400 2700 4000 2700 {lab=settle_b_b}
N 3580 2600 4000 2600 {lab=settle_b}
N 2620 2880 2980 2880 {lab=x6b}
N 2620 260 2620 2120 {lab=x6b}
N 2620 2120 2620 2880 {lab=x6b}
N 2860 3000 2890 3000 {lab=pib}
N 2890 3000 2920 3000 {lab=pib}
N 2920 2920 2920 3000 {lab=pib}
N 2920 2920 2980 2920 {lab=pib}
N 3100 2900 3160 2900 {lab=readyb}
N 3160 2900 3220 2900 {lab=readyb}
N 3340 2900 3360 2900 {lab=busyb}
N 3360 2900 3380 2900 {lab=busyb}
N 3380 2900 3380 3200 {lab=busyb}
N -80 3200 3380 3200 {lab=busyb}
N -1500 2400 -1440 2400 {lab=wait_a}
N -1440 2400 -1380 2400 {lab=wait_a}
N -1500 2640 -1440 2640 {lab=wait_b}
N -1440 2640 -1380 2640 {lab=wait_b}
N -1260 2380 -1170 2380 {lab=early_a_b}
N -1170 2380 -1160 2380 {lab=early_a_b}
N -1160 2380 -1160 2480 {lab=early_a_b}
N -1160 2480 -1100 2480 {lab=early_a_b}
N -1260 2620 -1150 2620 {lab=early_b_b}
N -1150 2620 -1140 2620 {lab=early_b_b}
N -1140 2520 -1140 2620 {lab=early_b_b}
N -1140 2520 -1100 2520 {lab=early_b_b}
N -980 2500 -870 2500 {lab=early}
N -870 2500 -860 2500 {lab=early}
N -740 2520 -630 2520 {lab=set_b}
N -630 2520 -620 2520 {lab=set_b}
N -740 2760 -630 2760 {lab=pre_b}
N -630 2760 -620 2760 {lab=pre_b}
N -500 2540 -465 2540 {lab=flag}
N -465 2540 -460 2540 {lab=flag}
N -460 2540 -460 2620 {lab=flag}
N -640 2620 -460 2620 {lab=flag}
N -640 2620 -640 2720 {lab=flag}
N -640 2720 -620 2720 {lab=flag}
N -500 2740 -480 2740 {lab=flag_b}
N -480 2740 -400 2740 {lab=flag_b}
N -400 2740 -380 2740 {lab=flag_b}
N -480 2640 -480 2740 {lab=flag_b}
N -660 2640 -480 2640 {lab=flag_b}
N -660 2560 -660 2640 {lab=flag_b}
N -660 2560 -620 2560 {lab=flag_b}
N -260 2740 -200 2740 {lab=shorted}
