# BAMPS readout channel

BAMPS is one readout channel for silicon strip and pixel sensors, a hard macro on IHP SG13G2. It
takes the charge of a 5 pF sensor and gives a semi-Gaussian pulse of about 20 ns peaking time into
1 pF, with 560 to 600 electrons rms of noise and 395 uW at 1.5 V. It is for sensors that collect
electrons: the signal is charge drawn out of `in`.

## How it works

An npn13G2 charge amplifier (Q1 in common emitter under the cascode Q2, a PMOS load and the
follower Q3) integrates the charge on Cf. Its DC feedback is a current conveyor: the follower's
current through R = 1 kOhm is mirrored by M5 and returned to the input by M6 at 1/gamma
(gamma = 50). This is a feedback resistance of gamma·R = 50 kOhm whose noise is that of R divided by
gamma squared, and with Cf it makes the first shaping pole (tau1 = gamma·R·Cf, about 10 ns). The
same loop supplies Q1's base current and the sensor's leakage (after Bertuccio et al., "Low power
BiCMOS charge amplifier with current conveyor feedbacks", section 2).

A charge of the other sign asks the follower to carry less than the current that M5 returns at
rest, and M5 would turn off. The clamp MC on M5's node `y` then takes the standing current, so
that M5 stays on and the conveyor does not overshoot when it takes over again. MC's gate reference
vk comes from a replica of M5 and MC in the prebias, which follows `y` over process, supply and
temperature; at rest MC carries only a few nA, so it adds no noise.

M7 copies the follower's current into the current-mode shaper. Node A integrates it against a
diode-connected NMOS held in strong inversion, whose bias current carries the 3-bit trim: tau2 is
the second pole and moves with the code. The shaper mirrors node A's current towards the diode
node P, takes a copy of the code current off on the way, and mirrors P into R2 at `sh`. A flipped
voltage follower drives `out`: a PMOS follower at a fixed current sets the level, and a local loop
through a PMOS from vdd supplies the load, so that about 30 uA drive 1 pF with a pole near 1.7 ns.
A PTAT bias core feeds every block, and the power-down pin holds
every node low. On release, each slice's filter of the preamplifier's vbp has a pull-down of
its own that takes the filter's charge to vss while the filtered line lags the core's, so that
the core's diode does not have to sink it.

![Preamplifier](schematics/bamps_preamp.png)
![Shaper](schematics/bamps_shaper.png)
![Output stage](schematics/bamps_outbuf.png)
![Bias core](schematics/bamps_bias.png)
![Preamplifier's bias filters](schematics/bamps_prebias.png)
![Test capacitor](schematics/bamps_calcap.png)

The preamplifier is drawn in Magic (`layout/bamps_preamp.tcl`):

![Drawn preamplifier](bamps_preamp_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.4 to 1.6 V |
| vss | supply | ground |
| in | input | sensor, electrons drawn out; DC about 0.73 V |
| tp | input | test pulse: a 100 mV falling step injects 4 fC through Ccal (40 fF) |
| pd | input | power-down, active high at vdd level |
| t0, t1, t2 | input | peaking-time trim, static CMOS levels; the code is t0 + 2·t1 + 4·t2 |
| out | output | pulse above a baseline of 0.88 to 0.98 V, into 1 pF |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.4 to 1.6 V |
| temperature | −20 to 85 C |
| detector capacitance | 5 pF (records from 1 to 20 pF below) |
| leakage drawn from `in` | 0 to 10 nA |
| load on `out` | 1 pF |

Trim the code once per die at 27 C and 1.5 V: choose the code whose peaking time for 4 fC is
nearest 20 ns (`bench/trim.inc` does this in every bench). The code then holds over supply and
temperature.

## Results

Every row of the specification at the locked corners, and the project's rows that hold at every
corner, from `signoff run signoff/bamps.toml` on commit d6886c8, except model_agree, whose
AC deck at ss_cold found no operating point in that run (`doc/failures.md` 86) and which is
from `signoff sim` of model at the three corners with the bench of 4cf812a (same circuits).
The preamplifier is its extracted layout and the other blocks are schematics; model_agree
compares the model with that channel.
The corners are tt (1.5 V, 27 C), ss_cold (ss transistors with wcs passives, 1.4 V, -20 C)
and ff_hot (ff with bcs passives, 1.6 V, 85 C). The trim code (in brackets) is chosen in
each run at 27 C and 1.5 V. ENC is divided by the gain of a 0.1 fC charge.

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
| vce_power_up (1 us ramp from rest, 1.6 V, −20 C) | <= 1.4 V (project) |  | 1.194 V |  |
| preamp_pm | >= 45 deg | 92.4 deg | 91.6 deg | 93.5 deg |
| bias_startup | <= 2 us | 0.30 us | 0.32 us | 0.30 us |
| model_agree | <= 5 % | 0.54 % | 2.49 % | 0.36 % |
| sign_4fc_excursion (after -4 fC) | <= 5 % (project) | 0.40 % | 0.10 % | 0.55 % |
| sign_4fc_recovery | <= 1 us (project) | 0.097 us | 0.076 us | 0.100 us |
| sign_40fc_recovery | <= 2 us (project) | 0.38 us | 0.42 us | 0.35 us |

The power bench also reads the supply current of each block. The figures below come from
`signoff sim` of power at the three corners on the circuits of commit 83d3d1b (schematic
leaves, extracted preamplifier). The trim code is the one that the bench chose in the same run.

| block | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier | 147.6 uA | 114.4 uA | 192.7 uA |
| shaper | 54.7 uA (code 1) | 69.2 uA (code 4) | 61.4 uA (code 0) |
| output stage | 29.6 uA | 21.5 uA | 41.0 uA |
| bias core | 30.6 uA | 22.9 uA | 40.8 uA |
| prebias | 0.9 uA | 0.6 uA | 1.2 uA |
| channel | 263.5 uA (395.2 uW) | 228.5 uA (320.0 uW) | 337.1 uA (539.4 uW) |

The output stage's current follows the bias core's PTAT unit. In the four-channel array the
channel draws 361.8 uW at tt, core included (array_power in the signoff run of d6886c8), against the
project's budget of 360 uW (`signoff/pending`).

The shaper's current grows with the trim code, by about 7.3 uA a unit of its code current.

Mismatch, ten fixed-seed samples at tt in the signoff run of d6886c8 (extracted preamp):
tpeak_mc 19.83 to 20.33 ns, return_mc at most 0.016 %, baseline_shift_mc at most 7.25 %,
linearity_mc 0.24 to 1.84 %, tau_fb_spread 3.8 % (sigma/mean), baseline_spread 21.2 mV
(sigma); pulse_mc_ff_hot 114.8 to 122.7 mV at ff_hot. The bias core's CFF has an area draw
of its own and comes before the preamplifier in the netlist, so each sample's draws for the
preamplifier and the blocks after it differ from those of the CI run of 83d3d1b (7.2 % and
34.6 mV there). Ten samples each at ss_cold and ff_hot (samp, `signoff sim` with the bench of
4cf812a): t_p 17.8 to 20.9 ns, return at most 0.013 %, baseline shift at most 6.80 %,
linearity 0.64 to 2.57 %, but 3.14 and 3.89 % on two samples at ss_cold that trim to code 6
(row linearity_mc_corners, pending).

The project's rows at crossings, signoff run of d6886c8: linearity at ff, 1.4 V, 85 C 1.35 % and
at ss, 1.4 V, 85 C 2.12 % (at most 3 %); wake-up at ff, 1.6 V, −20 C 1.56 us, at ss, 1.6 V,
−20 C 1.29 us and at ss, 1.4 V, 85 C 1.32 us (at most 2 us); the largest Vce on a 1 us supply
ramp from rest at ss, 1.6 V, −20 C 1.194 V (at most 1.4 V).

At the crossings that the ranges also allow, each block's shortest bench ran once
(`make crossings` on the circuits of commit d6886c8, extracted preamp; `doc/crossings.md`).
vce is the largest collector-emitter voltage of any npn13G2 through the channel's states at
the crossing; power-up is the same on a 1 us supply ramp from rest at the crossing's process
and passives, 1.6 V and −20 C (row vce_power_up):

| crossing | pulse | t_p (code) | ENC | linearity | wake-up | pd current | phase margin | core start | vce | power-up |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.4 V, 85 C | 120.3 mV | 20.82 ns (4) | 718 e | 2.12 % | 1.32 us | 0.33 uA | 90.6 deg | 0.38 us | 1.124 V | 1.194 V |
| ff, 1.4 V, 85 C | 119.2 mV | 18.93 ns (0) | 592 e | 1.35 % | 0.97 us | 0.45 uA | 94.3 deg | 0.28 us | 1.170 V | 1.163 V |
| ff, 1.6 V, −20 C | 120.9 mV | 18.52 ns (0) | 469 e | 1.71 % | 1.56 us | 0.85 uA | 94.5 deg | 0.28 us | 1.204 V | 1.163 V |
| ss, 1.6 V, −20 C | 134.8 mV | 20.18 ns (4) | 553 e | 1.59 % | 1.29 us | 0.62 uA | 91.0 deg | 0.32 us | 1.192 V | 1.194 V |
| ss transistors, bcs passives, 1.5 V, 27 C | 117.2 mV | 19.07 ns (0) | 523 e | 1.73 % | 0.98 us | 0.45 uA | 94.7 deg | 0.30 us | 1.130 V | 1.162 V |
| ff transistors, wcs passives, 1.5 V, 27 C | 137.8 mV | 19.52 ns (4) | 632 e | 0.84 % | 1.14 us | 0.62 uA | 89.8 deg | 0.31 us | 1.183 V | 1.197 V |

Every row of the specification is met at every crossing in that run, wake-up and vce_max
included, and so is the power-up; the stretch ENC (700 e) and the project's enc_budget
(650 e) are missed at ss, 1.4 V, 85 C (718 e). ENC here is divided by the 0.1 fC gain, as in
the results above. The project's rows that carry a supply and temperature ran with each
crossing's process and passives too: linearity 0.73 to 2.12 % and wake-up 0.94 to 1.56 us,
1.51 us with ss transistors and bcs passives at 1.4 V and 85 C, a combination that the
specification's crossings do not list.

## Curves

Each curve is generated by `make records` (bench/records.py) and says whether it comes from the model
or the transistors. The tables behind them are in `doc/records.md`.

![4 fC at the three corners](plots/pulse_corners.png)
![Charge family](plots/charge_family.png)
![Peaking time per code](plots/tpeak_codes.png)
![ENC against detector capacitance](plots/enc_cdet.png)
![Linearity residuals](plots/linearity.png)
![Wake-up](plots/wake.png)
![Pulse trains](plots/trains.png)

## Limits of use

The channel is specified for 0 to 10 nA of leakage drawn from `in`, where the baseline moves by
at most 7.3 % of the 4 fC peak in the project's runs: 6.61 % at the three corners (row
baseline_shift) and 7.25 % on the ten mismatch samples at tt (baseline_shift_mc) in the signoff
run of d6886c8, and 6.80 % on ten samples each at ss_cold and ff_hot (samp with the bench of
4cf812a, same circuits). The records at tt (`make records`,
transistors) on commit f597f43 show how far it stretches in charge:

| condition | limit or figure |
|---|---|
| +4 fC (the other sign) | `out` falls by 98 mV and is back within 1 % of the 4 fC peak after 0.09 us |
| +40 fC | falls by 114 mV (the shaper's floor), back after 0.36 us |
| +100 fC | falls by 114 mV, back after 0.54 us |
| electron charge above about 16 fC (tt) | `out` reaches its ceiling, 0.57 V above the baseline at 1.5 V (model) |

A charge of the other sign first turns M5 off, and the clamp MC takes over. The sign bench
(signoff run of d6886c8) puts -4 fC and then -40 fC on `in`: the largest excursion of the signal's sign
is 0.10 to 0.55 % of the 4 fC peak, and `out` is back within 1 % of that peak 0.08 to 0.10 us
after -4 fC and 0.35 to 0.42 us after -40 fC. No npn13G2 sees more than 1.37 V in any state,
a power-up from rest included: 1.365 V at ff_hot, the preamplifier's Q3 at -40 fC (row
vce_max), 1.194 V on a 1 us supply ramp from rest at ss, 1.6 V, −20 C (row vce_power_up), and
at most 1.204 V at the crossings (make crossings on d6886c8). The records above are from before
the clamp reference and the output stage of this step. In the four-channel array, +40 and
+100 fC on one channel move its neighbours by up to 2.6 and 3.0 % of the 4 fC pulse.

## Four-channel array

`spice/bamps_array4.spice` places four slices on one bias core, with the core's lines loaded as
they run along the slices. The code and power-down pins are shared. In the signoff run of
d6886c8:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| crosstalk, 4 fC on channel 2, neighbours in % of its pulse | <= 1 % | 0.013 % | 0.010 % | 0.022 % |
| crosstalk_40fc, +40 fC | <= 5 % | 2.24 % | 2.63 % | 1.42 % |
| crosstalk_100fc, +100 fC | <= 5 % | 2.61 % | 3.01 % | 1.79 % |
| array_power, per channel, core included | <= 500 uW at tt, 360 uW (project) | 361.8 uW | | |
| array_wakeup, all four channels | <= 2 us (project) | 4.50 us | 4.48 us | 4.43 us |

The array's power and wake-up miss the project's budgets (`signoff/pending`). The shared vbp
line carries four slices' filters and mirror gates on the core's one-unit diode, a tail of
about 1 us, and the start-up leaves the line 20 to 90 mV under its final value when it lets go.
Before the filters' pull-down (CI run of 7e8d45a: 2.91, 4.03 and 1.34 us) the charge left in
each filter offset that overshoot; the channel's own wake-up row needs the pull-down
(`doc/failures.md` 79, 80, 83). The array's power figure still includes the end of that tail
(its supply current moves 0.59 % between 6-8 and 8-10 us).

The benches hold code 0 for crosstalk, the code with the largest ratios, and trim on channel 2
for power and wake-up. `doc/array.md` describes them.

## Model

`model/bamps.va` models the channel for long records; `doc/model.md` gives its equations, how its
parameters are fitted at each corner and how far it agrees with the transistors.
