* BAMPS start bench: bias core start-up

* pd held high in run 2
.param pdm=0
Vdd vdd 0 PWL(0 0 1u {vdd})
Vpd pd 0 PWL(0 0 1u {vdd*pdm} 3u {vdd*pdm} 3.001u 0)
xbias vdd 0 pd vbp vcas bamps_bias

* load on vbp, about 40 unit gates and the filters
Cvbp vbp vdd 1p

* reference current, one unit source
XMu du vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
Vmu du 0 0

* load on vcas, a stand-in for Q2 on Q1
XQ2 c2 vcas e2 0 npn13G2 Nx=10
Vc2 c2 0 0.8
Be2 e2 0 I = 100u*(1+tanh((v(e2)-0.05)/0.02))/2
Ce2 e2 0 0.5p
.options method=gear reltol=1e-4
.save i(vmu) i(vdd) v(pd)

.control
set num_threads=1

* run 1: supply ramp with pd low
tran 2n 8u uic
let ifin1 = 0
let tl1 = -1
meas tran ifin1 avg i(vmu) from=7u to=8u
let bad1 = abs(i(vmu) - ifin1) gt 0.05*abs(ifin1)
let tl1 = vecmax(time*bad1)

* run 2: the same ramp with pd high, then pd released at 3 us
alterparam pdm=1
reset
tran 2n 10u uic
let ifin2 = 0
let ipd = 1
let tl2 = -1
meas tran ipd avg i(vdd) from=2u to=3u
meas tran ifin2 avg i(vmu) from=9u to=10u
let bad2 = abs(i(vmu) - ifin2) gt 0.05*abs(ifin2)
let tl2 = vecmax(time*bad2)

* figures only from a running, settled core
let tl1 = tran1.tl1
let ifin1 = tran1.ifin1
if (abs(ifin1) > 1e-6) & (abs(ifin2) > 1e-6) & (tl1 > 0) & (tl2 > 0) & (tl1 < 7u) & (tl2 < 9u)
  let s1 = tl1 - 1u
  if s1 < 0
    let s1 = 0
  end
  let s2 = tl2 - 3.0005u
  if s2 < 0
    let s2 = 0
  end
  let st = s1
  if s2 > s1
    let st = s2
  end
  let start_us = st*1e6
  let ramp_us = s1*1e6
  let release_us = s2*1e6
  let iref_ua = abs(ifin1)*1e6
  print ramp_us release_us
  print start_us
  print iref_ua
else
  echo start: core did not start or did not settle, no figure
end

* ipd keeps its sentinel of 1 A when its measure fails
if abs(ipd) < 0.5
  let ipd_ua = abs(ipd)*1e6
  print ipd_ua
else
  echo start: power-down current not measured, no figure
end
.endc
.end
