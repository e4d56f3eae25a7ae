v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -220 -80 0 0 {name=MPA1 W=30 L=0.25 mult=2}
C {lab_pin.sym} -200 -140 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -200 -80 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -240 -80 0 0 {name=l3 lab=chg_a_b}
C {iopin.sym} -400 0 0 1 {name=p1 lab=ta}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 30 0 0 {name=C1A W=23 L=23 MF=12}
C {lab_wire.sym} -20 120 0 0 {name=w4 lab=ba}
C {sky130_fd_pr/nfet_01v8.sym} -220 150 0 0 {name=MNA2 W=30 L=0.15}
C {lab_pin.sym} -200 220 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} -200 150 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} -240 150 0 0 {name=l7 lab=gnd_a}
C {sky130_fd_pr/nfet_01v8.sym} -380 150 0 0 {name=MNA7 W=30 L=0.15 mult=3}
C {lab_pin.sym} -360 220 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} -360 150 0 1 {name=l58 lab=vssa}
C {lab_pin.sym} -400 150 0 0 {name=l59 lab=shr_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 210 0 0 {name=MNA4 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 100 210 0 1 {name=l8 lab=vssa}
C {lab_pin.sym} 60 210 0 0 {name=l9 lab=stk_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 210 0 0 {name=MPA4 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 340 210 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 300 210 0 0 {name=l11 lab=stk_a_b}
C {lab_wire.sym} 600 300 0 0 {name=w12 lab=ma}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 330 0 0 {name=C2A W=23 L=23 MF=10}
C {lab_pin.sym} 220 380 0 1 {name=l13 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 420 330 0 0 {name=MNA1 W=10 L=0.15}
C {lab_pin.sym} 440 380 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 440 330 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 400 330 0 0 {name=l16 lab=clr_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 150 0 0 {name=MNA3 W=8 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 540 150 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 500 150 0 0 {name=l18 lab=shr_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 150 0 0 {name=MPA3 W=24 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 740 150 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 700 150 0 0 {name=l20 lab=shr_a_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 150 0 0 {name=MNA6 W=16 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 940 150 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 900 150 0 0 {name=l22 lab=settle_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 150 2 1 {name=MPA6 W=32 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1140 150 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1100 150 0 0 {name=l24 lab=settle_a_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 150 0 0 {name=MNA5 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1340 150 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 1300 150 0 0 {name=l26 lab=con_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 150 0 0 {name=MPA5 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1540 150 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1500 150 0 0 {name=l28 lab=con_a_b}
C {sky130_fd_pr/pfet_01v8.sym} -220 760 0 0 {name=MPB1 W=30 L=0.25 mult=2}
C {lab_pin.sym} -200 700 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -200 760 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} -240 760 0 0 {name=l31 lab=chg_b_b}
C {iopin.sym} -400 840 0 1 {name=p2 lab=tb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 870 0 0 {name=C1B W=23 L=23 MF=12}
C {lab_wire.sym} -20 960 0 0 {name=w32 lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} -220 990 0 0 {name=MNB2 W=30 L=0.15}
C {lab_pin.sym} -200 1060 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} -200 990 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} -240 990 0 0 {name=l35 lab=gnd_b}
C {sky130_fd_pr/nfet_01v8.sym} -380 990 0 0 {name=MNB7 W=30 L=0.15 mult=3}
C {lab_pin.sym} -360 1060 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} -360 990 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} -400 990 0 0 {name=l62 lab=shr_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1050 0 0 {name=MNB4 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 100 1050 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 60 1050 0 0 {name=l37 lab=stk_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1050 0 0 {name=MPB4 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 340 1050 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 300 1050 0 0 {name=l39 lab=stk_b_b}
C {lab_wire.sym} 600 1140 0 0 {name=w40 lab=mb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1170 0 0 {name=C2B W=23 L=23 MF=10}
C {lab_pin.sym} 220 1220 0 1 {name=l41 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 420 1170 0 0 {name=MNB1 W=10 L=0.15}
C {lab_pin.sym} 440 1220 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 440 1170 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 400 1170 0 0 {name=l44 lab=clr_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 990 0 0 {name=MNB3 W=8 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 540 990 0 1 {name=l45 lab=vssa}
C {lab_pin.sym} 500 990 0 0 {name=l46 lab=shr_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 990 0 0 {name=MPB3 W=24 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 740 990 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 700 990 0 0 {name=l48 lab=shr_b_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 990 0 0 {name=MNB6 W=16 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 940 990 0 1 {name=l49 lab=vssa}
C {lab_pin.sym} 900 990 0 0 {name=l50 lab=settle_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 990 2 1 {name=MPB6 W=32 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1140 990 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1100 990 0 0 {name=l52 lab=settle_b_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 990 0 0 {name=MNB5 W=20 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1340 990 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 1300 990 0 0 {name=l54 lab=con_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 990 0 0 {name=MPB5 W=40 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1540 990 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 1500 990 0 0 {name=l56 lab=con_b_b}
C {iopin.sym} 1840 660 0 0 {name=p0 lab=sns}
C {iopin.sym} -900 -160 0 1 {name=p3 lab=chg_a_b}
C {iopin.sym} -900 -120 0 1 {name=p4 lab=clr_a}
C {iopin.sym} -900 -80 0 1 {name=p5 lab=gnd_a}
C {iopin.sym} -900 -40 0 1 {name=p6 lab=shr_a}
C {iopin.sym} -900 0 0 1 {name=p7 lab=shr_a_b}
C {iopin.sym} -900 40 0 1 {name=p8 lab=stk_a}
C {iopin.sym} -900 80 0 1 {name=p9 lab=stk_a_b}
C {iopin.sym} -900 120 0 1 {name=p10 lab=con_a}
C {iopin.sym} -900 160 0 1 {name=p11 lab=con_a_b}
C {iopin.sym} -900 200 0 1 {name=p30 lab=settle_a}
C {iopin.sym} -900 240 0 1 {name=p31 lab=settle_a_b}
C {iopin.sym} -900 280 0 1 {name=p12 lab=chg_b_b}
C {iopin.sym} -900 320 0 1 {name=p13 lab=clr_b}
C {iopin.sym} -900 360 0 1 {name=p14 lab=gnd_b}
C {iopin.sym} -900 400 0 1 {name=p15 lab=shr_b}
C {iopin.sym} -900 440 0 1 {name=p16 lab=shr_b_b}
C {iopin.sym} -900 480 0 1 {name=p17 lab=stk_b}
C {iopin.sym} -900 520 0 1 {name=p18 lab=stk_b_b}
C {iopin.sym} -900 560 0 1 {name=p19 lab=con_b}
C {iopin.sym} -900 600 0 1 {name=p20 lab=con_b_b}
C {iopin.sym} -900 640 0 1 {name=p32 lab=settle_b}
C {iopin.sym} -900 680 0 1 {name=p33 lab=settle_b_b}
C {iopin.sym} -900 720 0 1 {name=p21 lab=vdda}
C {iopin.sym} -900 760 0 1 {name=p22 lab=vssa}
N -200 -50 -200 0 {lab=ta}
N -200 -140 -200 -110 {lab=vdda}
N -400 0 -200 0 {lab=ta}
N -200 0 -80 0 {lab=ta}
N -80 0 540 0 {lab=ta}
N 540 0 740 0 {lab=ta}
N 740 0 940 0 {lab=ta}
N 940 0 1140 0 {lab=ta}
N 1140 0 1340 0 {lab=ta}
N 1340 0 1540 0 {lab=ta}
N -80 60 -80 120 {lab=ba}
N -200 120 -80 120 {lab=ba}
N -360 120 -200 120 {lab=ba}
N -360 180 -360 220 {lab=vssa}
N -80 120 -20 120 {lab=ba}
N -20 120 100 120 {lab=ba}
N 100 120 340 120 {lab=ba}
N -200 180 -200 220 {lab=vssa}
N 100 120 100 180 {lab=ba}
N 100 240 100 300 {lab=ma}
N 340 120 340 180 {lab=ba}
N 340 240 340 300 {lab=ma}
N 100 300 220 300 {lab=ma}
N 220 300 340 300 {lab=ma}
N 340 300 440 300 {lab=ma}
N 440 300 540 300 {lab=ma}
N 540 300 600 300 {lab=ma}
N 600 300 740 300 {lab=ma}
N 740 300 940 300 {lab=ma}
N 940 300 1140 300 {lab=ma}
N 220 360 220 380 {lab=vssa}
N 440 360 440 380 {lab=vssa}
N 540 0 540 120 {lab=ta}
N 540 180 540 300 {lab=ma}
N 740 0 740 120 {lab=ta}
N 740 180 740 300 {lab=ma}
N 940 0 940 120 {lab=ta}
N 940 180 940 300 {lab=ma}
N 1140 0 1140 120 {lab=ta}
N 1140 180 1140 300 {lab=ma}
N 1340 0 1340 120 {lab=ta}
N 1340 180 1340 240 {lab=sns}
N 1540 0 1540 120 {lab=ta}
N 1540 180 1540 240 {lab=sns}
N 1340 240 1540 240 {lab=sns}
N 1540 240 1720 240 {lab=sns}
N -200 790 -200 840 {lab=tb}
N -200 700 -200 730 {lab=vdda}
N -400 840 -200 840 {lab=tb}
N -200 840 -80 840 {lab=tb}
N -80 840 540 840 {lab=tb}
N 540 840 740 840 {lab=tb}
N 740 840 940 840 {lab=tb}
N 940 840 1140 840 {lab=tb}
N 1140 840 1340 840 {lab=tb}
N 1340 840 1540 840 {lab=tb}
N -80 900 -80 960 {lab=bb}
N -200 960 -80 960 {lab=bb}
N -360 960 -200 960 {lab=bb}
N -360 1020 -360 1060 {lab=vssa}
N -80 960 -20 960 {lab=bb}
N -20 960 100 960 {lab=bb}
N 100 960 340 960 {lab=bb}
N -200 1020 -200 1060 {lab=vssa}
N 100 960 100 1020 {lab=bb}
N 100 1080 100 1140 {lab=mb}
N 340 960 340 1020 {lab=bb}
N 340 1080 340 1140 {lab=mb}
N 100 1140 220 1140 {lab=mb}
N 220 1140 340 1140 {lab=mb}
N 340 1140 440 1140 {lab=mb}
N 440 1140 540 1140 {lab=mb}
N 540 1140 600 1140 {lab=mb}
N 600 1140 740 1140 {lab=mb}
N 740 1140 940 1140 {lab=mb}
N 940 1140 1140 1140 {lab=mb}
N 220 1200 220 1220 {lab=vssa}
N 440 1200 440 1220 {lab=vssa}
N 540 840 540 960 {lab=tb}
N 540 1020 540 1140 {lab=mb}
N 740 840 740 960 {lab=tb}
N 740 1020 740 1140 {lab=mb}
N 940 840 940 960 {lab=tb}
N 940 1020 940 1140 {lab=mb}
N 1140 840 1140 960 {lab=tb}
N 1140 1020 1140 1140 {lab=mb}
N 1340 840 1340 960 {lab=tb}
N 1340 1020 1340 1080 {lab=sns}
N 1540 840 1540 960 {lab=tb}
N 1540 1020 1540 1080 {lab=sns}
N 1340 1080 1540 1080 {lab=sns}
N 1540 1080 1720 1080 {lab=sns}
N 1720 240 1720 660 {lab=sns}
N 1720 660 1720 1080 {lab=sns}
N 1720 660 1840 660 {lab=sns}
T {Phases and supplies} -1000 -260 0 0 0.3 0.3 {}
T {Each half: C1 between t (top) and b, C2 between m and VSSA. CHARGE: t to VDDA, b and m to VSSA.
SHARE: t joined to m, b at VSSA. STACK: b joined to m, then t to SNS.} -400 -460 0 0 0.2 0.2 {}
T {Half A} -400 -360 0 0 0.4 0.4 {}
T {Charge and ground} -400 -260 0 0 0.3 0.3 {}
T {Stack gate and C2} 60 -260 0 0 0.3 0.3 {}
T {Share gate} 500 -260 0 0 0.3 0.3 {}
T {Settling gate} 900 -260 0 0 0.3 0.3 {}
T {Sensor gate} 1300 -260 0 0 0.3 0.3 {}
T {MPA1: two 30 um fingers charge C1 (12.9 pF) to
within 5e-4 of VDDA in about 18 ns at slow, inside
the CHARGE slot; L 0.25 because it holds VDDA off in
power-down and a 0.15 um PMOS leaks about 50 nA/um
at fast and 85 C

C1A: 12 units of 1.07 pF; C1:C2 = 12:10 gives
2 Vc = 1.09 VDDA

MNA2: holds C1 bottom while C1 charges; no wider
than 30 um, since its gate must fall before STACK
closes at the crossing

MNA7: holds C1 bottom during SHARE, on SHARE's own
gate, away from the crossing; three 30 um fingers
carry the sharing current with C1 bottom within
about 0.06 V of VSSA} -400 450 0 0 0.2 0.2 {}
T {MNA4, MPA4: the STACK gate carries the sensor
current; lvt, because at 1.62 V and slow standard
devices near mid-rail add a resistance that moves
with VDDA

C2A: 10 units; bottom plate on VSSA

MNA1: clears C2 within the CHARGE pulse} 60 450 0 0 0.2 0.2 {}
T {MNA3, MPA3: SHARE gate, lvt, 8 and 24 um:
it brings T within about 10 mV of Vc in one
delay at 1.62 V and slow, and its current
while C1 is at VDDA flows through MNA7} 500 450 0 0 0.2 0.2 {}
T {MNA6, MPA6: settling gate, lvt, 16 and
32 um, closed one delay into SHARE once
little charge is left to move: it takes T
to Vc near mid-rail, where SHARE is weakest,
before the comparator is zeroed on T} 900 450 0 0 0.2 0.2 {}
T {MNA5, MPA5: sensor gate, in series with
the sensor; lvt as the STACK gate, PMOS
the wider since T runs from VDDA/2 to
1.09 VDDA} 1300 450 0 0 0.2 0.2 {}
T {Half B} -400 640 0 0 0.4 0.4 {}
T {Half B repeats half A: each device has the size of its half A partner,
for the reasons given there.} -400 1290 0 0 0.2 0.2 {}
