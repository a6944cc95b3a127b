v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage: PMOS source follower MF (gate sh, source out, drain vss) in its own n-well, body on out: no body effect.} -400 -900 0 0 0.3 0.3 {}
T {MS sources 60 uA from vbp filtered at ~13 MHz, so the out pole into 1 pF stays under 2 ns; out = sh + V_SG(MF).} -400 -860 0 0 0.3 0.3 {}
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
T {CB 0.3 pF + 0.4 pF of MS gates: ~13 MHz} 45 -168 0 0 0.16 0.16 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -260 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=12}
T {MS: 12 units, 60 uA} 445 -268 0 0 0.16 0.16 {}
N 180 -230 340 -230 {}
N 340 -230 340 -260 {}
N 340 -260 380 -260 {}
C {lab_pin.sym} 420 -290 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -260 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MF model=sg13_hv_pmos spiceprefix=X w=60u l=0.45u ng=1 m=1}
T {MF: follower, gm ~ 0.6 mS into 1 pF} 445 -68 0 0 0.16 0.16 {}
N 420 -230 420 -90 {}
N 420 -60 440 -60 {}
N 440 -60 440 -110 {}
N 440 -110 420 -110 {}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=vss}
N 380 -60 300 -60 {}
C {lab_pin.sym} 300 -60 0 0 {name=l21 lab=sh}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 0 {name=MTO model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {pd: out low} 665 -68 0 0 0.16 0.16 {}
N 640 -90 640 -140 {}
N 640 -140 420 -140 {}
C {lab_pin.sym} 600 -60 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 640 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 -60 0 1 {name=l24 lab=vss}
N 640 -140 800 -140 {}
C {lab_pin.sym} 800 -140 0 1 {name=l25 lab=out}
