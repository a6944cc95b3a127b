* BAMPS samp bench: the sampled rows in one run
.include ../spice/bamps_channel.spice
.include sensor.inc
.include nodeset.inc

* supply, pins and load
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 {vdd}
vpd pdd 0 0
rpd pdd pd 1k
vtp tpd 0 0
rtp tpd tp 50
vt0 t0d 0 {tb0*vdd}
rt0 t0d t0 1k
vt1 t1d 0 {tb1*vdd}
rt1 t1d t1 1k
vt2 t2d 0 {tb2*vdd}
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p

* sensor without leakage, the leakage beside it, and the charges of lin
* The 10 nA source stands in for the sensor's own, as in the leak bench, so that one
* trim serves the pulse, the linearity and the leakage sweep. The sweep steps it in one
* transient from the operating point at 10 nA, as a sensor's leakage moves: a fresh
* operating point at each leakage fell into the preamplifier's false solution (`in` near
* -1.5 V) on a sample at ss_cold, and fresh solves at 0 nA failed on others.
.param tq=400n spacing=400n ilk=10n
.csparam trim_tq={tq}
.csparam lin_spacing={spacing}
xs in 0 bamps_sensor il=0
ileak in 0 dc {ilk} pwl(0 {ilk} 1 {ilk})
xq in 0 bamps_charge qe=4 tq={tq}
xq1 in 0 bamps_charge qe=0.5 tq={tq+spacing}
xq2 in 0 bamps_charge qe=1 tq={tq+2*spacing}
xq3 in 0 bamps_charge qe=2 tq={tq+3*spacing}
xq4 in 0 bamps_charge qe=3 tq={tq+4*spacing}
.save v(out) v(in) v(xch.xslice.vo) v(xch.xslice.sh)

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let tpeak_ns = 0
let residue_pct = 0
let nonlin_pct = 0
let shift_pct = 0
let code = 0
let q = vector(5)
let pk = vector(5)
let q[0] = 4
let q[1] = 0.5
let q[2] = 1
let q[3] = 2
let q[4] = 3
let il = vector(5)*2.5n
let bl = vector(5)
let j = 0
let jj = 0
let v = 0
let amp0 = 0
let t0 = 0
let w0 = 0
let w1 = 0
let w2 = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n
let w_end = trim_tq + 4*lin_spacing + 200n

.include trim.inc

* pulses of 4 to 0.5 fC at 10 nA
tran 0.1n $&w_end
let lv_from = w_b0
let lv_to = w_b1
.include levels.inc

* peak time and return of the 4 fC pulse
meas tran s_base avg $n_out from=$&w_b0 to=$&w_b1
meas tran s_top max $n_out from=$&trim_tq to=$&w_p1
meas tran s_tpk max_at $n_out from=$&trim_tq to=$&w_p1
let s_at = s_tpk + 200n
meas tran s_v find $n_out at=$&s_at
let tpeak_ns = (s_tpk - trim_tq)*1e9
let residue_pct = abs(s_v - s_base)/(s_top - s_base)*100

* peaks above each baseline
while j lt 5
  let t0 = trim_tq + j*lin_spacing
  let w0 = t0 - 50n
  let w1 = t0 - 5n
  let w2 = t0 + 100n
  meas tran l_base avg $n_out from=$&w0 to=$&w1
  meas tran l_top max $n_out from=$&t0 to=$&w2
  let pk[j] = (l_top - l_base)*1e3
  let j = j + 1
end
destroy $curplot

* least squares a + bQ
let sx = 5*mean(q)
let sy = 5*mean(pk)
let sxx = 5*mean(q*q)
let sxy = 5*mean(q*pk)
let b = (5*sxy - sx*sy)/(5*sxx - sx*sx)
let a = (sy - b*sx)/5
let fit = a + b*q
let nonlin_pct = vecmax(abs(pk - fit)/fit)*100

* Both runs below start from the operating point at 10 nA, the one that the trim search and
* the pulses above found, after a reset that drops the runs before; the leakage then moves
* within the transient. An operating point at 0 nA is not sought: on a sample at ss_cold it
* was not found from the hints nor from the end of the pulses' run.
let tq_run = trim_tq
let il_top = il[4]

* the 4 fC peak at 0 nA, at the fine step of the other measures (a 1 ns step reads it 0.75 %
* high): the leakage falls to 0 nA in the first 100 ns and the charges come 2 us later
let tq_k = tq_run + 2u
let k_b0w = tq_k - 50n
let k_b1w = tq_k - 5n
let k_p1 = tq_k + 100n
alterparam tq = $&tq_k
reset
alter ileak pwl = [ 0 $&il_top 100n 0 ]
tran 0.1n $&k_p1
meas tran k_top max $n_out from=$&tq_k to=$&k_p1
meas tran k_b0 avg $n_out from=$&k_b0w to=$&k_b1w
let amp0 = k_top - k_b0
destroy $curplot

* baseline at each leakage: 10 nA through the pulses, then down by 2.5 nA (in 100 ns) at ts
* and every 1.5 us after it to 0 nA; each baseline is the last 45 ns of its plateau (3 us
* plateaus read the same to 1 uV on a sample at ss_cold)
alterparam tq = $&tq_run
reset
let ts = w_end + 500n
let ta = ts + 100n
let tb = ts + 1.5u
let tc = tb + 100n
let td = ts + 3u
let te = td + 100n
let tf = ts + 4.5u
let tg = tf + 100n
let w_k1 = ts + 6u
let i0 = il[0]
let i1 = il[1]
let i2 = il[2]
let i3 = il[3]
alter ileak pwl = [ 0 $&il_top $&ts $&il_top $&ta $&i3 $&tb $&i3 $&tc $&i2 $&td $&i2 $&te $&i1 $&tf $&i1 $&tg $&i0 ]
tran 1n $&w_k1 0 1n
let j = 0
while j lt 5
  let w0 = ts + j*1.5u - 50n
  let w1 = ts + j*1.5u - 5n
  meas tran k_base avg $n_out from=$&w0 to=$&w1
  let jj = 4 - j
  let bl[jj] = k_base
  let j = j + 1
end
destroy $curplot
let shift_pct = vecmax(abs(bl - bl[0]))/amp0*100

let code = trim_code
print q pk fit
print il bl
print tpeak_ns
print residue_pct
print nonlin_pct
print shift_pct
print code
.endc
.end
