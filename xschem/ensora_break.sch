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
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 W=1 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 W=0.42 L=2}
C {lab_pin.sym} 120 -60 0 1 {name=lm1b lab=vdda}
C {lab_pin.sym} 120 60 0 1 {name=lm2b lab=vssa}
C {lab_pin.sym} 120 -90 0 1 {name=lm1s lab=vdda}
C {lab_pin.sym} 120 90 0 1 {name=lm2s lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M3 W=2 L=2}
C {lab_pin.sym} 400 230 0 1 {name=lm3 lab=vdda}
C {lab_wire.sym} 180 0 0 0 {name=nslow lab=slow}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M4 W=0.84 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M5 W=0.42 L=0.15}
C {lab_pin.sym} 520 -60 0 1 {name=lm4b lab=vdda}
C {lab_pin.sym} 520 60 0 1 {name=lm5b lab=vssa}
C {lab_pin.sym} 520 -90 0 1 {name=lm4s lab=vdda}
C {lab_pin.sym} 520 90 0 1 {name=lm5s lab=vssa}
T {Rising-edge break} 40 -160 0 0 0.3 0.3 {}
T {Break load} 240 280 0 0 0.3 0.3 {}
T {Output stage} 440 -160 0 0 0.3 0.3 {}
T {M1: reset of the slow node, so a falling input passes at once. 0.5 um long, since in power-down it holds VDDA off} 740 -110 0 0 0.2 0.2 {}
T {and a 0.15 um device leaked 57 nA there at fast and 85 C} 740 -85 0 0 0.2 0.2 {}
T {M2: weak pull-down sets the rising-edge break, 1 to 3 ns with the load beside it} 740 40 0 0 0.2 0.2 {}
T {M3: gate capacitance to VDDA as the break load, about 40 fF. A PMOS stays inverted with the slow node low,} 740 190 0 0 0.2 0.2 {}
T {so it holds that node within 0.15 V of VSSA as M2 turns off and the weaker M1 turns on} 740 215 0 0 0.2 0.2 {}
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
N 320 170 400 170 {lab=vdda}
N 400 170 400 200 {lab=vdda}
N 400 200 400 230 {lab=vdda}
N 320 230 400 230 {lab=vdda}
N 320 200 400 200 {lab=vdda}
N 520 -30 520 0 {lab=y}
N 520 0 520 30 {lab=y}
N 440 -60 440 0 {lab=slow}
N 440 -60 480 -60 {lab=slow}
N 440 0 440 60 {lab=slow}
N 440 60 480 60 {lab=slow}
N 520 0 640 0 {lab=y}
