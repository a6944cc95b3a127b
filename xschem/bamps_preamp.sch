v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier with current-conveyor DC feedback (Bertuccio et al., "Low power BiCMOS} -400 -440 0 0 0.3 0.3 {}
T {charge amplifier with current conveyor feedbacks", section 2): Q1/Q2 cascode, PMOS load, follower Q3;} -400 -400 0 0 0.3 0.3 {}
T {Q3's current through R, divided by gamma = 50 in M5/M6, returns to in: Rf = gamma*R = 50 kOhm, tau1 = gamma*R*Cf = 10 ns.} -400 -360 0 0 0.3 0.3 {}
T {Signal: electrons leave in, in falls, gn and vo rise, R's current rises, iout (M7 = M5/10) rises.} -400 -320 0 0 0.3 0.3 {}
T {npn13G2 self-heating is off (selft=0): rth = 3260*(4/Nx)^0.9 K/W gives P*rth <= 0.2 K here (Q3: 34 uW * 6.1 kK/W),} -400 -280 0 0 0.3 0.3 {}
T {and with it on, the operating point stalls (design failure noted in doc/failures.md).} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 1 {name=p3 lab=in}
C {iopin.sym} -400 120 0 1 {name=p4 lab=fb}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vo}
C {iopin.sym} -400 200 0 1 {name=p6 lab=iout}
C {iopin.sym} -400 240 0 1 {name=p7 lab=vbpf}
C {iopin.sym} -400 280 0 1 {name=p8 lab=vcas}
C {iopin.sym} -400 320 0 1 {name=p9 lab=vk}
C {iopin.sym} -400 360 0 1 {name=p10 lab=pd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -30 0 1 {name=l_Q1_C lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l_Q1_B lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l_Q1_E lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_Q1_S lab=vss}
T {Q1: input: 100 uA (noise optimum ~ V_T*C*sqrt(beta)/tau); Nx=10 keeps rbb' ~ 12 ohm} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 720 -30 0 1 {name=l_Q2_C lab=gn}
C {lab_pin.sym} 680 0 0 0 {name=l_Q2_B lab=vcas}
C {lab_pin.sym} 720 30 0 1 {name=l_Q2_E lab=c1}
C {lab_pin.sym} 720 0 0 1 {name=l_Q2_S lab=vss}
T {Q2: cascode at Q1's density; holds Q1's collector at vcas - Vbe ~ 0.4 V} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=20}
C {lab_pin.sym} 1420 30 0 1 {name=l_MPL_D lab=gn}
C {lab_pin.sym} 1380 0 0 0 {name=l_MPL_G lab=vbpf}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MPL_S lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l_MPL_B lab=vdd}
T {MPL: load: 20 units = 100 uA PTAT; l=2u for r_o and low 1/f noise} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2120 -30 0 1 {name=l_Q3_C lab=y}
C {lab_pin.sym} 2080 0 0 0 {name=l_Q3_B lab=gn}
C {lab_pin.sym} 2120 30 0 1 {name=l_Q3_E lab=vo}
C {lab_pin.sym} 2120 0 0 1 {name=l_Q3_S lab=vss}
T {Q3: emitter follower at ~48 uA (I_s + gamma*I_b): 1/gm3 ~ 0.55 kOhm < R/2 (DR4)} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=8}
C {lab_pin.sym} 20 290 0 1 {name=l_MPS_D lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l_MPS_G lab=vbpf}
C {lab_pin.sym} 20 230 0 1 {name=l_MPS_S lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_MPS_B lab=vdd}
T {MPS: standing current I_s = 8 units = 40 uA into Q3 beside M5 (DR4)} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MS5 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=10}
C {lab_pin.sym} 720 290 0 1 {name=l_MS5_D lab=s5}
C {lab_pin.sym} 680 260 0 0 {name=l_MS5_G lab=pd}
C {lab_pin.sym} 720 230 0 1 {name=l_MS5_S lab=vdd}
C {lab_pin.sym} 720 260 0 1 {name=l_MS5_B lab=vdd}
T {MS5: pd switch in M5's source, scaled with M5 so the ratio holds} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=10}
C {lab_pin.sym} 1420 290 0 1 {name=l_M5_D lab=y}
C {lab_pin.sym} 1380 260 0 0 {name=l_M5_G lab=y}
C {lab_pin.sym} 1420 230 0 1 {name=l_M5_S lab=s5}
C {lab_pin.sym} 1420 260 0 1 {name=l_M5_B lab=vdd}
T {M5: conveyor diode: 10 units of 1/0.5; larger units match better but delay M6, and the conveyor loop rings and compresses (doc/failures.md)} 1490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MS6 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l_MS6_D lab=s6}
C {lab_pin.sym} 2080 260 0 0 {name=l_MS6_G lab=pd}
C {lab_pin.sym} 2120 230 0 1 {name=l_MS6_S lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l_MS6_B lab=vdd}
T {MS6: pd switch in M6's source} 2190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M6A model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 550 0 1 {name=l_M6A_D lab=m6a}
C {lab_pin.sym} -20 520 0 0 {name=l_M6A_G lab=y}
C {lab_pin.sym} 20 490 0 1 {name=l_M6A_S lab=s6}
C {lab_pin.sym} 20 520 0 1 {name=l_M6A_B lab=vdd}
T {M6A: M6 = 5 units in series = M5/50 (gamma = 50): same unit and inversion level as M5} 90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=M6B model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 720 550 0 1 {name=l_M6B_D lab=m6b}
C {lab_pin.sym} 680 520 0 0 {name=l_M6B_G lab=y}
C {lab_pin.sym} 720 490 0 1 {name=l_M6B_S lab=m6a}
C {lab_pin.sym} 720 520 0 1 {name=l_M6B_B lab=vdd}
T {M6B: M6, second of five} 790 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=M6C model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1420 550 0 1 {name=l_M6C_D lab=m6c}
C {lab_pin.sym} 1380 520 0 0 {name=l_M6C_G lab=y}
C {lab_pin.sym} 1420 490 0 1 {name=l_M6C_S lab=m6b}
C {lab_pin.sym} 1420 520 0 1 {name=l_M6C_B lab=vdd}
T {M6C: M6, third of five} 1490 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=M6D model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 550 0 1 {name=l_M6D_D lab=m6d}
C {lab_pin.sym} 2080 520 0 0 {name=l_M6D_G lab=y}
C {lab_pin.sym} 2120 490 0 1 {name=l_M6D_S lab=m6c}
C {lab_pin.sym} 2120 520 0 1 {name=l_M6D_B lab=vdd}
T {M6D: M6, fourth of five} 2190 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M6E model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 810 0 1 {name=l_M6E_D lab=in}
C {lab_pin.sym} -20 780 0 0 {name=l_M6E_G lab=y}
C {lab_pin.sym} 20 750 0 1 {name=l_M6E_S lab=m6d}
C {lab_pin.sym} 20 780 0 1 {name=l_M6E_B lab=vdd}
T {M6E: M6, fifth of five: returns base current + leakage to in (Rf = gamma*R)} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MS7 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=2}
C {lab_pin.sym} 720 810 0 1 {name=l_MS7_D lab=s7}
C {lab_pin.sym} 680 780 0 0 {name=l_MS7_G lab=pd}
C {lab_pin.sym} 720 750 0 1 {name=l_MS7_S lab=vdd}
C {lab_pin.sym} 720 780 0 1 {name=l_MS7_B lab=vdd}
T {MS7: pd switch in M7 source, scaled with M7} 790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=M7 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=2}
C {lab_pin.sym} 1420 810 0 1 {name=l_M7_D lab=iout}
C {lab_pin.sym} 1380 780 0 0 {name=l_M7_G lab=y}
C {lab_pin.sym} 1420 750 0 1 {name=l_M7_S lab=s7}
C {lab_pin.sym} 1420 780 0 1 {name=l_M7_B lab=vdd}
T {M7: M7 = M5/5 (k = 5): two units, half the 1/k spread of one} 1490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=RF model=rppd spiceprefix=X body=vss w=2u l=7.45u b=0 m=1}
C {lab_pin.sym} 2100 750 0 1 {name=l_RF_P lab=fb}
C {lab_pin.sym} 2100 810 0 1 {name=l_RF_M lab=vss}
T {RF: R = 1 kOhm: R's noise reaches in divided by gamma^2} 2190 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CF model=cap_cmim spiceprefix=X w=11.55u l=11.55u m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l_CF_c0 lab=fb}
C {lab_pin.sym} 0 1070 0 1 {name=l_CF_c1 lab=in}
T {CF: Cf = 0.2 pF: 4 fC -> 20 mV at vo; tau1 = gamma*R*Cf = 10 ns} 90 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1040 0 0 {name=MC model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=1 m=1}
C {lab_pin.sym} 720 1070 0 1 {name=l_MC_D lab=y}
C {lab_pin.sym} 680 1040 0 0 {name=l_MC_G lab=vk}
C {lab_pin.sym} 720 1010 0 1 {name=l_MC_S lab=vss}
C {lab_pin.sym} 720 1040 0 1 {name=l_MC_B lab=y}
T {MC: clamp: takes I_s (40 uA at V_SG ~ 0.8 V) when a positive charge starves Q3, so y <= vk + V_SG ~ 1.3 V (DR6); own well} 790 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=MKP model=sg13_hv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 2120 1330 0 1 {name=l_MKP_D lab=in}
C {lab_pin.sym} 2080 1300 0 0 {name=l_MKP_G lab=pdb}
C {lab_pin.sym} 2120 1270 0 1 {name=l_MKP_S lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l_MKP_B lab=vdd}
T {MKP: keeper: ~0.3 uA in pd holds in near its working point through Q1's b-e (DR7)} 2190 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MTG model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1530 0 1 {name=l_MTG_D lab=gn}
C {lab_pin.sym} -20 1560 0 0 {name=l_MTG_G lab=pd}
C {lab_pin.sym} 20 1590 0 1 {name=l_MTG_S lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l_MTG_B lab=vss}
T {MTG: pd tie-down of the gain node (DR6)} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1560 0 0 {name=MTY model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 1530 0 1 {name=l_MTY_D lab=y}
C {lab_pin.sym} 680 1560 0 0 {name=l_MTY_G lab=pd}
C {lab_pin.sym} 720 1590 0 1 {name=l_MTY_S lab=vss}
C {lab_pin.sym} 720 1560 0 1 {name=l_MTY_B lab=vss}
T {MTY: pd tie-down of Q3's collector, M5 opened by XMS5 (DR6)} 790 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1560 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 1590 0 1 {name=l_MIP_D lab=pdb}
C {lab_pin.sym} 1380 1560 0 0 {name=l_MIP_G lab=pd}
C {lab_pin.sym} 1420 1530 0 1 {name=l_MIP_S lab=vdd}
C {lab_pin.sym} 1420 1560 0 1 {name=l_MIP_B lab=vdd}
T {MIP: pd inverter} 1490 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1560 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l_MIN_D lab=pdb}
C {lab_pin.sym} 2080 1560 0 0 {name=l_MIN_G lab=pd}
C {lab_pin.sym} 2120 1590 0 1 {name=l_MIN_S lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l_MIN_B lab=vss}
T {MIN: pd inverter} 2190 1540 0 0 0.2 0.2 {}
