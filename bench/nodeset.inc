* Operating-point hints for the channel instance xch: the node voltages of the channel at tt,
* 1.5 V, 27 C, code 4, from a transient of the schematic (bench/tpeak at tt). The preamplifier's
* loop has ~80 dB of gain around a base current of 0.15 uA, and without a first guess ngspice's
* operating point falls into a false solution or stops (doc/failures.md). These lines steer the
* solver's first iterations only; they do not change the circuit.
.nodeset v(in)=0.727 v(xch.vbp)=0.437 v(xch.vcas)=1.140 v(xch.xslice.vcasf)=1.140 v(xch.xbias.bb)=0.708
.nodeset v(xch.xbias.cb)=0.425 v(xch.xbias.eb)=0.055 v(xch.xbias.ep)=0.057 v(xch.xbias.nb)=0.700
.nodeset v(xch.xbias.s)=1.33 v(xch.xbias.g)=0 v(xch.xbias.cr)=0.70 v(xch.xbias.er)=0.06
.nodeset v(xch.xslice.vo)=0.047
.nodeset v(xch.xslice.xpre.c1)=0.413 v(xch.xslice.xpre.gn)=0.796
.nodeset v(xch.xslice.vbpf)=0.435 v(xch.xslice.vk)=0.493 v(xch.xslice.xpre.y)=0.769
.nodeset v(xch.xslice.iout)=0.886 v(xch.xslice.sh)=0.085 v(xch.xslice.xob.vbpf)=0.435
.nodeset v(xch.xslice.xsh.p)=0.755 v(xch.xslice.xsh.sbp)=0.991 v(xch.xslice.xsh.vc)=0.552 v(xch.xslice.xsh.vcf)=0.552
.nodeset v(xch.xslice.xsh.nr)=0.683 v(xch.xslice.xsh.vbpf)=0.435 v(xch.xslice.xsh.vcn)=1.222 v(xch.xslice.xsh.sped)=1.037
.nodeset v(xch.xslice.xsh.dd)=0.439 v(xch.xslice.xsh.mm)=0.436 v(xch.xslice.xsh.shc)=0.907 v(xch.xslice.xsh.br)=0.745 v(xch.xslice.xsh.cr)=0.676
.nodeset v(xch.xslice.xsh.m5)=0.855 v(xch.xslice.xsh.x)=0.620 v(xch.xslice.xsh.y)=0.620
