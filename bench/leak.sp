* BAMPS leak bench: baseline against leakage
.include ../spice/bamps_channel.spice
.include sensor.inc
.include nodeset.inc

* pins and load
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
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 {vdd}
vpd pdd 0 0
rpd pdd pd 1k

* sensor without leakage, and charge
.param tq=400n
.csparam trim_tq={tq}
xs in 0 bamps_sensor il=0

* leakage under test
.param ilk=10n
bleak in 0 i={ilk}*tanh(v(in)/0.05)
xq in 0 bamps_charge qe=4 tq={tq}

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let shift_pct = 0
let code = 0
let il = vector(5)*2.5n
let bl = vector(5)
let j = 0
let v = 0
let amp0 = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n

* trim at 10 nA
.include trim.inc

* baseline at each leakage
while j lt 5
  let v = il[j]
  alterparam ilk = $&v
  reset
  * operating point, then the transient from it
  op
  destroy $curplot
  tran 0.1n $&w_p1
  meas tran k_base avg $n_out from=$&w_b0 to=$&w_b1
  meas tran k_top max $n_out from=$&trim_tq to=$&w_p1
  let bl[j] = k_base
  if j eq 0
    let amp0 = k_top - k_base
    let lv_from = w_b0
    let lv_to = w_b1
.include levels.inc
  end
  destroy $curplot
  let j = j + 1
end

let shift_pct = vecmax(abs(bl - bl[0]))/amp0*100
let code = trim_code
print il bl
print shift_pct
print code
.endc
.end
