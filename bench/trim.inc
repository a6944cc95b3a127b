* trim.inc: the peaking-time trim search, a .control snippet for the BAMPS benches.
*
* As a tester trims each die: at 27 C and 1.5 V, with the corner's process and this
* run's mismatch sample, it finds the 3-bit code whose peaking time (4 fC from the
* sensor, charge arrival at tq to the peak of the output) is nearest 20 ns, sets that
* code on the pins, and gives back the corner's supply and temperature.
*
* The code is monotonic in peaking time (either direction). The search runs code 4
* and code 3 (which also give the direction), then bisects between the nearest known
* codes on either side of 20 ns: 2 to 4 short transients, each stopped 40 ns after tq.
* Each search transient sets the code and 1.5 V with alterparam, reloads the circuit with
* reset (so the operating point starts again from the deck's .nodeset hints; the run keeps
* its mismatch sample) and sets 27 C with option temp after the reset. At the end the code
* and the corner's supply are set the same way, and the reset gives back the corner's .temp.
* The operating-point hints of nodeset.inc follow with hint_t.
*
* The deck provides, before it includes this file (first in its .control block,
* before any analysis of its own, since the search deletes its own plots):
*   vsup            the supply source, DC {vdd}           (vsup vdd 0 {vdd})
*   .param tb0=0 tb1=0 tb2=0 and vt0 t0d 0 {tb0*vdd} (likewise vt1, vt2): the pins'
*                   sources, each through 1 kOhm to t0 t1 t2
*   a 4 fC charge   bamps_charge qe=4 with its middle at tq
*   .csparam trim_tq = {tq}                                (the netlist's tq, in s)
*   set trim_out = "v(out)"                                (the node whose peak counts)
* and gets:
*   vector trim_code   the chosen code, also set on vt0..vt2 at the corner's supply
*   vector trim_t      peaking time at 27 C, 1.5 V per code, ns (-1: not run)
*   vector trim_runs   the number of search transients
*   vector trim_ok     1 when every search transient found its peak inside its window
*   variable trim_tc   the corner's temperature, restored
* Its printed lines hold no figure names. Its meas never fails (a max over a window
* inside the run); a peak at the window's end (not reached) sets trim_ok = 0.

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
  * a DC operating point first: the transient's own starts from its solution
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
    * lo: the highest known code at or below the target (in the direction s),
    * hi: the lowest known code at or above it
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
* the choice: the nearer of lo and hi (lo on a tie); a target beyond the range takes the end code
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
let trim_b2 = floor(trim_code/4)
let trim_b1 = floor(trim_code/2) - 2*trim_b2
let trim_b0 = trim_code - 2*floor(trim_code/2)
alterparam tb0 = $&trim_b0
alterparam tb1 = $&trim_b1
alterparam tb2 = $&trim_b2
alterparam vdd = $&trim_vc
alterparam hint_t = $trim_tc
reset
* the deck's transient starts from this operating point's solution
op
destroy $curplot
echo "trim search: code $&trim_code after $&trim_runs runs at 27 C, 1.5 V (ok $&trim_ok); back at $trim_tc C, $&trim_vc V"
print trim_t
