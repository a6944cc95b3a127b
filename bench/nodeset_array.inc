* Operating-point hints for the array instance xarr
* The levels and their slopes are those of bench/nodeset.inc for the channel xch, given to
* the array's bias core and to each of its four slices (one trim code for all); change them
* there first and carry the change here. hint_t is the temperature they are for, set with
* alterparam before a reset (bench/trim.inc does); the deck defines tb0, tb1 and tb2.
.param hint_t=27

* bias core and lines
.nodeset v(xarr.vbp)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.vcas)={1.138-0.93e-3*(hint_t-27)} v(xarr.xbias.bb)={0.708-1.18e-3*(hint_t-27)}
.nodeset v(xarr.xbias.cb)={0.410-0.50e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xarr.xbias.eb)={0.055+0.19e-3*(hint_t-27)} v(xarr.xbias.ep)={0.057+0.15e-3*(hint_t-27)}
.nodeset v(xarr.xbias.nb)={0.700-1.21e-3*(hint_t-27)} v(xarr.xbias.s)={1.327-0.54e-3*(hint_t-27)+0.92*(vdd-1.5)} v(xarr.xbias.g)=0.000
.nodeset v(xarr.xbias.cr)={0.703+0.15e-3*(hint_t-27)+0.86*(vdd-1.5)} v(xarr.xbias.er)={0.061+0.21e-3*(hint_t-27)}

* slice 1
.nodeset v(in1)={0.726-1.11e-3*(hint_t-27)} v(xarr.xslice1.vcasf)={1.132-1.00e-3*(hint_t-27)} v(xarr.xslice1.vo)={0.046+0.20e-3*(hint_t-27)}
.nodeset v(xarr.xslice1.xpre.c1)={0.405+0.11e-3*(hint_t-27)} v(xarr.xslice1.xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(xarr.xslice1.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xarr.xslice1.vk)={0.324+4.0e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice1.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice1.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)}
.nodeset v(xarr.xslice1.xpb.yc)={0.985+2.5e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice1.xpb.kn)={0.734-1.05e-3*(hint_t-27)} v(xarr.xslice1.xpb.ys)={vdd-0.003} v(xarr.xslice1.xpb.ast)=0.02
.nodeset v(xarr.xslice1.sh)={0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice1.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice1.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)}
.nodeset v(xarr.xslice1.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)} v(xarr.xslice1.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xarr.xslice1.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xarr.xslice1.xsh.nr)={0.535+0.1017*sqrt(2+tb0+2*tb1)-0.53e-3*(hint_t-27)} v(xarr.xslice1.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice1.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)}
.nodeset v(xarr.xslice1.xsh.sped)={1.10+0.22*(vdd-1.5)} v(xarr.xslice1.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xarr.xslice1.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)}
.nodeset v(xarr.xslice1.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)} v(xarr.xslice1.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xarr.xslice1.xsh.cr)={0.676+0.10e-3*(hint_t-27)}
.nodeset v(xarr.xslice1.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice1.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xarr.xslice1.xsh.y)={0.620-0.32e-3*(hint_t-27)}
.nodeset v(out1)={0.7525+0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice1.xsh.tb0)={(1-tb0)*vdd} v(xarr.xslice1.xsh.tb1)={(1-tb1)*vdd}
.nodeset v(xarr.xslice1.xsh.sr0)={vdd-0.525*tb0} v(xarr.xslice1.xsh.sr1)={vdd-0.525*tb1} v(xarr.xslice1.xsh.srf)={1.032+0.00107*(2+tb0+2*tb1)+(vdd-1.5)}
.nodeset v(xarr.xslice1.xsh.svc)={1.2335+(vdd-1.5)} v(xarr.xslice1.xsh.spx)=0.073 v(xarr.xslice1.xsh.sn2)={tb2*(0.844-0.216*sqrt(2+tb0+2*tb1))}
.nodeset v(xarr.xslice1.xpre.s5)={1.496+(vdd-1.5)} v(xarr.xslice1.xpre.s6)={1.496+(vdd-1.5)} v(xarr.xslice1.xpre.s7)={1.496+(vdd-1.5)}
.nodeset v(xarr.xslice1.xpre.m7x)={1.458+(vdd-1.5)} v(xarr.xslice1.xpre.m6a)={1.483+(vdd-1.5)} v(xarr.xslice1.xpre.m6b)={1.468+(vdd-1.5)}
.nodeset v(xarr.xslice1.xpre.m6c)={1.448+(vdd-1.5)} v(xarr.xslice1.xpre.m6d)={1.419+(vdd-1.5)} v(xarr.xslice1.xob.x)={0.749+(vdd-1.5)}
.nodeset v(xarr.xslice1.xob.nr1)=0.709 v(xarr.xslice1.xob.vc)=0.975 v(xarr.xslice1.xob.d)=0.216

* slice 2
.nodeset v(in2)={0.726-1.11e-3*(hint_t-27)} v(xarr.xslice2.vcasf)={1.132-1.00e-3*(hint_t-27)} v(xarr.xslice2.vo)={0.046+0.20e-3*(hint_t-27)}
.nodeset v(xarr.xslice2.xpre.c1)={0.405+0.11e-3*(hint_t-27)} v(xarr.xslice2.xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(xarr.xslice2.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xarr.xslice2.vk)={0.324+4.0e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice2.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice2.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)}
.nodeset v(xarr.xslice2.xpb.yc)={0.985+2.5e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice2.xpb.kn)={0.734-1.05e-3*(hint_t-27)} v(xarr.xslice2.xpb.ys)={vdd-0.003} v(xarr.xslice2.xpb.ast)=0.02
.nodeset v(xarr.xslice2.sh)={0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice2.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice2.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)}
.nodeset v(xarr.xslice2.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)} v(xarr.xslice2.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xarr.xslice2.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xarr.xslice2.xsh.nr)={0.535+0.1017*sqrt(2+tb0+2*tb1)-0.53e-3*(hint_t-27)} v(xarr.xslice2.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice2.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)}
.nodeset v(xarr.xslice2.xsh.sped)={1.10+0.22*(vdd-1.5)} v(xarr.xslice2.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xarr.xslice2.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)}
.nodeset v(xarr.xslice2.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)} v(xarr.xslice2.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xarr.xslice2.xsh.cr)={0.676+0.10e-3*(hint_t-27)}
.nodeset v(xarr.xslice2.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice2.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xarr.xslice2.xsh.y)={0.620-0.32e-3*(hint_t-27)}
.nodeset v(out2)={0.7525+0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice2.xsh.tb0)={(1-tb0)*vdd} v(xarr.xslice2.xsh.tb1)={(1-tb1)*vdd}
.nodeset v(xarr.xslice2.xsh.sr0)={vdd-0.525*tb0} v(xarr.xslice2.xsh.sr1)={vdd-0.525*tb1} v(xarr.xslice2.xsh.srf)={1.032+0.00107*(2+tb0+2*tb1)+(vdd-1.5)}
.nodeset v(xarr.xslice2.xsh.svc)={1.2335+(vdd-1.5)} v(xarr.xslice2.xsh.spx)=0.073 v(xarr.xslice2.xsh.sn2)={tb2*(0.844-0.216*sqrt(2+tb0+2*tb1))}
.nodeset v(xarr.xslice2.xpre.s5)={1.496+(vdd-1.5)} v(xarr.xslice2.xpre.s6)={1.496+(vdd-1.5)} v(xarr.xslice2.xpre.s7)={1.496+(vdd-1.5)}
.nodeset v(xarr.xslice2.xpre.m7x)={1.458+(vdd-1.5)} v(xarr.xslice2.xpre.m6a)={1.483+(vdd-1.5)} v(xarr.xslice2.xpre.m6b)={1.468+(vdd-1.5)}
.nodeset v(xarr.xslice2.xpre.m6c)={1.448+(vdd-1.5)} v(xarr.xslice2.xpre.m6d)={1.419+(vdd-1.5)} v(xarr.xslice2.xob.x)={0.749+(vdd-1.5)}
.nodeset v(xarr.xslice2.xob.nr1)=0.709 v(xarr.xslice2.xob.vc)=0.975 v(xarr.xslice2.xob.d)=0.216

* slice 3
.nodeset v(in3)={0.726-1.11e-3*(hint_t-27)} v(xarr.xslice3.vcasf)={1.132-1.00e-3*(hint_t-27)} v(xarr.xslice3.vo)={0.046+0.20e-3*(hint_t-27)}
.nodeset v(xarr.xslice3.xpre.c1)={0.405+0.11e-3*(hint_t-27)} v(xarr.xslice3.xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(xarr.xslice3.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xarr.xslice3.vk)={0.324+4.0e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice3.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice3.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)}
.nodeset v(xarr.xslice3.xpb.yc)={0.985+2.5e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice3.xpb.kn)={0.734-1.05e-3*(hint_t-27)} v(xarr.xslice3.xpb.ys)={vdd-0.003} v(xarr.xslice3.xpb.ast)=0.02
.nodeset v(xarr.xslice3.sh)={0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice3.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice3.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)}
.nodeset v(xarr.xslice3.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)} v(xarr.xslice3.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xarr.xslice3.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xarr.xslice3.xsh.nr)={0.535+0.1017*sqrt(2+tb0+2*tb1)-0.53e-3*(hint_t-27)} v(xarr.xslice3.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice3.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)}
.nodeset v(xarr.xslice3.xsh.sped)={1.10+0.22*(vdd-1.5)} v(xarr.xslice3.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xarr.xslice3.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)}
.nodeset v(xarr.xslice3.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)} v(xarr.xslice3.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xarr.xslice3.xsh.cr)={0.676+0.10e-3*(hint_t-27)}
.nodeset v(xarr.xslice3.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice3.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xarr.xslice3.xsh.y)={0.620-0.32e-3*(hint_t-27)}
.nodeset v(out3)={0.7525+0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice3.xsh.tb0)={(1-tb0)*vdd} v(xarr.xslice3.xsh.tb1)={(1-tb1)*vdd}
.nodeset v(xarr.xslice3.xsh.sr0)={vdd-0.525*tb0} v(xarr.xslice3.xsh.sr1)={vdd-0.525*tb1} v(xarr.xslice3.xsh.srf)={1.032+0.00107*(2+tb0+2*tb1)+(vdd-1.5)}
.nodeset v(xarr.xslice3.xsh.svc)={1.2335+(vdd-1.5)} v(xarr.xslice3.xsh.spx)=0.073 v(xarr.xslice3.xsh.sn2)={tb2*(0.844-0.216*sqrt(2+tb0+2*tb1))}
.nodeset v(xarr.xslice3.xpre.s5)={1.496+(vdd-1.5)} v(xarr.xslice3.xpre.s6)={1.496+(vdd-1.5)} v(xarr.xslice3.xpre.s7)={1.496+(vdd-1.5)}
.nodeset v(xarr.xslice3.xpre.m7x)={1.458+(vdd-1.5)} v(xarr.xslice3.xpre.m6a)={1.483+(vdd-1.5)} v(xarr.xslice3.xpre.m6b)={1.468+(vdd-1.5)}
.nodeset v(xarr.xslice3.xpre.m6c)={1.448+(vdd-1.5)} v(xarr.xslice3.xpre.m6d)={1.419+(vdd-1.5)} v(xarr.xslice3.xob.x)={0.749+(vdd-1.5)}
.nodeset v(xarr.xslice3.xob.nr1)=0.709 v(xarr.xslice3.xob.vc)=0.975 v(xarr.xslice3.xob.d)=0.216

* slice 4
.nodeset v(in4)={0.726-1.11e-3*(hint_t-27)} v(xarr.xslice4.vcasf)={1.132-1.00e-3*(hint_t-27)} v(xarr.xslice4.vo)={0.046+0.20e-3*(hint_t-27)}
.nodeset v(xarr.xslice4.xpre.c1)={0.405+0.11e-3*(hint_t-27)} v(xarr.xslice4.xpre.gn)={0.796-0.81e-3*(hint_t-27)} v(xarr.xslice4.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)}
.nodeset v(xarr.xslice4.vk)={0.324+4.0e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice4.xpre.y)={0.765+0.10e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice4.iout)={0.3925+0.1446*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.07e-3*(hint_t-27)}
.nodeset v(xarr.xslice4.xpb.yc)={0.985+2.5e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice4.xpb.kn)={0.734-1.05e-3*(hint_t-27)} v(xarr.xslice4.xpb.ys)={vdd-0.003} v(xarr.xslice4.xpb.ast)=0.02
.nodeset v(xarr.xslice4.sh)={0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice4.xob.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice4.xsh.p)={0.686+0.81e-3*(hint_t-27)+0.99*(vdd-1.5)}
.nodeset v(xarr.xslice4.xsh.sbp)={0.830+0.0764*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))-0.16e-3*(hint_t-27)+0.31*(vdd-1.5)} v(xarr.xslice4.xsh.vc)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)} v(xarr.xslice4.xsh.vcf)={0.885-0.117*sqrt(((2+tb0+2*tb1)*(1+3*tb2)))+0.12e-3*(hint_t-27)+0.98*(vdd-1.5)}
.nodeset v(xarr.xslice4.xsh.nr)={0.535+0.1017*sqrt(2+tb0+2*tb1)-0.53e-3*(hint_t-27)} v(xarr.xslice4.xsh.vbpf)={0.437-0.36e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice4.xsh.vcn)={1.220+0.59e-3*(hint_t-27)+0.17*(vdd-1.5)}
.nodeset v(xarr.xslice4.xsh.sped)={1.10+0.22*(vdd-1.5)} v(xarr.xslice4.xsh.dd)={0.588-0.0441*sqrt(((2+tb0+2*tb1)*(1+3*tb2))+4)+0.73e-3*(hint_t-27)+0.13*(vdd-1.5)} v(xarr.xslice4.xsh.mm)={0.452+0.74e-3*(hint_t-27)+0.16*(vdd-1.5)}
.nodeset v(xarr.xslice4.xsh.shc)={0.947-0.53e-3*(hint_t-27)+0.27*(vdd-1.5)} v(xarr.xslice4.xsh.br)={0.745-1.05e-3*(hint_t-27)} v(xarr.xslice4.xsh.cr)={0.676+0.10e-3*(hint_t-27)}
.nodeset v(xarr.xslice4.xsh.m5)={0.855+0.76e-3*(hint_t-27)+1.00*(vdd-1.5)} v(xarr.xslice4.xsh.x)={0.620-0.32e-3*(hint_t-27)} v(xarr.xslice4.xsh.y)={0.620-0.32e-3*(hint_t-27)}
.nodeset v(out4)={0.7525+0.1825+0.0523*(((2+tb0+2*tb1)*(1+3*tb2)-2)/18)**4+0.19e-3*(hint_t-27)} v(xarr.xslice4.xsh.tb0)={(1-tb0)*vdd} v(xarr.xslice4.xsh.tb1)={(1-tb1)*vdd}
.nodeset v(xarr.xslice4.xsh.sr0)={vdd-0.525*tb0} v(xarr.xslice4.xsh.sr1)={vdd-0.525*tb1} v(xarr.xslice4.xsh.srf)={1.032+0.00107*(2+tb0+2*tb1)+(vdd-1.5)}
.nodeset v(xarr.xslice4.xsh.svc)={1.2335+(vdd-1.5)} v(xarr.xslice4.xsh.spx)=0.073 v(xarr.xslice4.xsh.sn2)={tb2*(0.844-0.216*sqrt(2+tb0+2*tb1))}
.nodeset v(xarr.xslice4.xpre.s5)={1.496+(vdd-1.5)} v(xarr.xslice4.xpre.s6)={1.496+(vdd-1.5)} v(xarr.xslice4.xpre.s7)={1.496+(vdd-1.5)}
.nodeset v(xarr.xslice4.xpre.m7x)={1.458+(vdd-1.5)} v(xarr.xslice4.xpre.m6a)={1.483+(vdd-1.5)} v(xarr.xslice4.xpre.m6b)={1.468+(vdd-1.5)}
.nodeset v(xarr.xslice4.xpre.m6c)={1.448+(vdd-1.5)} v(xarr.xslice4.xpre.m6d)={1.419+(vdd-1.5)} v(xarr.xslice4.xob.x)={0.749+(vdd-1.5)}
.nodeset v(xarr.xslice4.xob.nr1)=0.709 v(xarr.xslice4.xob.vc)=0.975 v(xarr.xslice4.xob.d)=0.216
