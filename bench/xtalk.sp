* BAMPS array crosstalk bench
.include ../spice/bamps_array4.spice
.include sensor.inc
.include nodeset_array.inc

* Hold code 0 on the shared pins, with no trim search. The lowest code gives the smallest 4 fC
* peak and so the largest ratios, and a search on the array costs more CPU than this run.
.param tb0=0 tb1=0 tb2=0

* supply and pins
vsup vdd 0 {vdd}
vpd pdd 0 0
rpd pdd pd 1k
vtp tpd 0 0
rtp1 tpd tp1 50
rtp2 tpd tp2 50
rtp3 tpd tp3 50
rtp4 tpd tp4 50
vt0 t0d 0 {tb0*vdd}
rt0 t0d t0 1k
vt1 t1d 0 {tb1*vdd}
rt1 t1d t1 1k
vt2 t2d 0 {tb2*vdd}
rt2 t2d t2 1k

* array and loads
xarr vdd 0 in1 in2 in3 in4 tp1 tp2 tp3 tp4 pd t0 t1 t2 out1 out2 out3 out4 bamps_array4
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p
cl4 out4 0 1p

* sensors
xs1 in1 0 bamps_sensor il=10n
xs2 in2 0 bamps_sensor il=10n
xs3 in3 0 bamps_sensor il=10n
xs4 in4 0 bamps_sensor il=10n

* Hit channel 2, an inner one: 4 fC, then 40 fC and 100 fC pushed into in (the other sign),
* each charge in its own window until the next.
.param tq1=0.5u tq2=1.5u tq3=4u tend=7u
.csparam xt_tq1={tq1}
.csparam xt_tq2={tq2}
.csparam xt_tq3={tq3}
.csparam xt_end={tend}
xq1 in2 0 bamps_charge qe=4 tq={tq1}
xq2 in2 0 bamps_charge qe=-40 tq={tq2}
xq3 in2 0 bamps_charge qe=-100 tq={tq3}

.control
set num_threads=1
save v(out1) v(out2) v(out3) v(out4) v(xarr.vcas)
echo "xtalk: 4, +40 and +100 fC on channel 2, transient to $&xt_end s"
tran 1n $&xt_end

* measure the hit channel's 4 fC peak
let w_b0 = xt_tq1 - 100n
let w_b1 = xt_tq1 - 5n
let w_p1 = xt_tq1 + 100n
meas tran h_base avg v(out2) from=$&w_b0 to=$&w_b1
meas tran h_top max v(out2) from=$&xt_tq1 to=$&w_p1
let peak_mv = (h_top - h_base)*1e3
print peak_mv

* windows: from each charge to the next
let w_q = vector(4)
let w_q[0] = xt_tq1
let w_q[1] = xt_tq2
let w_q[2] = xt_tq3
let w_q[3] = xt_end
let k = 0
let first = vector(5)
let rest_mv = 0
foreach q 4 40 100
  let w_b0 = w_q[k] - 100n
  let w_b1 = w_q[k] - 5n
  let w_a = w_q[k] - 2n
  let w_z = w_q[k+1] - 5n
  if $q eq 4
    set name = "xtalk"
    set line = "vcas"
  else
    set name = "xtalk{$q}"
    set line = "vcas{$q}"
  end
  echo "xtalk: window of $q fC, $&w_a to $&w_z s"

  * take each other channel's largest excursion from its own baseline
  let worst = 0
  foreach c 1 3 4
    meas tran c_base avg v(out{$c}) from=$&w_b0 to=$&w_b1
    meas tran c_hi max v(out{$c}) from=$&w_a to=$&w_z
    meas tran c_lo min v(out{$c}) from=$&w_a to=$&w_z
    let up = c_hi - c_base
    let down = c_base - c_lo
    let pct = ((up gt down)*up + (up le down)*down)/(peak_mv*1e-3)*100
    echo "{$name}_ch{$c}_pct = $&pct"
    if pct gt worst
      let worst = pct
    end
    if k eq 0
      let first[$c] = c_base
    end
    let drift = abs(c_base - first[$c])*1e3
    if drift gt rest_mv
      let rest_mv = drift
    end
  end
  echo "{$name}_pct = $&worst"

  * take the shared vcas line's largest move
  meas tran v_base avg v(xarr.vcas) from=$&w_b0 to=$&w_b1
  meas tran v_hi max v(xarr.vcas) from=$&w_a to=$&w_z
  meas tran v_lo min v(xarr.vcas) from=$&w_a to=$&w_z
  let up = v_hi - v_base
  let down = v_base - v_lo
  let move = ((up gt down)*up + (up le down)*down)*1e3
  echo "{$line}_mv = $&move"
  let k = k + 1
end

* check that each window ended settled: every baseline against the first one
let w_b0 = xt_end - 100n
let w_b1 = xt_end
foreach c 1 3 4
  meas tran c_last avg v(out{$c}) from=$&w_b0 to=$&w_b1
  let drift = abs(c_last - first[$c])*1e3
  if drift gt rest_mv
    let rest_mv = drift
  end
end
print rest_mv
.endc
.end
