v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier bias filters and clamp reference} -400 -360 0 0 0.4 0.4 {}
N -400 -240 520 -240 {lab=vdd}
N -400 360 520 360 {lab=vss}
N -400 -100 -300 -100 {lab=vbp}
N -300 -100 -300 -70 {lab=vbp}
N -300 -10 -300 20 {lab=vbpf}
N -300 20 -100 20 {lab=vbpf}
N -100 20 40 20 {lab=vbpf}
N 40 20 100 20 {lab=vbpf}
N -100 -10 -100 20 {lab=vbpf}
N -100 -70 -100 -240 {lab=vdd}
N 40 20 40 -140 {lab=vbpf}
N 40 -140 200 -140 {lab=vbpf}
N 240 -170 240 -240 {lab=vdd}
N 240 -140 260 -140 {lab=vdd}
N 260 -140 260 -200 {lab=vdd}
N 260 -200 240 -200 {lab=vdd}
N 240 -110 240 60 {lab=vk}
N 240 60 240 120 {lab=vk}
N 240 60 360 60 {lab=vk}
N 360 60 480 60 {lab=vk}
N 360 60 360 120 {lab=vk}
N 240 180 240 360 {lab=vss}
N 360 180 360 360 {lab=vss}
N -400 140 -300 140 {lab=vcas}
N -300 140 -300 170 {lab=vcas}
N -300 230 -300 250 {lab=vcasf}
N -300 250 -100 250 {lab=vcasf}
N -100 250 100 250 {lab=vcasf}
N -100 250 -100 270 {lab=vcasf}
N -100 330 -100 360 {lab=vss}
C {iopin.sym} -400 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 360 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 140 0 0 {name=p4 lab=vcas}
C {opin.sym} 100 20 0 0 {name=p5 lab=vbpf}
C {opin.sym} 100 250 0 0 {name=p6 lab=vcasf}
C {opin.sym} 480 60 0 0 {name=p7 lab=vk}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=96u b=0 m=1 value=49.5k}
T {vbp filter in each slice} -285 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -40 2 0 {name=CB model=cap_cmim spiceprefix=X w=26u l=26u m=1}
T {1 pF to vdd, 1.8 MHz with RB} -85 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -140 0 0 {name=MK model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
T {half a PTAT unit} 270 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 150 0 0 {name=RK model=rppd spiceprefix=X body=vss w=0.5u l=190u b=0 m=1 value=97.5k}
T {vk near 0.5 V, tracks} 255 195 0 0 0.2 0.2 {}
T {the load's V_SG} 255 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 150 0 0 {name=CK model=cap_cmim spiceprefix=X w=18u l=18u m=1}
T {0.5 pF, filters vk} 375 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=RC model=rppd spiceprefix=X body=vss w=0.5u l=96u b=0 m=1 value=49.5k}
T {vcas filter in each slice} -285 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=CC model=cap_cmim spiceprefix=X w=26u l=26u m=1}
T {1 pF to vss} 0 290 0 0 0.2 0.2 {}
