v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier} -1600 -1000 0 0 0.4 0.4 {}
T {Current-conveyor DC feedback after Bertuccio et al., "Low power BiCMOS charge amplifier with current conveyor feedbacks", section 2.} -1600 -940 0 0 0.2 0.2 {}
T {npn13G2 self-heating is off (selft=0). P*rth stays below 0.2 K here (Q3 at 34 uW and 6.1 kK/W), and with it on the operating point stalls.} -1600 -915 0 0 0.2 0.2 {}
T {M5 and M6 are built of small 1/0.5 units. Larger units match better but delay M6, and the conveyor loop then rings and compresses.} -1600 -890 0 0 0.2 0.2 {}
T {Rf = gamma R = 50 kOhm} -1485 -45 0 0 0.2 0.2 {}
T {0.2 pF, tau1 = 10 ns} -1235 -45 0 0 0.2 0.2 {}
T {keeper, 0.3 uA in pd} -850 -40 0 0 0.2 0.2 {}
T {pd switch, about 1/50 of MS5:} -500 -710 0 0 0.2 0.2 {}
T {its drop matches MS5's and MS7's,} -500 -685 0 0 0.2 0.2 {}
T {so that gamma and k hold with the signal} -500 -660 0 0 0.2 0.2 {}
T {gamma = 50, five units in series} -560 -620 0 0 0.2 0.2 {}
T {2 of 5} -560 -450 0 0 0.2 0.2 {}
T {3 of 5} -560 -330 0 0 0.2 0.2 {}
T {4 of 5} -560 -210 0 0 0.2 0.2 {}
T {5 of 5, returns I_b to in} -560 -90 0 0 0.2 0.2 {}
T {20 units, 100 uA PTAT, long for 1/f} 60 -330 0 0 0.2 0.2 {}
T {cascode, Q1 density} 80 -150 0 0 0.2 0.2 {}
T {100 uA, Nx=10 for low rbb'} 80 -30 0 0 0.2 0.2 {}
T {gn low in pd} 410 -40 0 0 0.2 0.2 {}
T {I_s: 8 units, 40 uA} 390 -600 0 0 0.2 0.2 {}
T {pd switch, scaled with M5} 800 -720 0 0 0.2 0.2 {}
T {conveyor diode, 10 units} 830 -600 0 0 0.2 0.2 {}
T {follower, 1/gm3 < R/2} 740 -300 0 0 0.2 0.2 {}
T {clamp: y <= vk + V_SG,} 1160 -430 0 0 0.2 0.2 {}
T {own well} 1160 -410 0 0 0.2 0.2 {}
T {y low in pd} 1450 -230 0 0 0.2 0.2 {}
T {pd switch, scaled with M7} 1740 -720 0 0 0.2 0.2 {}
T {k = 5: two in series, four each,} 1770 -600 0 0 0.2 0.2 {}
T {so that the charge gain M7/M6 matches} 1770 -580 0 0 0.2 0.2 {}
T {pd inverter} 1860 -360 0 0 0.2 0.2 {}
N -1600 -800 2100 -800 {lab=vdd}
N -1600 200 2100 200 {lab=vss}
N -1600 -200 -1500 -200 {lab=fb}
N -1500 -200 -1250 -200 {lab=fb}
N -1500 -200 -1500 -130 {lab=fb}
N -1500 -70 -1500 200 {lab=vss}
N -1250 -200 -1250 -130 {lab=fb}
N -1250 -70 -1250 0 {lab=in}
N -1380 0 -1250 0 {lab=in}
N -1250 0 -880 0 {lab=in}
N -880 0 -620 0 {lab=in}
N -620 0 -70 0 {lab=in}
N -880 -130 -880 -800 {lab=vdd}
N -880 -70 -880 0 {lab=in}
N -920 -100 -940 -100 {lab=pdb}
N -880 -100 -860 -100 {lab=vdd}
N -860 -100 -860 -150 {lab=vdd}
N -860 -150 -880 -150 {lab=vdd}
N -620 -730 -620 -800 {lab=vdd}
N -620 -670 -620 -610 {lab=s6}
N -580 -700 -560 -700 {lab=pd}
N -620 -700 -640 -700 {lab=vdd}
N -640 -700 -640 -750 {lab=vdd}
N -640 -750 -620 -750 {lab=vdd}
N -620 -580 -690 -580 {lab=vdd}
N -620 -460 -690 -460 {lab=vdd}
N -620 -550 -620 -490 {lab=m6a}
N -620 -340 -690 -340 {lab=vdd}
N -620 -430 -620 -370 {lab=m6b}
N -620 -220 -690 -220 {lab=vdd}
N -620 -310 -620 -250 {lab=m6c}
N -620 -100 -690 -100 {lab=vdd}
N -620 -190 -620 -130 {lab=m6d}
N -620 -70 -620 0 {lab=in}
N -580 -580 -580 -500 {lab=y}
N -580 -500 -580 -460 {lab=y}
N -580 -460 -580 -340 {lab=y}
N -580 -340 -580 -220 {lab=y}
N -580 -220 -580 -100 {lab=y}
N -30 -330 -30 -800 {lab=vdd}
N -30 -300 -10 -300 {lab=vdd}
N -10 -300 -10 -350 {lab=vdd}
N -10 -350 -30 -350 {lab=vdd}
N -230 -300 -70 -300 {lab=vbpf}
N -30 -270 -30 -200 {lab=gn}
N -30 -200 -30 -150 {lab=gn}
N -30 -120 30 -120 {lab=vss}
N -230 -120 -70 -120 {lab=vcas}
N -30 -90 -30 -30 {lab=c1}
N -30 0 30 0 {lab=vss}
N -30 30 -30 200 {lab=vss}
N -30 -200 380 -200 {lab=gn}
N 380 -200 680 -200 {lab=gn}
N 380 -200 380 -130 {lab=gn}
N 380 -70 380 200 {lab=vss}
N 340 -100 320 -100 {lab=pd}
N 380 -100 400 -100 {lab=vss}
N 400 -100 400 -50 {lab=vss}
N 400 -50 380 -50 {lab=vss}
N -580 -500 320 -500 {lab=y}
N 320 -500 680 -500 {lab=y}
N 680 -500 720 -500 {lab=y}
N 720 -500 1060 -500 {lab=y}
N 1060 -500 1420 -500 {lab=y}
N 1420 -500 1620 -500 {lab=y}
N 320 -610 320 -800 {lab=vdd}
N 320 -550 320 -500 {lab=y}
N 280 -580 260 -580 {lab=vbpf}
N 320 -580 340 -580 {lab=vdd}
N 340 -580 340 -630 {lab=vdd}
N 340 -630 320 -630 {lab=vdd}
N 720 -730 720 -800 {lab=vdd}
N 720 -670 720 -610 {lab=s5}
N 680 -700 660 -700 {lab=pd}
N 720 -700 740 -700 {lab=vdd}
N 740 -700 740 -750 {lab=vdd}
N 740 -750 720 -750 {lab=vdd}
N 680 -580 680 -500 {lab=y}
N 720 -550 720 -500 {lab=y}
N 720 -580 780 -580 {lab=vdd}
N 720 -500 720 -230 {lab=y}
N 720 -200 780 -200 {lab=vss}
N 720 -170 720 -100 {lab=vo}
N 720 -100 840 -100 {lab=vo}
N 1060 -500 1060 -460 {lab=y}
N 1060 -460 1060 -430 {lab=y}
N 1060 -400 1080 -400 {lab=y}
N 1080 -400 1080 -460 {lab=y}
N 1080 -460 1060 -460 {lab=y}
N 1060 -370 1060 200 {lab=vss}
N 940 -400 1020 -400 {lab=vk}
N 1420 -500 1420 -330 {lab=y}
N 1420 -270 1420 200 {lab=vss}
N 1380 -300 1360 -300 {lab=pd}
N 1420 -300 1440 -300 {lab=vss}
N 1440 -300 1440 -250 {lab=vss}
N 1440 -250 1420 -250 {lab=vss}
N 1660 -730 1660 -800 {lab=vdd}
N 1660 -670 1660 -610 {lab=s7}
N 1620 -700 1600 -700 {lab=pd}
N 1660 -700 1680 -700 {lab=vdd}
N 1680 -700 1680 -750 {lab=vdd}
N 1680 -750 1660 -750 {lab=vdd}
N 1620 -580 1620 -500 {lab=y}
N 1660 -580 1720 -580 {lab=vdd}
N 1660 -550 1660 -490 {lab=m7x}
N 1660 -430 1660 -400 {lab=iout}
N 1620 -500 1620 -460 {lab=y}
N 1660 -460 1720 -460 {lab=vdd}
N 1660 -400 1760 -400 {lab=iout}
N 2020 -330 2020 -800 {lab=vdd}
N 2020 -130 2020 200 {lab=vss}
N 2020 -270 2020 -230 {lab=pdb}
N 2020 -230 2020 -190 {lab=pdb}
N 2020 -230 2080 -230 {lab=pdb}
N 1980 -300 1980 -230 {lab=pd}
N 1980 -230 1980 -160 {lab=pd}
N 1900 -230 1980 -230 {lab=pd}
N 2020 -300 2040 -300 {lab=vdd}
N 2040 -300 2040 -350 {lab=vdd}
N 2040 -350 2020 -350 {lab=vdd}
N 2020 -160 2040 -160 {lab=vss}
N 2040 -160 2040 -110 {lab=vss}
N 2040 -110 2020 -110 {lab=vss}
C {iopin.sym} -1600 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1600 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -1600 -200 0 1 {name=p3 lab=fb}
C {sg13g2_pr/rppd.sym} -1500 -100 0 0 {name=RF model=rppd spiceprefix=X body=vss w=2u l=7.45u b=0 m=1 value=1.00k}
C {sg13g2_pr/cap_cmim.sym} -1250 -100 0 0 {name=CF model=cap_cmim spiceprefix=X w=11.55u l=11.55u m=1}
C {iopin.sym} -1380 0 0 1 {name=p4 lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -100 0 0 {name=MKP model=sg13_hv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} -940 -100 0 0 {name=l1 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -700 0 1 {name=MS6 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_wire.sym} -620 -640 0 0 {name=l3 lab=s6}
C {lab_pin.sym} -560 -700 0 1 {name=l4 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -580 0 1 {name=M6A model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -690 -580 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -460 0 1 {name=M6B model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -690 -460 0 0 {name=l7 lab=vdd}
C {lab_wire.sym} -620 -520 0 0 {name=l8 lab=m6a}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -340 0 1 {name=M6C model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -690 -340 0 0 {name=l9 lab=vdd}
C {lab_wire.sym} -620 -400 0 0 {name=l10 lab=m6b}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -220 0 1 {name=M6D model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -690 -220 0 0 {name=l11 lab=vdd}
C {lab_wire.sym} -620 -280 0 0 {name=l12 lab=m6c}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -100 0 1 {name=M6E model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -690 -100 0 0 {name=l13 lab=vdd}
C {lab_wire.sym} -620 -160 0 0 {name=l14 lab=m6d}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 -300 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=20}
C {iopin.sym} -230 -300 0 1 {name=p5 lab=vbpf}
C {sg13g2_pr/npn13G2.sym} -50 -120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 30 -120 0 1 {name=l16 lab=vss}
C {iopin.sym} -230 -120 0 1 {name=p6 lab=vcas}
C {lab_wire.sym} -30 -60 0 0 {name=l17 lab=c1}
C {sg13g2_pr/npn13G2.sym} -50 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 30 0 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 200 -200 0 0 {name=l19 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -100 0 0 {name=MTG model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=pd}
C {lab_wire.sym} 100 -500 0 0 {name=l22 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -580 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=8}
C {lab_pin.sym} 260 -580 0 0 {name=l23 lab=vbpf}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=MS5 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=10}
C {lab_wire.sym} 720 -640 0 0 {name=l25 lab=s5}
C {lab_pin.sym} 660 -700 0 0 {name=l26 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -580 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=10}
C {lab_pin.sym} 780 -580 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 780 -200 0 1 {name=l29 lab=vss}
C {iopin.sym} 840 -100 0 0 {name=p7 lab=vo}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -400 2 1 {name=MC model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=1 m=1}
C {iopin.sym} 940 -400 0 1 {name=p8 lab=vk}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MTY model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1360 -300 0 0 {name=l30 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -700 0 0 {name=MS7 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=2}
C {lab_wire.sym} 1660 -640 0 0 {name=l32 lab=s7}
C {lab_pin.sym} 1600 -700 0 0 {name=l33 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -580 0 0 {name=M7A model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -460 0 0 {name=M7B model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=4}
C {lab_pin.sym} 1720 -580 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1720 -460 0 1 {name=l90 lab=vdd}
C {lab_wire.sym} 1660 -520 0 0 {name=l91 lab=m7x}
C {iopin.sym} 1760 -400 0 0 {name=p9 lab=iout}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -160 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2080 -230 0 1 {name=l36 lab=pdb}
C {iopin.sym} 1900 -230 0 1 {name=p10 lab=pd}
