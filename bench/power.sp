* BAMPS power bench: idle power and the supply current of each block
.include sensor.inc
.include nodeset.inc

* The channel of spice/bamps_channel.spice and bamps_slice.spice, wired again here with one
* supply pin for each block, so that a 0 V source reads each block's current.
* tests/test_power.py holds the two wirings equal.
.subckt power_slice vpb vpre vsh vob vss in tp pd t0 t1 t2 out vbp vcas
xcal tp in bamps_calcap
xpb vpb vss vbp vcas vbpf vcasf vk bamps_prebias
xpre vpre vss in vo vo iout vbpf vcasf vk pd bamps_preamp
xsh vsh vss iout sh vbp t0 t1 t2 pd bamps_shaper
xob vob vss sh out vbp pd bamps_outbuf
XCW_in in vss cparasitic C=6f
XCW_vo vo vss cparasitic C=2f
XCW_iout iout vss cparasitic C=10f
XCW_sh sh vss cparasitic C=5f
XCW_vbp vbp vss cparasitic C=30f
XCW_vcas vcas vss cparasitic C=30f
XCW_pd pd vss cparasitic C=30f
.ends

.subckt power_channel vbias vpb vpre vsh vob vss in tp pd t0 t1 t2 out
xbias vbias vss pd vbp vcas bamps_bias
xslice vpb vpre vsh vob vss in tp pd t0 t1 t2 out vbp vcas power_slice
XCW_vbp vbp vss cparasitic C=20f
XCW_vcas vcas vss cparasitic C=20f
.ends

* supply, one sense source a block
.param tb0=0 tb1=0 tb2=0
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vi_bias vdd vd_bias 0
vi_prebias vdd vd_prebias 0
vi_preamp vdd vd_preamp 0
vi_shaper vdd vd_shaper 0
vi_outbuf vdd vd_outbuf 0

* channel, pins and load
xch vd_bias vd_prebias vd_preamp vd_shaper vd_outbuf 0 in tp pd t0 t1 t2 out power_channel
cl out 0 1p
vtp tpd 0 0
rtp tpd tp 50
vt0 t0d 0 {tb0*vdd}
rt0 t0d t0 1k
vt1 t1d 0 {tb1*vdd}
rt1 t1d t1 1k
vt2 t2d 0 {tb2*vdd}
rt2 t2d t2 1k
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
save i(vsup) i(vi_bias) i(vi_prebias) i(vi_preamp) i(vi_shaper) i(vi_outbuf) v(in) v(xch.xslice.vo) v(xch.xslice.sh) v(out)
tran 2n 10u uic

* average each supply current over the idle window
meas tran p_isup avg i(vsup) from=8u to=10u
meas tran p_bias avg i(vi_bias) from=8u to=10u
meas tran p_prebias avg i(vi_prebias) from=8u to=10u
meas tran p_preamp avg i(vi_preamp) from=8u to=10u
meas tran p_shaper avg i(vi_shaper) from=8u to=10u
meas tran p_outbuf avg i(vi_outbuf) from=8u to=10u
let lv_from = 8u
let lv_to = 10u
.include levels.inc

* each block's current, and their sum against the supply's
let i_bias_ua = p_bias*1e6
let i_prebias_ua = p_prebias*1e6
let i_preamp_ua = p_preamp*1e6
let i_shaper_ua = p_shaper*1e6
let i_outbuf_ua = p_outbuf*1e6
let i_channel_ua = -p_isup*1e6
let i_sum_ua = i_bias_ua + i_prebias_ua + i_preamp_ua + i_shaper_ua + i_outbuf_ua
let power_uw = i_channel_ua*trim_vc
let code = trim_code
print i_preamp_ua
print i_shaper_ua
print i_outbuf_ua
print i_bias_ua
print i_prebias_ua
print i_channel_ua
print i_sum_ua

* Print the power only when the blocks account for the supply's current within 0.1 %.
if abs(i_sum_ua - i_channel_ua) le 1e-3*abs(i_channel_ua)
  print power_uw
else
  echo "power: the blocks draw $&i_sum_ua uA, the supply gives $&i_channel_ua uA; no power figure"
end
print code
.endc
.end
