* A stand-in channel for the samp bench (tests/test_samp.py)
* out is a known piecewise-linear wave: 4 fC peaks p0 above its baseline tp after tq and sits
* r above it 200 ns after the peak; the charges that follow, 400 ns apart, peak p1 to p4.
* The baseline moves kl per ampere of the leakage drawn from in, and the pulses' height by kg
* per ampere (kg = 1e7: 10 % lower at 10 nA).
.param b0=0.9 tp=18n r=1.2m kl=1e6 kg=0
.param p0=0.12 p1=0.015 p2=0.03 p3=0.06 p4=0.09
vwave wave 0 pwl(0 {b0} {tq} {b0} {tq+tp} {b0+p0} {tq+tp+200n} {b0+r}
+ {tq+300n} {b0}
+ {tq+400n} {b0} {tq+400n+tp} {b0+p1} {tq+500n} {b0}
+ {tq+800n} {b0} {tq+800n+tp} {b0+p2} {tq+900n} {b0}
+ {tq+1200n} {b0} {tq+1200n+tp} {b0+p3} {tq+1300n} {b0}
+ {tq+1600n} {b0} {tq+1600n+tp} {b0+p4} {tq+1700n} {b0})
rwave wave 0 1k
bout out 0 v=v(wave)+kl*i(vin)+kg*i(vin)*(v(wave)-b0)
rout out 0 1k
vin in 0 0.75
ileak in 0 dc {ilk}
xch 0 standin_channel
.subckt standin_channel vss
xslice vss standin_slice
.ends
.subckt standin_slice vss
vvo vo vss 0.05
vsh sh vss 0.2
.ends
