# Benches

The benches in `bench/` are plain ngspice decks. Each one prints its figures as
`name = number`, and each row of `signoff/bamps.limits.toml` and `signoff/bamps.toml` names
one of them as `BENCH.NAME`. You run one bench at one corner with

    signoff sim signoff/bamps.toml BENCH --corner tt --samples 0

or with `make sim BENCH=lin CORNER=ff_hot`. Add `--at vdd=1.4 --at temp=85` for a crossing.
signoff supplies the kit's models for the corner, `.temp`, `.param vdd`, the seed of the
mismatch sample, the options of `[spice]` and the leaf cells, the preamplifier from its
extraction. It drops the deck's comments and inlines its includes, so `run.sp` in the run
folder is what ngspice read.

## The channel frame

Most benches hold the whole channel (`bamps_channel`) in the same frame:

- the supply `vsup` at `{vdd}`
- pd and the trim pins t0, t1 and t2, each through 1 kOhm from a source (the trim pins from
  `tb0*vdd`, `tb1*vdd` and `tb2*vdd`)
- the test input tp through 50 Ohm from 0 V
- 1 pF on `out`
- the sensor of `sensor.inc` with 5 pF and 10 nA, and a 4 fC charge at `tq`

Such a bench first chooses the trim code with `trim.inc`. It then runs its own analysis at
the corner's supply and temperature with that code on the pins, and prints the code as
`code`. It also prints the levels of `in`, `vo` and `sh` before the charge with
`levels.inc`. A positive charge has the electron sign and is drawn out of `in`.

## Table of benches

| bench | what it holds | what it prints | rows it serves |
|---|---|---|---|
| func | channel frame, 4 fC at 400 ns, a 1 us transient | `peak_mv`, `sh_base_mv`, `sh_peak_mv`, `undershoot_pct`, `code` | pulse, pulse_tt, pulse_mc_ff_hot |
| tpeak | channel frame, 4 fC at 100 ns, one transient for each code stopped 80 ns after the charge | `tp_code0` to `tp_code7`, `peak_in_window`, `tpeak_ns`, `tpeak_untrimmed_ns`, `code` | tpeak, tpeak_mc, tpeak_untrimmed |
| enc | channel frame, a 600 ns transient with 0.1 fC for the small-signal gain at `sh`, then `.noise` at `sh` | `gain_uv_per_e`, `noise_uv`, `enc_e`, `code`, and `share_<block>_pct` from `tools/noise_shares.py` | enc, enc_stretch, enc_budget |
| sign | channel frame, 4 fC at 400 ns, then -4 fC at 1.5 us, -40 fC at 3 us and the test step's rising edge (+100 mV through Ccal) at 5.5 us | `peak_mv`, `exc4_pct`, `rec4_us`, `exc40_pct`, `rec40_us`, `excp_pct`, `recp_us`, `vo_min_mv`, `code` | sign_4fc_excursion, sign_4fc_recovery, sign_40fc_recovery |
| lin | channel frame, 4, 0.5, 1, 2, 3 and 0.25 fC, 400 ns apart in one transient | the table `q pk fit`, `nonlin_pct`, `gain_small`, `gain_large`, `gain_dev_pct`, `gain_dev_abs_pct` (the gain at 0.25 fC against 4 fC), `code` | linearity, linearity_mc, linearity_ff_hot_low, linearity_ss_hot_low, gain_flatness |
| samp | channel frame with the leakage as its own source, the charges of lin in one transient at 10 nA; the 4 fC peak at 0 nA, 2 us after the leakage falls from 10 nA; then one transient from 10 nA with the leakage stepped down by 2.5 nA every 1.5 us to 0 nA; each transient starts from the operating point at 10 nA | `tpeak_ns`, `residue_pct`, `nonlin_pct`, `shift_pct`, `code`, with the measures of tpeak, ret, lin and leak on one trim | tpeak_mc_corners, return_mc_corners, baseline_shift_mc_corners, linearity_mc_corners |
| psrr | channel frame with an AC source in series with vdd, then a 10 mV supply step with a 1 ns edge after a 4 fC pulse | `psrr_1m_db`, `psrr_10m_db`, `psrr_30m_db`, `psrr_max_db`, `psrr_max_mhz`, `step_mv`, `step_pct` | none yet (`signoff/pending`) |
| ret | channel frame, 4 fC in an 800 ns transient | `residue_pct`, `code` | return, return_mc |
| leak | channel frame with a leakage source beside a sensor that has none, one transient for each leakage | the table `il bl`, `shift_pct`, `code` | baseline_shift, baseline_shift_mc |
| wake | channel frame with pd high until 4 us, 4 fC at 10 us | `ipd_ua`, `wake_us`, `st_core_us`, `st_in_us`, `st_vo_us`, `st_sh_us`, `code` | wakeup, pd_current, wakeup_ff_cold_high, wakeup_ss_cold_high |
| power | the channel wired from its leaves with one sensed supply a block, the supply ramped from zero, 10 us idle | `power_uw`, `i_preamp_ua`, `i_shaper_ua`, `i_outbuf_ua`, `i_bias_ua`, `i_prebias_ua`, `i_channel_ua`, `code` | power, power_budget |
| vce | channel frame at code 4, a 33 us transient from rest through every state | `vce_max_v`, `vce_max_at_us` and the worst device, from `tools/vce_max.py` | vce_max |
| vce_up | channel frame at code 4, the supply ramped from 0 in 1 us from rest, a 6 us transient | `vce_max_v`, `vce_max_at_us` and the worst device, from `tools/vce_max.py` | vce_power_up |
| mc | channel at code 4, 1 fC at 5.001 us | `tau_fb_ns`, `baseline_mv` | tau_fb_spread, baseline_spread |
| stab | preamplifier with the bias core, its filters and the shaper, the loop broken between `vo` and `fb` | `pm_deg`, `fu_mhz`, `t0_db`, `step_undershoot_pct`, `step_rise_ns` | preamp_pm, in both configurations |
| start | bias core alone | `start_us`, `ramp_us`, `release_us`, `iref_ua`, `ipd_ua` | bias_startup |
| xtalk | the four-channel array at code 0; on channel 2, 4 fC, then +40 and +100 fC | `xtalk_pct`, `xtalk40_pct`, `xtalk100_pct` (worst neighbour, in % of channel 2's 4 fC peak), per channel, `vcas_mv`, `vcas40_mv`, `vcas100_mv`, `rest_mv` | crosstalk, crosstalk_40fc, crosstalk_100fc |
| array_power | the array idle from zero, trimmed on channel 2 | `power_uw`, `power_per_ch_uw`, `drift_pct` | array_power, array_power_budget |
| array_wake | the array with pd high, then released; 4 fC on every channel | `wake_us` (worst channel), `wake_ch1_us` to `wake_ch4_us`, stage times | array_wakeup |
| model | command bench `bench/model.py`: the channel trimmed with 4, 0.25, 1 and 8 fC, AC of the channel at every code and at 10 nA, slow ramps of the input current for the DC transfer, then `model/bamps.va` fitted and simulated | `peak_err_pct`, `linear_err_pct`, `model_peak_mv`, `channel_peak_mv`, `model_tpeak_ns`, `channel_tpeak_ns`, the fitted `tau1_ns`, `tau2_ns`, `rf_kohm`, `gl`, `xl_mv`, `kleak_mv_per_na`, `code` | model_agree |

The gain that enc divides by was checked once against the AC transimpedance from a current
into `in` to `sh`: the impulse response computed from that AC (0 to 2 GHz in 100 kHz steps)
peaks at 5.855 uV/e at 18.7 ns, against 5.819 uV/e from the 0.1 fC transient of the same run
(0.6 % apart; a scratch copy of the enc run at ff_hot with the extracted preamplifier, on
commit 5c290c6). The 4 fC gain of the same run would have read about 12 % higher.

The array's benches are described in `doc/array.md`, with their hints in
`bench/nodeset_array.inc`. The model bench fails (exit 1) when a simulation, a fit or the large-signal curve cannot be
made; `doc/model.md` describes its steps. `bench/records.py` (`make records`) reads the model
bench's run folders and runs the long records on the model and the transistors.

`bench/crossings.toml` adds the six crossings of process, supply, temperature and passives
to `signoff/bamps.toml`. `make crossings` runs the shortest benches there, outside CI, and
writes `doc/crossings.md`.

## What each bench measures

**func.** `peak_mv` is the peak of `out` within 100 ns after the charge, above the baseline
averaged from 50 ns to 5 ns before it. `sh_base_mv` and `sh_peak_mv` are the levels of `sh`
before the charge and at its peak, and show the room at `sh` (design review DR1).
`undershoot_pct` is the deepest swing of `out` below the baseline within 600 ns of the
charge, in % of the peak (DR4).

**tpeak.** The peaking time runs from the charge's arrival, the middle of its current pulse,
to the peak of `out`. The code is chosen at 27 C and 1.5 V and then held at the corner's
supply and temperature. The bench measures every code at the corner and prints each as
`tp_codeK` in ns. `tpeak_ns` is the time at the trimmed code and `tpeak_untrimmed_ns` the
time at code 4. `peak_in_window` is 0 when the trimmed code's peak lies at the end of its
transient.

**enc.** The noise at `sh` is integrated from 1 kHz to 10 GHz (`onoise_total`, printed in uV
as `noise_uv`) and divided by the gain at `sh` per electron, which the 4 fC transient gives
with the same sensor. The sensor's shot noise is part of the `.noise` run. The bench writes
the integrated noise plot to `noise.raw` for `tools/noise_shares.py`.

**lin.** Each peak is taken above the baseline just before its own charge. The bench fits
the line a + bQ by least squares and prints the largest relative residual,
`nonlin_pct` = max |V - a - bQ|/(a + bQ) in %. The first charge (4 fC at tq) is also the
trim search's. The transient uses a maximum step of 0.1 ns and saves only `out`, `in`, `vo`
and `sh`. Against a spacing of 600 ns and a step of 0.05 ns, `nonlin_pct` moved by at most
0.004 points at tt, at ff_hot and at ss_cold with 1.4 V and 85 C (`signoff sim` of lin with
the extracted preamplifier, 2026-12-24).

**ret.** `residue_pct` is |V(t_peak + 200 ns) - baseline|/(V_peak - baseline) in %.

**leak.** The leakage under test is drawn from `in` at 0, 2.5, 5, 7.5 and 10 nA, one
transient each, and falls to zero near 0 V as the sensor's does. The trim search runs at
10 nA, as in the other benches. `shift_pct` is the largest shift of the baseline from its
value at 0 nA, in % of the 4 fC peak at 0 nA.

**wake.** pd is high through 1 kOhm from the start and is released at 4 us with a 1 ns edge.
`ipd_ua` is the supply current averaged from 2 to 3.99 us. The final baseline is `out`
averaged over the last 0.5 us before a 4 fC charge at 10 us, which also gives the peak.
`wake_us` is the last time before 9.5 us at which `out` lies more than 1 % of that peak from
its final baseline, counted from the release. The `st_*_us` figures give each stage's time
after the release, the last time outside a band around its final value (DR7):

| figure | node | band |
|---|---|---|
| `st_core_us` | the bias core's vbp | 5 mV |
| `st_in_us` | `in` | 1 mV |
| `st_vo_us` | `vo` | 0.2 mV (2 uA in R) |
| `st_sh_us` | `sh` | 1 % of its 4 fC peak |

The trim search runs first, with pd low. Its charge at tq falls into the power-down of the
wake run, where it leaves 0.8 mV on 5 pF that is gone by the release.

**power.** `power_uw` is vdd times the supply current averaged from 8 to 10 us of an idle
transient. The transient starts from zero (`uic`, every node at 0 V) with the supply ramped
in 0.2 us, since a step at t = 0 stalls the bias core's npn13G2. The bias core is included,
and the 4 fC charge serves the trim search only. Each block takes its supply through a 0 V source of
its own, in a copy of the channel's wiring that `tests/test_power.py` holds equal to
`spice/bamps_slice.spice` and `spice/bamps_channel.spice`. The bench prints `power_uw` only
when the blocks' currents add up to the supply's within 0.1 %.

**vce.** The bench runs at code 4 without a trim search, since its supply is a ramp (t2
rises with the supply). It starts from rest: every node at 0 V, with no operating-point hints,
which `uic` would otherwise take as the starting state. 10 nA are drawn from the input
throughout. The states are:

| time | state |
|---|---|
| 0 to 5 us | supply ramp from 0 to vdd, the start (about 3 us after the ramp at ss_cold), then idle |
| 11 us | 4 fC of the signal sign from the sensor |
| 13 us | 40 fC of the signal sign |
| 15 us | tp falls 100 mV, which is 4 fC of the signal sign through Ccal |
| 16 us | tp rises back, 4 fC of the other sign |
| 18 us | 40 fC of the other sign |
| 21 to 27 us | power-down (pd high) |
| 27 to 33 us | wake-up |

The deck writes every node to `vce.raw`. `tools/vce_max.py` finds each npn13G2 in the
simulated netlist and prints the largest collector-emitter voltage, the device and the time.

**vce_up.** The power-up alone, faster: the supply, t2 and the other pins' drives ramp from 0
in 1 us, every node at 0 V at the start (no hints), pd held low through 1 kOhm, tp at 0 V
through 50 Ohm, 10 nA from the input, `out` into 1 pF; 6 us. Code 4 is the code that ss trims
to at 27 C and 1.5 V, the process of its row. The deck writes every node to `vce_up.raw`, read
by `tools/vce_max.py` as for vce.

**mc.** The whole channel runs at code 4 with tp at 0.5 V, the sensor with 10 nA and the
supply ramped in 0.2 us. `tau_fb_ns` is the decay constant of the follower's output `vo`
after a 1 fC charge, (t(10 %) - t(50 %))/ln 5 on the falling side, which is exact for one
exponential. The design puts the feedback pole at gamma R Cf = 10 ns. The conveyor's pole at
M5 sits in the same loop, so the tail is faster than gamma R Cf alone, and the gamma
mirror's mismatch moves it. `baseline_mv` is the level of `out` before the charge. signoff
draws the mismatch sample of a row with `samples`, and the deck simulates one.

**stab.** The bench holds the preamplifier with its own bias core and filters, the shaper on
`iout` (code 4, 10 fF of wire) and the sensor with 5 pF and 10 nA. The loop is broken between
the follower's output `vo` and the feedback network on `fb` (Cf to `in`, R to vss), so both
feedback paths, Cf and the current conveyor through R, Q3, M5 and M6, pass the break (DR5).
Tian's method ("Striving for small-signal stability", Tian, Visvanathan, Hantgan and
Kundert) gives the loop gain from two runs:

| run | injection | result |
|---|---|---|
| 1 | a voltage in series | Tv = -v(vo)/v(fb) |
| 2 | a current into `fb` | Ti = i_amp/i_net |
| | | T = (Tv Ti - 1)/(Tv + Ti + 2) |

The conveyor holds Q3's emitter current, so seen from `fb` the amplifier is a current output
at low frequency. T rises with frequency, crosses unity upward and falls through it again.
`pm_deg` and `fu_mhz` are read at the last, falling crossing, with the phase wrapped into
(-180, 180] degrees. `t0_db` is the loop gain at 1 kHz. A transient of 0.5 fC at 2.001 us
gives the closed loop's step. `step_undershoot_pct` is the deepest swing of `vo` below its
baseline in % of the peak, which shows a ringing loop, and `step_rise_ns` is the 10-90 %
rise. The deck carries the hints of `nodeset.inc` under its own instance names and aims them
at the corner's temperature. `tests/test_stab_method.py` checks the formula and its signs on
a loop with a known answer.

**start.** The bias core starts from the all-zero state twice. Run 1 ramps the supply from 0
to vdd in 1 us with pd low. Run 2 makes the same ramp with pd high and releases pd at 3 us
with a 1 ns edge. `start_us` is the later of `ramp_us`, counted from the end of the ramp,
and `release_us`, counted from the release, each until the unit current stays within 5 % of
its final value. The unit current is the one a user sees, that of a 4/2 um unit PMOS on vbp
into a 0 V source. vbp carries 1 pF for the RC filters and about 40 unit gates. vcas carries
a stand-in for the preamplifier's cascode Q2 (npn13G2, Nx = 10) on Q1, a 100 uA sink with a
transistor's compliance, and 0.5 pF, with the gain node above Q2 at 0.8 V. `iref_ua` is the
final unit current of run 1 and `ipd_ua` the supply current in power-down. The bench prints
no start-up figure unless both runs give a running core that settles.

## Sensor and charge

`sensor.inc` holds the detector that every bench puts on the channel's input. These are
bench parts, not IP, and their ideal elements model the sensor.

| subcircuit | ports | parameter | default | meaning |
|---|---|---|---|---|
| `bamps_sensor` | in vss | `cdet` | 5p | detector capacitance from `in` to vss |
| | | `il` | 10n | leakage drawn from `in`, il >= 0 |
| `bamps_charge` | in vss | `qe` | 4 | signal charge in fC, positive for the electron sign |
| | | `tq` | 100n | middle of the current pulse, the charge's arrival |

The leakage flows out of the channel's input into the sensor, with the sign of the electron
signal. It is il while `in` is above about 0.15 V and falls to zero as `in` nears 0 V, as a
sensor's leakage does when its bias collapses. An ideal sink let the operating point settle
on a false solution with `in` below ground (`doc/failures.md`).

The leakage's shot noise 2q il is present in `.noise`, where an ideal current source is
silent. A resistor Rn beside it has the thermal noise current 4kT/Rn = 2q il. Rn = 2kT/(q il)
follows the temperature through tc1 = 1/300.15 K at tnom = 27 C, which makes it proportional
to the absolute temperature. Rn hangs from `in` to a node that a unity VCVS holds at v(in),
so it carries no DC current and loads `in` with no conductance, and only its noise current
reaches `in`. `tests/test_sensor.py` checks the noise density against 2q il and the DC
against il at -20, 27 and 85 C.

The charge is a trapezoidal current pulse with 0.5 ns edges and a 1.5 ns top (2 ns at half
height), whose area is q, so its amplitude is q 1e-15/2e-9 A. A negative q pushes charge into
`in`. A bench that changes q or tq with `alterparam` passes them as top-level `.param`s,
for example `xq in 0 bamps_charge qe={qin} tq={tq}`, since `alterparam` needs a `.param`.

## Trim search

`trim.inc` is a `.control` snippet that trims as a tester trims each die. At 27 C and 1.5 V,
with the corner's process and the run's mismatch sample, it finds the 3-bit code whose
peaking time (4 fC, from the arrival at tq to the peak of `out`) is nearest 20 ns. It sets
that code on the pins and gives back the corner's supply and temperature.

The code is monotonic in peaking time, in either direction. The search runs codes 4 and 3,
which also give the direction, then bisects between the nearest known codes on either side
of 20 ns, in 2 to 4 short transients that each stop 40 ns after tq. It takes the nearer of
those two codes, the lower one on a tie, and the end code when 20 ns lies beyond the range.
Each search transient sets the code and 1.5 V with `alterparam`, reloads the circuit with
`reset` and sets 27 C with `option temp` after the reset. The operating point so starts
again from the hints, and the run keeps its mismatch sample. At the end the code and the
corner's supply are set the same way, the reset gives back the corner's `.temp`, and the
hints follow through `hint_t`.

Include it first in the `.control` block, before any analysis of the deck's own, since the
search deletes its own plots. The deck provides:

| name | what the deck gives |
|---|---|
| `vsup` | the supply source, `vsup vdd 0 {vdd}` |
| `tb0`, `tb1`, `tb2` | `.param tb0=0 tb1=0 tb2=0` and the pins' sources `vt0 t0d 0 {tb0*vdd}` (and likewise `vt1`, `vt2`), each through 1 kOhm to t0, t1 and t2 |
| the charge | `bamps_charge qe=4` with its middle at tq |
| `trim_tq` | `.csparam trim_tq={tq}`, the netlist's tq in s |
| `trim_out` | `set trim_out = "v(out)"`, the node whose peak counts |

It gives back:

| name | kind | meaning |
|---|---|---|
| `trim_code` | vector | the chosen code, also set on `vt0` to `vt2` at the corner's supply |
| `trim_t` | vector | the peaking time per code at 27 C and 1.5 V in ns, -1 where not run |
| `trim_runs` | vector | the number of search transients |
| `trim_ok` | vector | 1 when every search transient found its peak inside its window |
| `trim_vc` | vector | the corner's supply |
| `trim_tc` | variable | the corner's temperature |

Its printed lines hold no figure names. Its measures never fail, being a maximum over a
window inside the run, and a peak at the window's end (not reached) sets `trim_ok` to 0.
`tests/test_trim.py` checks the search against a brute-force sweep of a stand-in.

## Operating-point hints

`nodeset.inc` gives `.nodeset` hints for the channel instance `xch`. The preamplifier's loop
has about 80 dB of gain around a base current of 0.15 uA, and without a first guess close to
the answer ngspice's operating point stops or falls into a false solution
(`doc/failures.md`). The hints steer the solver's first iterations only and do not change
the circuit. A transient with `uic` skips the operating point and starts from the hints
instead: power and array_power start so, with their supply ramped from zero, and vce and
vce_up, which start from rest, leave the hints out.

The deck defines `tb0`, `tb1` and `tb2`. The parameter `hint_t` (27 by default) is the
temperature that the hints are for, and a deck sets it with `alterparam` before a `reset`,
as `trim.inc` does and as the model bench's AC decks do with the run's `$temp`.

The values are the channel's levels at tt, 1.5 V and 27 C, with their slopes in temperature
and supply read from power-up transients of the schematic at -20, 27 and 85 C and at 1.4 and
1.6 V (tt). The shaper's levels (`iout`, `sh`, `p`, `sbp`, `vc`, `vcf`, `sped`, `dd`, `mm`,
`shc`) and the preamplifier's `y` were taken again from operating points at codes 0 and 4 of
the channel with the extracted preamplifier (tt, 1.5 V, 27 C). The code-dependent ones follow
the code current of n units, n = (2 + tb0 + 2 tb1)(1 + 3 tb2), as square laws fitted to those
two codes, and the diode `nr` carries 2 + tb0 + 2 tb1 of them (fitted at codes 0 and 2).

A second group holds the output's level, which follows `sh` one to one, the code current's
switches and sources, and the sources of the preamplifier's pd switches and of M6's stack,
all near vdd (tt, 1.5 V, 27 C, extracted preamplifier, codes 0 to 7). Without them some
mismatch samples found their operating point only by gmin stepping or not at all
(`doc/failures.md` 38). The last group is the output stage's own reference for MS.

## Operating levels

`levels.inc` prints the levels `in_v` (V), `vo_mv` and `sh_mv` (mV), averaged over a window
of the last transient. Set `lv_from` and `lv_to` (in s) before you include it.

## SPICE levels

`spice/bamps_channel.spice` is the hard macro, the bias core and one slice, written by hand
above the xschem leaves. It includes `spice/bamps_slice.spice`, which holds every block but
the bias core. The slice joins `fb` and `vo`, so that the stab bench can break the loop
between them. The preamplifier's own wiring comes with its extraction, and the wires between
blocks are estimates as `cap_cpara`, about 0.1 fF/um of minimum-width metal over a slice of
about 150 x 120 um.

## Measurement scripts

| script | command | prints | fails on |
|---|---|---|---|
| `tools/find_npn.py` | `find_npn.py [--save] DECK` | one line a device with its path and its collector and emitter vectors, or `.save` lines for them | a missing file, an X-line with too few nodes, an instance with the wrong number of nodes, a recursion, no npn13G2 |
| `tools/vce_max.py` | `vce_max.py --deck DECK --raw RAW [--from T0]` | `vce_max_v`, `vce_max_at_us`, the worst npn13G2, then each device's largest Vce | a missing or garbled rawfile, a device node that the rawfile lacks, no npn13G2 |
| `tools/noise_shares.py` | `noise_shares.py --raw RAW --netlist CELLS` | `share_<block>_pct` for each block, then `share_sum_pct` | a missing or garbled rawfile, no `onoise_total`, sources that do not add up to `onoise_total` within 1 % |
| `tools/rule_check.py` | `rule_check.py GDS [--cell TOP]` | `lu_b_violations` and a `wide_space_..._violations` count for each rule, then one line a violation | a violation, a missing or unreadable file, a missing top cell |

Each script exits with 1 and a message on stderr when it fails. `find_npn.py` and
`vce_max.py` need the Python standard library only.

`find_npn.py` reads a deck and the files that it names with `.include` or `.inc`, relative
to the including file. It follows `.subckt` and `.ends` (also xschem's `**.subckt`), joins
`+` lines, and drops `*` lines and `;` or `$ ` comments at a line's end. It skips `.control`
blocks and `.lib` lines. An npn13G2 is an X-line whose model is npn13G2 (c b e and the
substrate). Its path is ngspice's (`xch.xslice.xq1`), and its nodes are ngspice's node
vectors (`v(xch.xslice.c1)`), a port being named by the node that it is joined to outside.

`vce_max.py` finds the devices with `find_npn.py` in the netlist that was simulated, and
reads ngspice's rawfile of the run (binary or ASCII, real, with the scale `time`). For each
device Vce(t) = v(collector) - v(emitter), and the figure is the largest over all devices
and all times from T0.

`noise_shares.py` reads the integrated-noise plot of a `.noise` run, written as an ASCII
rawfile (`setplot noise2`, `set filetype=ascii`, `write FILE all`). Every noise source of
every device has its own vector `onoise_total_<device>_<source>`, and these add as powers to
`onoise_total`. A device's own total is not summed, since for the kit's OSDI devices it holds
an input-referred figure. CELLS is the netlist of the simulated cells. The preamplifier's
devices are sorted by their nets, since an extracted preamplifier names them X0, X1 and so
on:

| block | devices |
|---|---|
| q1 | the npn13G2 whose base is `in` |
| load | the cascode (collector on `gn`) and the PMOS sources on `gn` with their gates on `vbpf` |
| conveyor | every device on a net of the conveyor |
| other | the rest, the keeper and the power-down switches |

The other blocks are sorted by instance path: shaper (`xsh`), output (`xob`), bias (`xbias`
and `xpb`) and sensor (`xs`).

`rule_check.py` measures two of the kit's rules on the project's own geometry. LU.b wants
every part of an N+ area outside an NWell within 20 um of a substrate tie. The space beside
a wide line is 0.22 um on Metal1 (wider than 0.3 um) and 0.24 um on Metal2 to Metal5 (wider
than 0.39 um) over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and
5 um on TopMetal2 (wider than 5 um, run above 50 um). `make rules` runs it on the drawn
preamplifier.

## Layout scripts

`layout/bamps_preamp.tcl` draws the preamplifier in Magic. `make layout` runs it in the empty
folder `build/layout`, with the npn13G2 cells from `NPN_GDS` and the result in `OUT_GDS`.
`layout/bamps_klayout.py` holds the KLayout steps, chosen by `mode`:

| mode | command | result |
|---|---|---|
| cells | `klayout -zz -r layout/bamps_klayout.py -rd mode=cells -rd out=build/gds/bamps_npn.gds` | the npn13G2 cells with Nx = 10 and Nx = 2 from the kit's PCell, flattened |
| extblock | `klayout -zz -r layout/bamps_klayout.py -rd mode=extblock -rd gds=build/gds/bamps_preamp.gds` | EXTBlock over each rppd body, which Magic does not write |
| png | `klayout -zz -r layout/bamps_klayout.py -rd mode=png -rd gds=build/gds/bamps_preamp.gds -rd out=doc/bamps_preamp_layout.png` | the layout plot |

Set `KLAYOUT_PATH` to the kit's `libs.tech/klayout` folder, as the Makefile does.
`layout/extract.toml` is the configuration of `signoff extract` in `make layout`. It names no
extracted netlist of its own, so that `signoff extract` can write Magic's.
