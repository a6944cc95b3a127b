# Shaper and output stage

This note describes the current-mode shaper (`bamps_shaper`) and the output stage
(`bamps_outbuf`) of the second step. Every figure is from the schematic with estimated wire
loads. Runs named `s2` and `s3` are `signoff sim signoff/bamps.toml BENCH --corner C
--samples 0 -j 2 --out build/signoff/s2` (or `s3`) on this branch, with the preamplifier of
commit 676d653. Hand calculations say so.

## How the shaper works

The preamplifier's output current `iin` flows into node A. There it is integrated on C_A (C1
and the gates of MD and MM, about 1.8 pF) against the diode MD, so the second shaping pole is
tau2 = C_A/gm(MD). MD and its copy MM are long devices (36/7.5 um) in strong inversion, with an
overdrive near 0.25 V at code 3. A strong-inversion diode has twice the linear range of a
weak-inversion one at the same gm, and its gate area keeps the mismatch small. The cascodes MCD
and MC, both on `vcn`, hold MD and MM at the same drain voltage.

Three currents besides the signal reach node A:

| source | current at tt | purpose |
|---|---|---|
| MBA | code current, 6.6 to 40 uA | sets gm(MD), and with it tau2 |
| PED | about 1.1 uA | the pedestal, with no copy at P |
| MS (sink) | 10 I_b, about 1.5 uA | removes the preamplifier's standing output current |

MM copies the diode current to the PMOS diode node P. MBP, a copy of MBA on the same gate,
takes the code current off again through its cascode MBC (gate on vss, which hides MBP's drain
from P). MP therefore carries only the pedestal and the signal, and MSH (twice MP) drives R2
(52 kOhm) at `sh`. The gain to `sh` is 2 R2 = 104 kOhm.

The beta replica QR runs at the density of Q1 with 20 uA. Its base current is multiplied by
25 in M5R and M7R, low-passed by RR and CR (200 kOhm, 0.65 pF) and sunk at A by MS, which is
twice MDR, so that MS takes 10 I_b as the gamma mirror with k = 5 delivers it.

The output stage is a PMOS source follower MF (60/0.45 um, its body on `out`) with a 60 uA
source MS, whose gate is filtered by 20 kOhm against about 0.7 pF (about 13 MHz).

## Trim law

The code current is made in a small chain, so that the bits multiply it rather than add to it.
Units of 0.55 uA from the filtered vbp (RF, three units always on; R0 on b0; R1, two units, on
b1) feed the diode NR. NM copies it once, and NM2 twice more when t2 is high, into the PMOS
diode PC, whose gate is filtered (RC, CC) and drives MBA and MBP at four times PC. The code
current is therefore (3 + b0 + 2 b1)(1 + 2 b2) units: 3, 4, 5, 6, 9, 12, 15 and 18 from code 0
to code 7. Only the gate `vcf` is shared by A and P, so an error in the chain moves both alike.

## Measured figures

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| 4 fC at `out` (func) | 194.8 mV | 170.0 mV | 179.9 mV | s2 |
| `sh` baseline, absolute peak | 113 / 318 mV | 94 / 273 mV | 139 / 328 mV | s2 |
| t_p, code 0 to code 7 | 23.7 to 20.5 ns | op failed at code 0; 25.4 to 22.7 ns | 23.9 to 19.7 ns | s2 |
| trimmed code, t_p | 7, 20.5 ns | 7 | 4, 20.9 ns | s2 |
| linearity (lin) | 3.47 % | 3.78 % | 1.93 % | s2 |
| ENC (enc), code 7 | 608 e (Q1 61 %) | not run | not run | s3 |
| power (power) | no value: the uic transient stops at 20 ps in the core's QP | | | s3 |

The following were taken with C1 at 0.73 pF instead of 0.15 pF (the run `s_tt`, at tt): ENC
611 e, return 0.009 %, baseline shift 5.4 %, wake-up 2.47 us (the core settles in 1.76 us and
`sh` in 2.48 us after the release).

## Poles

The output stage's pole is gm(MF) = 0.6 mS into 1 pF, about 1.7 ns (scratch deck at tt). The
pole at P is C_P/gm(MP) at the pedestal: MP carries 1.1 uA with gm near 13 uS, so it is about
3 ns, above the 2 ns budget. It and the `sh` pole keep t_p above 20 ns at every code at tt,
and the trim covers only 3.2 ns (23.7 to 20.5 ns, run s2). This is the main open point.

## Mismatch budget

The table is a hand calculation with the kit's figures (sigma of dVT 7 mV um for NMOS, 4.5 mV
um for PMOS, for each device, a pair taking sqrt 2 more; sigma of beta 0.5 and 0.4 % um) and
the transconductances of the scratch deck at tt, code 3 and code 7. It counts the additive
errors at P. The chain NR to PC is common to A and P and is not counted.

| source | area | gm, code 3 / 7 | sigma at P, code 3 / 7 | at `sh`, code 7 |
|---|---|---|---|---|
| MD against MM, dVT | 270 um2 each | 110 / 200 uS | 66 / 120 nA | 12.5 mV |
| MD against MM, beta | | | 7 / 19 nA | 2.0 mV |
| MBA against MBP, dVT | 196 um2 each | 105 / 189 uS | 48 / 86 nA | 8.9 mV |
| MBA against MBP, beta | | | 6 / 18 nA | 1.9 mV |
| replica sink MS against MDR | 20 / 10 um2 | 24 uS | 65 nA | 6.8 mV |
| M7R against M5R (times 2) | 50 um2 each | 15 uS | 27 nA | 2.8 mV |
| sum of powers | | | 109 / 166 nA | 17 mV |

The pedestal is about 1.1 uA, so a quarter of it (275 nA) covers sigma at every code. MP
against MSH is a ratio error of about 10 % (sigma). It scales the pedestal and the signal
together and cannot remove the pedestal, but it spreads the gain; it is not in the table.
A mismatch run on the lin bench (`--samples 10`) has not been made yet.

## Noise share

In a scratch deck at tt, code 3 (the preamplifier of commit 147fb34 with its gamma mirror made of
2/0.5 um units; C1 0.73 pF, MBC 4 um and the cascodes 10 um wide, otherwise the schematic), the shaper made 28 % of the noise power at `sh`: MBP 8.5 %, MM 7.9 %, the
replica (QR and M6R) 4.2 %, MBA 1.9 %, MD 1.7 %, MP and MSH 2.0 %. The share was summed from the
per-source vectors `onoise_total_<device>_<source>`, which add up to `onoise_total`. This
misses the budget of 20 %. The wide-band noise of MM and MBP, which reaches P without passing
through tau2, is the larger part.

## The `sh` window

At ss_cold, `sh` rests at 94 mV and reaches 273 mV with 4 fC (run s2), and 4 sigma at code 7
adds 68 mV: about 0.34 V against a follower that leaves about 0.3 V. The window is not met
with margin and has not been checked at 1.4 V and 85 C.
