* BAMPS array power bench
.include ../spice/bamps_array4.spice
.include sensor.inc
.include nodeset_array.inc

* supply and pins
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vpd pdd 0 0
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

* The 4 fC charge on channel 2 serves the trim search only; the idle run has it long before
* its window.
.param tq=100n
.csparam trim_tq={tq}
xq in2 0 bamps_charge qe=4 tq={tq}

.control
set num_threads=1
set trim_out = "v(out2)"
let power_uw = 0
let power_per_ch_uw = 0
let code = 0
.include trim.inc

* ramp the supply: a step at t = 0 from the all-zero state stalls the bias core's npn
alter vsup pwl = [ 0 0 0.2u $&trim_vc ]
save i(vsup) v(xarr.xslice1.vo) v(xarr.xslice2.vo) v(xarr.xslice3.vo) v(xarr.xslice4.vo)
echo "array power: idle from zero, code $&trim_code, transient to 10 us"
tran 2n 10u uic

* average the supply current, and compare with the two microseconds before
meas tran p_isup avg i(vsup) from=8u to=10u
meas tran p_early avg i(vsup) from=6u to=8u
let power_uw = -p_isup*trim_vc*1e6
let power_per_ch_uw = power_uw/4
let drift_pct = abs(p_isup - p_early)/abs(p_isup)*100

* show each preamp alive at its level
foreach c 1 2 3 4
  meas tran p_vo avg v(xarr.xslice{$c}.vo) from=8u to=10u
  let level = p_vo*1e3
  echo "vo{$c}_mv = $&level"
end

let code = trim_code
print drift_pct
print power_uw
print power_per_ch_uw
print code
.endc
.end
