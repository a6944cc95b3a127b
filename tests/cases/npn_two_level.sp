* find_npn test: 3 npn13G2, one at the top, one in npn_block, one in npn_inner inside it
.include npn_blocks.inc
vdd vdd 0 1.5
xdut vdd 0 in out npn_block w=2u
XQ0 vdd b0 0 0 npn13G2 Nx=1 ; top level, collector on vdd, emitter on ground
rb b0 0 1k
.control
* an X-line in .control is no instance
xq9 a b c 0 npn13G2
.endc
.end
