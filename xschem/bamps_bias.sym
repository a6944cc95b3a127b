v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
L 7 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pd dir=inout}
L 7 -80 0 -60 0 {}
T {pd} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vbp dir=inout}
L 7 -80 20 -60 20 {}
T {vbp} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vcas dir=inout}
L 7 -80 40 -60 40 {}
T {vcas} -55 34 0 0 0.15 0.15 {}
