v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=en}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=rst}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=wk}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=pre}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=en_bias}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=vssa}
T {Wake: EN rises, pre falls at once, wk runs both halves through one CHARGE and SHARE, and rst holds the latch until the bias has settled. Power-down: rst rises at once, pre follows after about 160 ns, once any CHARGE pulse has ended.} 0 -450 0 0 0.25 0.25 {}
C {ensora_inverter.sym} 0 -300 0 0 {name=xb1}
C {lab_pin.sym} -60 -300 0 0 {name=lxb1a lab=en}
C {lab_pin.sym} 60 -300 0 1 {name=lxb1y lab=enb}
C {lab_pin.sym} 0 -360 0 1 {name=lxb1p lab=vdda}
C {lab_pin.sym} 0 -240 0 1 {name=lxb1n lab=vssa}
C {ensora_driver.sym} 200 -300 0 0 {name=xb2}
C {lab_pin.sym} 140 -300 0 0 {name=lxb2a lab=enb}
C {lab_pin.sym} 260 -300 0 1 {name=lxb2y lab=en_bias}
C {lab_pin.sym} 200 -360 0 1 {name=lxb2p lab=vdda}
C {lab_pin.sym} 200 -240 0 1 {name=lxb2n lab=vssa}
C {ensora_delay.sym} 0 0 0 0 {name=xp1}
C {lab_pin.sym} -60 0 0 0 {name=lxp1a lab=en}
C {lab_pin.sym} 60 0 0 1 {name=lxp1y lab=p1}
C {lab_pin.sym} 0 -60 0 1 {name=lxp1p lab=vdda}
C {lab_pin.sym} 0 60 0 1 {name=lxp1n lab=vssa}
C {ensora_delay.sym} 200 0 0 0 {name=xp2}
C {lab_pin.sym} 140 0 0 0 {name=lxp2a lab=p1}
C {lab_pin.sym} 260 0 0 1 {name=lxp2y lab=p2}
C {lab_pin.sym} 200 -60 0 1 {name=lxp2p lab=vdda}
C {lab_pin.sym} 200 60 0 1 {name=lxp2n lab=vssa}
C {ensora_delay.sym} 400 0 0 0 {name=xp3}
C {lab_pin.sym} 340 0 0 0 {name=lxp3a lab=p2}
C {lab_pin.sym} 460 0 0 1 {name=lxp3y lab=p3}
C {lab_pin.sym} 400 -60 0 1 {name=lxp3p lab=vdda}
C {lab_pin.sym} 400 60 0 1 {name=lxp3n lab=vssa}
C {ensora_delay.sym} 600 0 0 0 {name=xp4}
C {lab_pin.sym} 540 0 0 0 {name=lxp4a lab=p3}
C {lab_pin.sym} 660 0 0 1 {name=lxp4y lab=p4}
C {lab_pin.sym} 600 -60 0 1 {name=lxp4p lab=vdda}
C {lab_pin.sym} 600 60 0 1 {name=lxp4n lab=vssa}
C {ensora_driver.sym} 800 0 0 0 {name=xp5}
C {lab_pin.sym} 740 0 0 0 {name=lxp5a lab=p4}
C {lab_pin.sym} 860 0 0 1 {name=lxp5y lab=pre}
C {lab_pin.sym} 800 -60 0 1 {name=lxp5p lab=vdda}
C {lab_pin.sym} 800 60 0 1 {name=lxp5n lab=vssa}
C {ensora_delay.sym} 0 300 0 0 {name=xw1}
C {lab_pin.sym} -60 300 0 0 {name=lxw1a lab=enb}
C {lab_pin.sym} 60 300 0 1 {name=lxw1y lab=wd}
C {lab_pin.sym} 0 240 0 1 {name=lxw1p lab=vdda}
C {lab_pin.sym} 0 360 0 1 {name=lxw1n lab=vssa}
C {ensora_inverter.sym} 200 300 0 0 {name=xw2}
C {lab_pin.sym} 140 300 0 0 {name=lxw2a lab=wd}
C {lab_pin.sym} 260 300 0 1 {name=lxw2y lab=wdn}
C {lab_pin.sym} 200 240 0 1 {name=lxw2p lab=vdda}
C {lab_pin.sym} 200 360 0 1 {name=lxw2n lab=vssa}
C {ensora_nor.sym} 400 300 0 0 {name=xw3}
C {lab_pin.sym} 340 280 0 0 {name=lxw3a lab=enb}
C {lab_pin.sym} 340 320 0 0 {name=lxw3b lab=wdn}
C {lab_pin.sym} 460 300 0 1 {name=lxw3y lab=wk}
C {lab_pin.sym} 400 240 0 1 {name=lxw3p lab=vdda}
C {lab_pin.sym} 400 360 0 1 {name=lxw3n lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M1 W=1 L=0.15}
C {lab_pin.sym} 20 570 0 1 {name=l1t lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l1g lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l1s lab=hold}
C {lab_pin.sym} 20 600 0 1 {name=l1b lab=vdda}
T {resets the hold node at once when EN falls} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M2 W=0.42 L=16}
C {lab_pin.sym} 320 570 0 1 {name=l2t lab=hold}
C {lab_pin.sym} 280 600 0 0 {name=l2g lab=en}
C {lab_pin.sym} 320 630 0 1 {name=l2s lab=vssa}
C {lab_pin.sym} 320 600 0 1 {name=l2b lab=vssa}
T {one long device discharges the hold capacitor in about 1 us at tt; L 16, since L 20 fails the ss model check, and a series stack would leave floating nodes in power-down} 360 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M6 W=20 L=16}
C {lab_pin.sym} 620 570 0 1 {name=l6t lab=vssa}
C {lab_pin.sym} 580 600 0 0 {name=l6g lab=hold}
C {lab_pin.sym} 620 630 0 1 {name=l6s lab=vssa}
C {lab_pin.sym} 620 600 0 1 {name=l6b lab=vssa}
T {gate capacitance as the hold capacitor, about 2.9 pF} 660 590 0 0 0.15 0.15 {}
C {ensora_lag.sym} 900 600 0 0 {name=xh1}
C {lab_pin.sym} 840 600 0 0 {name=lxh1a lab=hold}
C {lab_pin.sym} 960 600 0 1 {name=lxh1y lab=hl}
C {lab_pin.sym} 900 540 0 1 {name=lxh1p lab=vdda}
C {lab_pin.sym} 900 660 0 1 {name=lxh1n lab=vssa}
C {ensora_inverter.sym} 1100 600 0 0 {name=xh2}
C {lab_pin.sym} 1040 600 0 0 {name=lxh2a lab=hl}
C {lab_pin.sym} 1160 600 0 1 {name=lxh2y lab=hn}
C {lab_pin.sym} 1100 540 0 1 {name=lxh2p lab=vdda}
C {lab_pin.sym} 1100 660 0 1 {name=lxh2n lab=vssa}
C {ensora_driver.sym} 1300 600 0 0 {name=xh3}
C {lab_pin.sym} 1240 600 0 0 {name=lxh3a lab=hn}
C {lab_pin.sym} 1360 600 0 1 {name=lxh3y lab=rst}
C {lab_pin.sym} 1300 540 0 1 {name=lxh3p lab=vdda}
C {lab_pin.sym} 1300 660 0 1 {name=lxh3n lab=vssa}
