* BAMPS vce_up bench: npn13G2 collector-emitter stress while the supply powers up from rest
.include ../spice/bamps_channel.spice
.include sensor.inc

* No operating-point hints: with uic, ngspice would take the .nodeset values of nodeset.inc
* as the starting state. Every node starts at 0 V, as on a chip whose supply comes up.
* Code 4, the code that ss trims to at 27 C, 1.5 V, for the row at ss_cold's process.
.param tb0=0 tb1=0 tb2=1

* supply ramp from 0 in 1 us; pins tied through their resistors; the channel on (pd low)
vsup vdd 0 pwl(0 0 1u {vdd})
vpd pdd 0 0
rpd pdd pd 1k
vtp tpd 0 0
rtp tpd tp 50
vt0 t0d 0 pwl(0 0 1u {tb0*vdd})
rt0 t0d t0 1k
vt1 t1d 0 pwl(0 0 1u {tb1*vdd})
rt1 t1d t1 1k
vt2 t2d 0 pwl(0 0 1u {tb2*vdd})
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p

* sensor with its leakage
xs in 0 bamps_sensor il=10n

.control
set num_threads=1
tran 1n 6u uic

* every node, for tools/vce_max.py
write vce_up.raw
.endc
.end
