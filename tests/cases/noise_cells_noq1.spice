* noise shares case: a preamp without its input transistor, written by hand
.subckt bamps_preamp vdd vss in fb vo iout vbpf vcas vk pd
XM5 y y s5 vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=10
.ends
