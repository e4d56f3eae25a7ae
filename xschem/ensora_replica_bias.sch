v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vbp_drive}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=enable_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {enable inverter} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=enable_b}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vssa}
T {enable inverter} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=enable_b}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdda}
T {vbn follows en, full on for the foot switches} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 420 150 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 380 120 0 0 {name=l15 lab=enable_b}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vssa}
T {vbn to vssa in power-down} 460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=divider_top}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=enable_b}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vdda}
T {divider switch, W 4 to match the drop of MN3; L 0.5 keeps its leakage at fast and 85 C under 10 nA} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=R1 L=1120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l21 lab=divider_top}
C {lab_pin.sym} 0 590 0 1 {name=l22 lab=vref}
C {lab_pin.sym} -20 560 0 0 {name=l23 lab=vssa}
T {res_high_po 0.35 um, about 1 MOhm each: about 0.85 uA in the divider at tt, since vref now serves only the replica loop} 30 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=R2 L=1120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l24 lab=vref}
C {lab_pin.sym} 0 750 0 1 {name=l25 lab=divider_bottom}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=vssa}
T {matched to R1} 30 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l27 lab=divider_bottom}
C {lab_pin.sym} 20 910 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} -20 880 0 0 {name=l29 lab=en}
C {lab_pin.sym} 20 880 0 1 {name=l30 lab=vssa}
T {divider switch, matched on-resistance to MP3} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 720 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 690 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 300 750 0 1 {name=l32 lab=vssa}
T {about 0.15 pF: divider noise to kT/C, settles in 0.6 us with the divider} 330 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 720 0 0 {name=MP4 W=0.42 L=0.15}
C {lab_pin.sym} 520 690 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 520 750 0 1 {name=l34 lab=vref}
C {lab_pin.sym} 480 720 0 0 {name=l35 lab=en}
C {lab_pin.sym} 520 720 0 1 {name=l36 lab=vdda}
T {vref to vdda in power-down, which turns the amplifier input pair off; to VSSA it would let MP12 feed the pair through vbp} 560 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 920 30 0 1 {name=l38 lab=replica_source}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=vdda}
T {replica of the comparator unit} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=MP6 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l41 lab=replica_source}
C {lab_pin.sym} 920 150 0 1 {name=l42 lab=replica}
C {lab_pin.sym} 880 120 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 920 120 0 1 {name=l44 lab=vdda}
T {replica of the comparator unit} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=MN6 W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l45 lab=replica}
C {lab_pin.sym} 920 270 0 1 {name=l46 lab=replica_foot}
C {lab_pin.sym} 880 240 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 920 240 0 1 {name=l48 lab=vssa}
T {replica of the comparator unit} 960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l49 lab=replica_foot}
C {lab_pin.sym} 920 390 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 880 360 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 920 360 0 1 {name=l52 lab=vssa}
T {replica of the comparator unit} 960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP7 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1420 30 0 1 {name=l54 lab=amplifier_bias}
C {lab_pin.sym} 1380 0 0 0 {name=l55 lab=amplifier_bias}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=vdda}
T {bias mirror, long for matching} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1420 -210 0 1 {name=l66 lab=amplifier_bias}
C {lab_pin.sym} 1380 -240 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1420 -240 0 1 {name=l68 lab=vdda}
T {bias off in power-down} 1460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MP9 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1920 30 0 1 {name=l70 lab=amplifier_tail}
C {lab_pin.sym} 1880 0 0 0 {name=l71 lab=amplifier_bias}
C {lab_pin.sym} 1920 0 0 1 {name=l72 lab=vdda}
T {tail, copy of the bias} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MP10 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l73 lab=amplifier_tail}
C {lab_pin.sym} 1820 230 0 1 {name=l74 lab=amplifier_mirror}
C {lab_pin.sym} 1780 200 0 0 {name=l75 lab=replica}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=amplifier_tail}
T {input pair, large for flicker noise} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=MP11 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l77 lab=amplifier_tail}
C {lab_pin.sym} 2120 230 0 1 {name=l78 lab=vbp_drive}
C {lab_pin.sym} 2080 200 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 2120 200 0 1 {name=l80 lab=amplifier_tail}
T {input pair, large for flicker noise} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN10 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l81 lab=amplifier_mirror}
C {lab_pin.sym} 1820 430 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 1780 400 0 0 {name=l83 lab=amplifier_mirror}
C {lab_pin.sym} 1820 400 0 1 {name=l84 lab=vssa}
T {mirror load} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MN11 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l85 lab=vbp_drive}
C {lab_pin.sym} 2120 430 0 1 {name=l86 lab=vssa}
C {lab_pin.sym} 2080 400 0 0 {name=l87 lab=amplifier_mirror}
C {lab_pin.sym} 2120 400 0 1 {name=l88 lab=vssa}
T {mirror load} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 200 0 0 {name=R3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 2500 230 0 1 {name=l90 lab=compensation}
C {lab_pin.sym} 2480 200 0 0 {name=l91 lab=vssa}
T {nulling resistor, about 145 kOhm: its zero holds the phase margin near 60 degrees at slow, where the replica source has the least transconductance} 2530 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l92 lab=compensation}
C {lab_pin.sym} 2500 430 0 1 {name=l93 lab=replica}
T {Miller capacitor across the replica stage, about 0.6 pF} 2530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP12 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l94 lab=vdda}
C {lab_pin.sym} 2820 30 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} 2780 0 0 0 {name=l96 lab=en}
C {lab_pin.sym} 2820 0 0 1 {name=l97 lab=vdda}
T {vbp to vdda in power-down, slowly (L 4): a fast edge dumps the starving PMOS channel charge into the comparator units and lifts their inner nodes 0.4 V above VDDA at slow} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MN12 W=0.42 L=0.15}
C {lab_pin.sym} 2120 670 0 1 {name=lmn12d lab=amplifier_mirror}
C {lab_pin.sym} 2080 700 0 0 {name=lmn12g lab=enable_b}
C {lab_pin.sym} 2120 730 0 1 {name=lmn12s lab=vssa}
C {lab_pin.sym} 2120 700 0 1 {name=lmn12b lab=vssa}
T {mirror off in power-down; otherwise MP12 feeds the input pair backwards through vbp} 2160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=MP13 W=0.42 L=0.15}
C {lab_pin.sym} 2420 670 0 1 {name=lmp13s lab=vdda}
C {lab_pin.sym} 2380 700 0 0 {name=lmp13g lab=en}
C {lab_pin.sym} 2420 730 0 1 {name=lmp13d lab=amplifier_tail}
C {lab_pin.sym} 2420 700 0 1 {name=lmp13b lab=vdda}
T {tail and its well to vdda in power-down: with vbp at vdda and the tail floating, MP11's drain junction would conduct} 2460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MP14 W=0.42 L=0.15}
C {lab_pin.sym} 2420 870 0 1 {name=lmp14s lab=vdda}
C {lab_pin.sym} 2380 900 0 0 {name=lmp14g lab=en}
C {lab_pin.sym} 2420 930 0 1 {name=lmp14d lab=replica}
C {lab_pin.sym} 2420 900 0 1 {name=lmp14b lab=vdda}
T {replica output to vdda in power-down, so that both amplifier inputs are off} 2460 890 0 0 0.2 0.2 {}
T {The amplifier drives vbp_drive, which the core ties to vbp. The port lets a bench break the loop at the amplifier output, where both the main loop and the Miller path pass.} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP15 W=8 L=8}
C {lab_pin.sym} 1420 -430 0 1 {name=lmp15s lab=vdda}
C {lab_pin.sym} 1380 -400 0 0 {name=lmp15g lab=amplifier_bias}
C {lab_pin.sym} 1420 -370 0 1 {name=lmp15d lab=vdda}
C {lab_pin.sym} 1420 -400 0 1 {name=lmp15b lab=vdda}
T {about 0.5 pF from the bias gate to vdda: the 16 um enable device's channel charge kicked this node 0.6 V above vdda when EN rose} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MN9 W=0.42 L=0.15}
C {lab_pin.sym} 1420 330 0 1 {name=lmn9d lab=bias_foot}
C {lab_pin.sym} 1380 360 0 0 {name=lmn9g lab=en}
C {lab_pin.sym} 1420 390 0 1 {name=lmn9s lab=vssa}
C {lab_pin.sym} 1420 360 0 1 {name=lmn9b lab=vssa}

C {sky130_fd_pr/res_high_po_0p35.sym} 1400 240 0 0 {name=R4 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 210 0 1 {name=lr4p lab=amplifier_bias}
C {lab_pin.sym} 1400 270 0 1 {name=lr4m lab=bias_foot}
C {lab_pin.sym} 1380 240 0 0 {name=lr4b lab=vssa}
T {about 0.73 MOhm sets about 1.4 uA for the amplifier. A 16 um NMOS here gave a drain spike of tens of volts in simulation when its source was switched} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP17 W=5 L=5}
C {lab_pin.sym} 220 370 0 1 {name=lmp17s lab=vdda}
C {lab_pin.sym} 180 400 0 0 {name=lmp17g lab=divider_top}
C {lab_pin.sym} 220 430 0 1 {name=lmp17d lab=vdda}
C {lab_pin.sym} 220 400 0 1 {name=lmp17b lab=vdda}
T {about 0.2 pF on the divider top: the switch's gate edge lifted it 0.3 V above VDDA when EN fell} 260 390 0 0 0.2 0.2 {}
