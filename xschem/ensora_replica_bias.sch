v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 60 0 1 {name=p1 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 180 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vssa}
C {lab_wire.sym} 80 60 0 0 {name=w5 lab=enable_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 180 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=vssa}
C {iopin.sym} 360 60 0 0 {name=p4 lab=run}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MP3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 600 0 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=enable_b}
C {lab_wire.sym} 640 60 0 0 {name=w13 lab=divider_top}
C {sky130_fd_pr/pfet_01v8.sym} 720 60 0 0 {name=MP17 W=5 L=5}
C {lab_pin.sym} 740 0 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 740 120 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 740 60 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 120 0 0 {name=R1 L=1120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 120 0 0 {name=l17 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 240 0 0 {name=R2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 240 0 0 {name=l18 lab=vssa}
C {lab_wire.sym} 600 285 0 0 {name=w19 lab=divider_diode}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 330 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 330 0 1 {name=l74 lab=vssa}
C {lab_wire.sym} 600 375 0 0 {name=w75 lab=divider_bottom}
C {sky130_fd_pr/nfet_01v8.sym} 580 420 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 480 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 600 420 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 560 420 0 0 {name=l22 lab=en}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 210 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 405 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 355 0 0 {name=l90 lab=divider_bottom}
C {lab_pin.sym} 700 455 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 800 260 0 1 {name=l23 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=MP4 W=0.42 L=0.15}
C {lab_pin.sym} 920 60 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 920 120 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 880 120 0 0 {name=l26 lab=en}
C {iopin.sym} 1000 300 0 0 {name=p5 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=MP5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -60 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1200 0 0 1 {name=l28 lab=vdda}
C {lab_wire.sym} 1200 60 0 0 {name=w29 lab=replica_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 120 0 0 {name=MP6 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 120 0 1 {name=l30 lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 240 0 0 {name=R5 L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 240 0 0 {name=l31 lab=vssa}
C {lab_wire.sym} 1200 300 0 0 {name=w32 lab=replica_foot}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 1200 360 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} 1160 360 0 0 {name=l35 lab=run}
C {lab_wire.sym} 1300 180 0 0 {name=w36 lab=replica}
C {sky130_fd_pr/nfet_01v8.sym} 1340 300 0 0 {name=MN14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 240 0 1 {name=l76 lab=replica}
C {lab_pin.sym} 1320 300 0 0 {name=l77 lab=vref}
C {lab_pin.sym} 1360 300 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 1360 360 0 1 {name=l79 lab=divider_diode}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=R3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 0 0 0 {name=l37 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 150 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_wire.sym} 1440 75 0 0 {name=w38 lab=compensation}
C {iopin.sym} 1700 -100 0 0 {name=p2 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -160 0 0 {name=MP12 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -220 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1560 -160 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 1520 -160 0 0 {name=l41 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MP14 W=0.42 L=0.15}
C {lab_pin.sym} 1620 60 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1620 120 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1580 120 0 0 {name=l44 lab=en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 180 0 0 {name=MP10 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 180 0 0 {name=MP11 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 180 0 0 {name=l45 lab=vref}
C {lab_wire.sym} 2140 120 0 0 {name=w46 lab=amplifier_tail}
C {sky130_fd_pr/pfet_01v8.sym} 2120 60 0 1 {name=MP9 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 0 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 2100 60 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1860 60 0 0 {name=MP13 W=0.42 L=0.15}
C {lab_pin.sym} 1880 0 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1880 60 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 1840 60 0 0 {name=l51 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 1 {name=MN10 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 360 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} 2000 300 0 0 {name=l53 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=MN11 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 360 0 1 {name=l54 lab=vssa}
C {lab_pin.sym} 2260 300 0 1 {name=l55 lab=vssa}
C {iopin.sym} 2400 240 0 0 {name=p3 lab=vbp_drive}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=MN12 W=0.42 L=0.15}
C {lab_pin.sym} 1780 360 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 1780 300 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 1740 300 0 0 {name=l58 lab=enable_b}
C {lab_wire.sym} 1860 240 0 0 {name=w59 lab=amplifier_mirror}
C {lab_wire.sym} 2300 60 0 0 {name=w60 lab=amplifier_bias}
C {sky130_fd_pr/pfet_01v8.sym} 2560 60 0 0 {name=MP7 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 2580 60 0 1 {name=l62 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2700 60 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 0 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 2720 60 0 1 {name=l64 lab=vdda}
C {lab_pin.sym} 2680 60 0 0 {name=l65 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -60 0 0 {name=MP15 W=8 L=8}
C {lab_pin.sym} 2400 -120 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 2400 0 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 2400 -60 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 2580 180 0 0 {name=R4 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 180 0 0 {name=l69 lab=vssa}
C {lab_wire.sym} 2580 240 0 0 {name=w70 lab=bias_foot}
C {sky130_fd_pr/nfet_01v8.sym} 2560 300 0 0 {name=MN9 W=0.42 L=0.15}
C {lab_pin.sym} 2580 360 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 2580 300 0 1 {name=l72 lab=vssa}
C {lab_pin.sym} 2540 300 0 0 {name=l73 lab=en}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=vdda}
C {iopin.sym} -200 -160 0 1 {name=p7 lab=vssa}
N -200 60 -60 60 {lab=en}
N -60 0 -20 0 {lab=en}
N -60 0 -60 60 {lab=en}
N -60 60 -60 120 {lab=en}
N -60 120 -20 120 {lab=en}
N 20 30 20 60 {lab=enable_b}
N 20 60 20 90 {lab=enable_b}
N 20 -60 20 -30 {lab=vdda}
N 20 150 20 180 {lab=vssa}
N 20 60 80 60 {lab=enable_b}
N 80 60 160 60 {lab=enable_b}
N 160 0 180 0 {lab=enable_b}
N 160 0 160 60 {lab=enable_b}
N 160 60 160 120 {lab=enable_b}
N 160 120 180 120 {lab=enable_b}
N 220 30 220 60 {lab=run}
N 220 60 220 90 {lab=run}
N 220 -60 220 -30 {lab=vdda}
N 220 150 220 180 {lab=vssa}
N 220 60 360 60 {lab=run}
N 600 -60 600 -30 {lab=vdda}
N 600 30 600 60 {lab=divider_top}
N 600 60 600 90 {lab=divider_top}
N 600 60 640 60 {lab=divider_top}
N 640 60 700 60 {lab=divider_top}
N 740 0 740 30 {lab=vdda}
N 740 90 740 120 {lab=vdda}
N 600 150 600 180 {lab=vref}
N 600 180 600 210 {lab=vref}
N 600 180 800 180 {lab=vref}
N 800 180 920 180 {lab=vref}
N 920 180 1000 180 {lab=vref}
N 1000 180 1120 180 {lab=vref}
N 600 270 600 300 {lab=divider_diode}
N 560 300 600 300 {lab=divider_diode}
N 560 300 560 330 {lab=divider_diode}
N 600 360 600 390 {lab=divider_bottom}
N 600 450 600 480 {lab=vssa}
N 800 240 800 260 {lab=vssa}
N 700 355 700 375 {lab=divider_bottom}
N 700 435 700 455 {lab=vssa}
N 920 60 920 90 {lab=vdda}
N 920 150 920 180 {lab=vref}
N 1000 180 1000 300 {lab=vref}
N 1120 120 1120 180 {lab=vref}
N 1200 -60 1200 -30 {lab=vdda}
N 1200 30 1200 60 {lab=replica_source}
N 1200 60 1200 90 {lab=replica_source}
N 1120 120 1160 120 {lab=vref}
N 1200 150 1200 180 {lab=replica}
N 1200 180 1200 210 {lab=replica}
N 1200 270 1200 300 {lab=replica_foot}
N 1200 300 1200 330 {lab=replica_foot}
N 1200 390 1200 420 {lab=vssa}
N 1200 180 1300 180 {lab=replica}
N 1360 240 1360 270 {lab=replica}
N 1360 330 1360 360 {lab=divider_diode}
N 1300 180 1440 180 {lab=replica}
N 1440 180 1620 180 {lab=replica}
N 1620 180 1960 180 {lab=replica}
N 1440 30 1440 75 {lab=compensation}
N 1440 75 1440 120 {lab=compensation}
N 1440 -100 1440 -30 {lab=vbp}
N 1100 -100 1440 -100 {lab=vbp}
N 1100 -100 1100 0 {lab=vbp}
N 1100 0 1160 0 {lab=vbp}
N 1440 -100 1560 -100 {lab=vbp}
N 1560 -100 1700 -100 {lab=vbp}
N 1560 -220 1560 -190 {lab=vdda}
N 1560 -130 1560 -100 {lab=vbp}
N 1620 60 1620 90 {lab=vdda}
N 1620 150 1620 180 {lab=replica}
N 2000 180 2040 180 {lab=amplifier_tail}
N 2040 135 2040 180 {lab=amplifier_tail}
N 2000 135 2040 135 {lab=amplifier_tail}
N 2260 180 2300 180 {lab=amplifier_tail}
N 2300 135 2300 180 {lab=amplifier_tail}
N 2260 135 2300 135 {lab=amplifier_tail}
N 1880 120 2000 120 {lab=amplifier_tail}
N 2000 120 2100 120 {lab=amplifier_tail}
N 2100 120 2140 120 {lab=amplifier_tail}
N 2140 120 2260 120 {lab=amplifier_tail}
N 2000 120 2000 135 {lab=amplifier_tail}
N 2000 135 2000 150 {lab=amplifier_tail}
N 2260 120 2260 135 {lab=amplifier_tail}
N 2260 135 2260 150 {lab=amplifier_tail}
N 2100 0 2100 30 {lab=vdda}
N 2100 90 2100 120 {lab=amplifier_tail}
N 1880 0 1880 30 {lab=vdda}
N 1880 90 1880 120 {lab=amplifier_tail}
N 2000 330 2000 360 {lab=vssa}
N 2260 330 2260 360 {lab=vssa}
N 2040 300 2100 300 {lab=amplifier_mirror}
N 2100 300 2220 300 {lab=amplifier_mirror}
N 2100 240 2100 300 {lab=amplifier_mirror}
N 2000 240 2100 240 {lab=amplifier_mirror}
N 2000 210 2000 240 {lab=amplifier_mirror}
N 2000 240 2000 270 {lab=amplifier_mirror}
N 2260 210 2260 240 {lab=vbp_drive}
N 2260 240 2260 270 {lab=vbp_drive}
N 2260 240 2400 240 {lab=vbp_drive}
N 1780 330 1780 360 {lab=vssa}
N 1780 240 1780 270 {lab=amplifier_mirror}
N 1780 240 1860 240 {lab=amplifier_mirror}
N 1860 240 2000 240 {lab=amplifier_mirror}
N 2140 60 2300 60 {lab=amplifier_bias}
N 2300 60 2360 60 {lab=amplifier_bias}
N 2360 60 2500 60 {lab=amplifier_bias}
N 2500 60 2540 60 {lab=amplifier_bias}
N 2580 0 2580 30 {lab=vdda}
N 2500 60 2500 120 {lab=amplifier_bias}
N 2500 120 2580 120 {lab=amplifier_bias}
N 2580 90 2580 120 {lab=amplifier_bias}
N 2580 120 2580 150 {lab=amplifier_bias}
N 2720 0 2720 30 {lab=vdda}
N 2720 90 2720 120 {lab=amplifier_bias}
N 2580 120 2720 120 {lab=amplifier_bias}
N 2400 -120 2400 -90 {lab=vdda}
N 2400 -30 2400 0 {lab=vdda}
N 2360 -60 2360 60 {lab=amplifier_bias}
N 2580 210 2580 240 {lab=bias_foot}
N 2580 240 2580 270 {lab=bias_foot}
N 2580 330 2580 360 {lab=vssa}
T {Enable inverters} -200 -300 0 0 0.3 0.3 {}
T {Reference divider} 500 -300 0 0 0.3 0.3 {}
T {Replica stage} 1100 -300 0 0 0.3 0.3 {}
T {Error amplifier and bias} 1840 -300 0 0 0.3 0.3 {}
T {MP1, MN1: enable inverter

MP2: run follows en, full on for the foot switches

MN2: run to vssa in power-down} -200 580 0 0 0.2 0.2 {}
T {MP3: divider switch, W 4 to match the drop of MN3; L 0.5
keeps its leakage at fast and 85 C under 10 nA

MP17: about 0.2 pF on the divider top: the switch's gate
edge lifted it 0.3 V above VDDA when EN fell

R1, R2: res_high_po 0.35 um, about 1.1 MOhm and 0.2 MOhm:
about 0.9 uA in the divider at tt

MN13: diode, lvt 0.42 / 0.15 as the stage's input NMOS: its
gate voltage sits near the stages' trip point at every corner.
R2 adds 0.15 of the supply left above that voltage, so that vref is about
0.81 V at tt and 1.8 V and rises 9 % from 1.62 to 1.98 V, where
a plain divider rises 22 %. The starving current then rises
less than the supply, which makes up for the phase logic and
output inverter, whose delays fall as it rises. R2 also keeps
the amplifier input high enough for its output to reach vbp
at fast and 85 C

MN3: divider switch, matched on-resistance to MP3

C1: about 0.15 pF: divider noise to kT/C, settles in
0.6 us with the divider

C3: about 70 fF on the divider's foot, which rests near
VDDA in power-down, so that MN3's gate does not kick it
past the rails as EN moves

MP4: vref to vdda in power-down, which turns the amplifier
input pair off; to VSSA it would let MP12 feed the pair
through vbp} 500 580 0 0 0.2 0.2 {}
T {MP5, MP6, MN5: replica of a comparator stage

MP6: lvt 1 / 0.35, wider than the stage's input PMOS, so that
the replica still reaches vref at slow, 1.62 V and -20 C

MN14: wake pull-down. Its gate is R2's drop, about 0.16 V, above
its source once vref has settled, so that it is off. At wake
vref is still high and it pulls the replica down, so that vbp
falls through the Miller capacitor while the preset still holds
the comparators' inner nodes; W 2, beyond which vbp falls no
faster. Without it, vbp still stood at 1.4 to 1.8 V when the
preset ended, and its fall pulled the stages' source nodes 0.21
to 0.25 V below VSSA

R5: res_high_po 0.35 um, about 340 kOhm: the loop holds the
replica at vref, so that the replica's current is vref/R5, about
2.4 uA at tt; a long NMOS at a gate of vref gave a current that
more than doubled over the supply range

R3: nulling resistor, about 145 kOhm: its zero holds the
phase margin near 60 degrees at slow, where the replica
source has the least transconductance

C2: Miller capacitor across the replica stage, about 0.6 pF

MP12: vbp to vdda in power-down, slowly (L 4): a fast edge
dumps the starving PMOS channel charge into the comparator
units and lifts their inner nodes 0.4 V above VDDA at slow

MP14: replica output to vdda in power-down, so that both
amplifier inputs are off} 1100 580 0 0 0.2 0.2 {}
T {MP10, MP11: input pair, large for flicker noise

MN10, MN11: mirror load

MP9: tail, copy of the bias

MP13: tail and its well to vdda in power-down: with vbp at
vdda and the tail floating, MP11's drain junction would conduct

MN12: mirror off in power-down; otherwise MP12 feeds the
input pair backwards through vbp} 1840 580 0 0 0.2 0.2 {}
T {MP7: bias mirror, long for matching

MP8: bias off in power-down

MP15: about 0.5 pF from the bias gate to vdda: the 16 um
enable device's channel charge kicked this node 0.6 V
above vdda when EN rose

R4: about 0.73 MOhm sets about 1.4 uA for the amplifier.
A 16 um NMOS here gave a drain spike of tens of volts in
simulation when its source was switched} 2360 580 0 0 0.2 0.2 {}
T {The amplifier drives vbp_drive, which the core ties to vbp. The port lets a bench
break the loop at the amplifier output, where both the main loop and the Miller
path pass.} 1840 -240 0 0 0.2 0.2 {}
