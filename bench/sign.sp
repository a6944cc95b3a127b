* BAMPS sign bench: charges of the other sign
.include ../spice/bamps_channel.spice
.include sensor.inc
.include nodeset.inc

* supply, pins and load
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 {vdd}
vpd pdd 0 0
rpd pdd pd 1k
vt0 t0d 0 {tb0*vdd}
rt0 t0d t0 1k
vt1 t1d 0 {tb1*vdd}
rt1 t1d t1 1k
vt2 t2d 0 {tb2*vdd}
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p

* sensor and charges: 4 fC of the signal's sign, then 4 and 40 fC of the other sign
.param tq=400n tq4=1.5u tq40=3u tqp=5.5u tend=7u
.csparam trim_tq={tq}
.csparam sg_tq4={tq4}
.csparam sg_tq40={tq40}
.csparam sg_tqp={tqp}
.csparam sg_end={tend}
xs in 0 bamps_sensor il=10n
xq in 0 bamps_charge qe=4 tq={tq}
xq4 in 0 bamps_charge qe=-4 tq={tq4}
xq40 in 0 bamps_charge qe=-40 tq={tq40}

* the test step's rising edge: +100 mV through Ccal, 4 fC of the other sign
vtp tpd 0 pwl(0 0 {tqp-0.5n} 0 {tqp+0.5n} 0.1)
rtp tpd tp 50

.control
set num_threads=1
set n_out = "v(out)"
set trim_out = $n_out

* figures and windows
let peak_mv = 0
let exc4_pct = 0
let rec4_us = 0
let exc40_pct = 0
let rec40_us = 0
let excp_pct = 0
let recp_us = 0
let code = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n

.include trim.inc

* reference pulse and the three charges of the other sign
tran 0.2n $&sg_end
meas tran s_base avg $n_out from=$&w_b0 to=$&w_b1
meas tran s_top max $n_out from=$&trim_tq to=$&w_p1
let rc_ref = s_top - s_base
let peak_mv = rc_ref*1e3

* 4 fC of the other sign
let rc_a = sg_tq4 - 1.25n
let rc_b0 = sg_tq4 - 50n
let rc_b1 = sg_tq4 - 5n
let rc_z = sg_tq40 - 60n
.include recover.inc
let exc4_pct = rc_exc_pct
let rec4_us = rc_rec_us

* 40 fC of the other sign
let rc_a = sg_tq40 - 1.25n
let rc_b0 = sg_tq40 - 50n
let rc_b1 = sg_tq40 - 5n
let rc_z = sg_tqp - 60n
.include recover.inc
let exc40_pct = rc_exc_pct
let rec40_us = rc_rec_us

* the test step's rising edge
let rc_a = sg_tqp - 0.5n
let rc_b0 = sg_tqp - 50n
let rc_b1 = sg_tqp - 5n
let rc_z = sg_end
.include recover.inc
let excp_pct = rc_exc_pct
let recp_us = rc_rec_us

let lv_from = w_b0
let lv_to = w_b1
.include levels.inc

* lowest vo after the large charge, for the limit of use
meas tran s_vomin min v(xch.xslice.vo) from=$&sg_tq40 to=$&sg_tqp
let vo_min_mv = s_vomin*1e3

let code = trim_code
print peak_mv
print exc4_pct
print rec4_us
print exc40_pct
print rec40_us
print excp_pct
print recp_us
print vo_min_mv
print code
.endc
.end
