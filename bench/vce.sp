* BAMPS vce bench: npn13G2 collector-emitter stress
.include ../spice/bamps_channel.spice
.include sensor.inc

* No operating-point hints: with uic, ngspice would take the .nodeset values of nodeset.inc
* as the starting state, every node biased with the supply at 0 V. The run starts from rest.
* Code 4 without a trim search: t2 rises with the supply. From rest the channel comes out of
* its start about 3 us after the ramp at ss_cold (`out` leaves vdd and `in` reaches 0.782 V
* near 8 us, the CI run of 68ddfa8), so the charges start at 11 us.
.param tb0=0 tb1=0 tb2=1

* supply, pins and load
vsup vdd 0 pwl(0 0 5u {vdd})
vpd pdd 0 pwl(0 0 21u 0 21.001u {vdd} 27u {vdd} 27.001u 0)
rpd pdd pd 1k
vtp tpd 0 pwl(0 0.1 15u 0.1 15.001u 0 16u 0 16.001u 0.1)
rtp tpd tp 50
vt0 t0d 0 0
rt0 t0d t0 1k
vt1 t1d 0 0
rt1 t1d t1 1k
vt2 t2d 0 pwl(0 0 5u {vdd})
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p

* sensor and charges
xs in 0 bamps_sensor il=10n
xq1 in 0 bamps_charge qe=4 tq=11u
xq2 in 0 bamps_charge qe=40 tq=13u
xq3 in 0 bamps_charge qe=-40 tq=18u

.control
set num_threads=1
tran 2n 33u uic

* every node, for tools/vce_max.py
write vce.raw
.endc
.end
