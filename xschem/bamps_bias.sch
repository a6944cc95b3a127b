v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT bias core} -1280 -600 0 0 0.4 0.4 {}
T {Self-heating is off in every npn13G2 (selft=0). Their P*rth stays below 0.1 K, and with it on the operating point stalls.} -1280 -540 0 0 0.2 0.2 {}
T {The start-up trips when the sense copy MS outruns QR, at about 70 % of the core current at every corner. QR is a quarter copy of QB and QB2 with a 1.43 times larger emitter drop, so the threshold tracks the PTAT current.} -1280 -515 0 0 0.2 0.2 {}
N -1280 -400 1240 -400 {lab=vdd}
N -1280 400 1240 400 {lab=vss}
N -1160 -330 -1160 -400 {lab=vdd}
N -1160 -300 -1140 -300 {lab=vdd}
N -1140 -300 -1140 -350 {lab=vdd}
N -1140 -350 -1160 -350 {lab=vdd}
N -1200 -300 -1200 -230 {lab=pd}
N -1200 -230 -1200 -160 {lab=pd}
N -1280 -230 -1200 -230 {lab=pd}
N -1160 -270 -1160 -230 {lab=pdb}
N -1160 -230 -1160 -190 {lab=pdb}
N -1160 -230 -1100 -230 {lab=pdb}
N -1160 -130 -1160 400 {lab=vss}
N -1160 -160 -1140 -160 {lab=vss}
N -1140 -160 -1140 -110 {lab=vss}
N -1140 -110 -1160 -110 {lab=vss}
N -920 -330 -920 -400 {lab=vdd}
N -920 -300 -940 -300 {lab=vdd}
N -940 -300 -940 -350 {lab=vdd}
N -940 -350 -920 -350 {lab=vdd}
N -880 -300 -620 -300 {lab=vbp}
N -620 -300 -580 -300 {lab=vbp}
N -540 -330 -540 -400 {lab=vdd}
N -540 -300 -520 -300 {lab=vdd}
N -520 -300 -520 -350 {lab=vdd}
N -520 -350 -540 -350 {lab=vdd}
N -540 -270 -540 -240 {lab=vbp}
N -540 -240 -540 -210 {lab=vbp}
N -540 -210 -540 -180 {lab=vbp}
N -540 -240 -620 -240 {lab=vbp}
N -620 -240 -620 -300 {lab=vbp}
N -540 -150 -480 -150 {lab=vss}
N -540 -120 -540 -20 {lab=cb}
N -540 -20 -540 10 {lab=cb}
N -740 -20 -540 -20 {lab=cb}
N -740 -20 -740 10 {lab=cb}
N -540 -20 -340 -20 {lab=cb}
N -340 -20 -340 10 {lab=cb}
N -540 40 -490 40 {lab=vss}
N -740 40 -790 40 {lab=vss}
N -700 40 -640 40 {lab=bb}
N -640 40 -580 40 {lab=bb}
N -540 70 -540 100 {lab=eb}
N -740 70 -740 100 {lab=eb}
N -740 100 -540 100 {lab=eb}
N -540 100 -540 130 {lab=eb}
N -540 190 -540 400 {lab=vss}
N -920 -270 -920 -20 {lab=bb}
N -920 -20 -920 10 {lab=bb}
N -920 -20 -860 -20 {lab=bb}
N -860 -20 -860 40 {lab=bb}
N -880 40 -860 40 {lab=bb}
N -860 40 -860 130 {lab=bb}
N -860 130 -640 130 {lab=bb}
N -640 130 -640 40 {lab=bb}
N -640 130 -640 210 {lab=bb}
N -920 40 -970 40 {lab=vss}
N -920 70 -920 400 {lab=vss}
N -640 270 -640 400 {lab=vss}
N -640 240 -620 240 {lab=vss}
N -620 240 -620 290 {lab=vss}
N -620 290 -640 290 {lab=vss}
N -380 -330 -380 -400 {lab=vdd}
N -380 -300 -360 -300 {lab=vdd}
N -360 -300 -360 -350 {lab=vdd}
N -360 -350 -380 -350 {lab=vdd}
N -380 -270 -380 -210 {lab=vbp}
N -540 -210 -380 -210 {lab=vbp}
N -380 -210 -240 -210 {lab=vbp}
N -240 -210 -160 -210 {lab=vbp}
N -240 -210 -240 -130 {lab=vbp}
N -240 -70 -240 400 {lab=vss}
N -240 -100 -220 -100 {lab=vss}
N -220 -100 -220 -50 {lab=vss}
N -220 -50 -240 -50 {lab=vss}
N -340 70 -340 400 {lab=vss}
N -340 40 -320 40 {lab=vss}
N -320 40 -320 90 {lab=vss}
N -320 90 -340 90 {lab=vss}
N 20 -330 20 -400 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 40 -350 {lab=vdd}
N 40 -350 20 -350 {lab=vdd}
N 20 -270 20 -200 {lab=s}
N 20 -200 20 10 {lab=s}
N 20 40 80 40 {lab=vss}
N 20 70 20 130 {lab=cr}
N 20 160 70 160 {lab=vss}
N 20 190 20 220 {lab=er}
N 20 280 20 400 {lab=vss}
N 20 -200 140 -200 {lab=s}
N 140 -200 260 -200 {lab=s}
N 260 -200 360 -200 {lab=s}
N 140 -130 140 -200 {lab=s}
N 140 -70 140 400 {lab=vss}
N 140 -100 160 -100 {lab=vss}
N 160 -100 160 -50 {lab=vss}
N 160 -50 140 -50 {lab=vss}
N 260 -130 260 -200 {lab=s}
N 260 -70 260 400 {lab=vss}
N 260 -100 280 -100 {lab=vss}
N 280 -100 280 -50 {lab=vss}
N 280 -50 260 -50 {lab=vss}
N 400 -310 400 -340 {lab=pdb}
N 400 -280 460 -280 {lab=vdd}
N 360 -280 360 -200 {lab=s}
N 360 -200 360 -120 {lab=s}
N 400 -250 400 -200 {lab=g}
N 400 -200 400 -150 {lab=g}
N 400 -200 580 -200 {lab=g}
N 580 -200 580 -130 {lab=g}
N 400 -90 400 400 {lab=vss}
N 400 -120 420 -120 {lab=vss}
N 420 -120 420 -70 {lab=vss}
N 420 -70 400 -70 {lab=vss}
N 580 -70 580 400 {lab=vss}
N 580 -100 600 -100 {lab=vss}
N 600 -100 600 -50 {lab=vss}
N 600 -50 580 -50 {lab=vss}
N 700 -350 700 -400 {lab=vdd}
N 700 -320 720 -320 {lab=vdd}
N 720 -320 720 -370 {lab=vdd}
N 720 -370 700 -370 {lab=vdd}
N 700 -290 700 -230 {lab=nv}
N 700 -200 760 -200 {lab=vdd}
N 700 -170 700 -120 {lab=vcas}
N 880 -350 880 -400 {lab=vdd}
N 880 -320 900 -320 {lab=vdd}
N 900 -320 900 -370 {lab=vdd}
N 900 -370 880 -370 {lab=vdd}
N 880 -290 880 -120 {lab=vcas}
N 700 -120 740 -120 {lab=vcas}
N 740 -120 800 -120 {lab=vcas}
N 740 -120 740 -70 {lab=vcas}
N 800 -120 880 -120 {lab=vcas}
N 880 -120 1000 -120 {lab=vcas}
N 1000 -120 1160 -120 {lab=vcas}
N 1160 -120 1240 -120 {lab=vcas}
N 800 -120 800 -70 {lab=vcas}
N 1000 -120 1000 -20 {lab=vcas}
N 800 -10 800 10 {lab=nb}
N 800 10 800 30 {lab=nb}
N 800 10 960 10 {lab=nb}
N 660 10 740 10 {lab=nb}
N 740 10 800 10 {lab=nb}
N 740 -10 740 10 {lab=nb}
N 660 10 660 90 {lab=nb}
N 800 90 800 400 {lab=vss}
N 1000 40 1000 400 {lab=vss}
N 1000 10 1050 10 {lab=vss}
N 660 150 660 180 {lab=ep}
N 660 240 660 400 {lab=vss}
N 660 120 710 120 {lab=vss}
N 1160 -120 1160 10 {lab=vcas}
N 1160 70 1160 400 {lab=vss}
N 1160 40 1180 40 {lab=vss}
N 1180 40 1180 90 {lab=vss}
N 1180 90 1160 90 {lab=vss}
C {iopin.sym} -1280 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1280 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -1280 -230 0 1 {name=p3 lab=pd}
C {iopin.sym} -160 -210 0 0 {name=p4 lab=vbp}
C {iopin.sym} 1240 -120 0 0 {name=p5 lab=vcas}
T {pd inverter} -1240 -260 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1180 -300 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1180 -160 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -1100 -230 0 1 {name=l1 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -300 0 1 {name=MA model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {one unit, QA at 5 uA} -1060 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -300 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {one unit, 5 uA} -520 -260 0 0 0.2 0.2 {}
C {lab_wire.sym} -700 -300 0 0 {name=l2 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -150 2 1 {name=MSW model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} -580 -150 0 0 {name=l3 lab=pdb}
C {lab_pin.sym} -480 -150 0 1 {name=l4 lab=vss}
T {opens QB in pd, holds} -520 -100 0 0 0.2 0.2 {}
T {cb below vdd - Vth} -520 -80 0 0 0.2 0.2 {}
C {lab_wire.sym} -640 -20 0 0 {name=l5 lab=cb}
C {sg13g2_pr/npn13G2.sym} -900 40 0 1 {name=QA model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -970 40 0 0 {name=l6 lab=vss}
T {one emitter} -1010 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -720 40 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=4 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -790 40 0 0 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} -560 40 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=4 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -490 40 0 1 {name=l8 lab=vss}
T {QB + QB2: 8 emitters,} -730 -80 0 0 0.2 0.2 {}
T {8 per unit of MB} -730 -60 0 0 0.2 0.2 {}
C {lab_wire.sym} -840 130 0 0 {name=l9 lab=bb}
C {lab_wire.sym} -600 100 0 0 {name=l10 lab=eb}
C {sg13g2_pr/rppd.sym} -540 160 0 0 {name=R model=rppd spiceprefix=X body=vss w=3u l=127.8u b=0 m=1 value=11.1k}
T {V_T ln 8 at 5 uA} -525 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 240 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -680 240 0 0 {name=l11 lab=pd}
T {pd: bb low} -610 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=MPU model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -420 -300 0 0 {name=l12 lab=pdb}
T {pd: vbp high} -370 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -100 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} -280 -100 0 0 {name=l13 lab=g}
T {start-up pull-down,} -230 -40 0 0 0.2 0.2 {}
T {about 40 uA at tt} -230 -20 0 0 0.2 0.2 {}
T {2 um: core starts in 0.38 us} -230 0 0 0 0.2 0.2 {}
T {at ss, 1.4 V, 85 C} -230 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 40 0 0 {name=MTC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -380 40 0 0 {name=l14 lab=pd}
T {pd: cb low} -330 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=vbp}
T {sense copy, a quarter unit} 50 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 80 -200 0 0 {name=l16 lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=ML model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -20 40 0 0 {name=l17 lab=pdb}
C {lab_pin.sym} 80 40 0 1 {name=l18 lab=vss}
T {holds QR's V_CE} 50 -20 0 0 0.2 0.2 {}
T {below vdd - Vth} 50 0 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 100 3 0 {name=l19 lab=cr}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=2 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -20 160 0 0 {name=l20 lab=bb}
C {lab_pin.sym} 70 160 0 1 {name=l21 lab=vss}
T {replica, a quarter of QB and QB2} 110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 250 0 0 {name=RR model=rppd spiceprefix=X body=vss w=1u l=243u b=0 m=1 value=62.9k}
T {5.7 R at a third of QB's width:} 35 295 0 0 0.2 0.2 {}
T {trips at 70 % of the core current} 35 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -100 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=0.5u l=160u ng=1 m=1}
C {lab_pin.sym} 100 -100 0 0 {name=l22 lab=vdd}
T {about 0.1 uA: s low} 170 -40 0 0 0.2 0.2 {}
T {from zero current} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -100 0 0 {name=MTS model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 220 -100 0 0 {name=l23 lab=pd}
T {pd: s low} 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 0 {name=MGP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 400 -340 0 1 {name=l24 lab=pdb}
C {lab_pin.sym} 460 -280 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -120 0 0 {name=MGN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
T {inverter supplied from pdb} 300 -380 0 0 0.2 0.2 {}
C {lab_wire.sym} 540 -200 0 0 {name=l26 lab=g}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=MTG model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 540 -100 0 0 {name=l27 lab=pd}
T {pd: g low} 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -320 0 0 {name=MV1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 660 -320 0 0 {name=l28 lab=pd}
C {lab_wire.sym} 700 -260 3 0 {name=l29 lab=nv}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=MV2 model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 660 -200 0 0 {name=l30 lab=s}
C {lab_pin.sym} 760 -200 0 1 {name=l31 lab=vdd}
T {lifts vcas with vbp} 560 -270 0 0 0.2 0.2 {}
T {during the start} 560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -320 0 0 {name=MC model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=4}
C {lab_pin.sym} 840 -320 0 0 {name=l32 lab=vbp}
T {four units: QS keeps sinking while slices draw Q2 base current} 910 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -40 0 0 {name=R1 model=rhigh spiceprefix=X body=vss w=0.5u l=107u b=0 m=1 value=317k}
C {sg13g2_pr/cap_cmim.sym} 740 -40 0 1 {name=CFF model=cap_cmim spiceprefix=X w=11.5u l=11.5u m=1}
T {CFF, 200 fF: nb follows a step of vcas,} 910 -210 0 0 0.2 0.2 {}
T {so QS clamps the line at once} 910 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 60 0 0 {name=R2 model=rhigh spiceprefix=X body=vss w=0.5u l=420u b=0 m=1 value=1.24M}
C {lab_wire.sym} 900 10 0 0 {name=l33 lab=nb}
C {sg13g2_pr/npn13G2.sym} 980 10 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1050 10 0 1 {name=l34 lab=vss}
T {Vbe multiplier:} 1020 -90 0 0 0.2 0.2 {}
T {vcas near Vbe + 0.4 V} 1020 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 120 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 120 0 0 {name=l35 lab=bb}
C {lab_pin.sym} 710 120 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rhigh.sym} 660 210 0 0 {name=RP model=rhigh spiceprefix=X body=vss w=0.5u l=30u b=0 m=1 value=89.0k}
T {PTAT sink: flattens} 675 255 0 0 0.2 0.2 {}
T {vcas over temperature} 675 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 40 0 0 {name=MTV model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1120 40 0 0 {name=l37 lab=pd}
T {pd: vcas low} 1190 100 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 205 3 0 {name=l38 lab=er}
C {lab_wire.sym} 660 165 3 0 {name=l39 lab=ep}
