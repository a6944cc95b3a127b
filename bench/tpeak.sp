* BAMPS tpeak bench: peaking time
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

* sensor and charge
.param tq=100n
.csparam trim_tq={tq}
xs in 0 bamps_sensor il=10n
xq in 0 bamps_charge qe=4 tq={tq}

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let tpeak_ns = 0
let tpeak_untrimmed_ns = 0
let code = 0
let tp_all = vector(8)*0
let tp_found = vector(8)*0
let k = 0
let v = 0
let w_end = trim_tq + 80n

.include trim.inc

* every code at the corner
while k lt 8
  let v = k - 2*floor(k/2)
  alterparam tb0 = $&v
  let v = floor(k/2) - 2*floor(k/4)
  alterparam tb1 = $&v
  let v = floor(k/4)
  alterparam tb2 = $&v
  reset
  * operating point, then the transient from it
  op
  destroy $curplot
  tran 50p $&w_end
  meas tran p_tpk max_at $n_out from=$&trim_tq to=$&w_end
  let tp_all[k] = (p_tpk - trim_tq)*1e9
  let tp_found[k] = p_tpk lt (w_end - 0.5n)
  destroy $curplot
  let v = tp_all[k]
  echo "tp_code$&k = $&v"
  let k = k + 1
end

* trimmed and untrimmed figures
let code = trim_code
let tpeak_ns = tp_all[trim_code]
let tpeak_untrimmed_ns = tp_all[4]
let peak_in_window = tp_found[trim_code]
print code
print peak_in_window
print tpeak_ns
print tpeak_untrimmed_ns
.endc
.end
