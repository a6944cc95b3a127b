* Operating-point hints for the channel instance xch
* The values are the channel's levels at tt, 1.5 V, 27 C, with their slopes in temperature
* and supply, read from power-up transients of the schematic at -20, 27 and 85 C and at 1.4
* and 1.6 V (tt). The shaper's levels (iout, sh, p, sbp, vc, vcf, sped, dd, mm, shc) and the
* preamp's y were taken again from operating points at codes 0 and 4 of the channel with the
* extracted preamp (tt, 1.5 V, 27 C); the code-dependent ones follow the code current of n
* units, n = (2 + tb0 + 2 tb1)(1 + 3 tb2), as square laws fitted to those two codes; the
* diode nr carries 2 + tb0 + 2 tb1 of them (fitted at codes 0 and 2).
* The preamplifier's loop has ~80 dB of gain around a base current of 0.15 uA, and without
* a first guess close to the answer ngspice's operating point stops or falls into a false
* solution (doc/failures.md). The hints steer the solver's first iterations only; they do
* not change the circuit. hint_t is the temperature they are for: a deck sets it with
* alterparam before a reset (bench/trim.inc does); the deck defines tb0, tb1 and tb2.
.param hint_t=27
.nodeset v(in)={0.726-1.11e-3*(hint_t-27)} v(xch.vbp)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.vcas)={1.138-0.93e-3*(hint_t-27)}
.nodeset v(xch.xslice.vcasf)={1.132-1.00e-3*(hint_t-27)} v(xch.xbias.bb)={0.708-1.18e-3*(hint_t-27)} v(xch.xbias.cb)={0.410-0.50e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xch.xbias.eb)={0.055+0.19e-3*(hint_t-27)} v(xch.xbias.ep)={0.057+0.15e-3*(hint_t-27)} v(xch.xbias.nb)={0.700-1.21e-3*(hint_t-27)}
.nodeset v(xch.xbias.s)={1.327-0.54e-3*(hint_t-27)+0.92*(vdd-1.5)} v(xch.xbias.g)=0.000 v(xch.xbias.cr)={0.703+0.15e-3*(hint_t-27)+0.86*(vdd-1.5)}
.nodeset v(xch.xbias.er)={0.061+0.21e-3*(hint_t-27)} v(xch.xslice.vo)={0.046+0.20e-3*(hint_t-27)} v(xch.xslice.xpre.c1)={0.405+0.11e-3*(hint_t-27)}
.nodeset v(xch.xslice.xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(xch.xslice.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.vk)={0.488+1.65e-3*(hint_t-27)}
.nodeset v(xch.xslice.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)} v(xch.xslice.sh)={0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)}
.nodeset v(xch.xslice.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)} v(xch.xslice.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xch.xslice.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xch.xslice.xsh.nr)={0.535+0.1017*sqrt(2+tb0+2*tb1)-0.53e-3*(hint_t-27)}
.nodeset v(xch.xslice.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)} v(xch.xslice.xsh.sped)={1.10+0.22*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xch.xslice.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)} v(xch.xslice.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xch.xslice.xsh.cr)={0.676+0.10e-3*(hint_t-27)} v(xch.xslice.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xch.xslice.xsh.y)={0.620-0.32e-3*(hint_t-27)}
* The output's level (it follows sh one to one), the code current's switches and sources,
* and the sources of the preamp's pd switches and of M6's stack, all near vdd (tt, 1.5 V,
* 27 C, extracted preamp, codes 0 to 7). Without them some mismatch samples found their
* operating point only by gmin stepping or not at all (doc/failures.md 38).
.nodeset v(out)={0.7525+0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)}
.nodeset v(xch.xslice.xsh.tb0)={(1-tb0)*vdd} v(xch.xslice.xsh.tb1)={(1-tb1)*vdd} v(xch.xslice.xsh.sr0)={vdd-0.525*tb0} v(xch.xslice.xsh.sr1)={vdd-0.525*tb1}
.nodeset v(xch.xslice.xsh.srf)={1.032+0.00107*(2+tb0+2*tb1)+(vdd-1.5)} v(xch.xslice.xsh.svc)={1.2335+(vdd-1.5)} v(xch.xslice.xsh.spx)=0.073
.nodeset v(xch.xslice.xsh.sn2)={tb2*(0.844-0.216*sqrt(2+tb0+2*tb1))}
.nodeset v(xch.xslice.xpre.s5)={1.496+(vdd-1.5)} v(xch.xslice.xpre.s6)={1.496+(vdd-1.5)} v(xch.xslice.xpre.s7)={1.496+(vdd-1.5)} v(xch.xslice.xpre.m7x)={1.458+(vdd-1.5)}
.nodeset v(xch.xslice.xpre.m6a)={1.483+(vdd-1.5)} v(xch.xslice.xpre.m6b)={1.468+(vdd-1.5)} v(xch.xslice.xpre.m6c)={1.448+(vdd-1.5)} v(xch.xslice.xpre.m6d)={1.419+(vdd-1.5)}
* The output stage's own reference for MS (tt, 1.5 V, 27 C).
.nodeset v(xch.xslice.xob.vb2)={0.567+(vdd-1.5)} v(xch.xslice.xob.nr1)=0.916
