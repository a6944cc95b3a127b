* Test input for find_npn: two subcircuits, one inside the other, xschem style for one.
**.subckt npn_inner vdd vss inp outp
*.ipin inp
XQ2 outp inp qe vss npn13G2 Nx=4 ; nested device: collector port outp, emitter internal qe
XR1 qe vss vss rppd w=0.5u l=2u b=0 m=1
**.ends
.subckt npn_block vdd vss a y PARAMS: w=1u
XQ1 c1 a vss vss npn13G2
+ Nx=10 ; collector internal, emitter on the port vss
XM1 c1 c1 vdd vdd sg13_hv_pmos w={w} l=2u ng=1 m=1
xin vdd vss c1
+ y npn_inner
.ends npn_block
