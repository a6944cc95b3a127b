* A stand-in channel for the lin bench (tests/test_lin.py)
* out rises from b0 by g times each charge, scaled by its own factor (s4 for 4 fC, s05 for
* 0.5 fC and so on), 20 ns after the charge and falls back within 80 ns.
.param b0=0.9 g=30m
.param s4=1 s05=1 s1=1 s2=1 s3=1 s025=1
.param t4={tq} t05={tq+spacing} t1={tq+2*spacing} t2={tq+3*spacing} t3={tq+4*spacing} t025={tq+5*spacing}
vout out 0 pwl(0 {b0}
+ {t4} {b0} {t4+20n} {b0+4*g*s4} {t4+100n} {b0}
+ {t05} {b0} {t05+20n} {b0+0.5*g*s05} {t05+100n} {b0}
+ {t1} {b0} {t1+20n} {b0+1*g*s1} {t1+100n} {b0}
+ {t2} {b0} {t2+20n} {b0+2*g*s2} {t2+100n} {b0}
+ {t3} {b0} {t3+20n} {b0+3*g*s3} {t3+100n} {b0}
+ {t025} {b0} {t025+20n} {b0+0.25*g*s025} {t025+100n} {b0}
+ {t025+1u} {b0})
rout out 0 1k
vin in 0 0.75
xch 0 standin_channel
.subckt standin_channel vss
xslice vss standin_slice
.ends
.subckt standin_slice vss
vvo vo vss 0.05
vsh sh vss 0.2
.ends
