v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage} -1000 -480 0 0 0.4 0.4 {}
T {A flipped voltage follower. M1 holds out at sh plus its V_SG at a fixed current, and the loop through NC, x and M2 supplies the load, so the pole at out is set by the loop and not by gm of M1 alone.} -1000 -430 0 0 0.2 0.2 {}
T {MX damps the loop. The loop gain is the M2 : MX ratio of 2.5, which holds the pole at out near 1.7 ns. A ratio of 4 is faster, rings into 1 pF and runs the trim out of codes.} -1000 -400 0 0 0.2 0.2 {}
T {pd inverter} -960 -300 0 0 0.2 0.2 {}
T {filters vbp} -665 150 0 0 0.2 0.2 {}
T {0.3 pF, 27 MHz with RB} -525 -10 0 0 0.2 0.2 {}
T {pd: MR, MR2 off} -390 -150 0 0 0.2 0.2 {}
T {0.8 uA} -230 -150 0 0 0.2 0.2 {}
T {NA : NR1 = 35 : 1} -180 160 0 0 0.2 0.2 {}
T {cascode gate, 0.45 uA} -70 10 0 0 0.2 0.2 {}
T {M2 : MX = 5 : 2} 150 -290 0 0 0.2 0.2 {}
T {follower, own well} 300 40 0 0 0.2 0.2 {}
T {pd: out low} 490 170 0 0 0.2 0.2 {}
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
N -20 190 -20 100 {lab=d}
N -100 -230 -100 -340 {lab=vdd}
N -100 -200 -80 -200 {lab=vdd}
N -80 -200 -80 -250 {lab=vdd}
N -80 -250 -100 -250 {lab=vdd}
N -100 -170 -100 -130 {lab=vc}
N -100 -130 -100 -90 {lab=vc}
N -140 -60 -140 -110 {lab=vc}
N -140 -110 -100 -110 {lab=vc}
N -100 -130 40 -130 {lab=vc}
N 40 -130 40 40 {lab=vc}
N 40 40 60 40 {lab=vc}
N -100 -30 -100 0 {lab=vss}
N -100 -60 -80 -60 {lab=vss}
N -80 -60 -80 -10 {lab=vss}
N -80 -10 -100 -10 {lab=vss}
N 100 -230 100 -340 {lab=vdd}
N 100 -200 80 -200 {lab=vdd}
N 80 -200 80 -250 {lab=vdd}
N 80 -250 100 -250 {lab=vdd}
N 280 -230 280 -340 {lab=vdd}
N 280 -200 300 -200 {lab=vdd}
N 300 -200 300 -250 {lab=vdd}
N 300 -250 280 -250 {lab=vdd}
N 140 -200 160 -200 {lab=x}
N 160 -200 240 -200 {lab=x}
N 160 -200 160 -140 {lab=x}
N 160 -140 100 -140 {lab=x}
N 100 -170 100 -140 {lab=x}
N 100 -140 100 10 {lab=x}
N 100 40 120 40 {lab=vss}
N 120 40 120 70 {lab=vss}
N 100 70 100 100 {lab=d}
N 280 -170 280 -110 {lab=out}
N 280 -110 280 -50 {lab=out}
N 280 -110 460 -110 {lab=out}
N 460 -110 560 -110 {lab=out}
N 280 -20 300 -20 {lab=out}
N 300 -20 300 -80 {lab=out}
N 300 -80 280 -80 {lab=out}
N 180 -20 240 -20 {lab=sh}
N 200 -20 200 0 {lab=sh}
N 280 10 280 100 {lab=d}
N -20 100 100 100 {lab=d}
N 100 100 280 100 {lab=d}
N 460 190 460 -110 {lab=out}
N 460 250 460 320 {lab=vss}
N 460 220 480 220 {lab=vss}
N 480 220 480 270 {lab=vss}
N 480 270 460 270 {lab=vss}
C {iopin.sym} -1000 -340 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1000 320 0 1 {name=p1 lab=vss}
C {iopin.sym} 180 -20 0 1 {name=p2 lab=sh}
C {sg13g2_pr/cap_cmim.sym} 200 30 0 0 {name=CSH model=cap_cmim spiceprefix=X w=3.8u l=3.8u m=1}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=vss}
T {22 fF at sh: t_p at each code as with} 10 80 0 0 0.2 0.2 {}
T {the former source follower} 10 100 0 0 0.2 0.2 {}
C {iopin.sym} 560 -110 0 0 {name=p3 lab=out}
C {iopin.sym} -740 20 0 1 {name=p4 lab=vbp}
C {iopin.sym} -1000 -160 0 1 {name=p5 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -220 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -100 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -820 -160 0 1 {name=l1 lab=pdb}
C {sg13g2_pr/rppd.sym} -680 80 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=38u b=0 m=1 value=19.7k}
C {sg13g2_pr/cap_cmim.sym} -540 60 2 1 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {lab_wire.sym} -300 -20 3 0 {name=l2 lab=vbpf}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -200 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -440 -200 0 0 {name=l3 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -200 0 0 {name=MR model=sg13_hv_pmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {lab_wire.sym} -240 40 3 0 {name=l4 lab=nr1}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 220 0 1 {name=NR1 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 220 0 0 {name=NA model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=35}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -200 0 0 {name=MR2 model=sg13_hv_pmos spiceprefix=X w=4u l=20u ng=1 m=1}
C {lab_pin.sym} -140 -200 0 0 {name=l5 lab=vbpf}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -60 0 0 {name=NRC model=sg13_hv_nmos spiceprefix=X w=1u l=14u ng=1 m=1}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 0 -130 0 0 {name=l7 lab=vc}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -200 0 1 {name=MX model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -200 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=5}
C {lab_wire.sym} 100 -60 3 0 {name=l8 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 40 0 0 {name=NC model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -20 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
C {lab_wire.sym} 160 100 0 0 {name=l10 lab=d}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 220 0 0 {name=MTO model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 420 220 0 0 {name=l11 lab=pd}
