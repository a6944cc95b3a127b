* noise shares known case: the same preamp as an extraction names it, written by hand
.subckt bamps_preamp vdd vss in fb vo iout vbpf vcas vk pd
X3 in pdb vdd vdd sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=20u
X0 y y s5 vdd sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.75u
X1 vdd vbpf gn vdd sg13_hv_pmos w=4u l=2u
X2 fb vss vss rppd l=7.45u w=2u
XQ3 y gn vo vss npn13g2 nx=2
XQ2 gn vcas c1 vss npn13g2 nx=10
XQ1 c1 in vss vss npn13g2 nx=10
.ends
