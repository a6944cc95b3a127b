v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
T {@symname} -50 -50 0 0 0.2 0.2 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=tp dir=inout}
L 7 -80 -10 -60 -10 {}
T {tp} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=in dir=inout}
L 7 -80 10 -60 10 {}
T {in} -55 4 0 0 0.15 0.15 {}
