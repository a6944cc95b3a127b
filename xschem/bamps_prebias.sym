v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
L 7 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbp dir=in}
L 7 -80 -20 -60 -20 {}
T {vbp} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vcas dir=in}
L 7 -80 0 -60 0 {}
T {vcas} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vbpf dir=out}
L 7 -80 20 -60 20 {}
T {vbpf} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vcasf dir=out}
L 7 -80 40 -60 40 {}
T {vcasf} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vk dir=out}
L 7 -80 60 -60 60 {}
T {vk} -55 54 0 0 0.15 0.15 {}
