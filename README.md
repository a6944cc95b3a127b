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

The rows at the locked corners come from the CI run of 2026-12-24 on commit b764321
(`.ci/run`, that is `make test`; 1516 s, 10,149 CPU-seconds), with the drawn preamplifier
extracted (selft=0) and the other leaves from their schematics; signoff's own tables say "on
the schematic" for every row, since the bench decks, not a layout of theirs, hold the
channel. The trim code is chosen in each run.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pulse_tt, pulse (4 fC at out into 1 pF) | >= 100 mV | 127.5 mV | 138.6 mV | 124.7 mV |
| tpeak (trimmed code) | 17-23 ns | 19.83 ns (1) | 20.33 ns (4) | 18.68 ns (0) |
| tpeak_untrimmed (code 4) | reported | 18.28 ns | 20.33 ns | 16.78 ns |
| enc (5 pF, 10 nA) | <= 900 e | 594 e | 578 e | 551 e |
| enc_stretch | <= 700 e | met | met | met |
| linearity (0.5-4 fC) | <= 3 % | 1.35 % | 2.16 % | 2.57 % |
| return (200 ns after the peak) | <= 1 % | 0.021 % | 0.015 % | 0.031 % |
| baseline_shift (0-10 nA) | <= 25 % | 6.23 % | 6.08 % | 5.93 % |
| wakeup | <= 2 us | 0.93 us | 1.26 us | 0.98 us |
| pd_current | <= 2 uA | 0.53 uA | 0.37 uA | 0.68 uA |
| power | <= 500 uW at tt | 467.4 uW | | |
| vce_max (every npn13G2, every state) | <= 1.4 V | 1.280 V | 1.271 V | 1.289 V |
| preamp_pm | >= 45 deg | 93.0 deg | 92.1 deg | 92.4 deg |
| bias_startup | <= 2 us | 0.22 us | 0.35 us | 0.20 us |
| model_agree (4 fC peak, model against transistors) | <= 5 % | 1.92 % | 0.52 % | 3.08 % |

Ten fixed-seed mismatch samples at tt: tpeak_mc 19.68 to 20.33 ns, return_mc at most
0.027 %, baseline_shift_mc at most 6.92 %, linearity_mc 0.60 to 1.93 %, tau_fb_spread 5.6 %
(sigma/mean) and baseline_spread 19.7 mV (sigma); at ff_hot, pulse_mc_ff_hot 106.4 to
136.0 mV. The crossing rows: linearity at ff, 1.4 V, 85 C 2.33 % and at ss, 1.4 V, 85 C
2.53 %; wake-up at ff, 1.6 V, -20 C 1.68 us and at ss, 1.6 V, -20 C 1.24 us.

The four-channel array, same run: crosstalk 0.022 to 0.039 % of the 4 fC pulse for 4 fC,
2.2 to 2.6 % for +40 fC and 2.6 to 3.2 % for +100 fC on a neighbour (rows at most 1 % and
5 %); 422.0 uW per channel at tt; the four channels awake in 1.30 to 1.69 us
(`doc/array.md`).

The datasheet (`doc/datasheet.md`) has every row at every corner and at the crossings (`make
crossings` on commit f597f43, `doc/crossings.md`: every row of the specification met, the
stretch ENC missed at ss, 1.4 V, 85 C with 739 e), the records on the model (`doc/records.md`) and the main curves. The design review of every
step is `doc/design_review.rst`; the shaper's design note is `doc/shaper.md`; the model is
described in `doc/model.md`; the design failures met while building are in
`doc/failures.md`.

## Verdict

`signoff run signoff/preamp.toml` ends in SIGNOFF PASS: the drawn preamplifier has no DRC
violation in the kit's deck, LVS matches 24 devices and 10 ports, and its planted layout
fault is caught. `signoff run signoff/bamps.toml` ends in SIGNOFF PASS: every locked row is
met at every corner, and both planted circuit faults are caught.

The channel is not yet released. `signoff/pending`, which CI prints, holds the project's own
budgets and aims that are not met, each with its best figure and its recorded attempts: the
trim range (three rounds), the shaper's share of the noise (three attempts), the spread of
gamma, the vcas line's budget for +100 fC in the array (three variants), the margins aimed at
for linearity and wake-up (three attempts each), and one part of the plan not built, the
tie-down during a supply ramp (its largest Vce on the ramp, 1.21 V, is under the 1.4 V row).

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
