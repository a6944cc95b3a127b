* A stand-in for the array in the crosstalk bench (tests/test_xtalk.py)
* Each output is a known piecewise-linear wave: hit channel 2 peaks 150 mV above its baseline
* 20 ns after tq1; every other channel c moves by hC_4, hC_40 and hC_100 in the three windows
* and ends dC away from its first baseline; the line xarr.vcas moves by m4, m40 and m100.
.param b1=0.93 b2=0.90 b3=0.95 b4=0.91
vo1 out1 0 pwl(0 {b1} {tq1} {b1} {tq1+30n} {b1+h1_4} {tq1+80n} {b1} {tq2} {b1} {tq2+50n} {b1+h1_40} {tq2+200n} {b1} {tq3} {b1} {tq3+50n} {b1+h1_100} {tq3+300n} {b1+d1} {tend} {b1+d1})
vo2 out2 0 pwl(0 {b2} {tq1} {b2} {tq1+20n} {b2+0.15} {tq1+60n} {b2} {tq2} {b2} {tq2+50n} {b2-0.2} {tq2+300n} {b2} {tend} {b2})
vo3 out3 0 pwl(0 {b3} {tq1} {b3} {tq1+30n} {b3+h3_4} {tq1+80n} {b3} {tq2} {b3} {tq2+50n} {b3+h3_40} {tq2+200n} {b3} {tq3} {b3} {tq3+50n} {b3+h3_100} {tq3+300n} {b3+d3} {tend} {b3+d3})
vo4 out4 0 pwl(0 {b4} {tq1} {b4} {tq1+30n} {b4+h4_4} {tq1+80n} {b4} {tq2} {b4} {tq2+50n} {b4+h4_40} {tq2+200n} {b4} {tq3} {b4} {tq3+50n} {b4+h4_100} {tq3+300n} {b4+d4} {tend} {b4+d4})
xarr 0 line_standin
.subckt line_standin vss
vv vcas vss pwl(0 1.13 {tq1} 1.13 {tq1+10n} {1.13+m4} {tq1+50n} 1.13 {tq2} 1.13 {tq2+100n} {1.13+m40} {tq2+500n} 1.13 {tq3} 1.13 {tq3+200n} {1.13+m100} {tq3+900n} 1.13 {tend} 1.13)
.ends
