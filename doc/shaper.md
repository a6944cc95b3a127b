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

The second round (commits 0c9e52a to fb7c2e5) made four changes. MD and MM are 24/5 um (120 um2
each) with C1 at 0.45 pF, so that tau2 is shorter at the same gm. The trim law is (2 + b0 + 2 b1)
times (1 + 3 b2) units, from 2 to 20. A cascode MSC (gate on vss) holds the drain of MSH near the
V_SG of MP, which removes the channel-length error of MSH from the gain. The shaper lines of
`bench/nodeset.inc` follow the new operating point.

Runs `r2*` are on commit 96b284d (R2 at 39k). Runs `r3*` are on commit fb7c2e5 (R2 at 52k), each
`signoff sim signoff/bamps.toml BENCH --corner C --samples 0 --out build/signoff/RUN`.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| 4 fC at `out` (func), R2 39k | 130.4 mV, code 2 | 134.6 mV, code 4 | 104.3 mV, code 0 | r2f, r2fs, r2ff |
| 4 fC at `out` (func), R2 52k | not run | not run | 159.6 mV, code 1 | r3ff |
| `sh` baseline, peak at 39k | 86 / 223 mV | 71 / 214 mV | 103 / 212 mV | r2f, r2fs, r2ff |
| t_p, code 0 to code 7 at 39k | 21.3 to 17.7 ns | 23.5 to 19.5 ns | 21.6 to 17.0 ns | r2t, r2ts, r2tf |
| trimmed code, t_p at 39k | 2, 19.9 ns | 4, 20.6 ns | 0, 21.6 ns | r2t, r2ts, r2tf |
| linearity (lin) at 39k | 1.92 % | 2.12 % | 2.68 % | r2, r2ls, r2lf |
| linearity (lin) at 52k | 2.98 %, code 4 | not run | 2.86 %, code 1 | r3lt, r3lf |
| t_p, code 0 to code 7 at 52k | 22.3 to 18.8 ns, trimmed code 4 at 19.7 ns | not run | not run | r3tt |
| ENC (enc) at 39k | 568 e, code 2 (Q1 63 %) | not run | not run | r2e |
| return (ret) at 39k | 0.019 % | not run | not run | r2r |
| baseline shift (leak) at 39k | 5.3 % | not run | not run | r2k |

## What is still open

The trim covers 3.6 ns at tt (21.3 to 17.7 ns), against 7.5 ns. The top codes give little
(code 6 and code 7 differ by 0.05 ns at tt), because MM runs close to the edge of saturation at
20 units. The poles at P and `sh` are not yet under 2 ns. In scratch decks at tt, code 7, the
pole at P was 4.6 to 5.6 ns. The cascode MBC (gate on vss) is close to the linear region at P
near 0.9 V, so the drain of MBP loads P, and taking MBC out made P slower (6.6 ns). Linearity,
mismatch at P, the noise shares, power at the trimmed code, and the `sh` window at 1.4 V were not
measured in this round, and no mismatch run (`--samples 10`) was made.

The preamplifier delivers less charge per fC at 4 fC than at 0.5 fC: in a scratch deck at tt,
code 7, the charge at `iout` was 9.12 fC per fC at 0.5 fC and 8.85 fC per fC at 4 fC, which is
1.93 % by the linearity metric before any shaping. A faster and more linear shaper exposes this:
every change in this round that sped up P made the channel's linearity worse.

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
## Choosing R2

At 52k the pulse at ff_hot has margin (160 mV, code 1), but linearity at tt is 2.98 % at
code 4, with no margin under the 3 % row. At 39k linearity is 1.92 to 2.68 % at the three corners,
but ff_hot trims to code 0 and gives 104 mV. Neither value meets both margins. The branch holds
52k, and 39k is commit 96b284d.
