* Operating-point hints for xch

* Keep these hints: without them ngspice's operating point stops, or falls into a false
* solution, in the preamplifier's loop (about 80 dB around a 0.15 uA base current).
.param hint_t=27

* channel levels at tt, 1.5 V, 27 C, with slopes in temperature, supply and code
.nodeset v(in)={0.726-1.11e-3*(hint_t-27)} v(xch.vbp)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.vcas)={1.138-0.93e-3*(hint_t-27)}
.nodeset v(xch.xslice.vcasf)={1.132-1.00e-3*(hint_t-27)} v(xch.xbias.bb)={0.708-1.18e-3*(hint_t-27)} v(xch.xbias.cb)={0.410-0.50e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xch.xbias.eb)={0.055+0.19e-3*(hint_t-27)} v(xch.xbias.ep)={0.057+0.15e-3*(hint_t-27)} v(xch.xbias.nb)={0.700-1.21e-3*(hint_t-27)}
.nodeset v(xch.xbias.s)={1.327-0.54e-3*(hint_t-27)+0.92*(vdd-1.5)} v(xch.xbias.g)=0.000 v(xch.xbias.cr)={0.703+0.15e-3*(hint_t-27)+0.86*(vdd-1.5)}
.nodeset v(xch.xbias.er)={0.061+0.21e-3*(hint_t-27)} v(xch.xslice.vo)={0.046+0.20e-3*(hint_t-27)} v(xch.xslice.xpre.c1)={0.405+0.11e-3*(hint_t-27)}
.nodeset v(xch.xslice.xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(xch.xslice.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.vk)={0.324+4.0e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xch.xslice.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)} v(xch.xslice.sh)={0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)}
.nodeset v(xch.xslice.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)} v(xch.xslice.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xch.xslice.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xch.xslice.xsh.nr)={0.535+0.1017*sqrt(2+tb0+2*tb1)-0.53e-3*(hint_t-27)}
.nodeset v(xch.xslice.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)} v(xch.xslice.xsh.sped)={1.10+0.22*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xch.xslice.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)} v(xch.xslice.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xch.xslice.xsh.cr)={0.676+0.10e-3*(hint_t-27)} v(xch.xslice.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xch.xslice.xsh.y)={0.620-0.32e-3*(hint_t-27)}
.nodeset v(xch.xslice.xpb.yc)={0.985+2.5e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xpb.kn)={0.734-1.05e-3*(hint_t-27)} v(xch.xslice.xpb.ys)={vdd-0.003} v(xch.xslice.xpb.ast)=0.02

* output, code switches, and the pd switches' and M6's sources near vdd
.nodeset v(out)={0.7525+0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)}
.nodeset v(xch.xslice.xsh.tb0)={(1-tb0)*vdd} v(xch.xslice.xsh.tb1)={(1-tb1)*vdd} v(xch.xslice.xsh.sr0)={vdd-0.525*tb0} v(xch.xslice.xsh.sr1)={vdd-0.525*tb1}
.nodeset v(xch.xslice.xsh.srf)={1.032+0.00107*(2+tb0+2*tb1)+(vdd-1.5)} v(xch.xslice.xsh.svc)={1.2335+(vdd-1.5)} v(xch.xslice.xsh.spx)=0.073
.nodeset v(xch.xslice.xsh.sn2)={tb2*(0.844-0.216*sqrt(2+tb0+2*tb1))}
.nodeset v(xch.xslice.xpre.s5)={1.496+(vdd-1.5)} v(xch.xslice.xpre.s6)={1.496+(vdd-1.5)} v(xch.xslice.xpre.s7)={1.496+(vdd-1.5)} v(xch.xslice.xpre.m7x)={1.458+(vdd-1.5)}
.nodeset v(xch.xslice.xpre.m6a)={1.483+(vdd-1.5)} v(xch.xslice.xpre.m6b)={1.468+(vdd-1.5)} v(xch.xslice.xpre.m6c)={1.448+(vdd-1.5)} v(xch.xslice.xpre.m6d)={1.419+(vdd-1.5)}

* output stage's reference for MS
.nodeset v(xch.xslice.xob.x)={0.749+(vdd-1.5)} v(xch.xslice.xob.nr1)=0.709 v(xch.xslice.xob.vc)=0.975 v(xch.xslice.xob.d)=0.216
