* vce_max test: two npn13G2, one nested, emitters off ground
xa c1 e1 vce_cell
XQ2 c2 b2 e2 0 npn13G2 Nx=1
.subckt vce_cell c e
XQ1 c b e 0 npn13G2 Nx=1
.ends
.end
