v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-mode shaper: iin (node A) is integrated on C_A (C1 and the gates of MD, MM) against the diode MD, tau2 = C_A/gm(MD).} -400 -900 0 0 0.3 0.3 {}
T {MD and MM run in strong inversion; MBP takes the copy of the code current off at mm, below the cascode MC, so that P sees only MC.} -400 -860 0 0 0.3 0.3 {}
T {MP then carries the pedestal (PED, into A only) and the signal; MSH = 2 MP drives R2 at sh through the cascode MSC.} -400 -820 0 0 0.3 0.3 {}
T {Trim: the reference (2 + b0 + 2 b1) units times (1 + 3 b2) sets the code current in MBA and MBP (code 0..7: 2..20 units).} -400 -780 0 0 0.3 0.3 {}
T {Beta replica: QR at Q1 density, base current x25, filtered, sunk at A as 10 I_b by MS.} -400 -740 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 1 {name=p0 lab=vdd}
C {iopin.sym} -700 -460 0 1 {name=p1 lab=vss}
C {iopin.sym} -700 -420 0 1 {name=p2 lab=iin}
C {iopin.sym} -700 -380 0 1 {name=p3 lab=sh}
C {iopin.sym} -700 -340 0 1 {name=p4 lab=vbp}
C {iopin.sym} -700 -300 0 1 {name=p5 lab=t0}
C {iopin.sym} -700 -260 0 1 {name=p6 lab=t1}
C {iopin.sym} -700 -220 0 1 {name=p7 lab=t2}
C {iopin.sym} -700 -180 0 1 {name=p8 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -760 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -640 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N -280 -730 -280 -670 {}
N -320 -760 -320 -640 {}
C {lab_pin.sym} -280 -790 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -280 -760 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -280 -610 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -280 -640 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -320 -700 0 0 {name=l13 lab=pd}
N -320 -700 -320 -760 {}
C {lab_pin.sym} -280 -700 0 1 {name=l14 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -760 0 0 {name=MI0P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -640 0 0 {name=MI0N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N -80 -730 -80 -670 {}
N -120 -760 -120 -640 {}
C {lab_pin.sym} -80 -790 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -760 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -80 -610 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -80 -640 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -120 -700 0 0 {name=l19 lab=t0}
N -120 -700 -120 -760 {}
C {lab_pin.sym} -80 -700 0 1 {name=l20 lab=tb0}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -760 0 0 {name=MI1P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -640 0 0 {name=MI1N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N 120 -730 120 -670 {}
N 80 -760 80 -640 {}
C {lab_pin.sym} 120 -790 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -760 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 120 -610 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 -640 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 80 -700 0 0 {name=l25 lab=t1}
N 80 -700 80 -760 {}
C {lab_pin.sym} 120 -700 0 1 {name=l26 lab=tb1}
T {pd and bit inverters (static)} -320 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -380 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=192u b=0 m=1}
T {RB 100k: vbp low-pass (DR2)} -255 -388 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} -300 -260 0 0 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
T {CB 0.3 pF to vdd} -255 -268 0 0 0.16 0.16 {}
N -300 -350 -300 -290 {}
C {lab_pin.sym} -300 -410 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} -300 -230 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -310 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: vbpf high} -155 -318 0 0 0.16 0.16 {}
C {lab_pin.sym} -220 -310 0 0 {name=l29 lab=pdb}
C {lab_pin.sym} -180 -340 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -180 -310 0 1 {name=l31 lab=vdd}
N -180 -280 -180 -290 {}
N -180 -290 -300 -290 {}
C {lab_wire.sym} -300 -290 0 0 {name=l32 lab=vbpf}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=RF model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=2}
T {2 units, 0.55 uA each} 45 -408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=SRF model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N 20 -370 20 -310 {}
C {lab_wire.sym} 20 -340 0 0 {name=l33 lab=srf}
C {lab_pin.sym} -20 -400 0 0 {name=l34 lab=vbpf}
C {lab_pin.sym} -20 -280 0 0 {name=l35 lab=pd}
C {lab_pin.sym} 20 -430 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 -280 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -400 0 0 {name=R0 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
T {1 unit} 205 -408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -280 0 0 {name=SR0 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N 180 -370 180 -310 {}
C {lab_wire.sym} 180 -340 0 0 {name=l39 lab=sr0}
C {lab_pin.sym} 140 -400 0 0 {name=l40 lab=vbpf}
C {lab_pin.sym} 140 -280 0 0 {name=l41 lab=tb0}
C {lab_pin.sym} 180 -430 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 180 -400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 180 -280 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -400 0 0 {name=R1 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=2}
T {2 units} 365 -408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -280 0 0 {name=SR1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=2}
N 340 -370 340 -310 {}
C {lab_wire.sym} 340 -340 0 0 {name=l45 lab=sr1}
C {lab_pin.sym} 300 -400 0 0 {name=l46 lab=vbpf}
C {lab_pin.sym} 300 -280 0 0 {name=l47 lab=tb1}
C {lab_pin.sym} 340 -430 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 340 -400 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 340 -280 0 1 {name=l50 lab=vdd}
N 20 -250 20 -200 {}
N 20 -200 340 -200 {}
N 340 -200 340 -250 {}
N 180 -250 180 -200 {}
C {lab_wire.sym} 60 -200 0 0 {name=l51 lab=nr}
T {trim reference: 2 + b0 + 2 b1 units} -20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 1 {name=NR model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {NR: reference diode} 227 -108 0 0 0.16 0.16 {}
N 340 -200 380 -200 {}
N 380 -200 380 -130 {}
N 380 -130 380 -150 {}
N 380 -150 440 -150 {}
N 440 -150 440 -100 {}
N 440 -100 420 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MTN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N 320 -130 320 -150 {}
N 320 -150 380 -150 {}
C {lab_pin.sym} 280 -100 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 320 -70 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 -100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=NM model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=4}
T {NM: x4} 565 -108 0 0 0.16 0.16 {}
N 420 -100 500 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=NM2 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=12}
T {NM2: x12 on b2} 745 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 0 {name=SN2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=12}
N 720 -130 720 -70 {}
C {lab_wire.sym} 720 -100 0 0 {name=l57 lab=sn2}
N 500 -100 500 -40 {}
N 500 -40 680 -40 {}
C {lab_pin.sym} 680 -160 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 540 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 720 -10 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 720 -40 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 -160 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -280 0 1 {name=PC model=sg13_hv_pmos spiceprefix=X w=14u l=3.5u ng=1 m=4}
T {PC = MBA: slews vcf in 0.3 us} 300 -288 0 0 0.16 0.16 {}
N 520 -250 540 -250 {}
N 540 -250 540 -130 {}
N 720 -190 720 -220 {}
N 720 -220 540 -220 {}
N 520 -250 520 -230 {}
N 520 -230 580 -230 {}
N 580 -230 580 -280 {}
N 580 -280 560 -280 {}
C {lab_pin.sym} 520 -310 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 520 -280 0 1 {name=l65 lab=vdd}
C {lab_wire.sym} 540 -240 0 0 {name=l66 lab=vc}
C {sg13g2_pr/rppd.sym} 640 -340 0 0 {name=RC model=rppd spiceprefix=X body=vss w=0.5u l=200u b=0 m=1}
T {RC 100k} 685 -348 0 0 0.16 0.16 {}
N 560 -280 640 -280 {}
N 640 -280 640 -310 {}
C {sg13g2_pr/cap_cmim.sym} 800 -430 0 0 {name=CC model=cap_cmim spiceprefix=X w=10u l=10u m=1}
T {CC 0.15 pF: code-current filter} 845 -438 0 0 0.16 0.16 {}
N 640 -370 640 -460 {}
N 640 -460 800 -460 {}
C {lab_pin.sym} 800 -400 0 1 {name=l67 lab=vdd}
C {lab_wire.sym} 700 -460 0 0 {name=l68 lab=vcf}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -540 0 0 {name=MPC model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: vcf high} 985 -548 0 0 0.16 0.16 {}
N 960 -510 960 -460 {}
N 960 -460 800 -460 {}
C {lab_pin.sym} 920 -540 0 0 {name=l69 lab=pdb}
C {lab_pin.sym} 960 -570 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 960 -540 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MBA model=sg13_hv_pmos spiceprefix=X w=14u l=3.5u ng=1 m=4}
T {MBA: 4 PC, code current into A} 1245 -408 0 0 0.16 0.16 {}
N 960 -460 1100 -460 {}
N 1100 -460 1100 -400 {}
N 1100 -400 1180 -400 {}
C {lab_pin.sym} 1220 -430 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=PED model=sg13_hv_pmos spiceprefix=X w=1u l=9u ng=1 m=8}
T {PED: pedestal 2.2 uA, A only; keeps P fast} 1445 -408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -280 0 0 {name=SPED model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
N 1420 -370 1420 -310 {}
C {lab_wire.sym} 1420 -340 0 0 {name=l74 lab=sped}
C {lab_pin.sym} 1380 -400 0 0 {name=l75 lab=vbpf}
C {lab_pin.sym} 1380 -280 0 0 {name=l76 lab=pd}
C {lab_pin.sym} 1420 -430 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1420 -280 0 1 {name=l79 lab=vdd}
N 1220 -370 1220 -200 {}
N 1220 -200 1420 -200 {}
N 1420 -200 1420 -250 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=MCD model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
T {MCD: cascode, V_DS(MD) near V_DS(MM)} 1245 -88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 80 0 1 {name=MD model=sg13_hv_nmos spiceprefix=X w=24u l=5u ng=1 m=1}
T {MD: diode, V_ov 0.25 V at code 3, 120 um2} 936 72 0 0 0.16 0.16 {}
N 1220 -370 1220 -110 {}
N 1220 -50 1220 50 {}
N 1220 50 1180 50 {}
C {lab_wire.sym} 1220 30 0 0 {name=l80 lab=dd}
N 1220 80 1260 80 {}
N 1260 80 1260 -200 {}
C {lab_pin.sym} 1180 110 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1180 80 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 -80 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1180 -80 0 0 {name=l84 lab=vcn}
C {sg13g2_pr/cap_cmim.sym} 1100 60 0 0 {name=C1 model=cap_cmim spiceprefix=X w=17u l=17u m=1}
T {C1 0.45 pF: sets tau2 with MD} 960 100 0 0 0.2 0.2 {}
N 1100 30 1100 -200 {}
N 1100 -200 1220 -200 {}
C {lab_pin.sym} 1100 90 0 1 {name=l85 lab=vss}
C {lab_wire.sym} 1300 -200 0 0 {name=l86 lab=iin}
C {lab_pin.sym} 1220 -200 0 0 {name=l87 lab=iin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -80 0 0 {name=MTA model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: A low} 1585 -88 0 0 0.16 0.16 {}
N 1560 -110 1560 -200 {}
N 1560 -200 1420 -200 {}
C {lab_pin.sym} 1520 -80 0 0 {name=l88 lab=pd}
C {lab_pin.sym} 1560 -50 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1560 -80 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -80 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=10}
T {MS: 2 MDR, sinks 10 I_b} 1745 -88 0 0 0.16 0.16 {}
N 1720 -110 1720 -200 {}
N 1720 -200 1560 -200 {}
C {lab_pin.sym} 1680 -80 0 0 {name=l91 lab=y}
C {lab_pin.sym} 1720 -50 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1720 -80 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 80 0 0 {name=MM model=sg13_hv_nmos spiceprefix=X w=24u l=5u ng=1 m=1}
T {MM: = MD} 1345 72 0 0 0.16 0.16 {}
N 1220 80 1260 80 {}
N 1260 80 1280 80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {MC: narrow, P - mm saturates it at 1.4 V} 1345 -30 0 0 0.16 0.16 {}
N 1320 -50 1320 50 {}
C {lab_wire.sym} 1320 30 0 0 {name=l94 lab=mm}
C {lab_pin.sym} 1280 -80 0 0 {name=l95 lab=vcn}
C {lab_pin.sym} 1320 110 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1320 80 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1320 -80 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MTD model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1020 230 0 1 {name=l99 lab=dd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MTM model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
T {pd: dd, mm low} 1445 252 0 0 0.16 0.16 {}
N 1420 230 1420 180 {}
N 1420 180 1340 180 {}
N 1340 180 1340 40 {}
N 1340 40 1320 40 {}
C {lab_pin.sym} 980 260 0 0 {name=l100 lab=pd}
C {lab_pin.sym} 1020 290 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1380 260 0 0 {name=l103 lab=pd}
C {lab_pin.sym} 1420 290 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1420 260 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=VCS model=sg13_hv_pmos spiceprefix=X w=1u l=6u ng=1 m=1}
T {VCS: 0.3 uA} 1945 -408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -280 0 0 {name=VCW model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -60 0 0 {name=VCD model=sg13_hv_nmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
T {VCD: vcn ~ 1.2 V} 1945 -68 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -60 0 0 {name=VCT model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: vcn low} 2105 -68 0 0 0.16 0.16 {}
N 1920 -370 1920 -310 {}
C {lab_wire.sym} 1920 -340 0 0 {name=l106 lab=svc}
N 1920 -250 1920 -90 {}
N 1920 -90 1920 -120 {}
N 1920 -120 1860 -120 {}
N 1860 -120 1860 -60 {}
N 1860 -60 1880 -60 {}
N 2080 -90 2080 -120 {}
N 2080 -120 1920 -120 {}
C {lab_wire.sym} 1920 -200 0 0 {name=l107 lab=vcn}
C {lab_pin.sym} 1880 -400 0 0 {name=l108 lab=vbpf}
C {lab_pin.sym} 1880 -280 0 0 {name=l109 lab=pd}
C {lab_pin.sym} 2040 -60 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 1920 -430 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1920 -400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1920 -280 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1920 -30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1920 -60 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2080 -30 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2080 -60 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=MBP model=sg13_hv_pmos spiceprefix=X w=14u l=3.5u ng=1 m=4}
T {MBP: = MBA, code copy taken off at mm} 2345 -408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -280 0 0 {name=MBC model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=1 m=1}
T {MBC: gate at vss, saturated at mm, off P} 2345 -288 0 0 0.16 0.16 {}
N 2320 -370 2320 -310 {}
C {lab_wire.sym} 2320 -340 0 0 {name=l118 lab=sbp}
C {lab_pin.sym} 2280 -400 0 0 {name=l119 lab=vcf}
C {lab_pin.sym} 2280 -280 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2320 -430 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2320 -400 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2320 -280 0 1 {name=l123 lab=vdd}
N 2320 -250 2320 -220 {}
C {lab_pin.sym} 2320 -220 0 1 {name=l168 lab=mm}
N 2480 -160 1320 -160 {}
N 1320 -160 1320 -110 {}
C {lab_wire.sym} 2400 -160 0 0 {name=l124 lab=p}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -280 0 1 {name=MP model=sg13_hv_pmos spiceprefix=X w=3u l=0.8u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -280 0 0 {name=MSH model=sg13_hv_pmos spiceprefix=X w=3u l=0.8u ng=1 m=2}
T {MSH: 2 MP} 2685 -288 0 0 0.16 0.16 {}
T {MP: P diode} 2380 -240 0 0 0.2 0.2 {}
N 2480 -250 2480 -160 {}
N 2480 -250 2480 -220 {}
N 2480 -220 2540 -220 {}
N 2540 -220 2540 -280 {}
N 2540 -280 2520 -280 {}
N 2520 -280 2620 -280 {}
C {lab_pin.sym} 2480 -310 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2480 -280 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2660 -310 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2660 -280 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -520 0 0 {name=MPP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: P high} 2545 -528 0 0 0.16 0.16 {}
N 2520 -490 2520 -460 {}
N 2520 -460 2560 -460 {}
N 2560 -460 2560 -280 {}
C {lab_pin.sym} 2480 -520 0 0 {name=l129 lab=pdb}
C {lab_pin.sym} 2520 -550 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2520 -520 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/rppd.sym} 2660 -100 0 0 {name=R2 model=rppd spiceprefix=X body=vss w=0.5u l=80u b=0 m=1}
T {R2 42k: 2 R2 = 84k to sh} 2705 -108 0 0 0.16 0.16 {}
C {lab_pin.sym} 2660 -70 0 1 {name=l132 lab=vss}
N 2660 -250 2660 -190 {}
C {lab_wire.sym} 2660 -220 0 0 {name=l165 lab=shc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -160 0 0 {name=MSC model=sg13_hv_pmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
T {MSC: cascode, V_SD(MSH) near V_SG(MP)} 2685 -188 0 0 0.16 0.16 {}
C {lab_pin.sym} 2620 -160 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 2660 -160 0 1 {name=l167 lab=vdd}
N 2660 -130 2800 -130 {}
C {lab_pin.sym} 2800 -130 0 1 {name=l133 lab=sh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MRS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=4}
T {MRS: 20 uA into QR} 45 492 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {QR: Q1 density} 45 652 0 0 0.16 0.16 {}
N 20 530 20 630 {}
C {lab_wire.sym} 20 580 0 0 {name=l134 lab=cr}
C {lab_pin.sym} -20 500 0 0 {name=l135 lab=vbpf}
C {lab_pin.sym} 20 470 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l139 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 640 0 0 {name=CM model=cap_cmim spiceprefix=X w=3u l=3u m=1}
T {CM 14 fF: loop pole} -200 700 0 0 0.2 0.2 {}
N -60 610 20 610 {}
N -60 670 -60 660 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 500 0 0 {name=M6R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
T {M6R: base feed} -330 490 0 0 0.2 0.2 {}
N -140 530 -140 660 {}
N -140 660 -20 660 {}
C {lab_wire.sym} -100 660 0 0 {name=l140 lab=br}
C {lab_pin.sym} -140 470 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -140 500 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 500 0 1 {name=M5R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=25}
T {M5R = 25 M6R: 25 I_br} 120 390 0 0 0.2 0.2 {}
N -180 500 -180 440 {}
N -180 440 380 440 {}
N 300 440 300 500 {}
N 300 500 260 500 {}
N 220 530 220 560 {}
N 220 560 280 560 {}
N 280 560 280 500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 500 0 0 {name=M7R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=25}
T {M7R: = M5R, 0.8 uA} 525 492 0 0 0.16 0.16 {}
N 260 500 460 500 {}
C {lab_pin.sym} 220 470 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 500 470 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 500 500 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 340 0 0 {name=MT5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {pd: m5 high} 405 332 0 0 0.16 0.16 {}
N 380 370 380 440 {}
C {lab_pin.sym} 340 340 0 0 {name=l147 lab=pdb}
C {lab_pin.sym} 380 310 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 380 340 0 1 {name=l149 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 760 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {MNR: senses cr} 120 820 0 0 0.2 0.2 {}
N 220 530 220 730 {}
C {lab_wire.sym} 220 620 0 0 {name=l150 lab=m5}
N 180 760 120 760 {}
N 120 760 120 610 {}
N 120 610 20 610 {}
C {lab_pin.sym} 220 790 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 220 760 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 760 0 0 {name=MTC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
N 380 730 380 700 {}
N 380 700 120 700 {}
C {lab_pin.sym} 340 760 0 0 {name=l153 lab=pd}
C {lab_pin.sym} 380 790 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 380 760 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 760 0 0 {name=MDR model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=5}
T {MDR: output diode} 430 820 0 0 0.2 0.2 {}
N 500 530 500 730 {}
N 460 760 440 760 {}
N 440 760 440 700 {}
N 440 700 500 700 {}
C {lab_pin.sym} 500 790 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 500 760 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=PX1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 620 520 0 0 {name=l158 lab=pdb}
C {lab_pin.sym} 660 490 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 660 520 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 580 0 0 {name=PX2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
T {pd: x and y held near V_GS(MDR)} 685 572 0 0 0.16 0.16 {}
C {lab_pin.sym} 620 580 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 660 580 0 1 {name=l171 lab=vdd}
C {lab_wire.sym} 660 550 0 1 {name=l172 lab=spx}
N 660 610 660 640 {}
N 660 640 500 640 {}
C {lab_wire.sym} 580 640 0 0 {name=l161 lab=x}
C {sg13g2_pr/rppd.sym} 800 690 0 0 {name=RR model=rppd spiceprefix=X body=vss w=0.5u l=385u b=0 m=1}
T {RR 200k} 845 682 0 0 0.16 0.16 {}
N 800 660 800 640 {}
N 800 640 660 640 {}
C {sg13g2_pr/cap_cmim.sym} 800 810 0 0 {name=CR model=cap_cmim spiceprefix=X w=21u l=21u m=1}
T {CR 0.65 pF: replica filter} 845 802 0 0 0.16 0.16 {}
N 800 720 800 780 {}
C {lab_pin.sym} 800 840 0 1 {name=l162 lab=vss}
N 800 720 960 720 {}
C {lab_pin.sym} 960 720 0 1 {name=l163 lab=y}
C {lab_wire.sym} 880 720 0 0 {name=l164 lab=y}
