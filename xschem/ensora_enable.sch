v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p0 lab=en}
C {iopin.sym} 1420 820 0 0 {name=p1 lab=rst}
C {iopin.sym} 1420 270 0 0 {name=p2 lab=wk}
C {iopin.sym} 1420 500 0 0 {name=p3 lab=pre}
C {iopin.sym} 1420 0 0 0 {name=p4 lab=en_bias}
C {iopin.sym} -160 -200 0 1 {name=p5 lab=vdda}
C {iopin.sym} -160 -170 0 1 {name=p6 lab=vssa}
T {Wake: EN rises, pre falls at once, wk runs both halves through one CHARGE and SHARE, and rst holds the latch
until the bias has settled. Power-down: rst rises at once, pre follows after about 160 ns, once any CHARGE pulse has ended.} -160 -340 0 0 0.25 0.25 {}
T {Bias enable} 100 -120 0 0 0.3 0.3 {}
C {ensora_inverter.sym} 200 0 0 0 {name=xb1}
C {lab_pin.sym} 200 -60 0 1 {name=lxb1p lab=vdda}
C {lab_pin.sym} 200 60 0 1 {name=lxb1n lab=vssa}
C {ensora_driver.sym} 440 0 0 0 {name=xb2}
C {lab_pin.sym} 440 -60 0 1 {name=lxb2p lab=vdda}
C {lab_pin.sym} 440 60 0 1 {name=lxb2n lab=vssa}
C {lab_wire.sym} 290 0 0 0 {name=nenb lab=enb}
T {Wake pulse} 100 180 0 0 0.3 0.3 {}
C {ensora_delay.sym} 440 250 0 0 {name=xw1}
C {lab_pin.sym} 440 190 0 1 {name=lxw1p lab=vdda}
C {lab_pin.sym} 440 310 0 1 {name=lxw1n lab=vssa}
C {ensora_inverter.sym} 680 250 0 0 {name=xw2}
C {lab_pin.sym} 680 190 0 1 {name=lxw2p lab=vdda}
C {lab_pin.sym} 680 310 0 1 {name=lxw2n lab=vssa}
C {ensora_nor.sym} 920 270 0 0 {name=xw3}
C {lab_pin.sym} 920 210 0 1 {name=lxw3p lab=vdda}
C {lab_pin.sym} 920 330 0 1 {name=lxw3n lab=vssa}
C {lab_wire.sym} 560 250 0 0 {name=nwd lab=wd}
C {lab_wire.sym} 760 250 0 0 {name=nwdn lab=wdn}
T {Power-down delay} 100 380 0 0 0.3 0.3 {}
C {ensora_delay.sym} 200 500 0 0 {name=xp1}
C {lab_pin.sym} 200 440 0 1 {name=lxp1p lab=vdda}
C {lab_pin.sym} 200 560 0 1 {name=lxp1n lab=vssa}
C {ensora_delay.sym} 440 500 0 0 {name=xp2}
C {lab_pin.sym} 440 440 0 1 {name=lxp2p lab=vdda}
C {lab_pin.sym} 440 560 0 1 {name=lxp2n lab=vssa}
C {ensora_delay.sym} 680 500 0 0 {name=xp3}
C {lab_pin.sym} 680 440 0 1 {name=lxp3p lab=vdda}
C {lab_pin.sym} 680 560 0 1 {name=lxp3n lab=vssa}
C {ensora_delay.sym} 920 500 0 0 {name=xp4}
C {lab_pin.sym} 920 440 0 1 {name=lxp4p lab=vdda}
C {lab_pin.sym} 920 560 0 1 {name=lxp4n lab=vssa}
C {ensora_driver.sym} 1160 500 0 0 {name=xp5}
C {lab_pin.sym} 1160 440 0 1 {name=lxp5p lab=vdda}
C {lab_pin.sym} 1160 560 0 1 {name=lxp5n lab=vssa}
C {lab_wire.sym} 320 500 0 0 {name=np1 lab=p1}
C {lab_wire.sym} 560 500 0 0 {name=np2 lab=p2}
C {lab_wire.sym} 800 500 0 0 {name=np3 lab=p3}
C {lab_wire.sym} 1040 500 0 0 {name=np4 lab=p4}
T {Latch release delay} 100 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=M1 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M2 W=0.42 L=16}
C {sky130_fd_pr/nfet_01v8.sym} 440 880 0 0 {name=M6 W=20 L=16}
C {lab_pin.sym} 220 730 0 1 {name=l1s lab=vdda}
C {lab_pin.sym} 220 760 0 1 {name=l1b lab=vdda}
C {lab_pin.sym} 220 910 0 1 {name=l2s lab=vssa}
C {lab_pin.sym} 220 880 0 1 {name=l2b lab=vssa}
C {lab_wire.sym} 290 820 0 0 {name=nhold lab=hold}
C {lab_pin.sym} 540 910 0 1 {name=l6 lab=vssa}
C {ensora_lag.sym} 720 820 0 0 {name=xh1}
C {lab_pin.sym} 720 760 0 1 {name=lxh1p lab=vdda}
C {lab_pin.sym} 720 880 0 1 {name=lxh1n lab=vssa}
C {ensora_inverter.sym} 960 820 0 0 {name=xh2}
C {lab_pin.sym} 960 760 0 1 {name=lxh2p lab=vdda}
C {lab_pin.sym} 960 880 0 1 {name=lxh2n lab=vssa}
C {ensora_driver.sym} 1200 820 0 0 {name=xh3}
C {lab_pin.sym} 1200 760 0 1 {name=lxh3p lab=vdda}
C {lab_pin.sym} 1200 880 0 1 {name=lxh3n lab=vssa}
C {lab_wire.sym} 840 820 0 0 {name=nhl lab=hl}
C {lab_wire.sym} 1080 820 0 0 {name=nhn lab=hn}
T {M1: resets the hold node at once when EN falls} 100 980 0 0 0.2 0.2 {}
T {M2: one long device discharges the hold capacitor in about 1 us at tt; L 16, since L 20 fails the
ss model check, and a series stack would leave floating nodes in power-down} 100 1010 0 0 0.2 0.2 {}
T {M6: gate capacitance as the hold capacitor, about 2.9 pF} 100 1060 0 0 0.2 0.2 {}
N -160 0 60 0 {lab=en}
N 60 0 140 0 {lab=en}
N 60 0 60 500 {lab=en}
N 60 500 60 760 {lab=en}
N 60 760 60 880 {lab=en}
N 260 0 290 0 {lab=enb}
N 290 0 320 0 {lab=enb}
N 320 0 380 0 {lab=enb}
N 500 0 1420 0 {lab=en_bias}
N 320 0 320 150 {lab=enb}
N 320 150 320 250 {lab=enb}
N 320 250 380 250 {lab=enb}
N 320 150 820 150 {lab=enb}
N 820 150 820 250 {lab=enb}
N 820 250 860 250 {lab=enb}
N 500 250 560 250 {lab=wd}
N 560 250 620 250 {lab=wd}
N 740 250 760 250 {lab=wdn}
N 760 250 780 250 {lab=wdn}
N 780 250 780 290 {lab=wdn}
N 780 290 860 290 {lab=wdn}
N 980 270 1420 270 {lab=wk}
N 60 500 140 500 {lab=en}
N 260 500 320 500 {lab=p1}
N 320 500 380 500 {lab=p1}
N 500 500 560 500 {lab=p2}
N 560 500 620 500 {lab=p2}
N 740 500 800 500 {lab=p3}
N 800 500 860 500 {lab=p3}
N 980 500 1040 500 {lab=p4}
N 1040 500 1100 500 {lab=p4}
N 1220 500 1420 500 {lab=pre}
N 60 760 180 760 {lab=en}
N 60 880 180 880 {lab=en}
N 220 790 220 820 {lab=hold}
N 220 820 220 850 {lab=hold}
N 220 820 290 820 {lab=hold}
N 290 820 360 820 {lab=hold}
N 360 820 660 820 {lab=hold}
N 360 820 360 880 {lab=hold}
N 360 880 420 880 {lab=hold}
N 460 850 540 850 {lab=vssa}
N 540 850 540 880 {lab=vssa}
N 540 880 540 910 {lab=vssa}
N 460 910 540 910 {lab=vssa}
N 460 880 540 880 {lab=vssa}
N 780 820 840 820 {lab=hl}
N 840 820 900 820 {lab=hl}
N 1020 820 1080 820 {lab=hn}
N 1080 820 1140 820 {lab=hn}
N 1260 820 1420 820 {lab=rst}
