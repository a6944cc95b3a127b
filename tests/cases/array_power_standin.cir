* A stand-in for the array in the array power bench (tests/test_array_benches.py)
* A resistor draws vdd/rl from the supply; a current of di is added at 7 us; each slice's vo
* rests at a known level.
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 dc 1.5 pwl(0 1.5 1 1.5)
rl vdd 0 {rl}
idrift vdd 0 pwl(0 0 7u 0 {7u+1n} {di})
xarr 0 array_standin
.subckt array_standin vss
xslice1 vss slice_standin level=0.041
xslice2 vss slice_standin level=0.046
xslice3 vss slice_standin level=0.052
xslice4 vss slice_standin level=0.048
.ends
.subckt slice_standin vss level=0
vv vo vss {level}
.ends
