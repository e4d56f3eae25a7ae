v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {@symname} -40 -36 0 0 0.25 0.25 {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=out dir=inout}
L 4 -100 20 -80 20 {}
T {out} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=inout}
L 4 -100 40 -80 40 {}
T {vbp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=run dir=inout}
L 4 -100 60 -80 60 {}
T {run} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=zero dir=inout}
L 4 -100 80 -80 80 {}
T {zero} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=inout}
L 4 -100 100 -80 100 {}
T {en} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pre dir=inout}
L 4 -100 120 -80 120 {}
T {pre} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vdda dir=inout}
L 4 -100 140 -80 140 {}
T {vdda} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vssa dir=inout}
L 4 -100 160 -80 160 {}
T {vssa} -75 154 0 0 0.2 0.2 {}
T {@name} -40 184 0 0 0.25 0.25 {}
