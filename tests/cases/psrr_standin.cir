* A stand-in channel for the supply-rejection bench (tests/test_psrr.py)
* The supply reaches out through gain k and a series RLC band-pass at 10 MHz with Q = 1, so
* |vdd to out| is 20*log10(|k|) at 10 MHz and the 10 mV step peaks at 0.5463*k*10 mV.
* The 4 fC pulse is a known triangle of 120 mV on a 0.93 V baseline.
.param k=0.2
xs in 0 load_standin
vb base 0 0.93
vp p base pwl(0 0 {tq} 0 {tq+20n} 0.12 {tq+60n} 0)
ek n1 0 vdd 0 {k}
l1 n1 n2 1u
c1 n2 n3 253.3p
r1 n3 0 62.83
bout out 0 v=v(p)+v(n3)
.subckt load_standin in vss
rin in vss 1k
.ends
