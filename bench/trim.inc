* Trim search

* search state
set trim_tc = $temp
let trim_vc = @vsup[dc]
let trim_t = vector(8)*0 - 1
let trim_stop = trim_tq + 40n
let trim_target = 20
let trim_c = 4
let trim_s = 1
let trim_runs = 0
let trim_ok = 1
let trim_go = 1
let trim_lo = -1
let trim_hi = 8
let trim_k = 0
let trim_g = 0
let trim_b0 = 0
let trim_b1 = 0
let trim_b2 = 0
let trim_v = 0
let trim_code = 4
let trim_x = 0
let trim_y = 0

* one short transient a code
while trim_go gt 0
  let trim_b2 = floor(trim_c/4)
  let trim_b1 = floor(trim_c/2) - 2*trim_b2
  let trim_b0 = trim_c - 2*floor(trim_c/2)
  alterparam tb0 = $&trim_b0
  alterparam tb1 = $&trim_b1
  alterparam tb2 = $&trim_b2
  alterparam vdd = 1.5
  alterparam hint_t = 27
  reset
  option temp = 27
  * operating point, then the transient from it
  op
  destroy $curplot
  tran 50p $&trim_stop
  meas tran trim_tpk max_at $trim_out from=$&trim_tq to=$&trim_stop
  let trim_t[trim_c] = (trim_tpk - trim_tq)*1e9
  if trim_tpk gt trim_stop - 0.5n
    let trim_ok = 0
  end
  destroy $curplot
  let trim_runs = trim_runs + 1
  if trim_runs eq 1
    let trim_c = 3
  else
    if trim_runs eq 2
      if trim_t[4] lt trim_t[3]
        let trim_s = -1
      end
    end
    * nearest known codes on either side of the target
    let trim_lo = -1
    let trim_hi = 8
    let trim_k = 0
    while trim_k lt 8
      if trim_t[trim_k] ge 0
        let trim_g = trim_s*(trim_t[trim_k] - trim_target)
        if trim_g le 0
          if trim_k gt trim_lo
            let trim_lo = trim_k
          end
        end
        if trim_g ge 0
          if trim_k lt trim_hi
            let trim_hi = trim_k
          end
        end
      end
      let trim_k = trim_k + 1
    end
    if abs(trim_hi - trim_lo) le 1
      let trim_go = 0
    else
      if trim_runs ge 6
        let trim_go = 0
      else
        let trim_c = floor((trim_lo + trim_hi)/2)
      end
    end
  end
end

* nearer of lo and hi, lo on a tie
if trim_lo lt 0
  let trim_code = trim_hi
else
  if trim_hi gt 7
    let trim_code = trim_lo
  else
    let trim_x = abs(trim_t[trim_lo] - trim_target)
    let trim_y = abs(trim_t[trim_hi] - trim_target)
    let trim_code = trim_lo
    if trim_y lt trim_x
      let trim_code = trim_hi
    end
  end
end

* chosen code at the corner's supply and temperature
let trim_b2 = floor(trim_code/4)
let trim_b1 = floor(trim_code/2) - 2*trim_b2
let trim_b0 = trim_code - 2*floor(trim_code/2)
alterparam tb0 = $&trim_b0
alterparam tb1 = $&trim_b1
alterparam tb2 = $&trim_b2
alterparam vdd = $&trim_vc
alterparam hint_t = $trim_tc
reset
* operating point for the deck's transient
op
destroy $curplot
echo "trim search: code $&trim_code after $&trim_runs runs at 27 C, 1.5 V (ok $&trim_ok); back at $trim_tc C, $&trim_vc V"
print trim_t
