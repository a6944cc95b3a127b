* A stand-in for the channel in the power bench (tests/test_power.py)
* Each block draws vdd/r from its own supply pin; rx draws from vdd past every sense source.
.param rbias=50k rprebias=600k rpreamp=10k rshaper=25k routbuf=50k rx=1e15
vsup vdd 0 dc 1.5 pwl(0 1.5 1 1.5)
vi_bias vdd vd_bias 0
vi_prebias vdd vd_prebias 0
vi_preamp vdd vd_preamp 0
vi_shaper vdd vd_shaper 0
vi_outbuf vdd vd_outbuf 0
rx vdd 0 {rx}
xch vd_bias vd_prebias vd_preamp vd_shaper vd_outbuf 0 in out channel_standin
.subckt channel_standin vbias vpb vpre vsh vob vss in out
rbias vbias vss {rbias}
xslice vpb vpre vsh vob vss in out slice_standin
.ends
.subckt slice_standin vpb vpre vsh vob vss in out
rprebias vpb vss {rprebias}
rpreamp vpre vss {rpreamp}
rshaper vsh vss {rshaper}
routbuf vob vss {routbuf}
vin in vss 0.726
vvo vo vss 0.047
vsh sh vss 0.189
vout out vss 0.93
.ends
