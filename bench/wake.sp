* BAMPS wake bench: power-down and wake-up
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
vpd pdd 0 pwl(0 0 1 0)
rpd pdd pd 1k

* sensor and charges
* The trim search's charge at tq falls in power-down in the wake run. It leaves 0.8 mV on
* 5 pF, gone by the release. The wake run's own 4 fC comes at tq2.
.param tq=400n tq2=10u
.csparam trim_tq={tq}
.csparam wake_tq={tq2}
xs in 0 bamps_sensor il=10n
xq in 0 bamps_charge qe=4 tq={tq}
xq2 in 0 bamps_charge qe=4 tq={tq2}

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let wake_us = 0
let ipd_ua = 0
let code = 0
let w_rel = 4u
let w_rel1 = 4.001u
let w_fin0 = wake_tq - 0.5u
let w_fin1 = wake_tq - 5n
let w_p1 = wake_tq + 100n
let ok = 0

* trim with pd low
alter vpd pwl = [ 0 0 1 0 ]
.include trim.inc

* power-down, release and pulse
alter vpd pwl = [ 0 $&trim_vc $&w_rel $&trim_vc $&w_rel1 0 ]
tran 1n $&w_p1
meas tran w_isup avg i(vsup) from=2u to=3.99u
meas tran w_fin avg $n_out from=$&w_fin0 to=$&w_fin1
meas tran w_top max $n_out from=$&wake_tq to=$&w_p1
let ipd_ua = -w_isup*1e6
let amp = w_top - w_fin

* last time outside the 1 % band
let outside = (abs($n_out - w_fin) gt 0.01*amp) * (time gt w_rel) * (time lt w_fin0)
let w_last = vecmax(outside*time)
let wake_us = (w_last - w_rel)*1e6

* settling of each stage
meas tran w_vbp avg v(xch.vbp) from=$&w_fin0 to=$&w_fin1
meas tran w_in avg v(in) from=$&w_fin0 to=$&w_fin1
meas tran w_vo avg v(xch.xslice.vo) from=$&w_fin0 to=$&w_fin1
meas tran w_sh avg v(xch.xslice.sh) from=$&w_fin0 to=$&w_fin1
meas tran w_shtop max v(xch.xslice.sh) from=$&wake_tq to=$&w_p1
let win = (time gt w_rel) * (time lt w_fin0)
let st_core_us = (vecmax((abs(v(xch.vbp) - w_vbp) gt 5m)*win*time) - w_rel)*1e6
let st_in_us = (vecmax((abs(v(in) - w_in) gt 1m)*win*time) - w_rel)*1e6
let st_vo_us = (vecmax((abs(v(xch.xslice.vo) - w_vo) gt 0.2m)*win*time) - w_rel)*1e6
let st_sh_us = (vecmax((abs(v(xch.xslice.sh) - w_sh) gt 0.01*(w_shtop - w_sh))*win*time) - w_rel)*1e6

let code = trim_code
print st_core_us
print st_in_us
print st_vo_us
print st_sh_us
print ipd_ua
print wake_us
print code
.endc
.end
