v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage: PMOS source follower MF (gate sh, source out, drain vss) in its own n-well, body on out: no body effect.} -400 -900 0 0 0.3 0.3 {}
T {MS sources 60 uA, so the out pole into 1 pF stays under 2 ns; out = sh + V_SG(MF). MR, NR1, NR2 and PR bias MS at 1/sqrt(2) of vbp's overdrive, so MS stays saturated at the 4 fC peak at 1.4 V.} -400 -860 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 1 {name=p0 lab=vdd}
C {iopin.sym} -700 -460 0 1 {name=p1 lab=vss}
C {iopin.sym} -700 -420 0 1 {name=p2 lab=sh}
C {iopin.sym} -700 -380 0 1 {name=p3 lab=out}
C {iopin.sym} -700 -340 0 1 {name=p4 lab=vbp}
C {iopin.sym} -700 -300 0 1 {name=p5 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -260 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -140 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N -280 -230 -280 -170 {}
N -320 -260 -320 -140 {}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=pd}
N -320 -200 -320 -260 {}
C {lab_pin.sym} -280 -200 0 1 {name=l7 lab=pdb}
C {lab_pin.sym} -280 -290 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -280 -260 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -280 -110 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -280 -140 0 1 {name=l11 lab=vss}
T {pd inverter} -360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=38u b=0 m=1}
T {RB 20k} 45 -308 0 0 0.16 0.16 {}
C {lab_pin.sym} 0 -330 0 0 {name=l12 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 0 -160 0 0 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
T {CB 0.3 pF and MR's gate: ~20 MHz} 45 -168 0 0 0.16 0.16 {}
N 0 -270 0 -190 {}
C {lab_pin.sym} 0 -130 0 1 {name=l13 lab=vdd}
C {lab_wire.sym} 0 -230 0 0 {name=l14 lab=vbpf}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -440 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: MS off} 205 -448 0 0 0.16 0.16 {}
C {lab_pin.sym} 140 -440 0 0 {name=l15 lab=pdb}
C {lab_pin.sym} 180 -470 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 180 -440 0 1 {name=l17 lab=vdd}
N 180 -410 180 -230 {}
N 180 -230 0 -230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -260 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=24}
T {MS: 24 units of PR's, 60 uA at PR's overdrive} 845 -268 0 0 0.16 0.16 {}
C {lab_pin.sym} 820 -290 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -260 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=MF model=sg13_hv_pmos spiceprefix=X w=60u l=0.45u ng=1 m=1}
T {MF: follower, gm ~ 0.6 mS into 1 pF} 845 -68 0 0 0.16 0.16 {}
N 820 -230 820 -90 {}
N 820 -60 840 -60 {}
N 840 -60 840 -110 {}
N 840 -110 820 -110 {}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=vss}
N 780 -60 700 -60 {}
C {lab_pin.sym} 700 -60 0 0 {name=l21 lab=sh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -60 0 0 {name=MTO model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {pd: out low} 1065 -68 0 0 0.16 0.16 {}
N 1040 -90 1040 -140 {}
N 1040 -140 820 -140 {}
C {lab_pin.sym} 1000 -60 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1040 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1040 -60 0 1 {name=l24 lab=vss}
N 1040 -140 1200 -140 {}
C {lab_pin.sym} 1200 -140 0 1 {name=l25 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {MR: one vbp unit, 5 uA} 345 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 320 -430 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l31 lab=vdd}
N 180 -230 240 -230 {}
N 240 -230 240 -400 {}
N 240 -400 280 -400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=NR1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
T {NR1, NR2: 1:1} 345 -128 0 0 0.16 0.16 {}
C {lab_pin.sym} 320 -90 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l33 lab=vss}
N 320 -370 320 -180 {}
N 320 -180 320 -150 {}
N 280 -120 280 -180 {}
N 280 -180 320 -180 {}
C {lab_wire.sym} 320 -300 0 0 {name=l34 lab=nr1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -120 0 0 {name=NR2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 480 -90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 480 -120 0 1 {name=l36 lab=vss}
N 320 -180 400 -180 {}
N 400 -180 400 -120 {}
N 400 -120 440 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -400 0 0 {name=PR model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=2}
T {PR: 2 units at 5 uA, 1/sqrt(2) of the overdrive} 505 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 480 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 -400 0 1 {name=l38 lab=vdd}
N 480 -370 480 -340 {}
N 480 -340 480 -260 {}
N 480 -260 480 -150 {}
N 440 -400 440 -340 {}
N 440 -340 480 -340 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -400 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: vb2 high, MS off} 685 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 620 -400 0 0 {name=l39 lab=pdb}
C {lab_pin.sym} 660 -430 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 660 -400 0 1 {name=l41 lab=vdd}
N 480 -260 660 -260 {}
N 660 -370 660 -260 {}
N 660 -260 780 -260 {}
C {lab_wire.sym} 560 -260 0 0 {name=l42 lab=vb2}
