BAMPS mc bench: feedback pole and baseline
.include ../spice/bamps_channel.spice
.include sensor.inc

* supply, pins at code 4, and load
Vdd vdd 0 PWL(0 0 0.2u {vdd})
Vpd pdin 0 0
Rpd pdin pd 1k
Vt2 t2in 0 {vdd}
Rt2 t2in t2 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Vtp tpin 0 0.5
Rtp tpin tp 50
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
Cload out 0 1p

* sensor and 1 fC at 5.001 us
xsens in 0 bamps_sensor il=10n
Iq in 0 PWL(0 0 5u 0 5.0005u 0.5u 5.0015u 0.5u 5.002u 0)
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 0.2n 5.3u uic

* baselines before the charge
let vo = v(xch.xslice.vo)
meas tran vo0 avg vo from=4.8u to=4.99u
meas tran out0 avg v(out) from=4.8u to=4.99u

* decay of vo from its 50 % to its 10 % point
let dvo = vo - vo0
meas tran vopk max dvo from=5u to=5.1u
let dn = dvo/vopk
meas tran t50 when dn=0.5 fall=1 td=5.002u
meas tran t10 when dn=0.1 fall=1 td=5.002u
if t10 > t50
  let tau = (t10 - t50)/ln(5)*1e9
  echo "tau_fb_ns = $&tau"
end

let base = out0*1e3
echo "baseline_mv = $&base"
.endc
.end
