v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT bias core} -1000 -520 0 0 0.4 0.4 {}
T {npn13G2 with selft=0: P*rth stays below 0.1 K here, and self-heating stalls the operating point.} -1000 -470 0 0 0.2 0.2 {}
T {The start-up trips when the sense copy outruns QR, at about 70 % of the core current at every corner:} -1000 -450 0 0 0.2 0.2 {}
T {QR is a quarter copy of QB with a 1.43x larger emitter drop, so the threshold tracks the PTAT current.} -1000 -430 0 0 0.2 0.2 {}
N -1000 -400 1440 -400 {lab=vdd}
N -1000 400 1440 400 {lab=vss}
N -880 -400 -880 -330 {lab=vdd}
N -880 -270 -880 -230 {lab=pdb}
N -880 -230 -880 -190 {lab=pdb}
N -880 -130 -880 400 {lab=vss}
N -920 -300 -920 -230 {lab=pd}
N -920 -230 -920 -160 {lab=pd}
N -1000 -230 -920 -230 {lab=pd}
N -880 -230 -840 -230 {lab=pdb}
N -880 -300 -860 -300 {lab=vdd}
N -880 -160 -860 -160 {lab=vss}
N -220 -400 -220 -330 {lab=vdd}
N -220 -270 -220 -60 {lab=bb}
N -220 -60 -220 -30 {lab=bb}
N -220 -60 -180 -60 {lab=bb}
N -180 -60 -180 0 {lab=bb}
N -180 0 -60 0 {lab=bb}
N -60 0 -20 0 {lab=bb}
N -60 0 -60 70 {lab=bb}
N -60 130 -60 400 {lab=vss}
N -220 30 -220 400 {lab=vss}
N -220 -300 -240 -300 {lab=vdd}
N -220 0 -240 0 {lab=vss}
N -60 100 -40 100 {lab=vss}
N -120 100 -100 100 {lab=pd}
N -180 -300 -20 -300 {lab=vbp}
N -20 -300 -20 -250 {lab=vbp}
N -20 -250 20 -250 {lab=vbp}
N 20 -400 20 -330 {lab=vdd}
N 20 -270 20 -250 {lab=vbp}
N 20 -300 40 -300 {lab=vdd}
N 20 -250 220 -250 {lab=vbp}
N 20 -250 20 -180 {lab=vbp}
N -40 -150 -20 -150 {lab=pdb}
N 20 -150 40 -150 {lab=vss}
N 20 -120 20 -70 {lab=cb}
N 20 -70 20 -30 {lab=cb}
N 20 -70 180 -70 {lab=cb}
N 180 -70 180 -30 {lab=cb}
N 180 -70 280 -70 {lab=cb}
N 20 0 40 0 {lab=vss}
N 180 0 200 0 {lab=vss}
N 120 0 140 0 {lab=bb}
N 20 30 20 60 {lab=eb}
N 180 30 180 60 {lab=eb}
N 20 60 100 60 {lab=eb}
N 100 60 180 60 {lab=eb}
N 100 60 100 100 {lab=eb}
N 100 160 100 400 {lab=vss}
N 220 -400 220 -330 {lab=vdd}
N 220 -270 220 -250 {lab=vbp}
N 220 -300 240 -300 {lab=vdd}
N 160 -300 180 -300 {lab=pdb}
N 220 -250 300 -250 {lab=vbp}
N 300 -250 380 -250 {lab=vbp}
N 300 -250 300 -280 {lab=vbp}
N 380 -250 380 -150 {lab=vbp}
N 380 -90 380 400 {lab=vss}
N 380 -120 360 -120 {lab=vss}
N 280 -10 280 400 {lab=vss}
N 280 -40 300 -40 {lab=vss}
N 220 -40 240 -40 {lab=pd}
N 420 -120 480 -120 {lab=g}
N 480 -230 480 -120 {lab=g}
N 480 -120 480 -70 {lab=g}
N 480 -230 580 -230 {lab=g}
N 480 -10 480 400 {lab=vss}
N 480 -40 500 -40 {lab=vss}
N 420 -40 440 -40 {lab=pd}
N 580 -360 580 -330 {lab=pdb}
N 580 -270 580 -230 {lab=g}
N 580 -230 580 -190 {lab=g}
N 580 -130 580 400 {lab=vss}
N 580 -300 560 -300 {lab=vdd}
N 580 -160 560 -160 {lab=vss}
N 620 -300 620 -230 {lab=s}
N 620 -230 620 -160 {lab=s}
N 620 -230 720 -230 {lab=s}
N 720 -400 720 -330 {lab=vdd}
N 720 -270 720 -230 {lab=s}
N 720 -230 720 -210 {lab=s}
N 720 -210 720 -150 {lab=s}
N 720 -90 720 -30 {lab=cr}
N 720 30 720 90 {lab=er}
N 720 150 720 400 {lab=vss}
N 660 -300 680 -300 {lab=vbp}
N 720 -300 740 -300 {lab=vdd}
N 660 -120 680 -120 {lab=pdb}
N 720 -120 740 -120 {lab=vss}
N 660 0 680 0 {lab=bb}
N 720 0 740 0 {lab=vss}
N 720 -210 840 -210 {lab=s}
N 840 -210 840 -150 {lab=s}
N 840 -210 960 -210 {lab=s}
N 960 -210 960 -150 {lab=s}
N 840 -90 840 400 {lab=vss}
N 960 -90 960 400 {lab=vss}
N 780 -120 800 -120 {lab=vdd}
N 840 -120 860 -120 {lab=vss}
N 900 -120 920 -120 {lab=pd}
N 960 -120 980 -120 {lab=vss}
N 960 -210 1000 -210 {lab=s}
N 1000 -210 1000 -250 {lab=s}
N 1000 -250 1030 -250 {lab=s}
N 1070 -400 1070 -370 {lab=vdd}
N 1070 -310 1070 -280 {lab=nv}
N 1070 -220 1070 -180 {lab=vcas}
N 1010 -340 1030 -340 {lab=pd}
N 1070 -340 1090 -340 {lab=vdd}
N 1070 -250 1090 -250 {lab=vdd}
N 1070 -180 1150 -180 {lab=vcas}
N 1150 -180 1230 -180 {lab=vcas}
N 1230 -180 1360 -180 {lab=vcas}
N 1360 -180 1440 -180 {lab=vcas}
N 1230 -400 1230 -370 {lab=vdd}
N 1230 -310 1230 -180 {lab=vcas}
N 1170 -340 1190 -340 {lab=vbp}
N 1230 -340 1250 -340 {lab=vdd}
N 1230 -180 1230 -30 {lab=vcas}
N 1230 30 1230 400 {lab=vss}
N 1230 0 1250 0 {lab=vss}
N 1150 -180 1150 -120 {lab=vcas}
N 1150 -60 1150 0 {lab=nb}
N 1150 0 1190 0 {lab=nb}
N 1150 0 1150 30 {lab=nb}
N 1150 30 1150 60 {lab=nb}
N 1060 30 1150 30 {lab=nb}
N 1150 120 1150 400 {lab=vss}
N 1000 60 1020 60 {lab=bb}
N 1060 60 1080 60 {lab=vss}
N 1060 90 1060 130 {lab=ep}
N 1060 190 1060 400 {lab=vss}
N 1360 -180 1360 -130 {lab=vcas}
N 1360 -70 1360 400 {lab=vss}
N 1320 -100 1340 -100 {lab=pd}
N 1360 -100 1380 -100 {lab=vss}
C {iopin.sym} -1000 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -1000 -230 0 1 {name=p3 lab=pd}
C {iopin.sym} 300 -280 3 0 {name=p4 lab=vbp}
C {iopin.sym} 1440 -180 0 0 {name=p5 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -300 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -160 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd inverter} -860 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 -230 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -860 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -860 -160 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 1 {name=MA model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {unit: QA at 5 uA} -380 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/npn13G2.sym} -200 0 0 1 {name=QA model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {one emitter} -340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 0 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 100 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {bb low in pd} -40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -40 100 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=3}
T {three units at 15 uA: gm for a fast wake-up tail} 30 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 2 1 {name=MSW model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
T {opens QB in pd; gate at vdd keeps cb below vdd - Vth} 50 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -150 0 0 {name=l9 lab=pdb}
C {lab_pin.sym} 40 -150 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=12 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 40 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=12 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {QB + QB2 = 24 emitters: 8 per unit of MB} 40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=bb}
C {lab_pin.sym} 200 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} 100 130 0 0 {name=R model=rppd spiceprefix=X body=vss w=3u l=42.6u b=0 m=1}
T {3.6 kOhm: V_T ln 8 at 15 uA} 120 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MPU model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {vbp to vdd in pd} 250 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -300 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 240 -300 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=MTC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {cb low in pd} 300 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -40 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 300 -40 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 1 {name=MD model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
T {start-up pull-down, ~50 uA} 390 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -120 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -40 0 0 {name=MTG model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
T {g low in pd} 500 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -40 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 500 -40 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 1 {name=MGP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 1 {name=MGN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
T {inverter, supplied from pdb} 430 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -360 0 0 {name=l21 lab=pdb}
C {lab_pin.sym} 560 -300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 560 -160 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
T {sense: quarter unit} 750 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -300 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 740 -300 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -120 0 0 {name=ML model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {holds QR's V_CE below vdd - Vth} 600 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -120 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 740 -120 0 1 {name=l27 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=2 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {replica: a quarter of QB} 740 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 0 0 0 {name=l28 lab=bb}
C {lab_pin.sym} 740 0 0 1 {name=l29 lab=vss}
C {sg13g2_pr/rppd.sym} 720 120 0 0 {name=RR model=rppd spiceprefix=X body=vss w=1u l=243u b=0 m=1}
T {5.7 x R at a third of QB's width: trips at 70 %} 740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -120 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=0.5u l=160u ng=1 m=1}
T {~0.1 uA: s low from zero current} 800 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -120 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -120 0 0 {name=MTS model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
T {s low in pd} 930 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -120 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 980 -120 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -340 0 0 {name=MV1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -250 0 0 {name=MV2 model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {lifts vcas with vbp during the start} 1000 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 -340 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1090 -340 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1090 -250 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 -340 0 0 {name=MC model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {unit: vcas shunt} 1260 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 -340 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1250 -340 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1150 -90 0 0 {name=R1 model=rhigh spiceprefix=X body=vss w=0.5u l=123u b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1150 90 0 0 {name=R2 model=rhigh spiceprefix=X body=vss w=0.5u l=420u b=0 m=1}
T {Vbe multiplier: vcas ~ Vbe + 0.4 V} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1210 0 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1250 0 0 1 {name=l39 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 60 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {PTAT sink: flattens vcas over temperature} 880 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 60 0 0 {name=l40 lab=bb}
C {lab_pin.sym} 1080 60 0 1 {name=l41 lab=vss}
C {sg13g2_pr/rhigh.sym} 1060 160 0 0 {name=RP model=rhigh spiceprefix=X body=vss w=0.5u l=30u b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -100 0 0 {name=MTV model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {vcas low in pd} 1390 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -100 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 1380 -100 0 1 {name=l43 lab=vss}
C {lab_wire.sym} -120 0 0 0 {name=l44 lab=bb}
C {lab_wire.sym} 100 -70 0 0 {name=l45 lab=cb}
C {lab_wire.sym} 60 60 0 0 {name=l46 lab=eb}
C {lab_wire.sym} 530 -230 0 0 {name=l47 lab=g}
C {lab_wire.sym} 680 -230 0 0 {name=l48 lab=s}
C {lab_wire.sym} 720 -60 0 0 {name=l49 lab=cr}
C {lab_wire.sym} 720 60 0 0 {name=l50 lab=er}
C {lab_wire.sym} 1100 30 0 0 {name=l51 lab=nb}
C {lab_wire.sym} 1060 110 0 0 {name=l52 lab=ep}
C {lab_wire.sym} 1070 -295 0 0 {name=l53 lab=nv}
