* BAMPS psrr bench: supply to out
.include ../spice/bamps_channel.spice
.include sensor.inc
.include nodeset.inc

* supply with its ripple source in series, pins and load
.param tb0=0 tb1=0 tb2=0
.param tstep=900n
vsup vdds 0 {vdd}
vrip vdd vdds dc 0 ac 1 pulse(0 10m {tstep} 1n 1n 1 2)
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
.csparam step_t={tstep}
xs in 0 bamps_sensor il=10n
xq in 0 bamps_charge qe=4 tq={tq}

.control
set num_threads=1

set n_out = "v(out)"
set trim_out = $n_out

* figures
let psrr_1m_db = 0
let psrr_10m_db = 0
let psrr_30m_db = 0
let psrr_max_db = 0
let psrr_max_mhz = 0
let step_pct = 0
let step_mv = 0
let peak_mv = 0
let code = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n
let w_s0 = step_t - 50n
let w_s1 = step_t - 5n
let w_end = step_t + 500n

.include trim.inc

* gain from vdd to out at the trimmed code
ac dec 40 1e5 1e8
let g_db = vdb(out)
meas ac a_1m find g_db at=1e6
meas ac a_10m find g_db at=1e7
meas ac a_30m find g_db at=3e7
meas ac a_max max g_db from=1e6 to=3e7
meas ac a_max_at max_at g_db from=1e6 to=3e7
let psrr_1m_db = a_1m
let psrr_10m_db = a_10m
let psrr_30m_db = a_30m
let psrr_max_db = a_max
let psrr_max_mhz = a_max_at/1e6
destroy $curplot

* 4 fC pulse, then the 10 mV supply step
tran 0.1n 1.4u
meas tran f_base avg $n_out from=$&w_b0 to=$&w_b1
meas tran f_top max $n_out from=$&trim_tq to=$&w_p1
meas tran s_base avg $n_out from=$&w_s0 to=$&w_s1
meas tran s_top max $n_out from=$&step_t to=$&w_end
meas tran s_bot min $n_out from=$&step_t to=$&w_end

let lv_from = w_b0
let lv_to = w_b1
.include levels.inc

let peak_mv = (f_top - f_base)*1e3
let s_up = s_top - s_base
let s_dn = s_base - s_bot
let step_mv = s_up*1e3
if s_dn gt s_up
  let step_mv = -s_dn*1e3
end
let step_pct = abs(step_mv)/peak_mv*100
let code = trim_code
print psrr_1m_db
print psrr_10m_db
print psrr_30m_db
print psrr_max_db
print psrr_max_mhz
print peak_mv
print step_mv
print step_pct
print code
.endc
.end
