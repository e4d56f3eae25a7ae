v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=inout}
L 4 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rst dir=inout}
L 4 -120 20 -100 20 {}
T {rst} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=wk dir=inout}
L 4 -120 40 -100 40 {}
T {wk} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pre dir=inout}
L 4 -120 60 -100 60 {}
T {pre} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=en_bias dir=inout}
L 4 -120 80 -100 80 {}
T {en_bias} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vdda dir=inout}
L 4 -120 100 -100 100 {}
T {vdda} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vssa dir=inout}
L 4 -120 120 -100 120 {}
T {vssa} -95 114 0 0 0.2 0.2 {}
T {@symname} -60 -36 0 0 0.25 0.25 {}
T {@name} -60 144 0 0 0.25 0.25 {}
