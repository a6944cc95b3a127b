v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier bias filters and clamp reference} -400 -360 0 0 0.4 0.4 {}
N -400 -240 1180 -240 {lab=vdd}
N -400 360 1180 360 {lab=vss}
N -400 -100 -300 -100 {lab=vbp}
N -300 -100 -300 -70 {lab=vbp}
N -300 -10 -300 20 {lab=vbpf}
N -300 20 -100 20 {lab=vbpf}
N -100 20 40 20 {lab=vbpf}
N 40 20 100 20 {lab=vbpf}
N -100 -10 -100 20 {lab=vbpf}
N -100 -70 -100 -240 {lab=vdd}
N 40 20 40 -60 {lab=vbpf}
N 40 -60 100 -60 {lab=vbpf}
N 140 -90 140 -240 {lab=vdd}
N 140 -30 140 80 {lab=kn}
N 140 50 180 50 {lab=kn}
N 180 50 180 110 {lab=kn}
N 180 110 200 110 {lab=kn}
N 140 140 140 360 {lab=vss}
N 240 -220 240 -240 {lab=vdd}
N 240 -160 240 -140 {lab=ys}
N 240 -80 240 -40 {lab=yc}
N 200 -110 200 -80 {lab=yc}
N 200 -80 240 -80 {lab=yc}
N 240 -60 270 -60 {lab=yc}
N 270 -60 270 -10 {lab=yc}
N 270 -10 240 -10 {lab=yc}
N 240 20 240 80 {lab=vk}
N 200 -10 200 40 {lab=vk}
N 200 40 240 40 {lab=vk}
N 240 60 440 60 {lab=vk}
N 440 60 600 60 {lab=vk}
N 600 60 680 60 {lab=vk}
N 440 60 440 80 {lab=vk}
N 440 140 440 360 {lab=vss}
N 600 20 600 60 {lab=vk}
N 600 -40 600 -240 {lab=vdd}
N 240 140 240 360 {lab=vss}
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
C {opin.sym} 680 60 0 0 {name=p7 lab=vk}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=48u b=0 m=1 value=24.8k}
N 840 -90 840 -240 {lab=vdd}
N 840 -30 840 80 {lab=ast}
N 840 50 1020 50 {lab=ast}
N 980 50 980 80 {lab=ast}
N 1020 50 1020 110 {lab=ast}
N 1020 110 1100 110 {lab=ast}
N 840 140 840 360 {lab=vss}
N 980 140 980 360 {lab=vss}
N 1140 140 1140 360 {lab=vss}
N 1140 40 1140 80 {lab=vbpf}
T {vbp filter in each slice} -285 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -40 2 0 {name=CB model=cap_cmim spiceprefix=X w=52u l=52u m=1}
T {4 pF to vdd, 1.6 MHz with RB} -85 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -60 0 0 {name=MK model=sg13_hv_pmos spiceprefix=X w=1u l=8u ng=1 m=1}
C {lab_pin.sym} 140 -60 0 1 {name=l1 lab=vdd}
T {0.3 uA off the PTAT line} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 110 0 1 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 140 110 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 110 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 240 110 0 1 {name=l3 lab=vss}
T {1:1 sink} 150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -190 0 0 {name=MSK model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 200 -190 0 0 {name=l4 lab=vbpf}
C {lab_pin.sym} 240 -190 0 1 {name=l5 lab=vdd}
T {as M5's pd switch; off in pd} 350 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -110 0 0 {name=M5R model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=21}
C {lab_pin.sym} 240 -110 0 1 {name=l6 lab=vdd}
T {M5's unit at 1/50 of its density:} 330 -125 0 0 0.2 0.2 {}
T {yc 0.2 V above y at rest} 330 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -10 0 0 {name=MCR model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
T {MC over 40: with all of MPS's 40 uA} 330 -25 0 0 0.2 0.2 {}
T {in MC, y stays 0.11 V over yc} 330 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -10 0 0 {name=CK model=cap_cmim spiceprefix=X w=18u l=18u m=1}
T {0.5 pF to vdd, as y} 615 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 110 0 0 {name=MTK model=sg13_hv_nmos spiceprefix=X w=0.45u l=20u ng=1 m=1}
C {lab_pin.sym} 400 110 0 0 {name=l10 lab=vbpf}
C {lab_pin.sym} 440 110 0 1 {name=l11 lab=vss}
T {holds vk low in pd, when vbpf is at vdd,} 470 150 0 0 0.2 0.2 {}
T {so that MC clamps y on release; about 10 nA at ff_hot} 470 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=RC model=rppd spiceprefix=X body=vss w=0.5u l=96u b=0 m=1 value=49.5k}
T {vcas filter in each slice} -285 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=CC model=cap_cmim spiceprefix=X w=26u l=26u m=1}
T {1 pF to vss} 0 290 0 0 0.2 0.2 {}
C {lab_wire.sym} 140 0 0 0 {name=l7 lab=kn}
C {lab_wire.sym} 240 -150 0 0 {name=l8 lab=ys}
C {lab_wire.sym} 240 -50 0 0 {name=l9 lab=yc}
T {wake-up assist: takes each filter's charge to vss} 760 -360 0 0 0.3 0.3 {}
T {while vbpf lags vbp, so that the core's MB need not} 760 -330 0 0 0.2 0.2 {}
T {sink it; off at rest and in pd} 760 -310 0 0 0.2 0.2 {}
T {copy of vbp's unit, 0.3 uA as MK} 860 -125 0 0 0.2 0.2 {}
T {4x MN1: holds ast low until vbpf's copy} 700 230 0 0 0.2 0.2 {}
T {reaches a quarter of vbp's} 700 250 0 0 0.2 0.2 {}
T {30x MND: up to 30x the excess of MSA} 1040 250 0 0 0.2 0.2 {}
T {over MNF; at 60x vbpf undershoots} 1040 270 0 0 0.2 0.2 {}
T {MND at the smallest size: ast carries} 1040 300 0 0 0.2 0.2 {}
T {little but MPD's gates} 1040 320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 820 -60 0 0 {name=MSA model=sg13_hv_pmos spiceprefix=X w=1u l=8u ng=1 m=1}
C {lab_pin.sym} 800 -60 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 840 -60 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 110 0 0 {name=MNF model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1 m=4}
C {lab_pin.sym} 800 110 0 0 {name=l14 lab=kn}
C {lab_pin.sym} 840 110 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 110 0 1 {name=MND model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 980 110 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 110 0 0 {name=MPD model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=30}
C {lab_pin.sym} 1140 110 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1140 40 0 1 {name=l18 lab=vbpf}
C {lab_wire.sym} 900 50 0 0 {name=l19 lab=ast}
