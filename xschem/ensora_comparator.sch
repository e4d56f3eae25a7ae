v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -300 0 1 {name=p3 lab=vbp}
C {iopin.sym} -260 -270 0 1 {name=p4 lab=run}
C {iopin.sym} -260 -240 0 1 {name=p5 lab=zero}
C {iopin.sym} -260 -210 0 1 {name=p6 lab=en}
C {iopin.sym} -260 -180 0 1 {name=p7 lab=pre}
C {iopin.sym} -260 -150 0 1 {name=p8 lab=vdda}
C {iopin.sym} -260 -120 0 1 {name=p9 lab=vssa}
T {Input and offset storage} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=in}
N 0 0 60 0 {lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 0 1 0 {name=CI model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 120 0 200 0 {lab=gate}
N 200 0 240 0 {lab=gate}
N 240 0 300 0 {lab=gate}
C {lab_wire.sym} 160 0 0 0 {name=lgate lab=gate}
N 200 0 200 100 {lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 130 0 0 {name=CX model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 160 0 0 {name=lcxb lab=en}
T {CI: input capacitor, 27 x 27 um (1.5 pF): the noise frozen on
the gate when zeroing ends falls with it, 0.22 mV at fast against
0.26 mV with 1 pF; top plate on the gate} 0 220 0 0 0.2 0.2 {}
T {CX: threshold step, 3.72 x 3.72 um, in proportion to the input
capacitor and square, as the top-plate contact rules want: en rises
by VDDA once T is on SNS, so the trip moves from the zeroed Vc to
about VDDA/2 in proportion to VDDA} 0 280 0 0 0.2 0.2 {}
T {First stage, zeroed} 240 -400 0 0 0.3 0.3 {}
T {auto-zero switch, lvt NMOS alone: it stays off while the restack
lifts the gate above VDDA, and at slow it still closes the loop
within 100 ns} 300 -340 0 0 0.2 0.2 {}
N 240 0 240 -220 {lab=gate}
N 240 -220 430 -220 {lab=gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -200 3 0 {name=MZ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 460 -220 460 -250 {lab=vssa}
C {lab_pin.sym} 460 -250 0 1 {name=lmzb lab=vssa}
N 460 -180 460 -160 {lab=zero}
C {lab_pin.sym} 460 -160 0 0 {name=lmzg lab=zero}
N 490 -220 680 -220 {lab=first}
N 680 -220 680 0 {lab=first}
C {ensora_starved_stage.sym} 400 0 0 0 {name=xfirst}
C {lab_pin.sym} 300 -60 0 0 {name=lfirstp lab=vbp}
C {lab_pin.sym} 300 60 0 0 {name=lfirste lab=run}
C {lab_pin.sym} 400 -120 0 1 {name=lfirstd lab=vdda}
C {lab_pin.sym} 400 120 0 1 {name=lfirsts lab=vssa}
C {lab_pin.sym} 500 60 0 1 {name=lfoot1 lab=foot1}
N 500 -60 620 -60 {lab=source1}
C {lab_wire.sym} 560 -60 0 0 {name=lsource1 lab=source1}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=lmn8g lab=pre}
C {lab_pin.sym} 620 -30 0 1 {name=lmn8b lab=vssa}
N 500 0 620 0 {lab=first}
N 620 0 680 0 {lab=first}
N 680 0 720 0 {lab=first}
N 720 0 900 0 {lab=first}
C {lab_wire.sym} 760 0 0 0 {name=lfirst lab=first}
N 720 0 720 30 {lab=first}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MN7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=lmn7g lab=pre}
C {lab_pin.sym} 720 60 0 1 {name=lmn7b lab=vssa}
N 720 90 720 120 {lab=vssa}
C {lab_pin.sym} 720 120 0 1 {name=lmn7s lab=vssa}
T {xfirst: foot switch on run, which is VDDA while the core runs, so it only enables the stage} 360 180 0 0 0.2 0.2 {}
T {MN8: ties source1 to the held stage output in power-down and
through the first ns of wake, while vbp falls fast and would
otherwise pull the isolated node below VSSA} 360 210 0 0 0.2 0.2 {}
T {MN7: holds the stage and its gate at VSSA in power-down. Narrow,
since every fF on first costs about 0.1 %/V at slow} 360 270 0 0 0.2 0.2 {}
T {Second stage, run by en} 880 -400 0 0 0.3 0.3 {}
C {ensora_starved_stage.sym} 1000 0 0 0 {name=xsecond}
C {lab_pin.sym} 900 -60 0 0 {name=lsecondp lab=vbp}
C {lab_pin.sym} 900 60 0 0 {name=lseconde lab=en}
C {lab_pin.sym} 1000 -120 0 1 {name=lsecondd lab=vdda}
C {lab_pin.sym} 1000 120 0 1 {name=lseconds lab=vssa}
C {lab_pin.sym} 1100 -60 0 1 {name=lsource2 lab=source2}
C {lab_pin.sym} 1100 60 0 1 {name=lfoot2 lab=foot2}
N 1100 0 1260 0 {lab=second}
N 1260 0 1340 0 {lab=second}
C {lab_wire.sym} 1180 0 0 0 {name=lsecond lab=second}
N 1260 -30 1260 0 {lab=second}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -60 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 0 {name=lmp5g lab=en}
C {lab_pin.sym} 1260 -60 0 1 {name=lmp5b lab=vdda}
N 1260 -90 1260 -120 {lab=vdda}
C {lab_pin.sym} 1260 -120 0 1 {name=lmp5s lab=vdda}
T {xsecond: a copy of the first stage, so that its trip point sits
where the first stage rests when zeroed. Foot switch on en: the
stage draws nothing while its half is idle and the first stage
rests at mid-rail} 900 180 0 0 0.2 0.2 {}
T {MP5: holds out low while the half is idle} 900 250 0 0 0.2 0.2 {}
T {Output} 1320 -400 0 0 0.3 0.3 {}
N 1340 -60 1340 0 {lab=second}
N 1340 0 1340 60 {lab=second}
N 1340 -60 1380 -60 {lab=second}
N 1340 60 1380 60 {lab=second}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MP6 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -90 1420 -120 {lab=vdda}
C {lab_pin.sym} 1420 -120 0 1 {name=lmp6s lab=vdda}
C {lab_pin.sym} 1420 -60 0 1 {name=lmp6b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 60 0 1 {name=lmn6b lab=vssa}
N 1420 90 1420 120 {lab=vssa}
C {lab_pin.sym} 1420 120 0 1 {name=lmn6s lab=vssa}
N 1420 -30 1420 0 {lab=out}
N 1420 0 1420 30 {lab=out}
N 1420 0 1520 0 {lab=out}
C {iopin.sym} 1520 0 0 0 {name=p2 lab=out}
T {output inverter, drives the latch gate and 10 fF} 1320 180 0 0 0.2 0.2 {}
