BAMPS stab bench: preamplifier loop gain
.include sensor.inc

* injection amplitudes
.param av=1 ai=0

* supply and pins
Vdd vdd 0 {vdd}
Vpd pd 0 0
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 vdd 1k

* bias core, preamplifier and shaper
xbias vdd 0 pd vbp vcas bamps_bias
xpb vdd 0 vbp vcas vbpf vcasf vk bamps_prebias
xpre vdd 0 in fb vo iout vbpf vcasf vk pd bamps_preamp
xsh vdd 0 iout sh vbp t0 t1 t2 pd bamps_shaper
Cw_iout iout 0 10f

* sensor and 0.5 fC at 2.001 us
xsens in 0 bamps_sensor il=10n
Iq in 0 DC 0 PWL(0 0 2u 0 2.0005u 0.25u 2.0015u 0.25u 2.002u 0)

* loop break between vo and fb
Vinj fb vo DC 0 AC {av}
Iinj 0 fb DC 0 AC {ai}

* operating-point hints for hint_t
.param hint_t=27
.nodeset v(in)={0.726-1.11e-3*(hint_t-27)} v(vbp)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(vcas)={1.138-0.93e-3*(hint_t-27)}
.nodeset v(vcasf)={1.132-1.00e-3*(hint_t-27)} v(xbias.bb)={0.708-1.18e-3*(hint_t-27)} v(xbias.cb)={0.410-0.50e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xbias.eb)={0.055+0.19e-3*(hint_t-27)} v(xbias.ep)={0.057+0.15e-3*(hint_t-27)} v(xbias.nb)={0.700-1.21e-3*(hint_t-27)}
.nodeset v(xbias.s)={1.327-0.54e-3*(hint_t-27)+0.92*(vdd-1.5)} v(xbias.g)=0.000 v(xbias.cr)={0.703+0.15e-3*(hint_t-27)+0.86*(vdd-1.5)}
.nodeset v(xbias.er)={0.061+0.21e-3*(hint_t-27)} v(vo)={0.046+0.20e-3*(hint_t-27)} v(fb)={0.046+0.20e-3*(hint_t-27)}
.nodeset v(xpre.c1)={0.405+0.11e-3*(hint_t-27)} v(xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(vk)={0.324+4.0e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xpre.y)={0.770+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(iout)={0.885+0.07e-3*(hint_t-27)}
.nodeset v(xpb.yc)={0.985+2.5e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xpb.kn)={0.734-1.05e-3*(hint_t-27)} v(xpb.ys)={vdd-0.003} v(xpb.ast)=0.02
.nodeset v(sh)={0.086+0.19e-3*(hint_t-27)} v(xsh.p)={0.754+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)} v(xsh.sbp)={0.990-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)}
.nodeset v(xsh.vc)={0.554+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xsh.vcf)={0.554+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xsh.nr)={0.682-0.53e-3*(hint_t-27)}
.nodeset v(xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)} v(xsh.sped)={1.036+0.22*(vdd-1.5)}
.nodeset v(xsh.dd)={0.438+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xsh.mm)={0.435+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)} v(xsh.shc)={0.907-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)}
.nodeset v(xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xsh.cr)={0.676+0.10e-3*(hint_t-27)} v(xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xsh.y)={0.620-0.32e-3*(hint_t-27)}
.nodeset v(xsh.tb0)={vdd} v(xsh.tb1)={vdd} v(xsh.sr0)={vdd} v(xsh.sr1)={vdd} v(xsh.sn2)=0.539
.nodeset v(xsh.srf)={1.034+(vdd-1.5)} v(xsh.svc)={1.2335+(vdd-1.5)} v(xsh.spx)=0.073
.nodeset v(xpre.s5)={1.496+(vdd-1.5)} v(xpre.s6)={1.496+(vdd-1.5)} v(xpre.s7)={1.496+(vdd-1.5)} v(xpre.m7x)={1.458+(vdd-1.5)}
.nodeset v(xpre.m6a)={1.483+(vdd-1.5)} v(xpre.m6b)={1.468+(vdd-1.5)} v(xpre.m6c)={1.448+(vdd-1.5)} v(xpre.m6d)={1.419+(vdd-1.5)}
.nodeset v(xbias.pdb)={vdd} v(xbias.nv)={vdd}

.control
set num_threads=1

* aim the hints at this corner
alterparam hint_t = $temp
reset

* run 1, voltage injection
ac dec 40 1k 10g
let tv = -v(vo)/v(fb)

* run 2, current injection
alterparam av=0
alterparam ai=1
reset
ac dec 40 1k 10g
let iy = i(vinj)
let ti = iy/(1 - iy)

* loop gain and margin at the last falling crossing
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

* The closed loop's step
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
