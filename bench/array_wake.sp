* BAMPS array wake bench
.include ../spice/bamps_array4.spice
.include sensor.inc
.include nodeset_array.inc

* supply and pins
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 {vdd}
vpd pdd 0 pwl(0 0 1 0)
rpd pdd pd 1k
vtp tpd 0 0
rtp1 tpd tp1 50
rtp2 tpd tp2 50
rtp3 tpd tp3 50
rtp4 tpd tp4 50
vt0 t0d 0 {tb0*vdd}
rt0 t0d t0 1k
vt1 t1d 0 {tb1*vdd}
rt1 t1d t1 1k
vt2 t2d 0 {tb2*vdd}
rt2 t2d t2 1k

* array and loads
xarr vdd 0 in1 in2 in3 in4 tp1 tp2 tp3 tp4 pd t0 t1 t2 out1 out2 out3 out4 bamps_array4
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p
cl4 out4 0 1p

* sensors
xs1 in1 0 bamps_sensor il=10n
xs2 in2 0 bamps_sensor il=10n
xs3 in3 0 bamps_sensor il=10n
xs4 in4 0 bamps_sensor il=10n

* The trim search's charge on channel 2 at tq falls in power-down in the wake run. Every
* channel gets its own 4 fC at tq2, which sets the band of its wake time.
.param tq=100n tq2=7u
.csparam trim_tq={tq}
.csparam wake_tq={tq2}
xq in2 0 bamps_charge qe=4 tq={tq}
xq1 in1 0 bamps_charge qe=4 tq={tq2}
xq2 in2 0 bamps_charge qe=4 tq={tq2}
xq3 in3 0 bamps_charge qe=4 tq={tq2}
xq4 in4 0 bamps_charge qe=4 tq={tq2}

.control
set num_threads=1
set trim_out = "v(out2)"
let wake_us = 0
let ipd_ua = 0
let code = 0
let w_rel = 2u
let w_rel1 = 2.001u
let w_fin0 = wake_tq - 0.5u
let w_fin1 = wake_tq - 5n
let w_p1 = wake_tq + 100n

* search the code with pd low
alter vpd pwl = [ 0 0 1 0 ]
.include trim.inc

* hold pd high from the operating point to the release
alter vpd pwl = [ 0 $&trim_vc $&w_rel $&trim_vc $&w_rel1 0 ]
save i(vsup) v(out1) v(out2) v(out3) v(out4) v(xarr.vbp) v(xarr.vcas) v(in2) v(xarr.xslice2.vo) v(xarr.xslice2.sh)
echo "array wake: release at $&w_rel s, code $&trim_code, transient to $&w_p1 s"
tran 1n $&w_p1

* average the power-down current over the last microsecond before the release
meas tran w_isup avg i(vsup) from=1u to=1.99u
let ipd_ua = -w_isup*1e6

* take each channel's last time outside 1 % of its peak from its final baseline
let worst = -w_rel*1e6
foreach c 1 2 3 4
  meas tran w_fin avg v(out{$c}) from=$&w_fin0 to=$&w_fin1
  meas tran w_top max v(out{$c}) from=$&wake_tq to=$&w_p1
  let amp = w_top - w_fin
  let outside = (abs(v(out{$c}) - w_fin) gt 0.01*amp) * (time gt w_rel) * (time lt w_fin0)
  let settle = (vecmax(outside*time) - w_rel)*1e6
  echo "wake_ch{$c}_us = $&settle"
  if settle gt worst
    let worst = settle
  end
end
let wake_us = worst

* take each stage's last time outside a band around its final value: the core's vbp and the
* vcas line (5 mV), and on channel 2 the input (1 mV), vo (0.2 mV) and sh (1 % of its peak)
meas tran w_vbp avg v(xarr.vbp) from=$&w_fin0 to=$&w_fin1
meas tran w_vcas avg v(xarr.vcas) from=$&w_fin0 to=$&w_fin1
meas tran w_in avg v(in2) from=$&w_fin0 to=$&w_fin1
meas tran w_vo avg v(xarr.xslice2.vo) from=$&w_fin0 to=$&w_fin1
meas tran w_sh avg v(xarr.xslice2.sh) from=$&w_fin0 to=$&w_fin1
meas tran w_shtop max v(xarr.xslice2.sh) from=$&wake_tq to=$&w_p1
let win = (time gt w_rel) * (time lt w_fin0)
let st_core_us = (vecmax((abs(v(xarr.vbp) - w_vbp) gt 5m)*win*time) - w_rel)*1e6
let st_vcas_us = (vecmax((abs(v(xarr.vcas) - w_vcas) gt 5m)*win*time) - w_rel)*1e6
let st_in_us = (vecmax((abs(v(in2) - w_in) gt 1m)*win*time) - w_rel)*1e6
let st_vo_us = (vecmax((abs(v(xarr.xslice2.vo) - w_vo) gt 0.2m)*win*time) - w_rel)*1e6
let st_sh_us = (vecmax((abs(v(xarr.xslice2.sh) - w_sh) gt 0.01*(w_shtop - w_sh))*win*time) - w_rel)*1e6

let code = trim_code
print st_core_us
print st_vcas_us
print st_in_us
print st_vo_us
print st_sh_us
print ipd_ua
print wake_us
print code
.endc
.end
