v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 1 {name=p0 lab=a}
C {iopin.sym} 520 0 0 0 {name=p1 lab=y}
C {iopin.sym} -120 -220 0 1 {name=p2 lab=vdda}
C {iopin.sym} -120 -190 0 1 {name=p3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 W=0.84 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 W=0.42 L=0.5}
C {lab_pin.sym} 120 -60 0 1 {name=lm1b lab=vdda}
C {lab_pin.sym} 120 60 0 1 {name=lm2b lab=vssa}
C {lab_pin.sym} 120 -90 0 1 {name=lm1s lab=vdda}
C {lab_pin.sym} 120 90 0 1 {name=lm2s lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 380 -60 0 0 {name=M3 W=0.84 L=0.25}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=M4 W=0.42 L=0.15}
C {lab_pin.sym} 400 -60 0 1 {name=lm3b lab=vdda}
C {lab_pin.sym} 400 60 0 1 {name=lm4b lab=vssa}
C {lab_pin.sym} 400 -90 0 1 {name=lm3s lab=vdda}
C {lab_pin.sym} 400 90 0 1 {name=lm4s lab=vssa}
C {lab_wire.sym} 220 0 0 0 {name=nmid lab=mid}
T {First stage} 40 -160 0 0 0.3 0.3 {}
T {Output stage} 320 -160 0 0 0.3 0.3 {}
T {M1 to M4: long channel in the first stage sets the break-before-make gap;
the output stage is short so that the gates it drives cannot kick its output past the rails} 620 -80 0 0 0.2 0.2 {}
N 120 -30 120 0 {lab=mid}
N 120 0 120 30 {lab=mid}
N 40 -60 40 0 {lab=a}
N 40 -60 80 -60 {lab=a}
N 40 0 40 60 {lab=a}
N 40 60 80 60 {lab=a}
N 400 -30 400 0 {lab=y}
N 400 0 400 30 {lab=y}
N 320 -60 320 0 {lab=mid}
N 320 -60 360 -60 {lab=mid}
N 320 0 320 60 {lab=mid}
N 320 60 360 60 {lab=mid}
N -120 0 40 0 {lab=a}
N 120 0 220 0 {lab=mid}
N 220 0 320 0 {lab=mid}
N 400 0 520 0 {lab=y}
