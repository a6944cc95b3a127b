* find_npn test: an instance of a known subcircuit with one node too few
.include npn_blocks.inc
xdut vdd 0 in npn_block
.end
