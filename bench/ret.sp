* BAMPS ret bench: return to baseline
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
.param tq=400n
.csparam trim_tq={tq}
xs in 0 bamps_sensor il=10n
xq in 0 bamps_charge qe=4 tq={tq}

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let residue_pct = 0
let code = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n

.include trim.inc

* pulse at the trimmed code
tran 0.1n 800n
meas tran r_base avg $n_out from=$&w_b0 to=$&w_b1
meas tran r_top max $n_out from=$&trim_tq to=$&w_p1
meas tran r_tpk max_at $n_out from=$&trim_tq to=$&w_p1

* output 200 ns after the peak
let r_at = r_tpk + 200n
meas tran r_v find $n_out at=$&r_at

let lv_from = w_b0
let lv_to = w_b1
.include levels.inc

let residue_pct = abs(r_v - r_base)/(r_top - r_base)*100
let code = trim_code
print residue_pct
print code
.endc
.end
