* BAMPS func bench: the 4 fC pulse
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

* channel nodes
set n_out = "v(out)"
set n_sh = "v(xch.xslice.sh)"
set trim_out = $n_out

* figures and windows
let peak_mv = 0
let sh_base_mv = 0
let sh_peak_mv = 0
let undershoot_pct = 0
let code = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n
let w_end = trim_tq + 600n

.include trim.inc

* pulse at the trimmed code
tran 0.1n 1u
meas tran f_base avg $n_out from=$&w_b0 to=$&w_b1
meas tran f_top max $n_out from=$&trim_tq to=$&w_p1
meas tran f_tpk max_at $n_out from=$&trim_tq to=$&w_p1
meas tran f_shb avg $n_sh from=$&w_b0 to=$&w_b1
meas tran f_shp max $n_sh from=$&trim_tq to=$&w_p1
meas tran f_low min $n_out from=$&f_tpk to=$&w_end

let lv_from = w_b0
let lv_to = w_b1
.include levels.inc

let peak_mv = (f_top - f_base)*1e3
let sh_base_mv = f_shb*1e3
let sh_peak_mv = f_shp*1e3
let undershoot_pct = (f_base - f_low)/(f_top - f_base)*100
let code = trim_code
print peak_mv
print sh_base_mv
print sh_peak_mv
print undershoot_pct
print code
.endc
.end
