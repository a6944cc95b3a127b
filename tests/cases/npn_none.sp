* find_npn test: a netlist with no npn13G2 (a pnp-like name and a comment do not count)
* XQ1 c b e 0 npn13G2
vdd vdd 0 1.5
XM1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XQ2 c b e 0 npn13G2_other Nx=1
.end
