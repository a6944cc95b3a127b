v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
T {@symname} -50 -120 0 0 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd dir=inout}
L 7 -80 -80 -60 -80 {}
T {vdd} -55 -86 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vss dir=inout}
L 7 -80 -60 -60 -60 {}
T {vss} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=iin dir=inout}
L 7 -80 -40 -60 -40 {}
T {iin} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=sh dir=inout}
L 7 -80 -20 -60 -20 {}
T {sh} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vbp dir=inout}
L 7 -80 0 -60 0 {}
T {vbp} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=t0 dir=inout}
L 7 -80 20 -60 20 {}
T {t0} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=t1 dir=inout}
L 7 -80 40 -60 40 {}
T {t1} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=t2 dir=inout}
L 7 -80 60 -60 60 {}
T {t2} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=pd dir=inout}
L 7 -80 80 -60 80 {}
T {pd} -55 74 0 0 0.15 0.15 {}
