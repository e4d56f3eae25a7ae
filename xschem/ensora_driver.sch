v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 1 {name=p0 lab=a}
C {iopin.sym} 240 0 0 0 {name=p1 lab=y}
C {iopin.sym} -120 -160 0 1 {name=p2 lab=vdda}
C {iopin.sym} -120 -130 0 1 {name=p3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 W=4 L=0.25}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 W=2 L=0.15}
C {lab_pin.sym} 120 -60 0 1 {name=lm1b lab=vdda}
C {lab_pin.sym} 120 60 0 1 {name=lm2b lab=vssa}
C {lab_pin.sym} 120 -90 0 1 {name=lm1s lab=vdda}
C {lab_pin.sym} 120 90 0 1 {name=lm2s lab=vssa}
T {M1, M2: drives a switch gate of about 60 fF in under 0.5 ns;
PMOS L 0.25 against leakage at fast and 85 C} 340 -80 0 0 0.2 0.2 {}
N 120 -30 120 0 {lab=y}
N 120 0 120 30 {lab=y}
N 40 -60 40 0 {lab=a}
N 40 -60 80 -60 {lab=a}
N 40 0 40 60 {lab=a}
N 40 60 80 60 {lab=a}
N -120 0 40 0 {lab=a}
N 120 0 240 0 {lab=y}
