v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=zero}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=pre}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vssa}
T {Input and offset storage} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=CI model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=lcit lab=gate}
C {lab_pin.sym} 0 -90 0 1 {name=lcib lab=in}
T {input capacitor, 27 x 27 um (1.5 pF): the noise frozen on the gate when zeroing ends falls with it, 0.22 mV at fast against 0.26 mV with 1 pF; top plate on the gate} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=CX model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -150 0 1 {name=lcxt lab=gate}
C {lab_pin.sym} 400 -90 0 1 {name=lcxb lab=en}
T {threshold step, 3.72 x 3.72 um, in proportion to the input capacitor and square, as the top-plate contact rules want: en rises by VDDA once T is on SNS, so the trip moves from the zeroed Vc to about VDDA/2 in proportion to VDDA} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -120 0 0 {name=MZ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=lmzd lab=gate}
C {lab_pin.sym} 820 -90 0 1 {name=lmzs lab=first}
C {lab_pin.sym} 780 -120 0 0 {name=lmzg lab=zero}
C {lab_pin.sym} 820 -120 0 1 {name=lmzb lab=vssa}
T {auto-zero switch, lvt NMOS alone: it stays off while the restack lifts the gate above VDDA, and at slow it still closes the loop within 100 ns} 860 -130 0 0 0.2 0.2 {}
T {First stage, zeroed} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1 W=2.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=lmp1d lab=vdda}
C {lab_pin.sym} 20 150 0 1 {name=lmp1s lab=source1}
C {lab_pin.sym} -20 120 0 0 {name=lmp1g lab=vbp}
C {lab_pin.sym} 20 120 0 1 {name=lmp1b lab=vdda}
T {starving source, W 2.7 L 1, 1.35 of the replica's current: the stage's delay, and so its share of the supply figure, falls with its current} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MP2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=lmp2d lab=source1}
C {lab_pin.sym} 20 270 0 1 {name=lmp2s lab=first}
C {lab_pin.sym} -20 240 0 0 {name=lmp2g lab=gate}
C {lab_pin.sym} 20 240 0 1 {name=lmp2b lab=vdda}
T {pfet_01v8_lvt 0.42 / 0.35: small, so that the stage output carries little capacitance} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=lmn2d lab=first}
C {lab_pin.sym} 20 390 0 1 {name=lmn2s lab=foot1}
C {lab_pin.sym} -20 360 0 0 {name=lmn2g lab=gate}
C {lab_pin.sym} 20 360 0 1 {name=lmn2b lab=vssa}
T {nfet_01v8_lvt 0.42 / 0.15: short, so that it runs near weak inversion at the starved current, for the most transconductance per microamp} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=lmn1d lab=foot1}
C {lab_pin.sym} 20 510 0 1 {name=lmn1s lab=vssa}
C {lab_pin.sym} -20 480 0 0 {name=lmn1g lab=vbn}
C {lab_pin.sym} 20 480 0 1 {name=lmn1b lab=vssa}
T {foot switch, on while the bias runs} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MN7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=lmn7d lab=first}
C {lab_pin.sym} 420 390 0 1 {name=lmn7s lab=vssa}
C {lab_pin.sym} 380 360 0 0 {name=lmn7g lab=pre}
C {lab_pin.sym} 420 360 0 1 {name=lmn7b lab=vssa}
T {holds the stage and its gate at VSSA in power-down. Narrow, since every fF on first costs about 0.1 %/V at slow} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=lmn8d lab=source1}
C {lab_pin.sym} 420 150 0 1 {name=lmn8s lab=first}
C {lab_pin.sym} 380 120 0 0 {name=lmn8g lab=pre}
C {lab_pin.sym} 420 120 0 1 {name=lmn8b lab=vssa}
T {ties source1 to the held stage output in power-down and through the first ns of wake, while vbp falls fast and would otherwise pull the isolated node below VSSA} 460 110 0 0 0.2 0.2 {}
T {Second stage, run by en} 1200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MP3 W=2.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=lmp3d lab=vdda}
C {lab_pin.sym} 1220 150 0 1 {name=lmp3s lab=source2}
C {lab_pin.sym} 1180 120 0 0 {name=lmp3g lab=vbp}
C {lab_pin.sym} 1220 120 0 1 {name=lmp3b lab=vdda}
T {starving source, equal to the first stage's} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 240 0 0 {name=MP4 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=lmp4d lab=source2}
C {lab_pin.sym} 1220 270 0 1 {name=lmp4s lab=second}
C {lab_pin.sym} 1180 240 0 0 {name=lmp4g lab=first}
C {lab_pin.sym} 1220 240 0 1 {name=lmp4b lab=vdda}
T {a copy of the first stage, so that its trip point sits where the first stage rests when zeroed} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 360 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=lmn4d lab=second}
C {lab_pin.sym} 1220 390 0 1 {name=lmn4s lab=foot2}
C {lab_pin.sym} 1180 360 0 0 {name=lmn4g lab=first}
C {lab_pin.sym} 1220 360 0 1 {name=lmn4b lab=vssa}
T {a copy of the first stage} 1260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=lmn3d lab=foot2}
C {lab_pin.sym} 1220 510 0 1 {name=lmn3s lab=vssa}
C {lab_pin.sym} 1180 480 0 0 {name=lmn3g lab=en}
C {lab_pin.sym} 1220 480 0 1 {name=lmn3b lab=vssa}
T {foot switch: the stage draws nothing while its half is idle and the first stage rests at mid-rail} 1260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=lmp5d lab=vdda}
C {lab_pin.sym} 1620 150 0 1 {name=lmp5s lab=second}
C {lab_pin.sym} 1580 120 0 0 {name=lmp5g lab=en}
C {lab_pin.sym} 1620 120 0 1 {name=lmp5b lab=vdda}
T {holds out low while the half is idle} 1660 110 0 0 0.2 0.2 {}
T {Output} 2000 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=MP6 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=lmp6d lab=vdda}
C {lab_pin.sym} 2020 270 0 1 {name=lmp6s lab=out}
C {lab_pin.sym} 1980 240 0 0 {name=lmp6g lab=second}
C {lab_pin.sym} 2020 240 0 1 {name=lmp6b lab=vdda}
T {output inverter, drives the latch gate and 10 fF} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=lmn6d lab=out}
C {lab_pin.sym} 2020 390 0 1 {name=lmn6s lab=vssa}
C {lab_pin.sym} 1980 360 0 0 {name=lmn6g lab=second}
C {lab_pin.sym} 2020 360 0 1 {name=lmn6b lab=vssa}
