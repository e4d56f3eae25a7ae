v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=inout}
L 4 -100 -60 -80 -60 {}
T {vbp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=enable dir=inout}
L 4 -100 60 -80 60 {}
T {enable} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=source dir=inout}
L 4 80 -60 100 -60 {}
T {source} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=foot dir=inout}
L 4 80 60 100 60 {}
T {foot} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
L 4 0 -120 0 -100 {}
T {vdda} -12 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
L 4 0 100 0 120 {}
T {vssa} -12 84 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 18 0 0 0.25 0.25 {}
