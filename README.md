# BAMPS — a low-power readout channel with current-conveyor DC feedback

BAMPS is one readout channel for silicon strip and pixel sensors on IHP SG13G2, a hard macro
at transistor level. It takes the charge of a 5 pF sensor and gives a 20 ns semi-Gaussian
pulse into 1 pF, with at most 900 electrons rms of noise and at most 500 uW. Its DC feedback
is a current conveyor: the charge amplifier's follower current through a resistor R is
divided by gamma = 50 and mirrored back to the input, a quiet feedback resistance gamma*R that
also makes the first shaping pole (after Bertuccio et al., "Low power BiCMOS charge amplifier
with current conveyor feedbacks", section 2). The channel has a power-down pin and a 3-bit
peaking-time trim. It is for electron-collecting sensors: the signal is charge drawn out of
`in`. Four channels share one bias core in the array `spice/bamps_array4.spice`.

```
              ┌────────────── bamps_preamp ───────────────┐   ┌─── bamps_shaper ───┐   ┌ bamps_outbuf ┐
 tp ─┤Ccal├─┐ │ Q1 (CE) + Q2 cascode (vcas), PMOS load     │   │ node A: C1, MD in  │   │ flipped      │
            │ │   gain ─ Q3 follower ─ vo ═ fb ─ R ─ vss   │   │ strong inversion,  │   │ voltage      │── out ── 1 pF
 sensor ────┴─┤ in                       fb ─ Cf ─ in      │   │ code current x     │sh │ follower,    │
 (5 pF, I_L,  │   Q3 collector: M5 diode + standing I_s    │   │ (2+b0+2b1)(1+3b2), ├───┤ 29.6 uA      │
  charge)     │   M6 = M5/gamma -> in   (DC feedback)      │   │ beta replica; copy │   └──────────────┘
              │   M7 = M5/5 -> iout ────────────────────────┼──►│ off at mm; MP, MSH │
              │   pd: keeper on in, nodes low, clamp on y  │   │ -> R2 -> sh        │
              └───────────────── drawn (Magic) ────────────┘   └────────────────────┘
 bamps_bias: delta-Vbe npn13G2 core, start-up held by a replica current sense, pd ──► vbp, vcas
 bamps_prebias: the preamp's vbp and vcas filters and the clamp reference vk from a replica of M5 and MC (one per slice)
```

The leaves are xschem schematics in `xschem/`, netlisted to `build/spice/` by `make`, with
their plots in `doc/schematics/`. The levels above are hand-written SPICE:
`spice/bamps_slice.spice` (all but the bias core, with estimated wire loads),
`spice/bamps_channel.spice` (the macro, ports `vdd vss in tp pd t0 t1 t2 out`) and
`spice/bamps_array4.spice` (four slices on one core). The preamplifier is also drawn, by the
Magic script `layout/bamps_preamp.tcl` (`make layout`), and signed off on its own in
`signoff/preamp.toml`. `model/bamps.va` is a Verilog-A model of the channel, fitted at each
corner by the model bench. The benches are plain ngspice decks in `bench/`, listed in
`doc/benches.md`.

The datasheet is `doc/datasheet.md`: pins, operating conditions, every row at every corner,
the main curves and the limits of use.

## Results

The rows at the locked corners come from `signoff run signoff/bamps.toml` on commit d6886c8
(2026-12-25, 3823 s on this machine), with the drawn preamplifier extracted (selft=0) and the
other leaves from their schematics; signoff's own tables say "on the schematic" for every
row, since the bench decks, not a layout of theirs, hold the channel. The trim code (in
brackets) is chosen in each run. Rows marked project are the project's own budgets.
model_agree and the samples at ss_cold and ff_hot are from `signoff sim` of model and samp
with the benches of 4cf812a, which mend two runs that found no operating point in that run
(`doc/failures.md` 86); the circuits are the same.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pulse_tt, pulse (4 fC, out into 1 pF) | >= 100 mV | 120.2 mV | 131.2 mV | 122.0 mV |
| tpeak (trimmed code) | 17 to 23 ns | 20.02 ns (1) | 20.57 ns (4) | 18.52 ns (0) |
| tpeak_untrimmed (code 4) | reported | 18.18 ns | 20.57 ns | 16.43 ns |
| enc (5 pF, 10 nA, gain of 0.1 fC) | <= 900 e | 568 e | 552 e | 593 e |
| enc_stretch, enc_budget | <= 700 e, <= 650 e | met | met | met |
| linearity (0.5 to 4 fC) | <= 3 % | 1.02 % | 2.12 % | 1.03 % |
| gain_flatness (0.25 fC against 4 fC) | <= 3 % (project) | 2.03 % | 3.64 % | 1.61 % |
| return (200 ns after the peak) | <= 1 % | 0.011 % | 0.006 % | 0.012 % |
| baseline_shift (0 to 10 nA) | <= 25 % | 6.61 % | 6.41 % | 6.00 % |
| wakeup | <= 2 us | 1.06 us | 1.31 us | 0.94 us |
| pd_current | <= 2 uA | 0.53 uA | 0.37 uA | 0.68 uA |
| power, power_budget | <= 500 uW, <= 400 uW at tt | 395.2 uW |  |  |
| vce_max | <= 1.4 V | 1.143 V | 1.191 V | 1.365 V |
| vce_power_up (1 us ramp from rest, 1.6 V, -20 C) | <= 1.4 V (project) |  | 1.194 V |  |
| preamp_pm | >= 45 deg | 92.4 deg | 91.6 deg | 93.5 deg |
| bias_startup | <= 2 us | 0.30 us | 0.32 us | 0.30 us |
| model_agree | <= 5 % | 0.54 % | 2.49 % | 0.36 % |
| sign_4fc_excursion (after -4 fC) | <= 5 % (project) | 0.40 % | 0.10 % | 0.55 % |
| sign_4fc_recovery | <= 1 us (project) | 0.097 us | 0.076 us | 0.100 us |
| sign_40fc_recovery | <= 2 us (project) | 0.38 us | 0.42 us | 0.35 us |

Ten fixed-seed mismatch samples at tt: tpeak_mc 19.83 to 20.33 ns, return_mc at most
0.016 %, baseline_shift_mc at most 7.25 %, linearity_mc 0.24 to 1.84 %, tau_fb_spread 3.8 %
(sigma/mean) and baseline_spread 21.2 mV (sigma); at ff_hot, pulse_mc_ff_hot 114.8 to
122.7 mV. Ten samples each at ss_cold and ff_hot (the short bench samp): t_p 17.8 to
20.9 ns, return at most 0.013 %, baseline shift at most 6.80 %, linearity 0.64 to 2.57 % but
3.14 and 3.89 % on two samples at ss_cold (pending). The crossing rows: linearity at ff,
1.4 V, 85 C 1.35 % and at ss, 1.4 V, 85 C 2.12 %; wake-up at ff, 1.6 V, -20 C 1.56 us, at ss,
1.6 V, -20 C 1.29 us and at ss, 1.4 V, 85 C 1.32 us; the largest Vce on a 1 us supply ramp
from rest at ss, 1.6 V, -20 C 1.194 V.

The four-channel array, same run: crosstalk 0.010 to 0.022 % of the 4 fC pulse for 4 fC,
1.4 to 2.6 % for +40 fC and 1.8 to 3.0 % for +100 fC on a neighbour (rows at most 1 % and
5 %); 361.8 uW per channel at tt against the project's 360 uW; the four channels awake in
4.50, 4.48 and 4.43 us at tt, ss_cold and ff_hot against 2 us (pending, `doc/failures.md`
79, 80 and 83; 2.91, 4.03 and 1.34 us before the prebias filters' pull-down that the
channel's own wake-up at ss, 1.4 V, 85 C needs).

The datasheet (`doc/datasheet.md`) has every row at every corner, the power by block, the
records on the model (`doc/records.md`) and the main curves; the crossings in
`doc/crossings.md` are from `make crossings` on the circuits of commit d6886c8. The
design review of every step is `doc/design_review.rst`; the shaper's design note is
`doc/shaper.md`; the model is described in `doc/model.md`; the design failures met while
building are in `doc/failures.md`.

## Verdict

In `signoff run signoff/bamps.toml` on d6886c8 (the bias core's CFF and the row
vce_power_up) every locked row that had a value was met at every corner, on the samples at tt
and at the crossings, vce_power_up among them, and the run ended in SIGNOFF FAIL: the model
bench's AC deck at ss_cold and one ss_cold sample of samp found no operating point, so
model_agree and four sampled rows had no value there, and the fault model_code_order could not
be judged. The benches of 4cf812a mend them (`doc/failures.md` 86; `signoff sim` of model at
the three corners and of samp at ss_cold and ff_hot). The CI run of 315444e (2935 s, 20,897
CPU-seconds), before CFF, ended in SIGNOFF OPEN for bamps, failing only the project's rows on
the pending list (gain_flatness at ss_cold, linearity_mc_corners, array_power_budget and
array_wakeup), with both planted circuit faults caught, and in SIGNOFF PASS for
`signoff/preamp.toml`, the drawn preamplifier, whose circuit did not change in this step.

The channel is not yet released. `signoff/pending`, which CI prints, holds the project's own
budgets and aims that are not met, each with its best figure and its recorded attempts: the
trim range, the shaper's share of the noise, the spread of gamma, the vcas line's budget for
+40 and +100 fC in the array, the margin aimed at for linearity on samples, supply rejection, the
gain at 0.25 fC, linearity on two samples at ss_cold, the array's power and wake-up, and one
part of the plan not built, the tie-down during a supply ramp.

## Commands

    make          # netlist the xschem leaves into build/spice/, then the typical pulse (func at tt)
    make test     # the project's tests, the rule measure on the layout, then `signoff run` on each configuration

`make test` is what CI runs (`.ci/run`, with an empty HOME; it prints the pending list, its
duration and CPU-seconds). Other targets, outside CI:

    make sim BENCH=enc CORNER=ss_cold    # one bench at one corner
    make crossings                       # each block's shortest bench at the crossings (doc/crossings.md)
    make records                         # the model bench at each corner, then the long records (doc/records.md, doc/plots/)
    make schematic-png                   # the leaf schematics as PNG in doc/schematics/ (needs xvfb)
    make layout-png                      # the drawn preamplifier's plot

The project's own measurement code has short tests in `tests/` (pytest): the search of every
npn13G2 and the largest Vce, the noise shares by block, the latch-up tie distance and
wide-line spacing measured on a GDS, the trim search against a brute-force sweep of a
stand-in, the stab bench's loop-gain arithmetic, the sensor's shot noise against 2qI, the
array benches' measures, the model bench's fits, large-signal curve and peak finding, and the
measures of the benches for charges of the other sign, supply rejection, power by block, the
gain at 0.25 fC and the short sampled bench, each on a stand-in whose output is known.
Three planted faults are patches that signoff applies to a copy:
`tests/faults/gamma_mirror.patch` (a slip in the gamma mirror, carried into the layout) must
fail the row pulse_tt, `tests/faults/model_code_order.patch` (the trim bits in the wrong
order in the model bench) must fail model_agree, and `tests/faults/mirror_riser.patch` (a
wrong net in the layout's mirror row) must fail LVS.

## Tools the project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It runs the benches at the
  locked corners and mismatch samples, checks the drawn preamplifier (DRC, LVS, extraction)
  and holds every figure to the specification's rows, locked in `signoff/bamps.limits.toml`
  and `signoff/preamp.limits.toml` (copies of the specification's lock, never edited here).
  Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means
  that everything that failed is on the pending list.
- xschem, ngspice 45, OpenVAF, Magic and KLayout with the IHP SG13G2 0.3.0 kit under
  `$PDK_ROOT`; Python 3 with numpy, pytest and the klayout module; GNU make.
- For the targets outside CI: matplotlib (`make records`) and xvfb (`make schematic-png`).
