* BAMPS vce bench: collector-emitter voltage of every npn13G2, in every state, one transient.
* The devices are found from the simulated netlist itself by the post-step
*   post = "python3 tools/vce_max.py --deck $SIGNOFF_DIR/run.sp --raw $SIGNOFF_DIR/vce.raw"
* which reads the rawfile that this deck writes (every node) and prints vce_max_v, the
* device and the time. Code 4 (no trim search: the supply here is a ramp, not DC), with
* 10 nA drawn from the input throughout. States, in us:
*   0-5 supply ramp 0 -> vdd, idle; 8 -4 fC and 10 -40 fC from the sensor (signal sign);
*   12 tp falls 100 mV (-4 fC through Ccal), 13 tp rises back (+4 fC, the test step's
*   rising edge); 15 +40 fC from the sensor; 18-24 power-down (pd high); 24 wake-up to 30.
.include ../spice/bamps_channel.spice
.include sensor.inc
.include nodeset.inc
* the hints' code (nodeset.inc); t2 rises to code 4 with the supply
.param tb0=0 tb1=0 tb2=1
vsup vdd 0 pwl(0 0 5u {vdd})
vpd pdd 0 pwl(0 0 18u 0 18.001u {vdd} 24u {vdd} 24.001u 0)
rpd pdd pd 1k
vtp tpd 0 pwl(0 0.1 12u 0.1 12.001u 0 13u 0 13.001u 0.1)
rtp tpd tp 50
vt0 t0d 0 0
rt0 t0d t0 1k
vt1 t1d 0 0
rt1 t1d t1 1k
vt2 t2d 0 pwl(0 0 5u {vdd})
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p
xs in 0 bamps_sensor il=10n
xq1 in 0 bamps_charge qe=4 tq=8u
xq2 in 0 bamps_charge qe=40 tq=10u
xq3 in 0 bamps_charge qe=-40 tq=15u
.control
set num_threads=1
tran 2n 30u uic
write vce.raw
.endc
.end
