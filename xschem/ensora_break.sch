v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=y}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vdda}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1 L=0.15}
C {lab_pin.sym} 20 -130 0 1 {name=l1t lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l1s lab=slow}
C {lab_pin.sym} 20 -100 0 1 {name=l1b lab=vdda}
T {fast reset of the slow node, so a falling input passes at once} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=2}
C {lab_pin.sym} 20 70 0 1 {name=l2t lab=slow}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l2s lab=vssa}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=vssa}
T {weak pull-down sets the rising-edge break, 1 to 3 ns with the load beside it} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M3 W=2 L=2}
C {lab_pin.sym} 220 70 0 1 {name=l3t lab=vssa}
C {lab_pin.sym} 180 100 0 0 {name=l3g lab=slow}
C {lab_pin.sym} 220 130 0 1 {name=l3s lab=vssa}
C {lab_pin.sym} 220 100 0 1 {name=l3b lab=vssa}
T {gate capacitance as the break load, about 40 fF} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 W=0.84 L=0.15}
C {lab_pin.sym} 420 -130 0 1 {name=l4t lab=vdda}
C {lab_pin.sym} 380 -100 0 0 {name=l4g lab=slow}
C {lab_pin.sym} 420 -70 0 1 {name=l4s lab=y}
C {lab_pin.sym} 420 -100 0 1 {name=l4b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 W=0.42 L=0.15}
C {lab_pin.sym} 420 70 0 1 {name=l5t lab=y}
C {lab_pin.sym} 380 100 0 0 {name=l5g lab=slow}
C {lab_pin.sym} 420 130 0 1 {name=l5s lab=vssa}
C {lab_pin.sym} 420 100 0 1 {name=l5b lab=vssa}
