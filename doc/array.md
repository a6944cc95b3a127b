# Four-channel array

`bamps_array4` is four BAMPS channels on one bias core. It is a hand-written level above the
xschem leaves (`spice/bamps_array4.spice`), in which one `bamps_bias` feeds four `bamps_slice`
instances through the shared lines vbp and vcas. The power-down pin and the trim code are
shared as well, so you trim the array once per die and every channel takes the same code.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V |
| in1 to in4 | input | sensor inputs (5 pF each), for charge drawn out of the input |
| tp1 to tp4 | input | test-pulse steps, one calibration capacitor each |
| pd | input | power-down of the core and of every slice, active high |
| t0, t1, t2 | input | peaking-time trim code, shared |
| out1 to out4 | output | shaped outputs, each into 1 pF |

## Placement and wire loads

The core is placed at the left end of the row. The four slices follow it side by side at the
slice's pitch of 120 um, and vbp, vcas and pd run along the row from the core through every
slice. Their wire loads are cap_cpara estimates of about 0.1 fF/um: 20 fF from the core to
slice 1, as in the single channel, and 12 fF between neighbouring slices.

The metal resistance of these lines is left out. vbp carries no DC current and vcas carries
only the base currents of Q2, at most about 4 uA in one slice for +100 fC. That drops under
1 mV on 500 um of minimum-width Metal2, so every slice sees the same line. Each slice keeps its
own filters of vbp and vcas (`bamps_prebias`, 50 kOhm and 1 pF).

## Benches

The benches are plain ngspice decks in `bench/`, with the operating-point hints of the
array in `bench/nodeset_array.inc`. That file gives the core and each slice the levels of
`bench/nodeset.inc`, so a change there has to be carried over.

| bench | deck | stimulus | trim code |
|---|---|---|---|
| xtalk | `bench/xtalk.sp` | on channel 2, 4 fC at 0.5 us, +40 fC at 1.5 us and +100 fC at 4 us, run to 7 us | 0, held |
| array_power | `bench/array_power.sp` | idle from zero, supply ramped in 0.2 us, current averaged over 8 to 10 us | searched on channel 2 |
| array_wake | `bench/array_wake.sp` | pd high from the operating point to 2 us, 4 fC on every channel at 7 us | searched on channel 2, pd low |

The crosstalk bench charges channel 2, an inner channel, so that both neighbours are seen.
Charge of the other sign (+40 and +100 fC) is pushed into the input, as in the vce bench. For
each charge it takes the largest excursion of channels 1, 3 and 4 from their own baselines
between that charge and the next. It gives these in % of channel 2's 4 fC peak, per channel
(`xtalk40_ch1_pct` and the like) and as the worst of the three (`xtalk_pct`, `xtalk40_pct`,
`xtalk100_pct`), together with the largest move of the shared vcas line (`vcas_mv`,
`vcas40_mv`, `vcas100_mv`). `rest_mv` is the largest distance of a baseline from the first
one, before each charge and at the end, so it shows that each window ended settled.

The power bench prints the array's power (`power_uw`) and a quarter of it
(`power_per_ch_uw`), bias core included, and the change of the current against the two
microseconds before (`drift_pct`). The wake bench gives each channel's wake time
(`wake_ch1_us` to `wake_ch4_us`) by the channel's definition and the worst of them
(`wake_us`). It also gives the time at which each stage last left a band around its final
value: the core's vbp and the vcas line (5 mV), and on channel 2 the input (1 mV), vo (0.2 mV)
and sh (1 % of its peak).

### The trim code

Power and wake-up follow the code current and the code's speed, so those two benches run
the trim search (`bench/trim.inc`) on channel 2, as a tester trims the die. On the array a
search costs about 100 CPU-seconds, which is more than the whole crosstalk transient, so the
crosstalk bench holds code 0 instead. Code 0 gives the smallest 4 fC peak and so the
largest crosstalk ratios, as these runs of the crosstalk deck at tt, before the vcas source
change, show:

| code | 0 | 1 | 4 | 7 |
|---|---|---|---|---|
| 4 fC peak of channel 2 | 117.7 mV | 128.6 mV | 158.0 mV | 169.8 mV |
| xtalk_pct | 0.028 % | 0.028 % | 0.026 % | 0.023 % |
| xtalk40_pct | 8.02 % | 7.58 % | 6.56 % | 6.05 % |
| xtalk100_pct | 9.77 % | 9.24 % | 8.08 % | 7.55 % |

Codes 0 and 4 are `signoff sim` runs of the bench on commits 910de21 and d220e48. Codes 1
and 7 are plain ngspice runs of the deck that signoff wrote for code 4, with the code
changed. The 100 CPU-seconds come from a plain ngspice run of the array_power deck
at tt, 153 s in all, of which its final transient took 47 s (ngspice's `rusage`).

## Results

The present figures, after the prebias filters' pull-down and the bias core's CFF, are in
`doc/datasheet.md` (signoff run of d6886c8; the array wakes in 4.4 to 4.5 us, `doc/failures.md`
83; vcas moves 9.2 to 11.2 mV for +40 fC and 11.8 to 15.0 mV for +100 fC, 85). The rows below
come from the
CI run of commit b764321 (`.ci/run`), with the drawn preamplifier
extracted (selft=0) and the other leaves from their schematics, after the core's vcas source
was raised to four units (`doc/failures.md` 46). The figures before that change are from
`signoff sim` of xtalk and array_wake on commit 910de21 and of array_power on d220e48.

| row | figure | limit | tt | ss_cold | ff_hot | before the change (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|---|
| crosstalk | xtalk.xtalk_pct | <= 1 % | 0.029 % | 0.022 % | 0.039 % | 0.028 / 0.021 / 0.038 % |
| crosstalk_40fc | xtalk.xtalk40_pct | <= 5 % | 2.49 % | 2.59 % | 2.21 % | 8.02 / 9.51 / 6.62 % |
| crosstalk_100fc | xtalk.xtalk100_pct | <= 5 % | 2.95 % | 3.16 % | 2.63 % | 9.77 / 11.34 / 8.25 % |
| array_power | array_power.power_per_ch_uw | <= 500 uW at tt | 422.0 uW | | | 416.6 / 336.1 / 568.5 uW |
| array_wakeup | array_wake.wake_us | <= 2 us | 1.38 us | 1.69 us | 1.30 us | 1.43 / 1.97 / 1.30 us |

The limits are chosen as a user of the array would set them. 1 % of the 4 fC pulse is 250
electrons, well under the 900 e of the ENC row, so the pickup of a normal signal stays within
a neighbour's noise. 5 % of the 4 fC pulse is 0.2 fC (1250 e), under a third of a threshold
set at five times the ENC row, so a large charge fires no neighbour. The wake-up takes the
channel's own limit at every corner, and the power per channel the channel's 500 uW at
typical, as the specification bounds it.

| figure (CI run of b764321) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vcas move, 4 fC | 0.049 mV | 0.043 mV | 0.051 mV |
| vcas move, +40 fC | 12.1 mV | 14.5 mV | 9.8 mV |
| vcas move, +100 fC | 23.2 mV | 25.6 mV | 19.0 mV |
| pd current of the array (ipd_ua) | 2.11 uA | 1.47 uA | 2.73 uA |
| core's vbp settled (st_core_us) | 0.67 us | 0.84 us | 0.69 us |
| vcas line settled (st_vcas_us) | 0.66 us | 1.09 us | 0.66 us |
| channel 2's sh settled (st_sh_us) | 1.41 us | 1.66 us | 1.35 us |

Channels 1, 3 and 4 give the same figures to the digits printed, and so do the four wake
times, since the shared lines have no resistance in the netlist.

For a large charge of the other sign, Q1 and Q2 of the hit slice saturate and Q2's base
draws its current through the slice's vcas filter. With one unit the core's vcas source could
not supply it: the shared line fell by up to 117 mV and every other slice's Q2 base followed
it through its own filter. At four units the shunt QS keeps sinking, and the line moves 19 to
26 mV for +100 fC, still over the 10 mV budget of the plan (`signoff/pending`). The same
source charges the four slice filters after a power-down release, and the array now wakes
in 1.69 us at ss_cold, against 1.97 us before.

The power per channel at ff_hot was 568.5 uW before the change, over 500 uW because the
channel is: one channel alone reads 609.5 uW there (`signoff sim signoff/bamps.toml power`
on 910de21), and the specification bounds its power at tt only. Sharing the core saves
about 29 uW per channel at tt and 41 uW at ff_hot.

## Runs and CPU time

Each run uses one ngspice thread. The CPU time is that of the whole `signoff sim` command
(user plus system), which includes signoff's preparation of the drawn preamplifier.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| xtalk | 65 s | 70 s | 71 s |
| array_power | 180 s | 149 s | 220 s |
| array_wake | 200 s | 163 s | 210 s |

These CPU times are from the runs before the vcas change.
