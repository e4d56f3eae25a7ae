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
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1 L=0.25}
C {lab_pin.sym} 20 -130 0 1 {name=l1t lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l1s lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l1b lab=vdda}
T {twice the NMOS width for equal edges; L 0.25 because a 0.15 um PMOS leaks about 50 nA/um at fast and 85 C} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.5 L=0.15}
C {lab_pin.sym} 20 70 0 1 {name=l2t lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l2s lab=vssa}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=vssa}
T {near minimum, logic} 60 90 0 0 0.15 0.15 {}
