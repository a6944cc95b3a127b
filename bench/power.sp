* BAMPS power bench: idle power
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
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vpd pdd 0 0
rpd pdd pd 1k

* sensor and charge
.param tq=100n
.csparam trim_tq={tq}
xs in 0 bamps_sensor il=10n
* The 4 fC charge serves the trim search only. The idle run has it long before 8 us.
xq in 0 bamps_charge qe=4 tq={tq}

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out
let power_uw = 0
let code = 0

.include trim.inc

* Ramp the supply in 0.2 us: a step at t = 0 from the all-zero state stalls the bias core's npn.
alter vsup pwl = [ 0 0 0.2u $&trim_vc ]
tran 2n 10u uic
meas tran p_isup avg i(vsup) from=8u to=10u
let lv_from = 8u
let lv_to = 10u
.include levels.inc

let power_uw = -p_isup*trim_vc*1e6
let code = trim_code
print power_uw
print code
.endc
.end
