# BAMPS — a low-power readout channel with current-conveyor DC feedback

BAMPS is one readout channel for silicon strip and pixel sensors on IHP SG13G2, a hard macro
at transistor level. It takes the charge of a 5 pF sensor and gives a 20 ns semi-Gaussian
pulse into 1 pF, with at most 900 electrons rms of noise and at most 500 uW. Its DC feedback
is a current conveyor: the charge amplifier's follower current through a resistor R is
divided by gamma = 50 and mirrored back to the input, a quiet feedback resistance gamma*R that
also makes the first shaping pole (after Bertuccio et al., "Low power BiCMOS charge amplifier
with current conveyor feedbacks", section 2). The channel has a power-down pin and a 3-bit
peaking-time trim. It is for electron-collecting sensors: the signal is charge drawn out of
`in`.

```
              ┌────────────── bamps_preamp ───────────────┐   ┌─── bamps_shaper ───┐   ┌ bamps_outbuf ┐
 tp ─┤Ccal├─┐ │ Q1 (CE) + Q2 cascode (vcas), PMOS load     │   │ node A: C1, MD in  │   │ PMOS source  │
            │ │   gain ─ Q3 follower ─ vo ═ fb ─ R ─ vss   │   │ strong inversion,  │   │ follower,    │── out ── 1 pF
 sensor ────┴─┤ in                       fb ─ Cf ─ in      │   │ code current x     │sh │ 60 uA from   │
 (5 pF, I_L,  │   Q3 collector: M5 diode + standing I_s    │   │ (2+b0+2b1)(1+3b2), ├───┤ filtered vbp │
  charge)     │   M6 = M5/gamma -> in   (DC feedback)      │   │ beta replica; copy │   └──────────────┘
              │   M7 = M5/5 -> iout ────────────────────────┼──►│ off at mm; MP, MSH │
              │   pd: keeper on in, nodes low, clamp on y  │   │ -> R2 -> sh        │
              └───────────────── drawn (Magic) ────────────┘   └────────────────────┘
 bamps_bias: delta-Vbe npn13G2 core, start-up held by a replica current sense, pd ──► vbp, vcas
 bamps_prebias: the preamp's vbp and vcas filters and the clamp reference vk (one per slice)
```

The leaves are xschem schematics in `xschem/`, netlisted to `build/spice/` by `make`, with
their plots in `doc/schematics/`. The levels above are hand-written SPICE:
`spice/bamps_slice.spice` (all but the bias core, with estimated wire loads) and
`spice/bamps_channel.spice` (the macro, ports `vdd vss in tp pd t0 t1 t2 out`). The preamplifier is also drawn, by the Magic script
`layout/bamps_preamp.tcl` (`make layout`), and signed off on its own in
`signoff/preamp.toml`. The benches are plain ngspice decks in `bench/`.

![The drawn preamplifier](doc/bamps_preamp_layout.png)

## Results

The rows at the locked corners come from the CI run of 2026-12-24 on commit 92c940f
(`.ci/run`, that is `make test`: `signoff run` on both configurations; 1339 s, 8258
CPU-seconds), with the drawn preamplifier extracted (selft=0) and the other leaves from their
schematics; signoff's own tables say "on the schematic" for the leaves without a layout. The
trim code is chosen in each run.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pulse_tt, pulse (4 fC at out into 1 pF) | >= 100 mV | 127.5 mV | 138.6 mV | 124.6 mV |
| tpeak (trimmed code) | 17-23 ns | 19.83 ns (1) | 20.33 ns (4) | 18.68 ns (0) |
| tpeak_untrimmed (code 4) | reported | 18.28 ns | 20.33 ns | 16.78 ns |
| enc (5 pF, 10 nA) | <= 900 e | 594 e | 578 e | 551 e |
| enc_stretch | <= 700 e | met | met | met |
| the shaper's share of the noise power at `sh` (budget 20 %) | | 23.5 % | 26.2 % | 28.1 % |
| linearity (0.5-4 fC) | <= 3 % | 1.34 % | 2.16 % | 2.57 % |
| return (200 ns after the peak) | <= 1 % | 0.021 % | 0.015 % | 0.031 % |
| baseline_shift (0-10 nA) | <= 25 % | 6.23 % | 6.08 % | 5.93 % |
| wakeup | <= 2 us | 0.92 us | 1.25 us | 0.97 us |
| pd_current | <= 2 uA | 0.53 uA | 0.37 uA | 0.68 uA |
| power | <= 500 uW at tt | 445.5 uW | | |
| vce_max (every npn13G2, every state) | <= 1.4 V | 1.280 V | 1.271 V | 1.289 V |
| preamp_pm, in the channel with the extracted preamp | >= 45 deg | 93.0 deg | 92.1 deg | 92.4 deg |
| bias_startup | <= 2 us | 0.23 us | 0.34 us | 0.19 us |
| model_agree | <= 5 % | not built (third step) | | |

The drawn preamplifier, in the same run (`signoff run signoff/preamp.toml`): DRC with no
violation in the kit's deck, LVS with 24 devices and 10 ports matching, and preamp_pm on the
extracted netlist 92.1 to 93.0 deg; SIGNOFF PASS.

Ten fixed-seed mismatch samples (same run): at tt, tpeak_mc 19.78 to 20.23 ns, return_mc at
most 0.025 %, baseline_shift_mc at most 6.90 %, the project's row linearity_mc 0.54 to
2.29 %, tau_fb_spread 5.2 % (sigma/mean) and baseline_spread 21.1 mV (sigma); at ff_hot, the
project's row pulse_mc_ff_hot 106.5 to 131.7 mV.

The project's rows at the crossings, in the same run: linearity at ff, 1.4 V, 85 C 2.33 % and
at ss, 1.4 V, 85 C 2.53 %; wake-up at ff, 1.6 V, -20 C 1.66 us and at ss, 1.6 V, -20 C 1.24 us
(all met).

At all six crossings (`make crossings` of 2026-12-24 on commit 92c940f, extracted preamp;
`doc/crossings.md`), every row is met at each crossing's own supply and temperature; the
stretch ENC is missed at ss, 1.4 V, 85 C (739 e against 700). The project's linearity rows
with an `at`, which that run repeats at every crossing, read 3.65 % with ss transistors and
bcs passives at 1.4 V and 85 C, a combination that the specification's crossings do not
list (missed there, not a row of this project). At the six crossings the wake-up is at most
1.66 us (ff, 1.6 V, -20 C), the pulse at least 124.1 mV, linearity at most 2.95 % (ss
transistors with bcs passives) and t_p 18.7 to 20.4 ns.

The design review of every step, with the run that covers each finding, is
`doc/design_review.rst`; the shaper's design note with its mismatch budget is
`doc/shaper.md`; the design failures met while building are in `doc/failures.md`.

What is not met yet is in `signoff/pending`, which CI prints: the margins aimed at for
linearity and wake-up, the trim range, the shaper's noise share, the spread of gamma, the
vcas line for large charges of the other sign, the supply-ramp tie-down, and the third step
(the model, the array).

## Commands

    make          # netlist the xschem leaves into build/spice/, then the typical pulse (func at tt)
    make test     # the project's tests, the rule measure on the layout, then `signoff run` on each configuration
    make sim BENCH=enc CORNER=ss_cold    # one bench at one corner
    make crossings                       # each block's shortest bench at the crossings (outside CI)
    make schematic-png                   # the leaf schematics as PNG in doc/schematics/ (outside CI, needs xvfb)

`make test` is what CI runs (`.ci/run`, with an empty HOME; it prints its duration and
CPU-seconds). The project's own measurement code has short tests in `tests/` (pytest): the
search of every npn13G2 and the largest Vce (`tools/find_npn.py`, `tools/vce_max.py`), the
noise shares by block (`tools/noise_shares.py`), the latch-up tie distance and wide-line
spacing measured on a GDS (`tools/rule_check.py`, on layouts drawn by the tests), the trim
search against a brute-force sweep of a stand-in, the stab bench's loop-gain arithmetic on a
loop with a known answer, and the sensor's shot noise against 2qI. Two planted faults are
patches that signoff applies to a copy: `tests/faults/gamma_mirror.patch` (a slip in the gamma
mirror, carried into the layout) must fail the row pulse_tt, and
`tests/faults/mirror_riser.patch` (a wrong net in the layout's mirror row) must fail LVS.

## Tools the project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It runs the benches at the
  locked corners and mismatch samples, checks the drawn preamplifier (DRC, LVS, extraction)
  and holds every figure to the specification's rows, locked in `signoff/bamps.limits.toml`
  and `signoff/preamp.limits.toml` (copies of the specification's lock, never edited here).
  Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means
  that everything that failed is on the pending list.
- xschem, ngspice 45, Magic and KLayout with the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`;
  Python 3 with pytest and the klayout module for the project's own tests; GNU make.
- xvfb for `make schematic-png` only (`apt-get install -y xvfb`).
