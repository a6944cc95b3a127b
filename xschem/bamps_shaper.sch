v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-mode shaper} -1200 -660 0 0 0.4 0.4 {}
T {Node A (iin) is integrated on C_A, that is C1 and the gates of MD and MM, against the diode MD: tau2 = C_A / gm(MD).} -1200 -600 0 0 0.2 0.2 {}
T {MBP takes the copy of the code current off at mm, below the cascode MC, so that MC and MP carry only the pedestal and the signal.} -1200 -580 0 0 0.2 0.2 {}
T {The code current is (2 + b0 + 2 b1)(1 + 3 b2) units of 0.55 uA: 2 to 20 units from code 0 to code 7.} -1200 -560 0 0 0.2 0.2 {}
T {signal path} -1100 -480 0 0 0.3 0.3 {}
T {beta replica} 1040 -480 0 0 0.3 0.3 {}
N -1200 -400 2440 -400 {lab=vdd}
N -1200 400 2440 400 {lab=vss}
N -1120 -100 -980 -100 {lab=iin}
N -980 -100 -840 -100 {lab=iin}
N -840 -100 -720 -100 {lab=iin}
N -720 -100 -440 -100 {lab=iin}
N -440 -100 -280 -100 {lab=iin}
N -280 -100 -120 -100 {lab=iin}
N -980 -100 -980 -30 {lab=iin}
N -980 30 -980 400 {lab=vss}
N -980 0 -960 0 {lab=vss}
N -960 0 -960 50 {lab=vss}
N -960 50 -980 50 {lab=vss}
N -840 -100 -840 -30 {lab=iin}
N -840 30 -840 400 {lab=vss}
N -840 0 -820 0 {lab=vss}
N -820 0 -820 50 {lab=vss}
N -820 50 -840 50 {lab=vss}
N -720 -100 -720 -30 {lab=iin}
N -720 30 -720 400 {lab=vss}
N -440 -330 -440 -400 {lab=vdd}
N -440 -300 -420 -300 {lab=vdd}
N -420 -300 -420 -350 {lab=vdd}
N -420 -350 -440 -350 {lab=vdd}
N -440 -270 -440 -100 {lab=iin}
N -280 -330 -280 -400 {lab=vdd}
N -280 -300 -260 -300 {lab=vdd}
N -260 -300 -260 -350 {lab=vdd}
N -260 -350 -280 -350 {lab=vdd}
N -280 -270 -280 -210 {lab=sped}
N -280 -180 -220 -180 {lab=vdd}
N -280 -150 -280 -100 {lab=iin}
N -440 -100 -440 -30 {lab=iin}
N -440 0 -500 0 {lab=vss}
N -440 30 -440 60 {lab=dd}
N -440 60 -440 90 {lab=dd}
N -440 60 -620 60 {lab=dd}
N -620 60 -620 190 {lab=dd}
N -440 150 -440 400 {lab=vss}
N -440 120 -460 120 {lab=vss}
N -460 120 -460 170 {lab=vss}
N -460 170 -440 170 {lab=vss}
N -620 250 -620 400 {lab=vss}
N -620 220 -600 220 {lab=vss}
N -600 220 -600 270 {lab=vss}
N -600 270 -620 270 {lab=vss}
N -120 -100 -120 120 {lab=iin}
N -400 120 -120 120 {lab=iin}
N -120 120 300 120 {lab=iin}
N -20 -330 -20 -400 {lab=vdd}
N -20 -300 0 -300 {lab=vdd}
N 0 -300 0 -350 {lab=vdd}
N 0 -350 -20 -350 {lab=vdd}
N -20 -270 -20 -210 {lab=sbp}
N -20 -180 40 -180 {lab=vdd}
N -20 -150 -20 60 {lab=mm}
N -20 60 340 60 {lab=mm}
N 180 -330 180 -400 {lab=vdd}
N 180 -300 160 -300 {lab=vdd}
N 160 -300 160 -350 {lab=vdd}
N 160 -350 180 -350 {lab=vdd}
N 180 -270 180 -200 {lab=p}
N 180 -200 340 -200 {lab=p}
N 340 -330 340 -400 {lab=vdd}
N 340 -300 320 -300 {lab=vdd}
N 320 -300 320 -350 {lab=vdd}
N 320 -350 340 -350 {lab=vdd}
N 340 -270 340 -240 {lab=p}
N 340 -240 340 -200 {lab=p}
N 340 -200 340 -30 {lab=p}
N 340 -240 420 -240 {lab=p}
N 420 -240 420 -300 {lab=p}
N 380 -300 420 -300 {lab=p}
N 420 -300 660 -300 {lab=p}
N 340 0 400 0 {lab=vss}
N 340 30 340 60 {lab=mm}
N 340 60 340 90 {lab=mm}
N 340 60 500 60 {lab=mm}
N 500 60 500 90 {lab=mm}
N 340 150 340 400 {lab=vss}
N 340 120 360 120 {lab=vss}
N 360 120 360 170 {lab=vss}
N 360 170 340 170 {lab=vss}
N 500 150 500 400 {lab=vss}
N 500 120 520 120 {lab=vss}
N 520 120 520 170 {lab=vss}
N 520 170 500 170 {lab=vss}
N 700 -330 700 -400 {lab=vdd}
N 700 -300 720 -300 {lab=vdd}
N 720 -300 720 -350 {lab=vdd}
N 720 -350 700 -350 {lab=vdd}
N 700 -270 700 -210 {lab=shc}
N 700 -180 760 -180 {lab=vdd}
N 700 -150 700 0 {lab=sh}
N 700 0 700 30 {lab=sh}
N 700 0 900 0 {lab=sh}
N 700 90 700 400 {lab=vss}
C {iopin.sym} -1200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1200 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -1120 -100 0 1 {name=p3 lab=iin}
C {iopin.sym} 900 0 0 0 {name=p4 lab=sh}
T {node A} -660 -125 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 0 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=10}
C {lab_pin.sym} -1020 0 0 0 {name=l1 lab=y}
T {2 MDR: sinks 10 I_b} -1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 0 0 0 {name=MTA model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} -880 0 0 0 {name=l2 lab=pd}
T {pd: A low} -830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -720 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=12u l=12u m=1}
T {0.22 pF: sets tau2 with MD} -705 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -300 0 0 {name=MBA model=sg13_hv_pmos spiceprefix=X w=14u l=3.5u ng=1 m=2}
C {lab_pin.sym} -480 -300 0 0 {name=l3 lab=vcf}
T {half of PC:} -620 -250 0 0 0.2 0.2 {}
T {code current into A} -620 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=PED model=sg13_hv_pmos spiceprefix=X w=1u l=9u ng=1 m=8}
C {lab_pin.sym} -320 -300 0 0 {name=l4 lab=vbpf}
C {lab_wire.sym} -280 -240 3 0 {name=l5 lab=sped}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -180 0 0 {name=SPED model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -320 -180 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -220 -180 0 1 {name=l7 lab=vdd}
T {pedestal 2.2 uA, into A only} -250 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 0 0 1 {name=MCD model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
C {lab_pin.sym} -400 0 0 1 {name=l8 lab=vcn}
C {lab_pin.sym} -500 0 0 0 {name=l9 lab=vss}
T {cascode: V_DS(MD)} -390 20 0 0 0.2 0.2 {}
T {near V_DS(MM)} -390 40 0 0 0.2 0.2 {}
C {lab_wire.sym} -520 60 0 0 {name=l10 lab=dd}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 120 0 1 {name=MD model=sg13_hv_nmos spiceprefix=X w=24u l=5u ng=1 m=1}
T {diode, strong inversion:} -390 190 0 0 0.2 0.2 {}
T {V_ov 0.25 V at code 3} -390 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 220 0 0 {name=MTD model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -660 220 0 0 {name=l11 lab=pd}
T {pd: dd low} -610 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -300 0 0 {name=MBP model=sg13_hv_pmos spiceprefix=X w=14u l=3.5u ng=1 m=2}
C {lab_pin.sym} -60 -300 0 0 {name=l12 lab=vcf}
T {size of MBA: the code} -200 -250 0 0 0.2 0.2 {}
T {copy, taken off at mm} -200 -230 0 0 0.2 0.2 {}
C {lab_wire.sym} -20 -240 3 0 {name=l13 lab=sbp}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -180 0 0 {name=MBC model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=1 m=1}
C {lab_pin.sym} -60 -180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 40 -180 0 1 {name=l15 lab=vdd}
T {gate at vss: saturated,} 0 -120 0 0 0.2 0.2 {}
T {drain on mm, off P} 0 -100 0 0 0.2 0.2 {}
C {lab_wire.sym} 120 60 0 0 {name=l16 lab=mm}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 1 {name=MPP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 220 -300 0 1 {name=l17 lab=pdb}
T {pd: P high} 190 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 1 {name=MP model=sg13_hv_pmos spiceprefix=X w=3u l=0.8u ng=1 m=1}
C {lab_wire.sym} 540 -300 0 0 {name=l18 lab=p}
T {P diode} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 300 0 0 0 {name=l19 lab=vcn}
C {lab_pin.sym} 400 0 0 1 {name=l20 lab=vss}
T {narrow: P - mm holds it} 170 -70 0 0 0.2 0.2 {}
T {saturated at 1.4 V} 170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=MM model=sg13_hv_nmos spiceprefix=X w=24u l=5u ng=1 m=1}
T {copy of MD} 370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=MTM model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 460 120 0 0 {name=l21 lab=pd}
T {pd: mm low} 530 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=MSH model=sg13_hv_pmos spiceprefix=X w=3u l=0.8u ng=1 m=2}
T {2 MP: gain 2 R2 from P} 730 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -240 3 0 {name=l22 lab=shc}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -180 0 0 {name=MSC model=sg13_hv_pmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 660 -180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 760 -180 0 1 {name=l24 lab=vdd}
T {cascode: V_SD(MSH)} 730 -130 0 0 0.2 0.2 {}
T {near V_SG(MP)} 730 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=R2 model=rppd spiceprefix=X body=vss w=0.5u l=80u b=0 m=1 value=41.2k}
T {2 R2 = 84k from P to sh} 715 105 0 0 0.2 0.2 {}
N 1080 130 1080 400 {lab=vss}
N 1080 100 1100 100 {lab=vss}
N 1100 100 1100 150 {lab=vss}
N 1100 150 1080 150 {lab=vss}
N 1260 -40 1080 -40 {lab=cr}
N 1080 -40 1080 70 {lab=cr}
N 1260 -330 1260 -400 {lab=vdd}
N 1260 -300 1280 -300 {lab=vdd}
N 1280 -300 1280 -350 {lab=vdd}
N 1280 -350 1260 -350 {lab=vdd}
N 1260 -270 1260 -120 {lab=cr}
N 1260 -120 1260 -40 {lab=cr}
N 1260 -40 1260 20 {lab=cr}
N 1260 20 1260 50 {lab=cr}
N 1260 110 1260 400 {lab=vss}
N 1260 80 1200 80 {lab=vss}
N 1260 -120 1340 -120 {lab=cr}
N 1340 -120 1340 -90 {lab=cr}
N 1340 -30 1340 0 {lab=br}
N 1340 0 1460 0 {lab=br}
N 1460 -330 1460 -400 {lab=vdd}
N 1460 -300 1440 -300 {lab=vdd}
N 1440 -300 1440 -350 {lab=vdd}
N 1440 -350 1460 -350 {lab=vdd}
N 1460 -270 1460 0 {lab=br}
N 1460 0 1460 80 {lab=br}
N 1460 80 1300 80 {lab=br}
N 1500 -300 1540 -300 {lab=m5}
N 1540 -300 1580 -300 {lab=m5}
N 1620 -330 1620 -400 {lab=vdd}
N 1620 -300 1640 -300 {lab=vdd}
N 1640 -300 1640 -350 {lab=vdd}
N 1640 -350 1620 -350 {lab=vdd}
N 1620 -270 1620 -240 {lab=m5}
N 1620 -240 1620 -200 {lab=m5}
N 1620 -200 1620 70 {lab=m5}
N 1620 -240 1540 -240 {lab=m5}
N 1540 -240 1540 -300 {lab=m5}
N 1620 130 1620 400 {lab=vss}
N 1620 100 1640 100 {lab=vss}
N 1640 100 1640 150 {lab=vss}
N 1640 150 1620 150 {lab=vss}
N 1260 20 1580 20 {lab=cr}
N 1580 20 1580 100 {lab=cr}
N 1840 -330 1840 -400 {lab=vdd}
N 1840 -300 1820 -300 {lab=vdd}
N 1820 -300 1820 -350 {lab=vdd}
N 1820 -350 1840 -350 {lab=vdd}
N 1840 -270 1840 -200 {lab=m5}
N 1620 -200 1840 -200 {lab=m5}
N 1840 -200 1940 -200 {lab=m5}
N 1940 -200 1940 -300 {lab=m5}
N 1940 -300 1980 -300 {lab=m5}
N 2020 -330 2020 -400 {lab=vdd}
N 2020 -300 2040 -300 {lab=vdd}
N 2040 -300 2040 -350 {lab=vdd}
N 2040 -350 2020 -350 {lab=vdd}
N 2020 -270 2020 -100 {lab=x}
N 2020 -100 2020 40 {lab=x}
N 2020 40 2020 70 {lab=x}
N 2020 40 1960 40 {lab=x}
N 1960 40 1960 100 {lab=x}
N 1960 100 1980 100 {lab=x}
N 2020 130 2020 400 {lab=vss}
N 2020 100 2040 100 {lab=vss}
N 2040 100 2040 150 {lab=vss}
N 2040 150 2020 150 {lab=vss}
N 2180 -330 2180 -400 {lab=vdd}
N 2180 -300 2200 -300 {lab=vdd}
N 2200 -300 2200 -350 {lab=vdd}
N 2200 -350 2180 -350 {lab=vdd}
N 2180 -270 2180 -210 {lab=spx}
N 2180 -180 2240 -180 {lab=vdd}
N 2180 -150 2180 -100 {lab=x}
N 2020 -100 2180 -100 {lab=x}
N 2180 -100 2300 -100 {lab=x}
N 2300 -100 2300 -70 {lab=x}
N 2300 -10 2300 5 {lab=y}
N 2300 5 2300 20 {lab=y}
N 2300 5 2240 5 {lab=y}
N 2300 80 2300 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 100 0 0 {name=MTC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1040 100 0 0 {name=l30 lab=pd}
T {pd: cr low} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 0 {name=MRS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=4}
C {lab_pin.sym} 1220 -300 0 0 {name=l31 lab=vbpf}
T {20 uA into QR} 1290 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 1160 -40 0 0 {name=l32 lab=cr}
C {sg13g2_pr/npn13G2.sym} 1280 80 0 1 {name=QR model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1200 80 0 0 {name=l33 lab=vss}
T {Q1 density} 1160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -60 0 0 {name=CM model=cap_cmim spiceprefix=X w=3u l=3u m=1}
T {14 fF: loop pole} 1355 -25 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 80 0 0 {name=l34 lab=br}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -300 0 1 {name=M6R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
T {base feed} 1470 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M5R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=25}
T {25 M6R: carries 25 I_b} 1630 -180 0 0 0.2 0.2 {}
C {lab_wire.sym} 1690 -200 0 0 {name=l35 lab=m5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {senses cr} 1650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -300 0 1 {name=MT5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1880 -300 0 1 {name=l36 lab=pdb}
T {pd: m5 high} 1850 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=M7R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=25}
T {= M5R} 2050 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MDR model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=5}
T {output diode} 2050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -300 0 0 {name=PX1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2140 -300 0 0 {name=l37 lab=pdb}
C {lab_wire.sym} 2180 -240 3 0 {name=l38 lab=spx}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -180 0 0 {name=PX2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 2140 -180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2240 -180 0 1 {name=l40 lab=vdd}
T {pd: holds x and y} 2290 -190 0 0 0.2 0.2 {}
T {near V_GS(MDR)} 2290 -170 0 0 0.2 0.2 {}
C {lab_wire.sym} 2100 -100 0 0 {name=l41 lab=x}
C {sg13g2_pr/rppd.sym} 2300 -40 0 0 {name=RR model=rppd spiceprefix=X body=vss w=0.5u l=385u b=0 m=1 value=198k}
C {lab_pin.sym} 2240 5 0 0 {name=l42 lab=y}
C {sg13g2_pr/cap_cmim.sym} 2300 50 0 0 {name=CR model=cap_cmim spiceprefix=X w=21u l=21u m=1}
T {RR, CR: replica filter} 2315 110 0 0 0.2 0.2 {}
T {pd and bit inverters} -1100 470 0 0 0.3 0.3 {}
T {vbp filter} -360 470 0 0 0.3 0.3 {}
T {trim reference} 260 470 0 0 0.3 0.3 {}
T {cascode bias} 1980 470 0 0 0.3 0.3 {}
N -1200 560 2440 560 {lab=vdd}
N -1200 1300 2440 1300 {lab=vss}
C {lab_pin.sym} -1200 560 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -1200 1300 0 0 {name=l51 lab=vss}
N -1020 630 -1020 560 {lab=vdd}
N -1020 660 -1000 660 {lab=vdd}
N -1000 660 -1000 610 {lab=vdd}
N -1000 610 -1020 610 {lab=vdd}
N -1060 660 -1060 700 {lab=pd}
N -1060 700 -1060 800 {lab=pd}
N -1140 700 -1060 700 {lab=pd}
N -1020 690 -1020 760 {lab=pdb}
N -1020 760 -1020 770 {lab=pdb}
N -1020 760 -960 760 {lab=pdb}
N -1020 830 -1020 1300 {lab=vss}
N -1020 800 -1000 800 {lab=vss}
N -1000 800 -1000 850 {lab=vss}
N -1000 850 -1020 850 {lab=vss}
C {iopin.sym} -1140 700 0 1 {name=p5 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1040 660 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 800 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -960 760 0 1 {name=l52 lab=pdb}
N -760 630 -760 560 {lab=vdd}
N -760 660 -740 660 {lab=vdd}
N -740 660 -740 610 {lab=vdd}
N -740 610 -760 610 {lab=vdd}
N -800 660 -800 700 {lab=t0}
N -800 700 -800 800 {lab=t0}
N -880 700 -800 700 {lab=t0}
N -760 690 -760 760 {lab=tb0}
N -760 760 -760 770 {lab=tb0}
N -760 760 -700 760 {lab=tb0}
N -760 830 -760 1300 {lab=vss}
N -760 800 -740 800 {lab=vss}
N -740 800 -740 850 {lab=vss}
N -740 850 -760 850 {lab=vss}
C {iopin.sym} -880 700 0 1 {name=p6 lab=t0}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 660 0 0 {name=MI0P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 800 0 0 {name=MI0N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -700 760 0 1 {name=l53 lab=tb0}
N -500 630 -500 560 {lab=vdd}
N -500 660 -480 660 {lab=vdd}
N -480 660 -480 610 {lab=vdd}
N -480 610 -500 610 {lab=vdd}
N -540 660 -540 700 {lab=t1}
N -540 700 -540 800 {lab=t1}
N -620 700 -540 700 {lab=t1}
N -500 690 -500 760 {lab=tb1}
N -500 760 -500 770 {lab=tb1}
N -500 760 -440 760 {lab=tb1}
N -500 830 -500 1300 {lab=vss}
N -500 800 -480 800 {lab=vss}
N -480 800 -480 850 {lab=vss}
N -480 850 -500 850 {lab=vss}
C {iopin.sym} -620 700 0 1 {name=p7 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 660 0 0 {name=MI1P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 800 0 0 {name=MI1N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} -440 760 0 1 {name=l54 lab=tb1}
C {iopin.sym} -1140 920 0 1 {name=p8 lab=t2}
N -360 660 -260 660 {lab=vbp}
N -260 660 -260 690 {lab=vbp}
N -260 750 -260 800 {lab=vbpf}
N -260 800 -120 800 {lab=vbpf}
N -120 800 60 800 {lab=vbpf}
N 60 800 140 800 {lab=vbpf}
N -120 670 -120 560 {lab=vdd}
N -120 730 -120 800 {lab=vbpf}
N 60 630 60 560 {lab=vdd}
N 60 660 80 660 {lab=vdd}
N 80 660 80 610 {lab=vdd}
N 80 610 60 610 {lab=vdd}
N 60 690 60 800 {lab=vbpf}
C {iopin.sym} -360 660 0 1 {name=p9 lab=vbp}
C {sg13g2_pr/rppd.sym} -260 720 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=192u b=0 m=1 value=98.8k}
T {filters vbp with CB} -245 815 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 700 2 1 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
T {0.3 pF to vdd} -105 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 660 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 660 0 0 {name=l60 lab=pdb}
T {pd: vbpf high} 75 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 800 0 1 {name=l61 lab=vbpf}
N 300 630 300 560 {lab=vdd}
N 300 660 320 660 {lab=vdd}
N 320 660 320 610 {lab=vdd}
N 320 610 300 610 {lab=vdd}
N 300 690 300 750 {lab=srf}
N 300 780 360 780 {lab=vdd}
N 300 810 300 860 {lab=nr}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 660 0 0 {name=RF model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=2}
C {lab_pin.sym} 260 660 0 0 {name=l62 lab=vbpf}
C {lab_wire.sym} 300 720 3 0 {name=l63 lab=srf}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 780 0 0 {name=SRF model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 260 780 0 0 {name=l64 lab=pd}
C {lab_pin.sym} 360 780 0 1 {name=l65 lab=vdd}
N 500 630 500 560 {lab=vdd}
N 500 660 520 660 {lab=vdd}
N 520 660 520 610 {lab=vdd}
N 520 610 500 610 {lab=vdd}
N 500 690 500 750 {lab=sr0}
N 500 780 560 780 {lab=vdd}
N 500 810 500 860 {lab=nr}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 660 0 0 {name=R0 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 460 660 0 0 {name=l66 lab=vbpf}
C {lab_wire.sym} 500 720 3 0 {name=l67 lab=sr0}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 780 0 0 {name=SR0 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 460 780 0 0 {name=l68 lab=tb0}
C {lab_pin.sym} 560 780 0 1 {name=l69 lab=vdd}
N 700 630 700 560 {lab=vdd}
N 700 660 720 660 {lab=vdd}
N 720 660 720 610 {lab=vdd}
N 720 610 700 610 {lab=vdd}
N 700 690 700 750 {lab=sr1}
N 700 780 760 780 {lab=vdd}
N 700 810 700 860 {lab=nr}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 660 0 0 {name=R1 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1 m=2}
C {lab_pin.sym} 660 660 0 0 {name=l70 lab=vbpf}
C {lab_wire.sym} 700 720 3 0 {name=l71 lab=sr1}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 780 0 0 {name=SR1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=2}
C {lab_pin.sym} 660 780 0 0 {name=l72 lab=tb1}
C {lab_pin.sym} 760 780 0 1 {name=l73 lab=vdd}
T {2 units of 0.55 uA, on} 320 825 0 0 0.2 0.2 {}
T {1 unit, on b0} 520 825 0 0 0.2 0.2 {}
T {2 units, on b1} 720 825 0 0 0.2 0.2 {}
N 300 860 500 860 {lab=nr}
N 500 860 700 860 {lab=nr}
N 700 860 860 860 {lab=nr}
N 700 860 700 930 {lab=nr}
N 700 990 700 1300 {lab=vss}
N 700 960 720 960 {lab=vss}
N 720 960 720 1010 {lab=vss}
N 720 1010 700 1010 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 960 0 0 {name=MTN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 660 960 0 0 {name=l80 lab=pd}
T {pd: nr low} 730 1040 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 860 0 0 {name=l81 lab=nr}
N 860 860 860 1020 {lab=nr}
N 860 1020 860 1070 {lab=nr}
N 860 1020 940 1020 {lab=nr}
N 940 1020 940 1100 {lab=nr}
N 900 1100 940 1100 {lab=nr}
N 940 1100 1000 1100 {lab=nr}
N 940 1100 940 1180 {lab=nr}
N 940 1180 1160 1180 {lab=nr}
N 860 1130 860 1300 {lab=vss}
N 860 1100 840 1100 {lab=vss}
N 840 1100 840 1150 {lab=vss}
N 840 1150 860 1150 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1100 0 1 {name=NR model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
T {reference diode} 760 1200 0 0 0.2 0.2 {}
N 1040 1130 1040 1300 {lab=vss}
N 1040 1100 1060 1100 {lab=vss}
N 1060 1100 1060 1150 {lab=vss}
N 1060 1150 1040 1150 {lab=vss}
N 1040 1070 1040 980 {lab=vc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1100 0 0 {name=NM model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=4}
T {4 units} 1060 1010 0 0 0.2 0.2 {}
N 1200 1210 1200 1300 {lab=vss}
N 1200 1180 1220 1180 {lab=vss}
N 1220 1180 1220 1230 {lab=vss}
N 1220 1230 1200 1230 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1180 0 0 {name=NM2 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=12}
T {12 more units on t2} 1230 1250 0 0 0.2 0.2 {}
N 1200 1090 1200 1150 {lab=sn2}
N 1200 1060 1260 1060 {lab=vss}
N 1200 1030 1200 980 {lab=vc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1060 0 0 {name=SN2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=12}
C {lab_pin.sym} 1160 1060 0 0 {name=l82 lab=t2}
C {lab_pin.sym} 1260 1060 0 1 {name=l83 lab=vss}
C {lab_wire.sym} 1200 1120 3 0 {name=l84 lab=sn2}
N 1040 980 1200 980 {lab=vc}
N 1200 980 1360 980 {lab=vc}
C {lab_wire.sym} 1120 980 0 0 {name=l85 lab=vc}
N 1360 630 1360 560 {lab=vdd}
N 1360 660 1340 660 {lab=vdd}
N 1340 660 1340 610 {lab=vdd}
N 1340 610 1360 610 {lab=vdd}
N 1360 690 1360 800 {lab=vc}
N 1360 800 1360 980 {lab=vc}
N 1360 800 1400 800 {lab=vc}
N 1400 800 1620 800 {lab=vc}
N 1400 660 1400 800 {lab=vc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 660 0 1 {name=PC model=sg13_hv_pmos spiceprefix=X w=14u l=3.5u ng=1 m=4}
T {size of MBA:} 1180 575 0 0 0.2 0.2 {}
T {slews vcf in 0.3 us} 1180 595 0 0 0.2 0.2 {}
N 1520 630 1520 560 {lab=vdd}
N 1520 660 1540 660 {lab=vdd}
N 1540 660 1540 610 {lab=vdd}
N 1540 610 1520 610 {lab=vdd}
N 1520 690 1520 720 {lab=vcf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 660 0 0 {name=MPC model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1480 660 0 0 {name=l86 lab=pdb}
T {pd: vcf high} 1445 740 0 0 0.2 0.2 {}
N 1620 800 1620 780 {lab=vc}
C {sg13g2_pr/rppd.sym} 1620 750 0 0 {name=RC model=rppd spiceprefix=X body=vss w=0.5u l=200u b=0 m=1 value=103k}
T {code-current filter} 1635 815 0 0 0.2 0.2 {}
N 1780 630 1780 560 {lab=vdd}
N 1780 690 1780 720 {lab=vcf}
C {sg13g2_pr/cap_cmim.sym} 1780 660 2 1 {name=CC model=cap_cmim spiceprefix=X w=10u l=10u m=1}
T {0.15 pF} 1795 745 0 0 0.2 0.2 {}
N 1520 720 1620 720 {lab=vcf}
N 1620 720 1780 720 {lab=vcf}
N 1780 720 1880 720 {lab=vcf}
C {lab_pin.sym} 1880 720 0 1 {name=l87 lab=vcf}
N 2040 630 2040 560 {lab=vdd}
N 2040 660 2060 660 {lab=vdd}
N 2060 660 2060 610 {lab=vdd}
N 2060 610 2040 610 {lab=vdd}
N 2040 690 2040 750 {lab=svc}
N 2040 780 2100 780 {lab=vdd}
N 2040 810 2040 900 {lab=vcn}
N 2040 900 2040 1020 {lab=vcn}
N 2040 1020 2040 1070 {lab=vcn}
N 2040 1020 1980 1020 {lab=vcn}
N 1980 1020 1980 1100 {lab=vcn}
N 1980 1100 2000 1100 {lab=vcn}
N 2040 1130 2040 1300 {lab=vss}
N 2040 1100 2060 1100 {lab=vss}
N 2060 1100 2060 1150 {lab=vss}
N 2060 1150 2040 1150 {lab=vss}
N 2040 900 2200 900 {lab=vcn}
N 2200 900 2300 900 {lab=vcn}
N 2200 900 2200 1070 {lab=vcn}
N 2200 1130 2200 1300 {lab=vss}
N 2200 1100 2220 1100 {lab=vss}
N 2220 1100 2220 1150 {lab=vss}
N 2220 1150 2200 1150 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 660 0 0 {name=VCS model=sg13_hv_pmos spiceprefix=X w=1u l=6u ng=1 m=1}
C {lab_pin.sym} 2000 660 0 0 {name=l88 lab=vbpf}
T {0.3 uA} 2075 585 0 0 0.2 0.2 {}
C {lab_wire.sym} 2040 720 3 0 {name=l89 lab=svc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 780 0 0 {name=VCW model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2000 780 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 2100 780 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1100 0 0 {name=VCD model=sg13_hv_nmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
T {vcn near 1.2 V} 2070 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1100 0 0 {name=VCT model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2160 1100 0 0 {name=l92 lab=pd}
T {pd: vcn low} 2230 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 900 0 1 {name=l93 lab=vcn}
