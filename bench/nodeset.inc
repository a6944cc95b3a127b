* Operating-point hints for the channel instance xch
* The values are the channel's levels at tt, 1.5 V, 27 C, with their slopes in temperature
* and supply, read from power-up transients of the schematic at -20, 27 and 85 C and at 1.4
* and 1.6 V (tt). The shaper's levels (iout, sh, p, sbp, vc, vcf, sped, dd, mm, shc) and the
* preamp's y were taken again from operating points at codes 0 and 4 of the channel with the
* extracted preamp (tt, 1.5 V, 27 C); the code-dependent ones follow the code current of n
* units, n = (2 + tb0 + 2 tb1)(1 + 3 tb2), as square laws fitted to those two codes.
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
.nodeset v(xch.xslice.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)} v(xch.xslice.sh)={0.183+0.19e-3*(hint_t-27)}
.nodeset v(xch.xslice.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)} v(xch.xslice.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xch.xslice.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xch.xslice.xsh.nr)={0.682-0.53e-3*(hint_t-27)}
.nodeset v(xch.xslice.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xch.xslice.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)} v(xch.xslice.xsh.sped)={1.10+0.22*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xch.xslice.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)} v(xch.xslice.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xch.xslice.xsh.cr)={0.676+0.10e-3*(hint_t-27)} v(xch.xslice.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xch.xslice.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xch.xslice.xsh.y)={0.620-0.32e-3*(hint_t-27)}
