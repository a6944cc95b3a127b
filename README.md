# BAMPS — a low-power readout channel with current-conveyor DC feedback

BAMPS is one readout channel for silicon strip and pixel sensors on IHP SG13G2, a hard macro
at transistor level: it takes the charge of a 5 pF sensor and gives a 20 ns semi-Gaussian pulse
into 1 pF, with at most 900 electrons rms of noise and at most 500 uW. Its DC feedback is a
current conveyor: the charge amplifier's follower current through a resistor R is divided by
gamma = 50 and mirrored back to the input, a quiet feedback resistance gamma*R that also makes
the first shaping pole (after Bertuccio et al., "Low power BiCMOS charge amplifier with current
conveyor feedbacks", section 2). The channel has a power-down pin and a 3-bit peaking-time trim.
It is for electron-collecting sensors: the signal is charge drawn out of `in`.

```
              ┌────────────── bamps_preamp ───────────────┐   ┌─── bamps_shaper ───┐   ┌ bamps_outbuf ┐
 tp ─┤Ccal├─┐ │ Q1 (CE) + Q2 cascode (vcas), PMOS load     │   │ node A: C1, diode  │   │ PMOS source  │
            │ │   gain ─ Q3 follower ─ vo ═ fb ─ R ─ vss   │   │ NMOS (tau2), bias  │   │ follower,    │── out ── 1 pF
 sensor ────┴─┤ in                       fb ─ Cf ─ in      │   │ x code, beta       │sh │ current from │
 (5 pF, I_L,  │   Q3 collector: M5 diode + standing I_s    │   │ replica subtracted;├───┤ filtered vbp │
  charge)     │   M6 = M5/gamma -> in   (DC feedback)      │   │ bias copy taken    │   └──────────────┘
              │   M7 = M5/10 -> iout ───────────────────────┼──►│ off at P; R2 -> sh │
              │   pd: keeper on in, nodes low, clamp on y  │   │                    │
              └────────────────────────────────────────────┘   └────────────────────┘
 bamps_bias: delta-Vbe npn13G2 core, PMOS mirror, start-up, pd ──► vbp, vcas (RC-filtered in each block)
```

Leaves are xschem schematics in `xschem/` (netlisted to `build/spice/` by `make`); the levels
above are hand-written SPICE: `spice/bamps_slice.spice` (all but the bias core, with estimated
wire loads) and `spice/bamps_channel.spice` (the macro: ports `vdd vss in tp pd t0 t1 t2 out`).
Benches are plain ngspice decks in `bench/`.

## Results at typical (tt, 1.5 V, 27 C), schematic

Every figure below is from the schematic with estimated wire loads, not from a layout: the run
`signoff run signoff/bamps.toml` of 2026-12-23 (the first cut; CI repeats it), whose table is
`build/signoff/bamps/spec/table.md`. The trim code is chosen in each run. The slow and fast
corners (ss, 1.4 V, -20 C; ff, 1.6 V, 85 C) are given beside typical for the next issue.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| pulse_tt, pulse (4 fC at out into 1 pF) | >= 100 mV | 161.1 mV | 159.4 mV | 101.3 mV | func |
| tpeak (trimmed) | 17-23 ns | 19.98 ns | 21.43 ns | 20.18 ns | tpeak |
| tpeak_untrimmed (code 4) | reported | 19.98 ns | 22.58 ns | 17.73 ns | tpeak |
| enc (5 pF, 10 nA) | <= 900 e | 716 e | 709 e | 699 e | enc |
| enc_stretch | <= 700 e | 716 e (missed) | 709 e (missed) | 699 e | enc |
| linearity (0.5-4 fC) | <= 3 % | 1.19 % | 1.70 % | 2.94 % | lin |
| return (200 ns after the peak) | <= 1 % | 0.029 % | 0.043 % | 0.022 % | ret |
| baseline_shift (0-10 nA) | <= 25 % | 5.6 % | 6.2 % | 7.3 % | leak |
| wakeup | <= 2 us | 2.66 us (missed) | 3.77 us (missed) | 1.48 us | wake |
| pd_current | <= 2 uA | 0.27 uA | 0.19 uA | 0.34 uA | wake |
| power | <= 500 uW at tt | 369 uW | — | — | power |
| vce_max (every npn13G2, every state) | <= 1.4 V | 1.29 V | 1.28 V | 1.30 V | vce |
| preamp_pm | >= 45 deg | 91.5 deg | 96.1 deg | 85.1 deg | stab |
| bias_startup | <= 2 us | 0.41 us | 0.51 us | 0.34 us | start |
| model_agree | <= 5 % | not built (third step) | | | — |

Ten fixed-seed mismatch samples at tt: tpeak_mc 19.8-20.9 ns, return_mc at most 0.038 %,
baseline_shift_mc at most 6.2 % (all met); the project's own row linearity_mc misses (3 of 10
samples, up to 65 %); tau_fb_spread 7.6 % (sigma/mean) and baseline_spread 39 mV (sigma).

The corners, the mismatch rows and what is still open are in `signoff/pending`, which CI
prints; `doc/review.md` maps each finding of the plan's review (DR1-DR9) to the run that shows
it, and `doc/failures.md` keeps the design failures met while building.

## Commands

    make          # netlist the xschem leaves into build/spice/, then the typical pulse (func at tt)
    make test     # the project's tests (pytest), then `signoff run` on each configuration in signoff/
    make sim BENCH=enc CORNER=ss_cold    # one bench at one corner

`make test` is what CI runs (`.ci/run`, with an empty HOME). The project's own measurement
code has short tests in `tests/` (pytest): the search of every npn13G2 and the largest Vce
(`tools/find_npn.py`, `tools/vce_max.py`), the trim search (`bench/trim.inc`) against a brute-force
sweep of a stand-in, the stab bench's loop-gain arithmetic on a loop with a known answer, and the
sensor's shot noise against 2qI. One planted fault, `tests/faults/gamma_mirror.patch` (a slip in
the gamma mirror), must fail the row pulse_tt; signoff plants it in a copy.

## Tools the project needs

- `signoff`, the sign-off command of this machine (`signoff help`): it runs the benches at the
  locked corners and mismatch samples and holds every figure to the specification's rows,
  locked in `signoff/bamps.limits.toml` and `signoff/preamp.limits.toml` (copies of the
  specification's lock, never edited here). Its last line is the verdict, and
  **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything that failed is on the pending list.
- xschem and ngspice 45 with the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`; Python 3 with pytest
  for the project's own tests; GNU make.
