v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 20 0 1 {name=p0 lab=a}
C {iopin.sym} -120 140 0 1 {name=p1 lab=b}
C {iopin.sym} 440 -40 0 0 {name=p2 lab=y}
C {iopin.sym} -120 -300 0 1 {name=p3 lab=vdda}
C {iopin.sym} -120 -270 0 1 {name=p4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 W=1 L=0.25}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M2 W=1 L=0.25}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=M3 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M4 W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M5 W=1 L=1}
C {lab_pin.sym} 120 -130 0 1 {name=lm1s lab=vdda}
C {lab_pin.sym} 120 -100 0 1 {name=lm1b lab=vdda}
C {lab_pin.sym} 280 -130 0 1 {name=lm2s lab=vdda}
C {lab_pin.sym} 280 -100 0 1 {name=lm2b lab=vdda}
C {lab_pin.sym} 120 20 0 1 {name=lm3b lab=vssa}
C {lab_pin.sym} 120 170 0 1 {name=lm4s lab=vssa}
C {lab_pin.sym} 120 140 0 1 {name=lm4b lab=vssa}
C {lab_wire.sym} 200 80 0 0 {name=nmid lab=mid}
C {lab_pin.sym} 400 50 0 1 {name=lm5 lab=vdda}
T {NAND gate} 40 -220 0 0 0.3 0.3 {}
T {Stack node capacitor} 240 160 0 0 0.3 0.3 {}
T {M1, M2: parallel pull-up, L 0.25 against leakage} 560 -110 0 0 0.2 0.2 {}
T {M3, M4: stacked pair, twice the inverter width} 560 20 0 0 0.2 0.2 {}
T {M5: about 9 fF on the stack node, inverted since the node sits near VSSA:
the gates falling together as EN falls pushed it 0.38 V below VSSA at ff, 1.98 V, -20 C} 560 70 0 0 0.2 0.2 {}
N 120 -70 120 -40 {lab=y}
N 120 -40 120 -10 {lab=y}
N 280 -70 280 -40 {lab=y}
N 120 -40 280 -40 {lab=y}
N 280 -40 440 -40 {lab=y}
N 120 50 120 80 {lab=mid}
N 120 80 120 110 {lab=mid}
N 120 80 200 80 {lab=mid}
N 200 80 280 80 {lab=mid}
N 320 50 400 50 {lab=vdda}
N 400 50 400 80 {lab=vdda}
N 400 80 400 110 {lab=vdda}
N 320 110 400 110 {lab=vdda}
N 320 80 400 80 {lab=vdda}
N -120 20 40 20 {lab=a}
N 40 20 80 20 {lab=a}
N 40 -100 40 20 {lab=a}
N 40 -100 80 -100 {lab=a}
N -120 140 20 140 {lab=b}
N 20 140 80 140 {lab=b}
N 20 -160 20 140 {lab=b}
N 20 -160 220 -160 {lab=b}
N 220 -160 220 -100 {lab=b}
N 220 -100 240 -100 {lab=b}
