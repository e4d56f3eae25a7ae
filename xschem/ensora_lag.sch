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
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.5}
C {lab_pin.sym} 20 -130 0 1 {name=l1t lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l1s lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l1b lab=vdda}
T {long channel in the first stage sets the break-before-make gap; the output stage is short so that the gates it drives cannot kick its output past the rails} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.5}
C {lab_pin.sym} 20 70 0 1 {name=l2t lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l2s lab=vssa}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=0.84 L=0.25}
C {lab_pin.sym} 320 -130 0 1 {name=l3t lab=vdda}
C {lab_pin.sym} 280 -100 0 0 {name=l3g lab=mid}
C {lab_pin.sym} 320 -70 0 1 {name=l3s lab=y}
C {lab_pin.sym} 320 -100 0 1 {name=l3b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=0.42 L=0.15}
C {lab_pin.sym} 320 70 0 1 {name=l4t lab=y}
C {lab_pin.sym} 280 100 0 0 {name=l4g lab=mid}
C {lab_pin.sym} 320 130 0 1 {name=l4s lab=vssa}
C {lab_pin.sym} 320 100 0 1 {name=l4b lab=vssa}
