v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=b}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1 L=0.25}
C {lab_pin.sym} 20 -130 0 1 {name=l1t lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l1s lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l1b lab=vdda}
T {parallel pull-up, L 0.25 against leakage} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=M2 W=1 L=0.25}
C {lab_pin.sym} 170 -130 0 1 {name=l2t lab=vdda}
C {lab_pin.sym} 130 -100 0 0 {name=l2g lab=b}
C {lab_pin.sym} 170 -70 0 1 {name=l2s lab=y}
C {lab_pin.sym} 170 -100 0 1 {name=l2b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=1 L=0.15}
C {lab_pin.sym} 20 70 0 1 {name=l3t lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l3g lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l3s lab=mid}
C {lab_pin.sym} 20 100 0 1 {name=l3b lab=vssa}
T {stacked pair, twice the inverter width} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=1 L=0.15}
C {lab_pin.sym} 20 170 0 1 {name=l4t lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l4g lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l4s lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l4b lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M5 W=1 L=1}
C {lab_pin.sym} 320 120 0 1 {name=l5t lab=vdda}
C {lab_pin.sym} 280 150 0 0 {name=l5g lab=mid}
C {lab_pin.sym} 320 180 0 1 {name=l5s lab=vdda}
C {lab_pin.sym} 320 150 0 1 {name=l5b lab=vdda}
T {about 9 fF on the stack node, inverted since the node sits near VSSA: the gates falling together as EN falls pushed it 0.38 V below VSSA at ff, 1.98 V, -20 C} 360 140 0 0 0.15 0.15 {}
