* find_npn test: names an include file that is not there
.include npn_no_such_file.inc
XQ0 vdd b0 0 0 npn13G2 Nx=1
.end
