BAMPS stab: preamplifier loop gain, broken between vo and fb with Tian's injection
* The preamplifier with its own bias core, a 5 pF sensor with 10 nA leakage, and its next stage
* (the shaper) on iout. The loop is broken between the follower's output vo and the feedback
* network on fb (Cf to in and R to vss), so both feedback paths (the Cf path and the current
* conveyor through R, Q3, M5 and M6) pass the break (design review DR5).
* Tian's method: run 1 injects a voltage in series (Tv = -v(vo)/v(fb)), run 2 a current into fb
* (Ti = i_amp/i_net); T = (Tv*Ti - 1)/(Tv + Ti + 2). The formula and the signs are checked on a
* loop with a known answer in tests/cases/tian_known_loop.sp.
* The conveyor holds Q3's emitter current, so seen from fb the amplifier is a current output at low
* frequency: T rises with frequency, crosses unity upward and falls through it again; the margin is
* read at the last (falling) crossing, with the phase wrapped into (-180, 180].
* Prints: pm_deg (row preamp_pm), fu_mhz, t0_db (loop gain at 1 kHz), and from a transient of
* 0.5 fC the closed loop's step: step_undershoot_pct, step_rise_ns.
.include sensor.inc
.param av=1 ai=0
Vdd vdd 0 {vdd}
Vpd pd 0 0
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 vdd 1k
xbias vdd 0 pd vbp vcas bamps_bias
xpb vdd 0 vbp vcas vbpf vcasf vk bamps_prebias
xpre vdd 0 in fb vo iout vbpf vcasf vk pd bamps_preamp
xsh vdd 0 iout sh vbp t0 t1 t2 pd bamps_shaper
Cw_iout iout 0 10f
xsens in 0 bamps_sensor il=10n
* 0.5 fC of electrons leaves in as a 2 ns pulse centred on 2.001 us (the step of the transient)
Iq in 0 DC 0 PWL(0 0 2u 0 2.0005u 0.25u 2.0015u 0.25u 2.002u 0)
Vinj fb vo DC 0 AC {av}
Iinj 0 fb DC 0 AC {ai}
* operating-point hints, as bench/nodeset.inc gives them for the channel (doc/failures.md)
.nodeset v(in)=0.727 v(vbp)=0.435 v(vcas)=1.140 v(xbias.bb)=0.708
.nodeset v(xbias.cb)=0.425 v(xbias.eb)=0.055 v(xbias.ep)=0.057 v(xbias.nb)=0.700
.nodeset v(iout)=0.601 v(sh)=0.075 v(vo)=0.047 v(fb)=0.047
.nodeset v(xpre.c1)=0.413 v(xpre.gn)=0.796
.nodeset v(vbpf)=0.435 v(vk)=0.493 v(xpre.y)=0.769
.nodeset v(xsh.br)=0.727 v(xsh.cr)=0.679 v(xsh.dd)=0.418
.nodeset v(xsh.m5)=0.887 v(xsh.mm)=0.426 v(xsh.p)=0.881
.nodeset v(xsh.sped)=0.918 v(xsh.vbpf)=0.435 v(xsh.vcn)=1.222
.nodeset v(xsh.x)=0.623 v(xsh.y)=0.623
.control
ac dec 40 1k 10g
let tv = -v(vo)/v(fb)
alterparam av=0
alterparam ai=1
reset
ac dec 40 1k 10g
let iy = i(vinj)
let ti = iy/(1 - iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = vdb(t)
let phr = 180/pi*cph(t)
let ph = phr - 360*floor((phr + 180)/360)
meas ac fu when tdb=0 fall=last
meas ac phu find ph when tdb=0 fall=last
meas ac t0db find tdb at=1e3
if fu > 0
  let pm = 180 + phu
  let fm = fu/1e6
  echo "pm_deg = $&pm"
  echo "fu_mhz = $&fm"
  echo "t0_db = $&t0db"
end
* The closed loop's step: a 0.5 fC charge; vo rises and decays back through its baseline. A
* ringing loop swings below the baseline after the pulse: step_undershoot_pct is the deepest
* swing below, in % of the peak; step_rise_ns the 10-90% rise of vo.
alterparam av=0
reset
tran 0.1n 2.2u
meas tran vo0 avg v(vo) from=1.9u to=1.999u
let dvo = v(vo) - vo0
meas tran vopk max dvo from=2u to=2.1u
meas tran tpk max_at dvo from=2u to=2.1u
let dn = dvo/vopk
meas tran t10r when dn=0.1 rise=1 td=2u
meas tran t90r when dn=0.9 rise=1 td=2u
meas tran dmin min dvo from=2u to=2.2u
let us = -100*dmin/vopk
let rise = (t90r - t10r)*1e9
echo "step_undershoot_pct = $&us"
echo "step_rise_ns = $&rise"
.endc
.end
