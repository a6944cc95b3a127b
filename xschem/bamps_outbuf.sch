v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage: PMOS source follower, gate at sh, source at out, drain at vss, in its own n-well} -400 -280 0 0 0.3 0.3 {}
T {(body tied to out: no body effect, gain ~ 1). out = sh + V_SG ~ sh + 0.8 V; 8 units (40 uA) slew 1 pF at 40 mV/ns.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 1 {name=p3 lab=sh}
C {iopin.sym} -400 120 0 1 {name=p4 lab=out}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vbp}
C {iopin.sym} -400 200 0 1 {name=p6 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l_MIP_D lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l_MIP_G lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIP_S lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_MIP_B lab=vdd}
T {MIP: pd inverter (static)} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l_MIN_D lab=pdb}
C {lab_pin.sym} 680 0 0 0 {name=l_MIN_G lab=pd}
C {lab_pin.sym} 720 30 0 1 {name=l_MIN_S lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l_MIN_B lab=vss}
T {MIN: pd inverter} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB model=rppd spiceprefix=X body=vss w=0.5u l=192u b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l_RB_P lab=vbp}
C {lab_pin.sym} 1400 30 0 1 {name=l_RB_M lab=vbpf}
T {RB: bias filter R ~ 100 kOhm (DR2)} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l_CB_c0 lab=vbpf}
C {lab_pin.sym} 2100 30 0 1 {name=l_CB_c1 lab=vdd}
T {CB: bias filter C ~ 0.3 pF + 0.3 pF of gates: corner ~ 2.6 MHz, little charge drawn from the core at wake-up} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPV model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l_MPV_D lab=vbpf}
C {lab_pin.sym} -20 260 0 0 {name=l_MPV_G lab=pdb}
C {lab_pin.sym} 20 230 0 1 {name=l_MPV_S lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_MPV_B lab=vdd}
T {MPV: pd: source gate to vdd (off)} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1 m=8}
C {lab_pin.sym} 720 290 0 1 {name=l_MS_D lab=out}
C {lab_pin.sym} 680 260 0 0 {name=l_MS_G lab=vbpf}
C {lab_pin.sym} 720 230 0 1 {name=l_MS_S lab=vdd}
C {lab_pin.sym} 720 260 0 1 {name=l_MS_B lab=vdd}
T {MS: current source: 8 units = 40 uA PTAT (slew 40 mV/ns into 1 pF)} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MF model=sg13_hv_pmos spiceprefix=X w=40u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1420 290 0 1 {name=l_MF_D lab=vss}
C {lab_pin.sym} 1380 260 0 0 {name=l_MF_G lab=sh}
C {lab_pin.sym} 1420 230 0 1 {name=l_MF_S lab=out}
C {lab_pin.sym} 1420 260 0 1 {name=l_MF_B lab=out}
T {MF: follower: w40 l0.45, measured out pole ~ 2.8 ns at 1 pF (w100 moved 0.7 ns from out to sh: kept)} 1490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MTO model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2120 230 0 1 {name=l_MTO_D lab=out}
C {lab_pin.sym} 2080 260 0 0 {name=l_MTO_G lab=pd}
C {lab_pin.sym} 2120 290 0 1 {name=l_MTO_S lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l_MTO_B lab=vss}
T {MTO: pd: out to vss} 2190 240 0 0 0.2 0.2 {}
