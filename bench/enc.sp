* BAMPS enc bench: equivalent noise charge
.include ../spice/bamps_channel.spice
.include sensor.inc
.include nodeset.inc

* supply, pins and load
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 {vdd}
vpd pdd 0 0
rpd pdd pd 1k
vtp tpd 0 dc 0 ac 1
rtp tpd tp 50
vt0 t0d 0 {tb0*vdd}
rt0 t0d t0 1k
vt1 t1d 0 {tb1*vdd}
rt1 t1d t1 1k
vt2 t2d 0 {tb2*vdd}
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p
.options sparse

* sensor and charge
.param tq=400n
.csparam trim_tq={tq}
xs in 0 bamps_sensor il=10n
.param qg=4
xq in 0 bamps_charge qe={qg} tq={tq}

.control
set num_threads=1
set n_out = "v(out)"
set n_sh = "v(xch.xslice.sh)"
set trim_out = $n_out

* figures and windows
let enc_e = 0
let gain_uv_per_e = 0
let noise_uv = 0
let code = 0
let w_b0 = trim_tq - 50n
let w_b1 = trim_tq - 5n
let w_p1 = trim_tq + 100n

.include trim.inc

* Take the gain from 0.1 fC, not from the 4 fC of the trim search: the channel's gain
* grows with the charge, and ENC is a small-signal figure.
let e_q = 0.1
alterparam qg = $&e_q
reset

* small-signal gain at sh
tran 0.1n 600n
meas tran e_base avg $n_sh from=$&w_b0 to=$&w_b1
meas tran e_top max $n_sh from=$&trim_tq to=$&w_p1
let gain_uv_per_e = (e_top - e_base)/(e_q*1e-15/1.602176634e-19)*1e6
let lv_from = w_b0
let lv_to = w_b1
.include levels.inc
destroy $curplot

* noise at sh
reset
noise $n_sh vtp dec 20 1k 10G 1

* write the sources for tools/noise_shares.py
setplot noise2
set filetype=ascii
write noise.raw all

let noise_uv = onoise_total*1e6
let enc_e = noise_uv/gain_uv_per_e
let code = trim_code
print gain_uv_per_e
print noise_uv
print enc_e
print code
.endc
.end
