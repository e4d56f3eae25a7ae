v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=sns}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=ta}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=tb}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=chg_a_b}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=clr_a}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=gnd_a}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=shr_a}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=shr_a_b}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=stk_a}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=stk_a_b}
C {iopin.sym} -400 -100 0 0 {name=p10 lab=con_a}
C {iopin.sym} -400 -80 0 0 {name=p11 lab=con_a_b}
C {iopin.sym} -400 -60 0 0 {name=p12 lab=chg_b_b}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=clr_b}
C {iopin.sym} -400 -20 0 0 {name=p14 lab=gnd_b}
C {iopin.sym} -400 0 0 0 {name=p15 lab=shr_b}
C {iopin.sym} -400 20 0 0 {name=p16 lab=shr_b_b}
C {iopin.sym} -400 40 0 0 {name=p17 lab=stk_b}
C {iopin.sym} -400 60 0 0 {name=p18 lab=stk_b_b}
C {iopin.sym} -400 80 0 0 {name=p19 lab=con_b}
C {iopin.sym} -400 100 0 0 {name=p20 lab=con_b_b}
C {iopin.sym} -400 120 0 0 {name=p30 lab=settle_a}
C {iopin.sym} -400 140 0 0 {name=p31 lab=settle_a_b}
C {iopin.sym} -400 160 0 0 {name=p32 lab=settle_b}
C {iopin.sym} -400 180 0 0 {name=p33 lab=settle_b_b}
C {iopin.sym} -400 200 0 0 {name=p21 lab=vdda}
C {iopin.sym} -400 220 0 0 {name=p22 lab=vssa}
T {Each half: C1 between t (top) and b, C2 between m and VSSA. CHARGE: t to VDDA, b and m to VSSA. SHARE: t joined to m, b at VSSA. STACK: b joined to m, then t to SNS.} -400 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1A W=23 L=23 MF=12}
C {lab_pin.sym} 0 -30 0 1 {name=lc1at lab=ta}
C {lab_pin.sym} 0 30 0 1 {name=lc1as lab=ba}
T {12 units of 1.07 pF; C1:C2 = 12:10 gives 2 Vc = 1.09 VDDA} 20 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2A W=23 L=23 MF=10}
C {lab_pin.sym} 200 -30 0 1 {name=lc2at lab=ma}
C {lab_pin.sym} 200 30 0 1 {name=lc2as lab=vssa}
T {10 units; bottom plate on VSSA} 220 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPA1 W=30 L=0.25}
C {lab_pin.sym} 20 270 0 1 {name=lpa1t lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=lpa1g lab=chg_a_b}
C {lab_pin.sym} 20 330 0 1 {name=lpa1s lab=ta}
C {lab_pin.sym} 20 300 0 1 {name=lpa1b lab=vdda}
T {charges C1 (12.9 pF) in about 5 ns at slow; L 0.25 because it holds VDDA off in power-down and a 0.15 um PMOS leaks about 50 nA/um at fast and 85 C} 60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNA1 W=10 L=0.15}
C {lab_pin.sym} 320 270 0 1 {name=lna1t lab=ma}
C {lab_pin.sym} 280 300 0 0 {name=lna1g lab=clr_a}
C {lab_pin.sym} 320 330 0 1 {name=lna1s lab=vssa}
C {lab_pin.sym} 320 300 0 1 {name=lna1b lab=vssa}
T {clears C2 within the CHARGE pulse} 360 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNA2 W=10 L=0.15}
C {lab_pin.sym} 620 270 0 1 {name=lna2t lab=ba}
C {lab_pin.sym} 580 300 0 0 {name=lna2g lab=gnd_a}
C {lab_pin.sym} 620 330 0 1 {name=lna2s lab=vssa}
C {lab_pin.sym} 620 300 0 1 {name=lna2b lab=vssa}
T {holds C1 bottom while C1 charges} 660 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA3 W=0.5 L=0.15}
C {lab_pin.sym} 20 570 0 1 {name=lna3t lab=ta}
C {lab_pin.sym} -20 600 0 0 {name=lna3g lab=shr_a}
C {lab_pin.sym} 20 630 0 1 {name=lna3s lab=ma}
C {lab_pin.sym} 20 600 0 1 {name=lna3b lab=vssa}
T {SHARE gate kept small: it limits the sharing current while C1 is at VDDA, so C1 bottom stays near VSSA} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPA3 W=1 L=0.15}
C {lab_pin.sym} 320 570 0 1 {name=lpa3t lab=ta}
C {lab_pin.sym} 280 600 0 0 {name=lpa3g lab=shr_a_b}
C {lab_pin.sym} 320 630 0 1 {name=lpa3s lab=ma}
C {lab_pin.sym} 320 600 0 1 {name=lpa3b lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNA4 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 870 0 1 {name=lna4t lab=ba}
C {lab_pin.sym} -20 900 0 0 {name=lna4g lab=stk_a}
C {lab_pin.sym} 20 930 0 1 {name=lna4s lab=ma}
C {lab_pin.sym} 20 900 0 1 {name=lna4b lab=vssa}
T {STACK gate carries the sensor current; lvt, because at 1.62 V and slow standard devices near mid-rail add a resistance that moves with VDDA} 60 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MPA4 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 320 870 0 1 {name=lpa4t lab=ba}
C {lab_pin.sym} 280 900 0 0 {name=lpa4g lab=stk_a_b}
C {lab_pin.sym} 320 930 0 1 {name=lpa4s lab=ma}
C {lab_pin.sym} 320 900 0 1 {name=lpa4b lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNA5 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 1170 0 1 {name=lna5t lab=ta}
C {lab_pin.sym} -20 1200 0 0 {name=lna5g lab=con_a}
C {lab_pin.sym} 20 1230 0 1 {name=lna5s lab=sns}
C {lab_pin.sym} 20 1200 0 1 {name=lna5b lab=vssa}
T {sensor gate, in series with the sensor; lvt for the same reason, PMOS the wider since T runs from VDDA/2 to 1.09 VDDA} 60 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MPA5 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 320 1170 0 1 {name=lpa5t lab=ta}
C {lab_pin.sym} 280 1200 0 0 {name=lpa5g lab=con_a_b}
C {lab_pin.sym} 320 1230 0 1 {name=lpa5s lab=sns}
C {lab_pin.sym} 320 1200 0 1 {name=lpa5b lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1B W=23 L=23 MF=12}
C {lab_pin.sym} 1400 -30 0 1 {name=lc1bt lab=tb}
C {lab_pin.sym} 1400 30 0 1 {name=lc1bs lab=bb}
T {12 units of 1.07 pF; C1:C2 = 12:10 gives 2 Vc = 1.09 VDDA} 1420 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2B W=23 L=23 MF=10}
C {lab_pin.sym} 1600 -30 0 1 {name=lc2bt lab=mb}
C {lab_pin.sym} 1600 30 0 1 {name=lc2bs lab=vssa}
T {10 units; bottom plate on VSSA} 1620 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPB1 W=30 L=0.25}
C {lab_pin.sym} 1420 270 0 1 {name=lpb1t lab=vdda}
C {lab_pin.sym} 1380 300 0 0 {name=lpb1g lab=chg_b_b}
C {lab_pin.sym} 1420 330 0 1 {name=lpb1s lab=tb}
C {lab_pin.sym} 1420 300 0 1 {name=lpb1b lab=vdda}
T {charges C1 (12.9 pF) in about 5 ns at slow; L 0.25 because it holds VDDA off in power-down and a 0.15 um PMOS leaks about 50 nA/um at fast and 85 C} 1460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MNB1 W=10 L=0.15}
C {lab_pin.sym} 1720 270 0 1 {name=lnb1t lab=mb}
C {lab_pin.sym} 1680 300 0 0 {name=lnb1g lab=clr_b}
C {lab_pin.sym} 1720 330 0 1 {name=lnb1s lab=vssa}
C {lab_pin.sym} 1720 300 0 1 {name=lnb1b lab=vssa}
T {clears C2 within the CHARGE pulse} 1760 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNB2 W=10 L=0.15}
C {lab_pin.sym} 2020 270 0 1 {name=lnb2t lab=bb}
C {lab_pin.sym} 1980 300 0 0 {name=lnb2g lab=gnd_b}
C {lab_pin.sym} 2020 330 0 1 {name=lnb2s lab=vssa}
C {lab_pin.sym} 2020 300 0 1 {name=lnb2b lab=vssa}
T {holds C1 bottom while C1 charges} 2060 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNB3 W=0.5 L=0.15}
C {lab_pin.sym} 1420 570 0 1 {name=lnb3t lab=tb}
C {lab_pin.sym} 1380 600 0 0 {name=lnb3g lab=shr_b}
C {lab_pin.sym} 1420 630 0 1 {name=lnb3s lab=mb}
C {lab_pin.sym} 1420 600 0 1 {name=lnb3b lab=vssa}
T {SHARE gate kept small: it limits the sharing current while C1 is at VDDA, so C1 bottom stays near VSSA} 1460 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MPB3 W=1 L=0.15}
C {lab_pin.sym} 1720 570 0 1 {name=lpb3t lab=tb}
C {lab_pin.sym} 1680 600 0 0 {name=lpb3g lab=shr_b_b}
C {lab_pin.sym} 1720 630 0 1 {name=lpb3s lab=mb}
C {lab_pin.sym} 1720 600 0 1 {name=lpb3b lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MNB4 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 870 0 1 {name=lnb4t lab=bb}
C {lab_pin.sym} 1380 900 0 0 {name=lnb4g lab=stk_b}
C {lab_pin.sym} 1420 930 0 1 {name=lnb4s lab=mb}
C {lab_pin.sym} 1420 900 0 1 {name=lnb4b lab=vssa}
T {STACK gate carries the sensor current; lvt, because at 1.62 V and slow standard devices near mid-rail add a resistance that moves with VDDA} 1460 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 900 0 0 {name=MPB4 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1720 870 0 1 {name=lpb4t lab=bb}
C {lab_pin.sym} 1680 900 0 0 {name=lpb4g lab=stk_b_b}
C {lab_pin.sym} 1720 930 0 1 {name=lpb4s lab=mb}
C {lab_pin.sym} 1720 900 0 1 {name=lpb4b lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MNB5 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 1170 0 1 {name=lnb5t lab=tb}
C {lab_pin.sym} 1380 1200 0 0 {name=lnb5g lab=con_b}
C {lab_pin.sym} 1420 1230 0 1 {name=lnb5s lab=sns}
C {lab_pin.sym} 1420 1200 0 1 {name=lnb5b lab=vssa}
T {sensor gate, in series with the sensor; lvt for the same reason, PMOS the wider since T runs from VDDA/2 to 1.09 VDDA} 1460 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=MPB5 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1720 1170 0 1 {name=lpb5t lab=tb}
C {lab_pin.sym} 1680 1200 0 0 {name=lpb5g lab=con_b_b}
C {lab_pin.sym} 1720 1230 0 1 {name=lpb5s lab=sns}
C {lab_pin.sym} 1720 1200 0 1 {name=lpb5b lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MNA6 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 1470 0 1 {name=lna6t lab=ta}
C {lab_pin.sym} -20 1500 0 0 {name=lna6g lab=settle_a}
C {lab_pin.sym} 20 1530 0 1 {name=lna6s lab=ma}
C {lab_pin.sym} 20 1500 0 1 {name=lna6b lab=vssa}
T {settling gate, lvt and wide, closed 40 ns into SHARE once little charge is left to move: the small SHARE gate alone leaves T millivolts off Vc at 1.62 V, and the comparator is zeroed on T} 60 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=MPA6 W=8 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 320 1470 0 1 {name=lpa6t lab=ma}
C {lab_pin.sym} 280 1500 0 0 {name=lpa6g lab=settle_a_b}
C {lab_pin.sym} 320 1530 0 1 {name=lpa6s lab=ta}
C {lab_pin.sym} 320 1500 0 1 {name=lpa6b lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=MNB6 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 1470 0 1 {name=lnb6t lab=tb}
C {lab_pin.sym} 1380 1500 0 0 {name=lnb6g lab=settle_b}
C {lab_pin.sym} 1420 1530 0 1 {name=lnb6s lab=mb}
C {lab_pin.sym} 1420 1500 0 1 {name=lnb6b lab=vssa}
T {settling gate, lvt and wide, closed 40 ns into SHARE once little charge is left to move: the small SHARE gate alone leaves T millivolts off Vc at 1.62 V, and the comparator is zeroed on T} 1460 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1500 0 0 {name=MPB6 W=8 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1720 1470 0 1 {name=lpb6t lab=mb}
C {lab_pin.sym} 1680 1500 0 0 {name=lpb6g lab=settle_b_b}
C {lab_pin.sym} 1720 1530 0 1 {name=lpb6s lab=tb}
C {lab_pin.sym} 1720 1500 0 1 {name=lpb6b lab=vdda}
