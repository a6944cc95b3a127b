* A stand-in for the array in the array wake bench (tests/test_array_benches.py)
* pd is released at 2 us (the bench's w_rel); output c leaves the 1 % band of its 150 mV peak
* for the last time at 2 us + tC and rests at its baseline until its 4 fC at tq2. After the
* release vbp, vcas, in2, channel 2's vo and sh ramp to their levels in 0.3, 0.4, 0.5, 0.6 and
* 0.7 us. The supply draws 1 uA before the release.
.param tb0=0 tb1=0 tb2=0 wr=2u
vsup vdd 0 1.5
ipd vdd 0 pwl(0 1u {wr} 1u {wr+1n} 1m)
vpd pdd 0 pwl(0 0 1 0)
rpd pdd 0 1k
vo1 out1 0 pwl(0 0.5 {wr} 0.5 {wr+t1} 0.94 {wr+t1+1n} 0.93 {tq2} 0.93 {tq2+20n} 1.08 {tq2+80n} 0.93)
vo2 out2 0 pwl(0 0.5 {wr} 0.5 {wr+t2} 0.94 {wr+t2+1n} 0.92 {tq2} 0.92 {tq2+20n} 1.07 {tq2+80n} 0.92)
vo3 out3 0 pwl(0 0.5 {wr} 0.5 {wr+t3} 0.94 {wr+t3+1n} 0.95 {tq2} 0.95 {tq2+20n} 1.10 {tq2+80n} 0.95)
vi in2 0 pwl(0 0.5 {wr} 0.5 {wr+0.5u} 0.726)
vo4 out4 0 pwl(0 0.5 {wr} 0.5 {wr+t4} 0.94 {wr+t4+1n} 0.91 {tq2} 0.91 {tq2+20n} 1.06 {tq2+80n} 0.91)
xarr 0 core_standin
.subckt core_standin vss
vb vbp vss pwl(0 0 {wr} 0 {wr+0.3u} 0.437)
vc vcas vss pwl(0 0 {wr} 0 {wr+0.4u} 1.13)
xslice2 vss slice_standin
.ends
.subckt slice_standin vss
vv vo vss pwl(0 0 {wr} 0 {wr+0.6u} 0.046)
vs sh vss pwl(0 0 {wr} 0 {wr+0.7u} 0.18 {tq2} 0.18 {tq2+20n} 0.28 {tq2+80n} 0.18)
.ends
