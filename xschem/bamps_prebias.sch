v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier bias filters and clamp reference} -300 -420 0 0 0.4 0.4 {}
N -300 -300 700 -300 {lab=vdd}
N -300 300 700 300 {lab=vss}
N -300 -100 -200 -100 {lab=vbp}
N -200 -40 80 -40 {lab=vbpf}
N -100 -100 -100 -300 {lab=vdd}
N 80 -150 80 -40 {lab=vbpf}
N 0 -40 0 40 {lab=vbpf}
N 120 -180 120 -300 {lab=vdd}
N 120 -150 160 -150 {lab=vdd}
N 160 -150 160 -300 {lab=vdd}
N 120 -120 120 0 {lab=vk}
N 120 0 320 0 {lab=vk}
N 120 60 120 300 {lab=vss}
N 220 60 220 300 {lab=vss}
N -300 150 -200 150 {lab=vcas}
N -200 210 0 210 {lab=vcasf}
N -100 270 -100 300 {lab=vss}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 150 0 0 {name=p4 lab=vcas}
C {opin.sym} 0 40 1 0 {name=p5 lab=vbpf}
C {opin.sym} 0 210 0 0 {name=p6 lab=vcasf}
C {opin.sym} 320 0 0 0 {name=p7 lab=vk}
C {sg13g2_pr/rppd.sym} -200 -70 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=96u b=0 m=1}
T {50 kOhm} -180 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -70 2 0 {name=CB model=cap_cmim spiceprefix=X w=26u l=26u m=1}
T {1 pF to vdd: ~1.8 MHz with RB} -80 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MK model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
T {PTAT unit/2} 130 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 30 0 0 {name=RK model=rppd spiceprefix=X body=vss w=0.5u l=380u b=0 m=1}
T {vk ~ 0.5 V: clamp gate, tracks the load's V_SG} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 30 0 0 {name=CK model=cap_cmim spiceprefix=X w=18u l=18u m=1}
T {0.5 pF} 240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 180 0 0 {name=RC model=rppd spiceprefix=X body=vss w=0.5u l=96u b=0 m=1}
T {50 kOhm: vcas held per slice} -180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 240 0 0 {name=CC model=cap_cmim spiceprefix=X w=26u l=26u m=1}
T {1 pF to vss} -80 230 0 0 0.2 0.2 {}
