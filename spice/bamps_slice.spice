* BAMPS slice

.subckt bamps_slice vdd vss in tp pd t0 t1 t2 out vbp vcas
xcal tp in bamps_calcap
xpb vdd vss vbp vcas vbpf vcasf vk bamps_prebias
* Join fb and vo here, so that the stab bench can break the loop between them.
xpre vdd vss in vo vo iout vbpf vcasf vk pd bamps_preamp
xsh vdd vss iout sh vbp t0 t1 t2 pd bamps_shaper
xob vdd vss sh out vbp pd bamps_outbuf

* wire loads between blocks, estimated
XCW_in in vss cparasitic C=6f ; input net outside the drawn preamp: its port to Ccal, ~50 um, the sensor's pad not counted
XCW_vo vo vss cparasitic C=2f ; the join of vo and fb over the drawn preamp, ~15 um
XCW_iout iout vss cparasitic C=10f ; iout: M7 to the shaper's node A, ~80 um
XCW_sh sh vss cparasitic C=5f ; sh: R2 to the output follower's gate, ~40 um
XCW_vbp vbp vss cparasitic C=30f ; vbp and vcas run along the slice, ~150 um each, to every filter
XCW_vcas vcas vss cparasitic C=30f ; vcas: to Q2's base
XCW_pd pd vss cparasitic C=30f ; pd to each block's inverter
.ends
