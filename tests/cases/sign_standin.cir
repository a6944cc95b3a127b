* A stand-in channel for the sign bench (tests/test_sign.py)
* out is a known piecewise-linear wave: the reference pulse peaks 120 mV above its baseline
* b0 20 ns after tq; after each charge of the other sign it dips by d, rises e above its
* first baseline after 60 ns and decays back to a baseline moved by s within r. vo dips to vmin.
.param b0=0.9 d=30m
.param e4=0 r4=100n s4=0 e40=0 r40=300n s40=0 ep=0 rp=100n
.param vmin=0.048
vout out 0 pwl(0 {b0} {tq} {b0} {tq+20n} {b0+0.12} {tq+80n} {b0}
+ {tq4} {b0} {tq4+20n} {b0-d} {tq4+60n} {b0+e4} {tq4+60n+r4} {b0+s4}
+ {tq40} {b0+s4} {tq40+20n} {b0+s4-10*d} {tq40+60n} {b0+s4+e40} {tq40+60n+r40} {b0+s4+s40}
+ {tqp} {b0+s4+s40} {tqp+20n} {b0+s4+s40-d} {tqp+60n} {b0+s4+s40+ep} {tqp+60n+rp} {b0+s4+s40}
+ {tend} {b0+s4+s40})
rout out 0 1k
vin in 0 0.75
xch 0 standin_channel
.subckt standin_channel vss
xslice vss standin_slice
.ends
.subckt standin_slice vss
vvo vo vss pwl(0 0.1 {tq40} 0.1 {tq40+50n} {vmin} {tq40+400n} 0.1)
vsh sh vss 0.6
.ends
