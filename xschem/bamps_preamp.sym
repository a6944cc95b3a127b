v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -110 60 110 {}
T {@symname} -50 -130 0 0 0.2 0.2 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=vdd dir=inout}
L 7 -80 -90 -60 -90 {}
T {vdd} -55 -96 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=vss dir=inout}
L 7 -80 -70 -60 -70 {}
T {vss} -55 -76 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=in dir=inout}
L 7 -80 -50 -60 -50 {}
T {in} -55 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=fb dir=inout}
L 7 -80 -30 -60 -30 {}
T {fb} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vo dir=inout}
L 7 -80 -10 -60 -10 {}
T {vo} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=iout dir=inout}
L 7 -80 10 -60 10 {}
T {iout} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vbpf dir=inout}
L 7 -80 30 -60 30 {}
T {vbpf} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vcas dir=inout}
L 7 -80 50 -60 50 {}
T {vcas} -55 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vk dir=inout}
L 7 -80 70 -60 70 {}
T {vk} -55 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=pd dir=inout}
L 7 -80 90 -60 90 {}
T {pd} -55 84 0 0 0.15 0.15 {}
