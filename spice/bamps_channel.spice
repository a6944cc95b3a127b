* BAMPS channel
.include bamps_slice.spice

.subckt bamps_channel vdd vss in tp pd t0 t1 t2 out
xbias vdd vss pd vbp vcas bamps_bias
xslice vdd vss in tp pd t0 t1 t2 out vbp vcas bamps_slice
XCW_vbp vbp vss cparasitic C=20f ; core to slice, ~100 um
XCW_vcas vcas vss cparasitic C=20f ; core to slice, ~100 um
.ends
