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
C {iopin.sym} -400 -220 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=source_A}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {starving source, W 2 L 1: long enough for output resistance, wide enough to stay saturated at slow; set by the loop} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MPA2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=source_A}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=first}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdda}
T {pfet_01v8_lvt W 1: at slow and -20 C a narrower one at VDDA/2 takes over from the starving source as the limit; switch and cascode (first stage, input)} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNA2 W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=first}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=foot_A}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vssa}
T {nfet_01v8_lvt L 1.6: about 4.7 uA at VDDA/2 (tt), sets the transconductance and the delay} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=foot_A}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vssa}
T {foot switch, on from vbn} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPB1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=source_B}
C {lab_pin.sym} 480 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vdda}
T {starving source, W 2 L 1: long enough for output resistance, wide enough to stay saturated at slow; set by the loop} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=MPB2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l21 lab=source_B}
C {lab_pin.sym} 520 150 0 1 {name=l22 lab=first}
C {lab_pin.sym} 480 120 0 0 {name=l23 lab=in}
C {lab_pin.sym} 520 120 0 1 {name=l24 lab=vdda}
T {pfet_01v8_lvt W 1: at slow and -20 C a narrower one at VDDA/2 takes over from the starving source as the limit; switch and cascode (first stage, input)} 560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 240 0 0 {name=MNB2 W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l25 lab=first}
C {lab_pin.sym} 520 270 0 1 {name=l26 lab=foot_B}
C {lab_pin.sym} 480 240 0 0 {name=l27 lab=in}
C {lab_pin.sym} 520 240 0 1 {name=l28 lab=vssa}
T {nfet_01v8_lvt L 1.6: about 4.7 uA at VDDA/2 (tt), sets the transconductance and the delay} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=foot_B}
C {lab_pin.sym} 520 390 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 480 360 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 520 360 0 1 {name=l32 lab=vssa}
T {foot switch, on from vbn} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPE1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=le17 lab=vdda}
C {lab_pin.sym} 520 630 0 1 {name=le18 lab=source_E}
C {lab_pin.sym} 480 600 0 0 {name=le19 lab=vbp}
C {lab_pin.sym} 520 600 0 1 {name=le20 lab=vdda}
T {starving source, W 2 L 1: long enough for output resistance, wide enough to stay saturated at slow; set by the loop} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 720 0 0 {name=MPE2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=le21 lab=source_E}
C {lab_pin.sym} 520 750 0 1 {name=le22 lab=first}
C {lab_pin.sym} 480 720 0 0 {name=le23 lab=in}
C {lab_pin.sym} 520 720 0 1 {name=le24 lab=vdda}
T {pfet_01v8_lvt W 1: at slow and -20 C a narrower one at VDDA/2 takes over from the starving source as the limit; switch and cascode (first stage, third input unit: gain about three)} 560 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 840 0 0 {name=MNE2 W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=le25 lab=first}
C {lab_pin.sym} 520 870 0 1 {name=le26 lab=foot_E}
C {lab_pin.sym} 480 840 0 0 {name=le27 lab=in}
C {lab_pin.sym} 520 840 0 1 {name=le28 lab=vssa}
T {nfet_01v8_lvt L 1.6: about 4.7 uA at VDDA/2 (tt), sets the transconductance and the delay} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=le29 lab=foot_E}
C {lab_pin.sym} 520 990 0 1 {name=le30 lab=vssa}
C {lab_pin.sym} 480 960 0 0 {name=le31 lab=vbn}
C {lab_pin.sym} 520 960 0 1 {name=le32 lab=vssa}
T {foot switch, on from vbn} 560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPC1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1020 30 0 1 {name=l34 lab=source_C}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=vdda}
T {starving source, W 2 L 1: long enough for output resistance, wide enough to stay saturated at slow; set by the loop} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 120 0 0 {name=MPC2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l37 lab=source_C}
C {lab_pin.sym} 1020 150 0 1 {name=l38 lab=first}
C {lab_pin.sym} 980 120 0 0 {name=l39 lab=first}
C {lab_pin.sym} 1020 120 0 1 {name=l40 lab=vdda}
T {pfet_01v8_lvt W 1: at slow and -20 C a narrower one at VDDA/2 takes over from the starving source as the limit; switch and cascode (first stage, diode-connected load, gain about two)} 1060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 240 0 0 {name=MNC2 W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l41 lab=first}
C {lab_pin.sym} 1020 270 0 1 {name=l42 lab=foot_C}
C {lab_pin.sym} 980 240 0 0 {name=l43 lab=first}
C {lab_pin.sym} 1020 240 0 1 {name=l44 lab=vssa}
T {nfet_01v8_lvt L 1.6: about 4.7 uA at VDDA/2 (tt), sets the transconductance and the delay} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l45 lab=foot_C}
C {lab_pin.sym} 1020 390 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 980 360 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 1020 360 0 1 {name=l48 lab=vssa}
T {foot switch, on from vbn} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPD1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1520 30 0 1 {name=l50 lab=source_D}
C {lab_pin.sym} 1480 0 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1520 0 0 1 {name=l52 lab=vdda}
T {starving source, W 2 L 1: long enough for output resistance, wide enough to stay saturated at slow; set by the loop} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 120 0 0 {name=MPD2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l53 lab=source_D}
C {lab_pin.sym} 1520 150 0 1 {name=l54 lab=second}
C {lab_pin.sym} 1480 120 0 0 {name=l55 lab=first}
C {lab_pin.sym} 1520 120 0 1 {name=l56 lab=vdda}
T {pfet_01v8_lvt W 1: at slow and -20 C a narrower one at VDDA/2 takes over from the starving source as the limit; switch and cascode (second stage, same trip point)} 1560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 240 0 0 {name=MND2 W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l57 lab=second}
C {lab_pin.sym} 1520 270 0 1 {name=l58 lab=foot_D}
C {lab_pin.sym} 1480 240 0 0 {name=l59 lab=first}
C {lab_pin.sym} 1520 240 0 1 {name=l60 lab=vssa}
T {nfet_01v8_lvt L 1.6: about 4.7 uA at VDDA/2 (tt), sets the transconductance and the delay} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l61 lab=foot_D}
C {lab_pin.sym} 1520 390 0 1 {name=l62 lab=vssa}
C {lab_pin.sym} 1480 360 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 1520 360 0 1 {name=l64 lab=vssa}
T {foot switch, on from vbn} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 2020 30 0 1 {name=l66 lab=second}
C {lab_pin.sym} 1980 0 0 0 {name=l67 lab=en}
C {lab_pin.sym} 2020 0 0 1 {name=l68 lab=vdda}
T {holds out low in power-down} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=MP6 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 2020 270 0 1 {name=l70 lab=out}
C {lab_pin.sym} 1980 240 0 0 {name=l71 lab=second}
C {lab_pin.sym} 2020 240 0 1 {name=l72 lab=vdda}
T {output inverter, drives 10 fF} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l73 lab=out}
C {lab_pin.sym} 2020 390 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 1980 360 0 0 {name=l75 lab=second}
C {lab_pin.sym} 2020 360 0 1 {name=l76 lab=vssa}
T {output inverter} 2060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MP7 W=0.42 L=0.25}
C {lab_pin.sym} 2320 -130 0 1 {name=lmp7s lab=vdda}
C {lab_pin.sym} 2280 -100 0 0 {name=lmp7g lab=en}
C {lab_pin.sym} 2320 -70 0 1 {name=lmp7d lab=first}
C {lab_pin.sym} 2320 -100 0 1 {name=lmp7b lab=vdda}
T {holds the first stage high while disabled, so that no inner node floats and is kicked past the rails} 2360 -110 0 0 0.2 0.2 {}
