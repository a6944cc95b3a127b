v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test charge: a step on tp injects Ccal times the step into in.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=tp}
C {iopin.sym} -400 40 0 1 {name=p2 lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim spiceprefix=X w=5.16u l=5.16u m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l_CC_c0 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l_CC_c1 lab=tp}
T {CC: Ccal = 40 fF: a 100 mV falling step injects -4 fC (the signal's sign)} 90 -20 0 0 0.2 0.2 {}
