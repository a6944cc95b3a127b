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
* trim serves the pulse, the linearity and the leakage sweep. It is a plain source, stepped
* with alter: each operating point then starts from the last one, where a reset and a
* fresh solve from the hints failed on a sample at ff_hot.
.param tq=400n spacing=400n ilk=10n
.csparam trim_tq={tq}
.csparam lin_spacing={spacing}
xs in 0 bamps_sensor il=0
ileak in 0 dc {ilk}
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

* baseline at each leakage
let j = 0
while j lt 5
  let v = il[j]
  alter ileak dc = $&v
  op
  destroy $curplot
  tran 0.1n $&w_p1
  meas tran k_base avg $n_out from=$&w_b0 to=$&w_b1
  meas tran k_top max $n_out from=$&trim_tq to=$&w_p1
  let bl[j] = k_base
  if j eq 0
    let amp0 = k_top - k_base
  end
  destroy $curplot
  let j = j + 1
end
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
