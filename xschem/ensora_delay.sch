v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 1 {name=p0 lab=a}
C {iopin.sym} 640 0 0 0 {name=p1 lab=y}
C {iopin.sym} -120 -220 0 1 {name=p2 lab=vdda}
C {iopin.sym} -120 -190 0 1 {name=p3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 W=0.42 L=2.75}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 W=1 L=0.15}
C {lab_pin.sym} 120 -60 0 1 {name=lm1b lab=vdda}
C {lab_pin.sym} 120 60 0 1 {name=lm2b lab=vssa}
C {lab_pin.sym} 120 -90 0 1 {name=lm1s lab=vdda}
C {lab_pin.sym} 120 90 0 1 {name=lm2s lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 W=4 L=4}
C {lab_pin.sym} 400 230 0 1 {name=lm3 lab=vssa}
C {lab_wire.sym} 180 0 0 0 {name=nslow lab=slow}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M4 W=0.42 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M5 W=0.42 L=0.5}
C {lab_pin.sym} 520 -60 0 1 {name=lm4b lab=vdda}
C {lab_pin.sym} 520 60 0 1 {name=lm5b lab=vssa}
C {lab_pin.sym} 520 -90 0 1 {name=lm4s lab=vdda}
C {lab_pin.sym} 520 90 0 1 {name=lm5s lab=vssa}
T {Falling-edge delay} 40 -160 0 0 0.3 0.3 {}
T {Delay load} 240 280 0 0 0.3 0.3 {}
T {Output stage} 440 -160 0 0 0.3 0.3 {}
T {M1: weak pull-up sets the falling-edge delay, about 17 ns at tt and 28 ns at slow with the load below:
one delay charges C1, and one lets SHARE bring T near Vc at 1.62 V and slow} 740 -110 0 0 0.2 0.2 {}
T {M2: fast reset of the slow node} 740 40 0 0 0.2 0.2 {}
T {M3: gate capacitance as the delay load, about 0.15 pF} 740 190 0 0 0.2 0.2 {}
T {M4, M5: L 0.5 limits crowbar current on the slow edge and still holds the output
against the gates it drives} 740 -60 0 0 0.2 0.2 {}
N 120 -30 120 0 {lab=slow}
N 120 0 120 30 {lab=slow}
N 40 -60 40 0 {lab=a}
N 40 -60 80 -60 {lab=a}
N 40 0 40 60 {lab=a}
N 40 60 80 60 {lab=a}
N -120 0 40 0 {lab=a}
N 120 0 180 0 {lab=slow}
N 180 0 240 0 {lab=slow}
N 240 0 440 0 {lab=slow}
N 240 0 240 200 {lab=slow}
N 240 200 280 200 {lab=slow}
N 320 170 400 170 {lab=vssa}
N 400 170 400 200 {lab=vssa}
N 400 200 400 230 {lab=vssa}
N 320 230 400 230 {lab=vssa}
N 320 200 400 200 {lab=vssa}
N 520 -30 520 0 {lab=y}
N 520 0 520 30 {lab=y}
N 440 -60 440 0 {lab=slow}
N 440 -60 480 -60 {lab=slow}
N 440 0 440 60 {lab=slow}
N 440 60 480 60 {lab=slow}
N 520 0 640 0 {lab=y}
