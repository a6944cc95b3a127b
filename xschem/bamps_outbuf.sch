v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage} -1000 -480 0 0 0.4 0.4 {}
T {MS takes its gate from a reference of its own at 1/sqrt(2) of vbp's overdrive, so that it stays saturated at the 4 fC peak at 1.4 V.} -1000 -420 0 0 0.2 0.2 {}
N -1000 -340 620 -340 {lab=vdd}
N -1000 320 620 320 {lab=vss}
N -880 -250 -880 -340 {lab=vdd}
N -880 -220 -860 -220 {lab=vdd}
N -860 -220 -860 -270 {lab=vdd}
N -860 -270 -880 -270 {lab=vdd}
N -920 -220 -920 -100 {lab=pd}
N -1000 -160 -920 -160 {lab=pd}
N -880 -190 -880 -160 {lab=pdb}
N -880 -160 -880 -130 {lab=pdb}
N -880 -160 -820 -160 {lab=pdb}
N -880 -70 -880 320 {lab=vss}
N -880 -100 -860 -100 {lab=vss}
N -860 -100 -860 -50 {lab=vss}
N -860 -50 -880 -50 {lab=vss}
N -740 20 -680 20 {lab=vbp}
N -680 20 -680 50 {lab=vbp}
N -680 110 -680 140 {lab=vbpf}
N -680 140 -540 140 {lab=vbpf}
N -540 140 -400 140 {lab=vbpf}
N -400 140 -300 140 {lab=vbpf}
N -540 90 -540 140 {lab=vbpf}
N -540 30 -540 -340 {lab=vdd}
N -400 -230 -400 -340 {lab=vdd}
N -400 -200 -380 -200 {lab=vdd}
N -380 -200 -380 -250 {lab=vdd}
N -380 -250 -400 -250 {lab=vdd}
N -400 -170 -400 140 {lab=vbpf}
N -300 140 -300 -200 {lab=vbpf}
N -300 -200 -280 -200 {lab=vbpf}
N -240 -230 -240 -340 {lab=vdd}
N -240 -200 -220 -200 {lab=vdd}
N -220 -200 -220 -250 {lab=vdd}
N -220 -250 -240 -250 {lab=vdd}
N -240 -170 -240 130 {lab=nr1}
N -240 130 -240 190 {lab=nr1}
N -240 130 -160 130 {lab=nr1}
N -160 130 -160 220 {lab=nr1}
N -200 220 -160 220 {lab=nr1}
N -160 220 -60 220 {lab=nr1}
N -240 250 -240 320 {lab=vss}
N -240 220 -260 220 {lab=vss}
N -260 220 -260 270 {lab=vss}
N -260 270 -240 270 {lab=vss}
N -20 250 -20 320 {lab=vss}
N -20 220 0 220 {lab=vss}
N 0 220 0 270 {lab=vss}
N 0 270 -20 270 {lab=vss}
N -20 190 -20 -110 {lab=vb2}
N -20 -110 -20 -170 {lab=vb2}
N -20 -110 60 -110 {lab=vb2}
N 60 -110 60 -200 {lab=vb2}
N 20 -200 60 -200 {lab=vb2}
N 60 -200 140 -200 {lab=vb2}
N 140 -200 180 -200 {lab=vb2}
N -20 -230 -20 -340 {lab=vdd}
N -20 -200 -40 -200 {lab=vdd}
N -40 -200 -40 -250 {lab=vdd}
N -40 -250 -20 -250 {lab=vdd}
N 140 -240 140 -200 {lab=vb2}
N 140 -300 140 -340 {lab=vdd}
N 140 -270 160 -270 {lab=vdd}
N 160 -270 160 -320 {lab=vdd}
N 160 -320 140 -320 {lab=vdd}
N 220 -230 220 -340 {lab=vdd}
N 220 -200 240 -200 {lab=vdd}
N 240 -200 240 -250 {lab=vdd}
N 240 -250 220 -250 {lab=vdd}
N 220 -170 220 0 {lab=out}
N 220 0 220 90 {lab=out}
N 220 0 400 0 {lab=out}
N 400 0 560 0 {lab=out}
N 220 120 240 120 {lab=out}
N 240 120 240 60 {lab=out}
N 240 60 220 60 {lab=out}
N 220 150 220 320 {lab=vss}
N 60 120 180 120 {lab=sh}
N 400 90 400 0 {lab=out}
N 400 150 400 320 {lab=vss}
N 400 120 420 120 {lab=vss}
N 420 120 420 170 {lab=vss}
N 420 170 400 170 {lab=vss}
C {iopin.sym} -1000 -340 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1000 320 0 1 {name=p1 lab=vss}
C {iopin.sym} 60 120 0 1 {name=p2 lab=sh}
C {iopin.sym} 560 0 0 0 {name=p3 lab=out}
C {iopin.sym} -740 20 0 1 {name=p4 lab=vbp}
C {iopin.sym} -1000 -160 0 1 {name=p5 lab=pd}
T {pd inverter} -960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -220 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -100 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -820 -160 0 1 {name=l1 lab=pdb}
C {sg13g2_pr/rppd.sym} -680 80 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=38u b=0 m=1 value=19.7k}
T {filters vbp} -665 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -540 60 2 1 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
T {0.3 pF, 20 MHz with RB} -525 -10 0 0 0.2 0.2 {}
T {and MR's gate} -525 10 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 -20 3 0 {name=l2 lab=vbpf}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -200 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -440 -200 0 0 {name=l3 lab=pdb}
T {pd: MR off} -390 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -200 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {one vbp unit, 5 uA} -230 -150 0 0 0.2 0.2 {}
C {lab_wire.sym} -240 40 3 0 {name=l4 lab=nr1}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 220 0 1 {name=NR1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 220 0 0 {name=NR2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
T {NR1 : NR2 = 1 : 1} -180 160 0 0 0.2 0.2 {}
C {lab_wire.sym} -20 40 3 0 {name=l5 lab=vb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 1 {name=PR model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=2}
T {2 units at 5 uA: 1/sqrt(2)} -170 -120 0 0 0.2 0.2 {}
T {of vbp's overdrive} -170 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -270 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 100 -270 0 0 {name=l6 lab=pdb}
T {pd: MS off} 100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=24}
T {24 PR units, 60 uA} 250 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=MF model=sg13_hv_pmos spiceprefix=X w=60u l=0.45u ng=1 m=1}
T {follower, 0.6 mS into 1 pF} 250 170 0 0 0.2 0.2 {}
T {own well, body on out} 250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 120 0 0 {name=MTO model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 360 120 0 0 {name=l7 lab=pd}
T {pd: out low} 430 170 0 0 0.2 0.2 {}
