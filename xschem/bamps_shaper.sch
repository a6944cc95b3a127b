v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 self-heating off (selft=0): P*rth <= 5 uW * 11.3 kK/W = 0.06 K here; with it on the operating point stalls (doc/failures.md).} -400 -600 0 0 0.3 0.3 {}
T {Current-mode shaper. iin (= node A) takes the preamp output current; C1 + gates} -400 -560 0 0 0.3 0.3 {}
T {integrate it against the diode Md (tau2 = C_A*n*V_T/I, Md in weak inversion so gm ~ I_code).} -400 -520 0 0 0.3 0.3 {}
T {Md and its copy Mm are cascoded from one bias vcn (Mcd, Mc): equal V_DS, and Mm's large drain} -400 -480 0 0 0.3 0.3 {}
T {is hidden from P. At P a copy of the code current (same unit array) is subtracted; Mp carries} -400 -440 0 0 0.3 0.3 {}
T {the pedestal (XPED into A) plus the signal and is mirrored x4 (Msh) into R2 ~ 50 kOhm at sh.} -400 -400 0 0 0.3 0.3 {}
T {Trim: I_code = (2 + code) units of ~ 2.35 uA: 4.7 .. 21 uA; code up -> tau2 down -> t_p down.} -400 -360 0 0 0.3 0.3 {}
T {Beta replica: npn Qr at Q1 density, base current x50, copied, low-passed, sunk at A (DR1, DR8).} -400 -320 0 0 0.3 0.3 {}
T {Known limit: P rests at ~ 0.3 uA (pedestal) with ~ 25 fF: a ~ 4-5 ns pole at rest that speeds up} -400 -280 0 0 0.3 0.3 {}
T {with the signal; it and the output follower's pole (~ 2.8 ns) narrow the trim (signoff/pending: trim_range).} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 1 {name=p3 lab=iin}
C {iopin.sym} -400 120 0 1 {name=p4 lab=sh}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vbp}
C {iopin.sym} -400 200 0 1 {name=p6 lab=t0}
C {iopin.sym} -400 240 0 1 {name=p7 lab=t1}
C {iopin.sym} -400 280 0 1 {name=p8 lab=t2}
C {iopin.sym} -400 320 0 1 {name=p9 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l_MIP_D lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l_MIP_G lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIP_S lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_MIP_B lab=vdd}
T {MIP: pd inverter (static, no current)} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l_MIN_D lab=pdb}
C {lab_pin.sym} 680 0 0 0 {name=l_MIN_G lab=pd}
C {lab_pin.sym} 720 30 0 1 {name=l_MIN_S lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l_MIN_B lab=vss}
T {MIN: pd inverter} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MI0P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 30 0 1 {name=l_MI0P_D lab=tb0}
C {lab_pin.sym} 1380 0 0 0 {name=l_MI0P_G lab=t0}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MI0P_S lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l_MI0P_B lab=vdd}
T {MI0P: t0 inverter: tb0 low closes the bit-0 switches} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MI0N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l_MI0N_D lab=tb0}
C {lab_pin.sym} 2080 0 0 0 {name=l_MI0N_G lab=t0}
C {lab_pin.sym} 2120 30 0 1 {name=l_MI0N_S lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l_MI0N_B lab=vss}
T {MI0N: t0 inverter} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MI1P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l_MI1P_D lab=tb1}
C {lab_pin.sym} -20 260 0 0 {name=l_MI1P_G lab=t1}
C {lab_pin.sym} 20 230 0 1 {name=l_MI1P_S lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_MI1P_B lab=vdd}
T {MI1P: t1 inverter} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MI1N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 230 0 1 {name=l_MI1N_D lab=tb1}
C {lab_pin.sym} 680 260 0 0 {name=l_MI1N_G lab=t1}
C {lab_pin.sym} 720 290 0 1 {name=l_MI1N_S lab=vss}
C {lab_pin.sym} 720 260 0 1 {name=l_MI1N_B lab=vss}
T {MI1N: t1 inverter} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MI2P model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 290 0 1 {name=l_MI2P_D lab=tb2}
C {lab_pin.sym} 1380 260 0 0 {name=l_MI2P_G lab=t2}
C {lab_pin.sym} 1420 230 0 1 {name=l_MI2P_S lab=vdd}
C {lab_pin.sym} 1420 260 0 1 {name=l_MI2P_B lab=vdd}
T {MI2P: t2 inverter} 1490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MI2N model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 230 0 1 {name=l_MI2N_D lab=tb2}
C {lab_pin.sym} 2080 260 0 0 {name=l_MI2N_G lab=t2}
C {lab_pin.sym} 2120 290 0 1 {name=l_MI2N_S lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l_MI2N_B lab=vss}
T {MI2N: t2 inverter} 2190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=192u b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l_RB_P lab=vbp}
C {lab_pin.sym} 0 550 0 1 {name=l_RB_M lab=vbpf}
T {RB: bias filter R ~ 100 kOhm (DR2); 100k with a small C, not 160k x 2 pF: less charge pulled from the core at wake-up} 90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 520 0 0 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {lab_pin.sym} 700 490 0 1 {name=l_CB_c0 lab=vbpf}
C {lab_pin.sym} 700 550 0 1 {name=l_CB_c1 lab=vdd}
T {CB: bias filter C ~ 0.3 pF + ~1.3 pF of unit gates: corner ~ 1 MHz, tau ~ 0.16 us (was 160k x 2 pF, 3.7 us wake)} 790 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 550 0 1 {name=l_MPV_D lab=vbpf}
C {lab_pin.sym} 1380 520 0 0 {name=l_MPV_G lab=pdb}
C {lab_pin.sym} 1420 490 0 1 {name=l_MPV_S lab=vdd}
C {lab_pin.sym} 1420 520 0 1 {name=l_MPV_B lab=vdd}
T {MPV: pd: filtered gates to vdd, every unit off} 1490 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=BF model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=2}
C {lab_pin.sym} 2120 550 0 1 {name=l_BF_D lab=sbf}
C {lab_pin.sym} 2080 520 0 0 {name=l_BF_G lab=vbpf}
C {lab_pin.sym} 2120 490 0 1 {name=l_BF_S lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l_BF_B lab=vdd}
T {BF: fixed 2 units (~4.7 uA): code current (2 + code) units, 4.7 .. 21 uA; 2 not 1.5, for code 0 linearity} 2190 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=SBF model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 810 0 1 {name=l_SBF_D lab=iin}
C {lab_pin.sym} -20 780 0 0 {name=l_SBF_G lab=pd}
C {lab_pin.sym} 20 750 0 1 {name=l_SBF_S lab=sbf}
C {lab_pin.sym} 20 780 0 1 {name=l_SBF_B lab=vdd}
T {SBF: series switch of the fixed part, open in pd} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=B0 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {lab_pin.sym} 720 810 0 1 {name=l_B0_D lab=sb0}
C {lab_pin.sym} 680 780 0 0 {name=l_B0_G lab=vbpf}
C {lab_pin.sym} 720 750 0 1 {name=l_B0_S lab=vdd}
C {lab_pin.sym} 720 780 0 1 {name=l_B0_B lab=vdd}
T {B0: bit 0: 1 unit (~2.35 uA, w4/l4 at vbp)} 790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=SB0 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 810 0 1 {name=l_SB0_D lab=iin}
C {lab_pin.sym} 1380 780 0 0 {name=l_SB0_G lab=tb0}
C {lab_pin.sym} 1420 750 0 1 {name=l_SB0_S lab=sb0}
C {lab_pin.sym} 1420 780 0 1 {name=l_SB0_B lab=vdd}
T {SB0: bit-0 switch} 1490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=B1 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=2}
C {lab_pin.sym} 2120 810 0 1 {name=l_B1_D lab=sb1}
C {lab_pin.sym} 2080 780 0 0 {name=l_B1_G lab=vbpf}
C {lab_pin.sym} 2120 750 0 1 {name=l_B1_S lab=vdd}
C {lab_pin.sym} 2120 780 0 1 {name=l_B1_B lab=vdd}
T {B1: bit 1: 2 units} 2190 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=SB1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=2}
C {lab_pin.sym} 20 1070 0 1 {name=l_SB1_D lab=iin}
C {lab_pin.sym} -20 1040 0 0 {name=l_SB1_G lab=tb1}
C {lab_pin.sym} 20 1010 0 1 {name=l_SB1_S lab=sb1}
C {lab_pin.sym} 20 1040 0 1 {name=l_SB1_B lab=vdd}
T {SB1: bit-1 switch} 90 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1040 0 0 {name=B2 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=4}
C {lab_pin.sym} 720 1070 0 1 {name=l_B2_D lab=sb2}
C {lab_pin.sym} 680 1040 0 0 {name=l_B2_G lab=vbpf}
C {lab_pin.sym} 720 1010 0 1 {name=l_B2_S lab=vdd}
C {lab_pin.sym} 720 1040 0 1 {name=l_B2_B lab=vdd}
T {B2: bit 2: 4 units} 790 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=SB2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=4}
C {lab_pin.sym} 1420 1070 0 1 {name=l_SB2_D lab=iin}
C {lab_pin.sym} 1380 1040 0 0 {name=l_SB2_G lab=tb2}
C {lab_pin.sym} 1420 1010 0 1 {name=l_SB2_S lab=sb2}
C {lab_pin.sym} 1420 1040 0 1 {name=l_SB2_B lab=vdd}
T {SB2: bit-2 switch} 1490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=C1 model=cap_cmim spiceprefix=X w=38u l=38u m=1}
C {lab_pin.sym} 2100 1010 0 1 {name=l_C1_c0 lab=iin}
C {lab_pin.sym} 2100 1070 0 1 {name=l_C1_c1 lab=vss}
T {C1: C1 ~ 2.2 pF (+ ~0.4 pF of Md, Mm gates): tau2 = C_A*n*V_T/I ~ 33 / 17 / 13 ns at code 0 / 4 / 7} 2190 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X w=160u l=1u ng=8 m=1}
C {lab_pin.sym} 20 1270 0 1 {name=l_MD_D lab=dd}
C {lab_pin.sym} -20 1300 0 0 {name=l_MD_G lab=iin}
C {lab_pin.sym} 20 1330 0 1 {name=l_MD_S lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l_MD_B lab=vss}
T {MD: diode at A, W/L 160 in weak inversion (gm/I ~ 23/V at 13 uA): gm follows the code current, tau2 carries the trim} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MCD model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 1270 0 1 {name=l_MCD_D lab=iin}
C {lab_pin.sym} 680 1300 0 0 {name=l_MCD_G lab=vcn}
C {lab_pin.sym} 720 1330 0 1 {name=l_MCD_S lab=dd}
C {lab_pin.sym} 720 1300 0 1 {name=l_MCD_B lab=vss}
T {MCD: Md cascode (= Mc): Md and Mm both sit at V_DS = vcn - V_GS ~ 0.3 V, no systematic mirror error} 790 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1300 0 0 {name=PED model=sg13_hv_pmos spiceprefix=X w=1u l=9u ng=1 m=1}
C {lab_pin.sym} 1420 1330 0 1 {name=l_PED_D lab=sped}
C {lab_pin.sym} 1380 1300 0 0 {name=l_PED_G lab=vbpf}
C {lab_pin.sym} 1420 1270 0 1 {name=l_PED_S lab=vdd}
C {lab_pin.sym} 1420 1300 0 1 {name=l_PED_B lab=vdd}
T {PED: pedestal unit ~ 0.3 uA into A, not copied at P: keeps Mp conducting, ~ 80 mV at sh (tt)} 1490 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=SPED model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 1330 0 1 {name=l_SPED_D lab=iin}
C {lab_pin.sym} 2080 1300 0 0 {name=l_SPED_G lab=pd}
C {lab_pin.sym} 2120 1270 0 1 {name=l_SPED_S lab=sped}
C {lab_pin.sym} 2120 1300 0 1 {name=l_SPED_B lab=vdd}
T {SPED: its switch, open in pd} 2190 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MTA model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1530 0 1 {name=l_MTA_D lab=iin}
C {lab_pin.sym} -20 1560 0 0 {name=l_MTA_G lab=pd}
C {lab_pin.sym} 20 1590 0 1 {name=l_MTA_S lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l_MTA_B lab=vss}
T {MTA: pd: A to vss} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1560 0 0 {name=MM model=sg13_hv_nmos spiceprefix=X w=160u l=1u ng=8 m=1}
C {lab_pin.sym} 720 1530 0 1 {name=l_MM_D lab=mm}
C {lab_pin.sym} 680 1560 0 0 {name=l_MM_G lab=iin}
C {lab_pin.sym} 720 1590 0 1 {name=l_MM_S lab=vss}
C {lab_pin.sym} 720 1560 0 1 {name=l_MM_B lab=vss}
T {MM: = Md (1:1): P gets bias + pedestal + signal} 790 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1560 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 1530 0 1 {name=l_MC_D lab=p}
C {lab_pin.sym} 1380 1560 0 0 {name=l_MC_G lab=vcn}
C {lab_pin.sym} 1420 1590 0 1 {name=l_MC_S lab=mm}
C {lab_pin.sym} 1420 1560 0 1 {name=l_MC_B lab=vss}
T {MC: cascode: hides Mm drain (~0.1 pF) from the P node; w10 for V_GS < vcn - 0.25 V at 23 uA} 1490 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1560 0 0 {name=VCS model=sg13_hv_pmos spiceprefix=X w=1u l=6u ng=1 m=1}
C {lab_pin.sym} 2120 1590 0 1 {name=l_VCS_D lab=svc}
C {lab_pin.sym} 2080 1560 0 0 {name=l_VCS_G lab=vbpf}
C {lab_pin.sym} 2120 1530 0 1 {name=l_VCS_S lab=vdd}
C {lab_pin.sym} 2120 1560 0 1 {name=l_VCS_B lab=vdd}
T {VCS: cascode bias current ~ 0.3 uA (PTAT unit, long)} 2190 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=VCW model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1850 0 1 {name=l_VCW_D lab=vcn}
C {lab_pin.sym} -20 1820 0 0 {name=l_VCW_G lab=pd}
C {lab_pin.sym} 20 1790 0 1 {name=l_VCW_S lab=svc}
C {lab_pin.sym} 20 1820 0 1 {name=l_VCW_B lab=vdd}
T {VCW: its switch, open in pd} 90 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1820 0 0 {name=VCD model=sg13_hv_nmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 720 1790 0 1 {name=l_VCD_D lab=vcn}
C {lab_pin.sym} 680 1820 0 0 {name=l_VCD_G lab=vcn}
C {lab_pin.sym} 720 1850 0 1 {name=l_VCD_S lab=vss}
C {lab_pin.sym} 720 1820 0 1 {name=l_VCD_B lab=vss}
T {VCD: cascode bias diode, long: vcn ~ 1.1 V (tt), 1.18 (ss_cold), 1.04 (ff_hot)} 790 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1820 0 0 {name=VCT model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 1790 0 1 {name=l_VCT_D lab=vcn}
C {lab_pin.sym} 1380 1820 0 0 {name=l_VCT_G lab=pd}
C {lab_pin.sym} 1420 1850 0 1 {name=l_VCT_S lab=vss}
C {lab_pin.sym} 1420 1820 0 1 {name=l_VCT_B lab=vss}
T {VCT: pd: vcn low (cascodes off)} 1490 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=MTD model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 1790 0 1 {name=l_MTD_D lab=dd}
C {lab_pin.sym} 2080 1820 0 0 {name=l_MTD_G lab=pd}
C {lab_pin.sym} 2120 1850 0 1 {name=l_MTD_S lab=vss}
C {lab_pin.sym} 2120 1820 0 1 {name=l_MTD_B lab=vss}
T {MTD: pd: dd low (else floating)} 2190 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MTM model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 2050 0 1 {name=l_MTM_D lab=mm}
C {lab_pin.sym} -20 2080 0 0 {name=l_MTM_G lab=pd}
C {lab_pin.sym} 20 2110 0 1 {name=l_MTM_S lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l_MTM_B lab=vss}
T {MTM: pd: mm low (else floating)} 90 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2080 0 0 {name=KF model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=2}
C {lab_pin.sym} 720 2110 0 1 {name=l_KF_D lab=scf}
C {lab_pin.sym} 680 2080 0 0 {name=l_KF_G lab=vbpf}
C {lab_pin.sym} 720 2050 0 1 {name=l_KF_S lab=vdd}
C {lab_pin.sym} 720 2080 0 1 {name=l_KF_B lab=vdd}
T {KF: copy of the fixed 2 units, subtracted at P} 790 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2080 0 0 {name=SCF model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 2110 0 1 {name=l_SCF_D lab=p}
C {lab_pin.sym} 1380 2080 0 0 {name=l_SCF_G lab=pd}
C {lab_pin.sym} 1420 2050 0 1 {name=l_SCF_S lab=scf}
C {lab_pin.sym} 1420 2080 0 1 {name=l_SCF_B lab=vdd}
T {SCF: its switch} 1490 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2080 0 0 {name=K0 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {lab_pin.sym} 2120 2110 0 1 {name=l_K0_D lab=sc0}
C {lab_pin.sym} 2080 2080 0 0 {name=l_K0_G lab=vbpf}
C {lab_pin.sym} 2120 2050 0 1 {name=l_K0_S lab=vdd}
C {lab_pin.sym} 2120 2080 0 1 {name=l_K0_B lab=vdd}
T {K0: copy of bit 0} 2190 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=SC0 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 2370 0 1 {name=l_SC0_D lab=p}
C {lab_pin.sym} -20 2340 0 0 {name=l_SC0_G lab=tb0}
C {lab_pin.sym} 20 2310 0 1 {name=l_SC0_S lab=sc0}
C {lab_pin.sym} 20 2340 0 1 {name=l_SC0_B lab=vdd}
T {SC0: its switch} 90 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2340 0 0 {name=K1 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=2}
C {lab_pin.sym} 720 2370 0 1 {name=l_K1_D lab=sc1}
C {lab_pin.sym} 680 2340 0 0 {name=l_K1_G lab=vbpf}
C {lab_pin.sym} 720 2310 0 1 {name=l_K1_S lab=vdd}
C {lab_pin.sym} 720 2340 0 1 {name=l_K1_B lab=vdd}
T {K1: copy of bit 1} 790 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2340 0 0 {name=SC1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=2}
C {lab_pin.sym} 1420 2370 0 1 {name=l_SC1_D lab=p}
C {lab_pin.sym} 1380 2340 0 0 {name=l_SC1_G lab=tb1}
C {lab_pin.sym} 1420 2310 0 1 {name=l_SC1_S lab=sc1}
C {lab_pin.sym} 1420 2340 0 1 {name=l_SC1_B lab=vdd}
T {SC1: its switch} 1490 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2340 0 0 {name=K2 model=sg13_hv_pmos spiceprefix=X w=4u l=4u ng=1 m=4}
C {lab_pin.sym} 2120 2370 0 1 {name=l_K2_D lab=sc2}
C {lab_pin.sym} 2080 2340 0 0 {name=l_K2_G lab=vbpf}
C {lab_pin.sym} 2120 2310 0 1 {name=l_K2_S lab=vdd}
C {lab_pin.sym} 2120 2340 0 1 {name=l_K2_B lab=vdd}
T {K2: copy of bit 2} 2190 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=SC2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=4}
C {lab_pin.sym} 20 2630 0 1 {name=l_SC2_D lab=p}
C {lab_pin.sym} -20 2600 0 0 {name=l_SC2_G lab=tb2}
C {lab_pin.sym} 20 2570 0 1 {name=l_SC2_S lab=sc2}
C {lab_pin.sym} 20 2600 0 1 {name=l_SC2_B lab=vdd}
T {SC2: its switch} 90 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2600 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 2630 0 1 {name=l_MP_D lab=p}
C {lab_pin.sym} 680 2600 0 0 {name=l_MP_G lab=p}
C {lab_pin.sym} 720 2570 0 1 {name=l_MP_S lab=vdd}
C {lab_pin.sym} 720 2600 0 1 {name=l_MP_B lab=vdd}
T {MP: P diode: pedestal + signal only (0.3 .. 1.1 uA); small gate, C_P ~ 25 fF} 790 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2600 0 0 {name=MPP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 2630 0 1 {name=l_MPP_D lab=p}
C {lab_pin.sym} 1380 2600 0 0 {name=l_MPP_G lab=pdb}
C {lab_pin.sym} 1420 2570 0 1 {name=l_MPP_S lab=vdd}
C {lab_pin.sym} 1420 2600 0 1 {name=l_MPP_B lab=vdd}
T {MPP: pd: P to vdd (Mp, Msh off)} 1490 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2600 0 0 {name=MSH model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=4}
C {lab_pin.sym} 2120 2630 0 1 {name=l_MSH_D lab=sh}
C {lab_pin.sym} 2080 2600 0 0 {name=l_MSH_G lab=p}
C {lab_pin.sym} 2120 2570 0 1 {name=l_MSH_S lab=vdd}
C {lab_pin.sym} 2120 2600 0 1 {name=l_MSH_B lab=vdd}
T {MSH: Msh = 4 x Mp into R2 (n2 = 4, was 2): gain kept with R2 halved} 2190 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=R2 model=rppd spiceprefix=X body=vss w=0.5u l=96u b=0 m=1}
C {lab_pin.sym} 0 2830 0 1 {name=l_R2_P lab=sh}
C {lab_pin.sym} 0 2890 0 1 {name=l_R2_M lab=vss}
T {R2: R2 ~ 50 kOhm (was 118k): n2*R2 ~ 200 kOhm; the sh pole ~ 1.5 ns} 90 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2860 0 0 {name=MRS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=2}
C {lab_pin.sym} 720 2890 0 1 {name=l_MRS_D lab=cr}
C {lab_pin.sym} 680 2860 0 0 {name=l_MRS_G lab=vbpf}
C {lab_pin.sym} 720 2830 0 1 {name=l_MRS_S lab=vdd}
C {lab_pin.sym} 720 2860 0 1 {name=l_MRS_B lab=vdd}
T {MRS: 2 units = 10 uA into Qr, from the filtered vbpf (tracks the preamp load, which is filtered too)} 790 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 2860 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1420 2830 0 1 {name=l_QR_C lab=cr}
C {lab_pin.sym} 1380 2860 0 0 {name=l_QR_B lab=br}
C {lab_pin.sym} 1420 2890 0 1 {name=l_QR_E lab=vss}
C {lab_pin.sym} 1420 2860 0 1 {name=l_QR_S lab=vss}
T {QR: replica of Q1 at 10 uA per emitter: its base current tracks I_b/10 (selft default: 10 uA x 1 V)} 1490 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2860 0 0 {name=CM model=cap_cmim spiceprefix=X w=3u l=3u m=1}
C {lab_pin.sym} 2100 2830 0 1 {name=l_CM_c0 lab=cr}
C {lab_pin.sym} 2100 2890 0 1 {name=l_CM_c1 lab=br}
T {CM: Miller cap ~ 14 fF around Qr: the loop dominant pole (~ 1 MHz)} 2190 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 20 3090 0 1 {name=l_MNR_D lab=m5}
C {lab_pin.sym} -20 3120 0 0 {name=l_MNR_G lab=cr}
C {lab_pin.sym} 20 3150 0 1 {name=l_MNR_S lab=vss}
C {lab_pin.sym} 20 3120 0 1 {name=l_MNR_B lab=vss}
T {MNR: senses Qr collector, draws M5r current} 90 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3120 0 0 {name=M5R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=50}
C {lab_pin.sym} 720 3150 0 1 {name=l_M5R_D lab=m5}
C {lab_pin.sym} 680 3120 0 0 {name=l_M5R_G lab=m5}
C {lab_pin.sym} 720 3090 0 1 {name=l_M5R_S lab=vdd}
C {lab_pin.sym} 720 3120 0 1 {name=l_M5R_B lab=vdd}
T {M5R: carries 50 x I_br = 5 x I_b (Q1) ~ 0.7 uA} 790 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3120 0 0 {name=M6R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 1420 3150 0 1 {name=l_M6R_D lab=br}
C {lab_pin.sym} 1380 3120 0 0 {name=l_M6R_G lab=m5}
C {lab_pin.sym} 1420 3090 0 1 {name=l_M6R_S lab=vdd}
C {lab_pin.sym} 1420 3120 0 1 {name=l_M6R_B lab=vdd}
T {M6R: M5r/50 feeds Qr base} 1490 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3120 0 0 {name=M7R model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=50}
C {lab_pin.sym} 2120 3150 0 1 {name=l_M7R_D lab=x}
C {lab_pin.sym} 2080 3120 0 0 {name=l_M7R_G lab=m5}
C {lab_pin.sym} 2120 3090 0 1 {name=l_M7R_S lab=vdd}
C {lab_pin.sym} 2120 3120 0 1 {name=l_M7R_B lab=vdd}
T {M7R: = M5r: the replica output} 2190 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3380 0 0 {name=MDR model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=5}
C {lab_pin.sym} 20 3350 0 1 {name=l_MDR_D lab=x}
C {lab_pin.sym} -20 3380 0 0 {name=l_MDR_G lab=x}
C {lab_pin.sym} 20 3410 0 1 {name=l_MDR_S lab=vss}
C {lab_pin.sym} 20 3380 0 1 {name=l_MDR_B lab=vss}
T {MDR: output diode} 90 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3380 0 0 {name=RR model=rppd spiceprefix=X body=vss w=0.5u l=385u b=0 m=1}
C {lab_pin.sym} 700 3350 0 1 {name=l_RR_P lab=x}
C {lab_pin.sym} 700 3410 0 1 {name=l_RR_M lab=y}
T {RR: replica filter R ~ 200 kOhm} 790 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3380 0 0 {name=CR model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 1400 3350 0 1 {name=l_CR_c0 lab=y}
C {lab_pin.sym} 1400 3410 0 1 {name=l_CR_c1 lab=vss}
T {CR: replica filter C ~ 0.5 pF: corner ~ 1.3 MHz, cuts the 50x base shot noise (DR8)} 1490 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3380 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=5}
C {lab_pin.sym} 2120 3350 0 1 {name=l_MS_D lab=iin}
C {lab_pin.sym} 2080 3380 0 0 {name=l_MS_G lab=y}
C {lab_pin.sym} 2120 3410 0 1 {name=l_MS_S lab=vss}
C {lab_pin.sym} 2120 3380 0 1 {name=l_MS_B lab=vss}
T {MS: = Mdr: sinks 5*I_b (~ 0.7 uA at tt) at A} 2190 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=MTC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 3610 0 1 {name=l_MTC_D lab=cr}
C {lab_pin.sym} -20 3640 0 0 {name=l_MTC_G lab=pd}
C {lab_pin.sym} 20 3670 0 1 {name=l_MTC_S lab=vss}
C {lab_pin.sym} 20 3640 0 1 {name=l_MTC_B lab=vss}
T {MTC: pd: Qr collector to vss (DR6)} 90 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3640 0 0 {name=MT5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 3670 0 1 {name=l_MT5_D lab=m5}
C {lab_pin.sym} 680 3640 0 0 {name=l_MT5_G lab=pdb}
C {lab_pin.sym} 720 3610 0 1 {name=l_MT5_S lab=vdd}
C {lab_pin.sym} 720 3640 0 1 {name=l_MT5_B lab=vdd}
T {MT5: pd: M5r gate to vdd (M5r, M6r, M7r off)} 790 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3640 0 0 {name=MTX model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 3610 0 1 {name=l_MTX_D lab=x}
C {lab_pin.sym} 1380 3640 0 0 {name=l_MTX_G lab=pd}
C {lab_pin.sym} 1420 3670 0 1 {name=l_MTX_S lab=vss}
C {lab_pin.sym} 1420 3640 0 1 {name=l_MTX_B lab=vss}
T {MTX: pd: replica output to vss} 1490 3620 0 0 0.2 0.2 {}
