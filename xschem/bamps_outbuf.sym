v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
T {@symname} -50 -90 0 0 0.2 0.2 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vdd dir=inout}
L 7 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vss dir=inout}
L 7 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=sh dir=inout}
L 7 -80 -10 -60 -10 {}
T {sh} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=out dir=inout}
L 7 -80 10 -60 10 {}
T {out} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vbp dir=inout}
L 7 -80 30 -60 30 {}
T {vbp} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=pd dir=inout}
L 7 -80 50 -60 50 {}
T {pd} -55 44 0 0 0.15 0.15 {}
