* BAMPS four-channel array
* The bias core sits at the left end of the row; the four slices follow side by side at the
* slice's 120 um pitch and share vbp, vcas, pd and the trim code.
.include bamps_slice.spice
.subckt bamps_array4 vdd vss in1 in2 in3 in4 tp1 tp2 tp3 tp4 pd t0 t1 t2 out1 out2 out3 out4
xbias vdd vss pd vbp vcas bamps_bias

* slices, left to right
xslice1 vdd vss in1 tp1 pd t0 t1 t2 out1 vbp vcas bamps_slice
xslice2 vdd vss in2 tp2 pd t0 t1 t2 out2 vbp vcas bamps_slice
xslice3 vdd vss in3 tp3 pd t0 t1 t2 out3 vbp vcas bamps_slice
xslice4 vdd vss in4 tp4 pd t0 t1 t2 out4 vbp vcas bamps_slice

* bias lines along the row
* Their metal resistance is left out: vbp carries no DC current and vcas only Q2's base currents,
* at most ~4 uA in one slice, which drop under 1 mV on 500 um of 0.2 um Metal2 (~220 Ohm).
XCW_vbp0 vbp vss cparasitic C=20f ; core to slice 1, ~100 um as in the channel
XCW_vbp1 vbp vss cparasitic C=12f ; slice 1 to 2, 120 um
XCW_vbp2 vbp vss cparasitic C=12f ; slice 2 to 3
XCW_vbp3 vbp vss cparasitic C=12f ; slice 3 to 4
XCW_vcas0 vcas vss cparasitic C=20f ; core to slice 1
XCW_vcas1 vcas vss cparasitic C=12f ; slice 1 to 2
XCW_vcas2 vcas vss cparasitic C=12f ; slice 2 to 3
XCW_vcas3 vcas vss cparasitic C=12f ; slice 3 to 4

* pd along the row
XCW_pd1 pd vss cparasitic C=12f
XCW_pd2 pd vss cparasitic C=12f
XCW_pd3 pd vss cparasitic C=12f
.ends
