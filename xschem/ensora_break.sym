v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {@symname} -35 -10 0 0 0.15 0.15 {}
T {@name} -35 -35 0 0 0.15 0.15 {}
