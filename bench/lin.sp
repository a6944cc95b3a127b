* BAMPS lin bench: linearity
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

* sensor and charges
* Keep the charges 400 ns apart: the 4 fC pulse has a tail of about 160 ns that a closer
* spacing would carry into the 0.5 fC peak.
.param tq=400n spacing=400n
.csparam trim_tq={tq}
.csparam lin_spacing={spacing}
xs in 0 bamps_sensor il=10n
xq in 0 bamps_charge qe=4 tq={tq}
xq1 in 0 bamps_charge qe=0.5 tq={tq+spacing}
xq2 in 0 bamps_charge qe=1 tq={tq+2*spacing}
xq3 in 0 bamps_charge qe=2 tq={tq+3*spacing}
xq4 in 0 bamps_charge qe=3 tq={tq+4*spacing}
xq5 in 0 bamps_charge qe=0.25 tq={tq+5*spacing}
.save v(out) v(in) v(xch.xslice.vo) v(xch.xslice.sh)

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let nonlin_pct = 0
let gain_dev_pct = 0
let gain_dev_abs_pct = 0
let code = 0
let q = vector(5)
let pk = vector(5)
let pk_small = 0
let q[0] = 4
let q[1] = 0.5
let q[2] = 1
let q[3] = 2
let q[4] = 3
let j = 0
let t0 = 0
let w0 = 0
let w1 = 0
let w2 = 0
let w_end = trim_tq + 5*lin_spacing + 200n

.include trim.inc

* Keep the maximum step at 0.1 ns: at 0.2 ns the peaks moved by up to 0.6 % at tt.
tran 0.1n $&w_end
let lv_from = trim_tq - 50n
let lv_to = trim_tq - 5n
.include levels.inc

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

* peak at 0.25 fC
let t0 = trim_tq + 5*lin_spacing
let w0 = t0 - 50n
let w1 = t0 - 5n
let w2 = t0 + 100n
meas tran l_base avg $n_out from=$&w0 to=$&w1
meas tran l_top max $n_out from=$&t0 to=$&w2
let pk_small = (l_top - l_base)*1e3

* least squares a + bQ
let sx = 5*mean(q)
let sy = 5*mean(pk)
let sxx = 5*mean(q*q)
let sxy = 5*mean(q*pk)
let b = (5*sxy - sx*sy)/(5*sxx - sx*sx)
let a = (sy - b*sx)/5
let fit = a + b*q
let nonlin_pct = vecmax(abs(pk - fit)/fit)*100

* gain at 0.25 fC against 4 fC
let gain_small = pk_small/0.25
let gain_large = pk[0]/q[0]
let gain_dev_pct = 100*(gain_small/gain_large - 1)
let gain_dev_abs_pct = abs(gain_dev_pct)
let code = trim_code
print q pk fit
print gain_small gain_large
print nonlin_pct
print gain_dev_pct
print gain_dev_abs_pct
print code
.endc
.end
