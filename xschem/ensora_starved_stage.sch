v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved stage} 40 -300 0 0 0.4 0.4 {}
C {iopin.sym} 40 -220 0 1 {name=p7 lab=vdda}
C {iopin.sym} 40 -160 0 1 {name=p3 lab=vbp}
C {iopin.sym} 40 -10 0 1 {name=p1 lab=in}
C {iopin.sym} 40 140 0 1 {name=p4 lab=enable}
C {iopin.sym} 40 200 0 1 {name=p8 lab=vssa}
C {iopin.sym} 340 -110 0 0 {name=p5 lab=source}
C {iopin.sym} 340 -10 0 0 {name=p2 lab=out}
C {iopin.sym} 340 90 0 0 {name=p6 lab=foot}
N 40 -220 220 -220 {lab=vdda}
N 220 -220 220 -190 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MP1 W=2.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -160 0 1 {name=lmp1b lab=vdda}
N 40 -160 180 -160 {lab=vbp}
T {starving source, W 2.7 L 1, 1.35 of the replica's current:
the stage's delay, and so its share of the supply figure,
falls with its current} 440 -190 0 0 0.2 0.2 {}
N 220 -130 220 -110 {lab=source}
N 220 -110 220 -90 {lab=source}
N 220 -110 340 -110 {lab=source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=lmp2b lab=vdda}
T {pfet_01v8_lvt 0.42 / 0.35: small, so that the stage
output carries little capacitance} 440 -80 0 0 0.2 0.2 {}
N 40 -10 140 -10 {lab=in}
N 140 -60 140 -10 {lab=in}
N 140 -10 140 40 {lab=in}
N 140 -60 180 -60 {lab=in}
N 140 40 180 40 {lab=in}
N 220 -30 220 -10 {lab=out}
N 220 -10 220 10 {lab=out}
N 220 -10 340 -10 {lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 40 0 1 {name=lmn2b lab=vssa}
T {nfet_01v8_lvt 0.42 / 0.15: short, so that it runs near weak
inversion at the starved current, for the most
transconductance per microamp} 440 20 0 0 0.2 0.2 {}
N 220 70 220 90 {lab=foot}
N 220 90 220 110 {lab=foot}
N 220 90 340 90 {lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 140 0 1 {name=lmn1b lab=vssa}
N 40 140 180 140 {lab=enable}
T {foot switch} 440 130 0 0 0.2 0.2 {}
N 220 170 220 200 {lab=vssa}
N 40 200 220 200 {lab=vssa}
