* find_npn test: the same netlist with the instances before the definitions, all in one file
XQ0 vdd b0 0 0 npn13G2 Nx=1
rb b0 0 1k
xdut vdd 0 in out npn_block w=2u
vdd vdd 0 1.5
.subckt npn_block vdd vss a y PARAMS: w=1u
xin vdd vss c1
+ y npn_inner
XM1 c1 c1 vdd vdd sg13_hv_pmos w={w} l=2u ng=1 m=1
XQ1 c1 a vss vss npn13G2
+ Nx=10
.ends npn_block
**.subckt npn_inner vdd vss inp outp
XR1 qe vss vss rppd w=0.5u l=2u b=0 m=1
XQ2 outp inp qe vss npn13G2 Nx=4
**.ends
.end
