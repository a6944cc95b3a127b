v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-charge capacitor} -200 -180 0 0 0.4 0.4 {}
T {Ccal 40 fF: a 100 mV falling step on tp} 110 -10 0 0 0.2 0.2 {}
T {draws 4 fC out of in} 110 10 0 0 0.2 0.2 {}
N -200 60 0 60 {lab=tp}
N 0 60 0 30 {lab=tp}
N 0 -30 0 -60 {lab=in}
N 0 -60 200 -60 {lab=in}
C {iopin.sym} -200 60 0 1 {name=p1 lab=tp}
C {iopin.sym} 200 -60 0 0 {name=p2 lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim spiceprefix=X w=5.16u l=5.16u m=1}
