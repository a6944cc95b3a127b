* A stand-in channel for the trim search (tests/test_trim.py): its peaking time is a known,
* monotonic function of the code k = t2 t1 t0, rising with k (dir=1) or falling (dir=-1).
* Two real poles: tau1 fixed at node n1, tau2 = tau2a + tau2b*k at node n2 (the output).
* A divider of a resistor with tc1 = 0.01 /K against one without tells the temperature.
.param tb0=0 tb1=0 tb2=0 dir=1 tq=100n tau1=20n tau2a=3n tau2b=STEP
* the temperature of the operating-point hints, which the trim search sets
.param hint_t=27
.param k={dir > 0 ? tb0 + 2*tb1 + 4*tb2 : 7 - (tb0 + 2*tb1 + 4*tb2)}
.csparam trim_tq={tq}
vsup vdd 0 {vdd}
iq 0 n1 pulse(0 2u {tq - 1n} 0.1n 0.1n 1.9n 1)
r1 n1 0 {tau1/1p}
c1 n1 0 1p
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 {(tau2a + tau2b*k)/1k}
rhot vdd tsense 1k tc1=0.01
rref tsense 0 1k
