* noise shares known case: a preamp subcircuit written by hand for the tests
.subckt bamps_preamp vdd vss in fb vo iout vbpf vcas vk pd
XQ1 c1 in vss vss npn13G2 Nx=10 selft=0
XQ2 gn vcas c1 vss npn13G2 Nx=10 selft=0
XMPL gn vbpf vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=20
XQ3 y gn vo vss npn13G2 Nx=2 selft=0
XM5 y y s5 vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=10
XRF fb vss vss rppd w=2u l=7.45u m=1 b=0
XMKP in pdb vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1
.ends
