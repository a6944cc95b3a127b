* find_npn test: an npn13G2 line with too few nodes
vdd vdd 0 1.5
XQ1 c1 npn13G2 Nx=4
.end
