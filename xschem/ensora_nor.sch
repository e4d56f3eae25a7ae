v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -200 0 1 {name=p0 lab=a}
C {iopin.sym} -120 -100 0 1 {name=p1 lab=b}
C {iopin.sym} 440 -40 0 0 {name=p2 lab=y}
C {iopin.sym} -120 -380 0 1 {name=p3 lab=vdda}
C {iopin.sym} -120 -350 0 1 {name=p4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 W=2 L=0.25}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 W=2 L=0.25}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=M3 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=M4 W=0.5 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M5 W=1 L=1}
C {lab_pin.sym} 120 -230 0 1 {name=lm1s lab=vdda}
C {lab_pin.sym} 120 -200 0 1 {name=lm1b lab=vdda}
C {lab_pin.sym} 120 -100 0 1 {name=lm2b lab=vdda}
C {lab_pin.sym} 120 50 0 1 {name=lm3s lab=vssa}
C {lab_pin.sym} 120 20 0 1 {name=lm3b lab=vssa}
C {lab_pin.sym} 280 50 0 1 {name=lm4s lab=vssa}
C {lab_pin.sym} 280 20 0 1 {name=lm4b lab=vssa}
C {lab_wire.sym} 200 -150 0 0 {name=nmid lab=mid}
C {lab_pin.sym} 400 -180 0 1 {name=lm5 lab=vdda}
T {NOR gate} 40 -300 0 0 0.3 0.3 {}
T {Stack node capacitor} 240 -260 0 0 0.3 0.3 {}
T {M1, M2: stacked pull-up, twice the inverter width, L 0.25 against leakage} 560 -210 0 0 0.2 0.2 {}
T {M5: about 9 fF on the stack node: the upper PMOS's channel charge lifted it
0.33 V above VDDA at turn-off} 560 -160 0 0 0.2 0.2 {}
T {M3, M4: parallel pull-down} 560 10 0 0 0.2 0.2 {}
N 120 -170 120 -150 {lab=mid}
N 120 -150 120 -130 {lab=mid}
N 120 -150 200 -150 {lab=mid}
N 200 -150 280 -150 {lab=mid}
N 320 -180 400 -180 {lab=vdda}
N 400 -180 400 -150 {lab=vdda}
N 400 -150 400 -120 {lab=vdda}
N 320 -120 400 -120 {lab=vdda}
N 320 -150 400 -150 {lab=vdda}
N 120 -70 120 -40 {lab=y}
N 120 -40 120 -10 {lab=y}
N 120 -40 280 -40 {lab=y}
N 280 -40 280 -10 {lab=y}
N 280 -40 440 -40 {lab=y}
N -120 -200 40 -200 {lab=a}
N 40 -200 80 -200 {lab=a}
N 40 -200 40 20 {lab=a}
N 40 20 80 20 {lab=a}
N -120 -100 0 -100 {lab=b}
N 0 -100 80 -100 {lab=b}
N 0 -100 0 80 {lab=b}
N 0 80 220 80 {lab=b}
N 220 20 220 80 {lab=b}
N 220 20 240 20 {lab=b}
