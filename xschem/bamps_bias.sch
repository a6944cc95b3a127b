v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 self-heating off (selft=0): P*rth <= 5 uW * 11.3 kK/W = 0.06 K here; with it on the operating point stalls (doc/failures.md).} -400 -920 0 0 0.3 0.3 {}
T {bamps_bias: PTAT bias core of BAMPS.} -400 -880 0 0 0.3 0.3 {}
T {Delta-Vbe cell: QA (Nx=1, diode) and QB (Nx=8, emitter resistor R) under two unit PMOS} -400 -840 0 0 0.3 0.3 {}
T {(XMA, XMB) at equal current, so I*R = V_T*ln(8) and I is PTAT. XMB is the unit device} -400 -800 0 0 0.3 0.3 {}
T {itself, diode-connected: vbp is exactly the gate voltage that gives 5 uA in a unit.} -400 -760 0 0 0.3 0.3 {}
T {vcas: npn shunt QS with R1 from vcas to its base; the base node nb is pulled down by a} -400 -720 0 0 0.3 0.3 {}
T {CTAT current (Vbe/R2) and a PTAT Widlar sink (QP, RP), so vcas = Vbe(QS) + I_R1*R1 follows} -400 -680 0 0 0.3 0.3 {}
T {Q2's Vbe plus ~0.4 V, nearly flat over temperature; low output impedance ~ 1/gm(QS).} -400 -640 0 0 0.3 0.3 {}
T {vbp sits low (unit V_SG ~ 1.07 V at tt, 1.1 V at ss_cold): QB runs at V_CE ~ 0.25 V at} -400 -600 0 0 0.3 0.3 {}
T {ss_cold, where the kit's npn13G2 still holds 99% of its active collector current.} -400 -560 0 0 0.3 0.3 {}
T {Start-up: sense copy XMS pulls s up once the core runs; the sink XMK (gate on vbp) pulls s} -400 -520 0 0 0.3 0.3 {}
T {down while vbp is near vdd (core off) and is off once started, so XMK never outpulls XMS} -400 -480 0 0 0.3 0.3 {}
T {(a sink stronger than the sense copy holds the injector on: a wrong, 6 uA state).} -400 -440 0 0 0.3 0.3 {}
T {The injector XMST (source on pdb) feeds bb only while s is low (< 1e-11 A once started).} -400 -400 0 0 0.3 0.3 {}
T {Power-down (pd high): vbp -> vdd, vcas/bb/cB/s -> vss, injector's source at 0 V.} -400 -360 0 0 0.3 0.3 {}
T {DR6: QB's collector hangs on vbp through the NMOS XMSW (gate pdb): it is open in pd and,} -400 -320 0 0 0.3 0.3 {}
T {with its gate at vdd, holds cB <= vdd - Vth(n) in every state; QA and QS clamp their own} -400 -280 0 0 0.3 0.3 {}
T {collectors (diode, Vbe multiplier); QP's collector sits on nb (< Vbe + 0.3 V).} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 1 {name=p3 lab=pd}
C {iopin.sym} -400 120 0 1 {name=p4 lab=vbp}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l_MIP_D lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l_MIP_G lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIP_S lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_MIP_B lab=vdd}
T {MIP: pd inverter; also sources the start-up current} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l_MIN_D lab=pdb}
C {lab_pin.sym} 680 0 0 0 {name=l_MIN_G lab=pd}
C {lab_pin.sym} 720 30 0 1 {name=l_MIN_S lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l_MIN_B lab=vss}
T {MIN: pd inverter} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1420 30 0 1 {name=l_MB_D lab=vbp}
C {lab_pin.sym} 1380 0 0 0 {name=l_MB_G lab=vbp}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MB_S lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l_MB_B lab=vdd}
T {MB: unit PMOS, diode: 5 uA defines vbp for every unit source} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MA model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2120 30 0 1 {name=l_MA_D lab=bb}
C {lab_pin.sym} 2080 0 0 0 {name=l_MA_G lab=vbp}
C {lab_pin.sym} 2120 -30 0 1 {name=l_MA_S lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l_MA_B lab=vdd}
T {MA: unit PMOS: feeds QA with QB's current (1:1)} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MSW model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 230 0 1 {name=l_MSW_D lab=cb}
C {lab_pin.sym} -20 260 0 0 {name=l_MSW_G lab=pdb}
C {lab_pin.sym} 20 290 0 1 {name=l_MSW_S lab=vbp}
C {lab_pin.sym} 20 260 0 1 {name=l_MSW_B lab=vss}
T {MSW: DR6 series switch: open in pd; gate at vdd caps cB at vdd - Vth} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 260 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 720 230 0 1 {name=l_QA_C lab=bb}
C {lab_pin.sym} 680 260 0 0 {name=l_QA_B lab=bb}
C {lab_pin.sym} 720 290 0 1 {name=l_QA_E lab=vss}
C {lab_pin.sym} 720 260 0 1 {name=l_QA_S lab=vss}
T {QA: delta-Vbe: unit emitter at 5 uA, diode} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 260 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=8 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1420 230 0 1 {name=l_QB_C lab=cb}
C {lab_pin.sym} 1380 260 0 0 {name=l_QB_B lab=bb}
C {lab_pin.sym} 1420 290 0 1 {name=l_QB_E lab=eb}
C {lab_pin.sym} 1420 260 0 1 {name=l_QB_S lab=vss}
T {QB: delta-Vbe: N = 8 emitters, V_T*ln(8) = 54 mV across R} 1490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=R model=rppd spiceprefix=X body=vss w=1u l=42.6u b=0 m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l_R_P lab=eb}
C {lab_pin.sym} 2100 290 0 1 {name=l_R_M lab=vss}
T {R: R ~ 11.0 kOhm: I = V_T*ln(8)/R, unit current 5.0 uA at tt} 2190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPU model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 550 0 1 {name=l_MPU_D lab=vbp}
C {lab_pin.sym} -20 520 0 0 {name=l_MPU_G lab=pdb}
C {lab_pin.sym} 20 490 0 1 {name=l_MPU_S lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l_MPU_B lab=vdd}
T {MPU: pd: vbp -> vdd, every unit source off} 90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 490 0 1 {name=l_MTB_D lab=bb}
C {lab_pin.sym} 680 520 0 0 {name=l_MTB_G lab=pd}
C {lab_pin.sym} 720 550 0 1 {name=l_MTB_S lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=l_MTB_B lab=vss}
T {MTB: pd: QA/QB base to vss} 790 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MTC model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 490 0 1 {name=l_MTC_D lab=cb}
C {lab_pin.sym} 1380 520 0 0 {name=l_MTC_G lab=pd}
C {lab_pin.sym} 1420 550 0 1 {name=l_MTC_S lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l_MTC_B lab=vss}
T {MTC: pd: QB collector to vss (DR6)} 1490 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 2120 550 0 1 {name=l_MS_D lab=s}
C {lab_pin.sym} 2080 520 0 0 {name=l_MS_G lab=vbp}
C {lab_pin.sym} 2120 490 0 1 {name=l_MS_S lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l_MS_B lab=vdd}
T {MS: start-up sense: ~1 uA copy, far above XMK (nA once started), pulls s to vdd} 2190 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 20 750 0 1 {name=l_MK_D lab=s}
C {lab_pin.sym} -20 780 0 0 {name=l_MK_G lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=l_MK_S lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l_MK_B lab=vss}
T {MK: start-up sense sink: on while vbp is near vdd (core off), off once vbp is down} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=MTS model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 750 0 1 {name=l_MTS_D lab=s}
C {lab_pin.sym} 680 780 0 0 {name=l_MTS_G lab=pd}
C {lab_pin.sym} 720 810 0 1 {name=l_MTS_S lab=vss}
C {lab_pin.sym} 720 780 0 1 {name=l_MTS_B lab=vss}
T {MTS: pd: s low, so the injector acts at once on release} 790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MST model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1420 810 0 1 {name=l_MST_D lab=bb}
C {lab_pin.sym} 1380 780 0 0 {name=l_MST_G lab=s}
C {lab_pin.sym} 1420 750 0 1 {name=l_MST_S lab=pdb}
C {lab_pin.sym} 1420 780 0 1 {name=l_MST_B lab=vdd}
T {MST: start-up injector into bb, tens of uA while s is low; source on pdb: none in pd} 1490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MC model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2120 810 0 1 {name=l_MC_D lab=vcas}
C {lab_pin.sym} 2080 780 0 0 {name=l_MC_G lab=vbp}
C {lab_pin.sym} 2120 750 0 1 {name=l_MC_S lab=vdd}
C {lab_pin.sym} 2120 780 0 1 {name=l_MC_B lab=vdd}
T {MC: vcas generator: one unit, 5 uA for R1 (1.1 uA), QS (3.7 uA) and <= 2 uA of Q2 base current} 2190 760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 1010 0 1 {name=l_QS_C lab=vcas}
C {lab_pin.sym} -20 1040 0 0 {name=l_QS_B lab=nb}
C {lab_pin.sym} 20 1070 0 1 {name=l_QS_E lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l_QS_S lab=vss}
T {QS: vcas shunt: Vbe tracks Q2's; output ~13 kOhm (23 mV for 1.8 uA more base current)} 90 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 1040 0 0 {name=R1 model=rhigh spiceprefix=X body=vss w=0.5u l=123u b=0 m=1}
C {lab_pin.sym} 700 1010 0 1 {name=l_R1_P lab=vcas}
C {lab_pin.sym} 700 1070 0 1 {name=l_R1_M lab=nb}
T {R1: R1 ~ 400 kOhm: I_R1*R1 ~ 0.44 V above Vbe(QS), Q1's collector at ~0.41 V} 790 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1040 0 0 {name=R2 model=rhigh spiceprefix=X body=vss w=0.5u l=420u b=0 m=1}
C {lab_pin.sym} 1400 1010 0 1 {name=l_R2_P lab=nb}
C {lab_pin.sym} 1400 1070 0 1 {name=l_R2_M lab=vss}
T {R2: R2 ~ 1.36 MOhm: CTAT half of I_R1 (Vbe/R2 ~ 0.5 uA)} 1490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1040 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2120 1010 0 1 {name=l_QP_C lab=nb}
C {lab_pin.sym} 2080 1040 0 0 {name=l_QP_B lab=bb}
C {lab_pin.sym} 2120 1070 0 1 {name=l_QP_E lab=ep}
C {lab_pin.sym} 2120 1040 0 1 {name=l_QP_S lab=vss}
T {QP: Widlar PTAT sink: PTAT half of I_R1} 2190 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=RP model=rhigh spiceprefix=X body=vss w=0.5u l=30u b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l_RP_P lab=ep}
C {lab_pin.sym} 0 1330 0 1 {name=l_RP_M lab=vss}
T {RP: RP ~ 97 kOhm: I_P = V_T*ln(I_A/I_P)/RP ~ 0.6 uA, PTAT; rhigh like R1 so I_P*R1 is a ratio} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MTV model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 1270 0 1 {name=l_MTV_D lab=vcas}
C {lab_pin.sym} 680 1300 0 0 {name=l_MTV_G lab=pd}
C {lab_pin.sym} 720 1330 0 1 {name=l_MTV_S lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l_MTV_B lab=vss}
T {MTV: pd: vcas -> vss (Q2 off)} 790 1280 0 0 0.2 0.2 {}
