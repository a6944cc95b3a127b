# Shaper and output stage

This note describes the current-mode shaper (`bamps_shaper`) and the output stage
(`bamps_outbuf`) of the second step. Figures marked "make test" come from `signoff run
signoff/bamps.toml` in the run `make test` of 2026-12-24, on the schematic with estimated
wire loads. Other figures name their run; hand calculations say so.

## How the shaper works

The preamplifier's output current flows into node A (`iin`). It carries the signal and a DC
of gamma (I_b + I_L)/5, about 1.6 uA at tt, since M7 is a fifth of M5. At A the current is
integrated on C_A (C1 of 0.45 pF and the gates of MD and MM) against the diode MD, so the
second shaping pole is tau2 = C_A/gm(MD). MD and its copy MM are 24/5 um in strong
inversion, with an overdrive near 0.25 V at the middle codes: a strong-inversion diode has
twice the linear range of a weak-inversion one at the same gm, and its gate area keeps the
mismatch small. The cascodes MCD and MC, both on `vcn`, hold the drains of MD and MM within
0.04 V of each other at the trimmed codes.

Three currents besides the signal reach node A:

| source | current at tt | purpose |
|---|---|---|
| MBA | code current, 2 to 20 units | sets gm(MD), and with it tau2 |
| PED | 2.2 uA | the pedestal, with no copy at P |
| MS (sink) | 10 I_b, about 1.5 uA | removes the preamplifier's standing output current |

MM copies the diode current through its cascode MC to the PMOS diode node P. MBP, a copy of
MBA on the same gate, takes the code current off again at `mm`, MM's drain below MC, through
its cascode MBC (gate at vss). MC and MP therefore carry only the pedestal and the signal, and
MSH (twice MP, its drain held by the cascode MSC) drives R2 (42 kOhm) at `sh`. The gain from P
to `sh` is 2 R2. MC is narrow (2/0.45 um) so that its V_GS at the pedestal keeps `mm` about
0.15 V under P, which holds MC saturated at 1.4 V, and its drain is the only one on P besides
MP's.

The beta replica QR runs at the density of Q1 with 20 uA. Its base current is multiplied by
25 in M5R and M7R, low-passed by RR and CR (200 kOhm, 0.65 pF) and sunk at A by MS, twice
MDR, so that MS takes the 10 I_b that the gamma mirror with k = 5 delivers.

The output stage is a PMOS source follower MF (60/0.45 um, its body on `out`) with a 60 uA
source MS. MS takes its gate from a reference of its own: MR, one unit of the filtered vbp
(20 kOhm against about 0.35 pF, a hand estimate), sends 5 uA through the NMOS mirror NR1/NR2 into PR, two
units of MS's size, and MS is 24 such units. MS so runs at 1/sqrt(2) of the bias core's
overdrive and stays saturated at the 4 fC peak at 1.4 V, where `out` sits 0.42 V under the
supply at ss and 85 C (`doc/failures.md` 39 and 40). The reference costs 10 uA.

## Trim law

The code current is made in a small chain, so that the bits multiply it. Units of 0.55 uA from
the filtered vbp (RF, two units always on; R0 on b0; R1, two units, on b1) feed the diode NR.
NM copies it four times, and NM2 twelve times more when t2 is high, into the PMOS diode PC, whose
gate is filtered (RC, CC) and drives MBA and MBP, each the size of PC. The code current is
(2 + b0 + 2 b1)(1 + 3 b2) units: 2, 3, 4, 5, 8, 12, 16 and 20 from code 0 to code 7. Only the
gate `vcf` is shared by A and P, so an error in the chain moves both alike.

## Measured figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_p, code 0 to 7 (make test, tpeak) | 19.8 to 16.6 ns | 22.2 to 18.4 ns | 18.7 to 15.4 ns |
| trimmed code | 0 | 3 | 0 |
| 4 fC at `out` (func) | 112.2 mV | 121.5 mV | 116.7 mV |
| `sh` baseline and peak (func) | 180 / 297 mV | 150 / 279 mV | 215 / 337 mV |
| linearity (lin) | 2.06 % | 2.77 % | 2.50 % |
| ENC (enc) | 605 e | 579 e | 537 e |
| the shaper's share of the noise power at `sh` (enc) | 23.2 % | 25.7 % | 26.2 % |
| wake-up, `sh` settled (wake, `st_sh_us`, make test, before the wake-up change) | 1.72 us | 2.26 us | 1.33 us |
| wake-up of the channel (`signoff sim` of wake, schematic, after it) | | 0.89 us | |

The table below is the channel with the extracted preamplifier and the code copy taken off
at `mm` (`signoff sim` of each bench, schematic shaper).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_p, code 0 to 7 (tpeak) | 19.5 to 16.3 ns | 21.7 to 18.0 ns | 17.8 to 15.1 ns |
| trimmed code | 0 | 2 | 0 |
| 4 fC at `out` (func) | 111.7 mV | 114.8 mV | 119.3 mV |
| `sh` baseline and peak (func) | 179 / 296 mV | 150 / 272 mV | 214 / 339 mV |
| linearity (lin) | 2.21 % | 2.63 % | 1.22 % |
| wake-up (wake) | 1.09 us | 0.99 us | |
| ENC, the shaper's share of the noise power at `sh` (enc) | 616 e, 25.0 % | | |
| power, return, baseline shift (power, ret, leak) | 420.0 uW, 0.018 %, 6.66 % | | |
| linearity on ten mismatch samples (lin, linearity_mc) | 1.28 to 2.97 % | | |

Every step of the trim is under 1 ns, but the range is about 3.3 ns at every corner, and tt and
ff_hot trim to code 0, the end of the range (budget: 16.5 to 24 ns at tt, the trimmed code off
both ends). The faster P pole shortened t_p by about 0.4 ns at tt and 0.9 ns at ff_hot, which
leaves 0.8 ns to the row's 17 ns there. The shaper's noise share is over its budget of 20 %;
the wide-band noise of MM and MBP, which reaches P without passing through tau2, is the larger
part of it, and the faster P pole lets more of it through (ENC at tt 616 e against 602 e with
the take-off at P, both with the extracted preamplifier).

With the preamplifier's charge gain mended (MS6 at 2/2 um, `doc/failures.md` 17d) and the
output stage's source MS biased from its own reference (`doc/failures.md` 40), the same
shaper reads as below (the CI run of 92c940f, extracted preamp, schematic shaper; the crossings
from `make crossings` on the same commit).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| linearity (lin), trimmed code | 1.34 %, code 1 | 2.16 %, code 4 | 2.57 %, code 0 |
| linearity at ss, 1.4 V, 85 C / ff, 1.4 V, 85 C / ss with bcs passives | | 2.53 % | 2.33 % / 2.95 % (ss_bcs) |
| t_p trimmed (tpeak) | 19.83 ns, code 1 | 20.33 ns, code 4 | 18.68 ns, code 0 |
| 4 fC at `out` (func) | 127.5 mV | 138.6 mV | 124.6 mV |
| ENC, the shaper's share at `sh` (enc) | 594 e, 23.5 % | 578 e, 26.2 % | 551 e, 28.1 % |
| linearity on ten samples (lin, linearity_mc) | 0.54 to 2.29 % | | |

Peaks of each stage at 0.5 to 4 fC (scratch copies of the lin runs of cebbaf9 with `vo`, `sh`
and `out` measured, before the output stage's reference) show where the non-linearity sits.
The preamp's `vo` per fC holds within 0.1 to 1.1 %. `sh` per fC falls by 1.5 % at tt and
2.9 % at ss, 1.4 V, 85 C (code 4), falls by 5.6 % with ss transistors and bcs passives, and
rises by 8.5 % at ff_hot (code 0). At code 0 the 4 fC signal at A, about 1.6 uA, is half the
standing current in MD (3.3 uA), so gm(MD) and with it tau2 move during the pulse. The output
stage added 1 % at most corners and 2.6 % at 1.4 V and 85 C, where its source MS kept about
0.3 V at the peak at the bias core's overdrive; with MS at 1/sqrt(2) of it, lin at ss, 1.4 V,
85 C fell from 4.62 to 2.53 %. A wider follower lowered `out` as well, but slowed the `sh`
pole past 2 ns and moved the trim (`doc/failures.md` 39). A larger standing current at A
(more pedestal, with C_A scaled to keep tau2) would cut the shaper's part, at the cost of the
shaper's noise share, which is already over its budget.

## Wake-up

In power-down the code-current gate `vcf` sits at vdd and the replica's nodes `x` and `y` sit
low. On release, PC must pull `vcf` down across the gates of MBA and MBP (about 2 pF), and the
replica's 0.66 uA must charge CR. With PC at a quarter of MBA this took 1.8 us at ss_cold, and
`sh` settled at 2.26 us. PC is now the size of MBA and the chain copies four times more, so
`vcf` slews and settles four times faster for the same code current. A weak source (PX2, 0.5/20 um,
switched by PX1 in power-down) holds `x` and `y` near the gate voltage of MDR instead of at vss.
The shaper then settles in 0.86 us at ss_cold, and the channel wakes in 0.89 us there (`signoff
sim` of wake at ss_cold, schematic), 0.82 us at ss, 1.6 V, -20 C and 1.70 us at ff, 1.6 V, -20 C
(`signoff sim` of wake in `bench/crossings.toml` at ff_cold_high), where `sh` is still the last
stage. The holding source raises the power-down current to 0.37 uA at ss_cold and 0.84 uA at
ff_cold_high. Power at tt is 420.1 uW (`signoff sim` of power), ENC at tt 605 e with the
shaper's share 23.2 % (`signoff sim` of enc), both as before.

## Poles

The output stage's pole is gm(MF) = 0.6 mS into 1 pF, about 1.7 ns (scratch deck at tt). The
pole at P is C_P/gm(MP) at the pedestal. With 1.1 uA it was 4.6 to 5.6 ns (scratch decks at
tt), and the channel's linearity at ff_hot read 6.1 % (expansive: small pulses lost more to the
slow P than large ones, which speed it up; `signoff sim` of all benches on the schematic with
R2 at 52 kOhm, 2026-12-24). The pedestal was then doubled to 2.2 uA and MBC narrowed to 8 um,
with its drain still on P, where it ran in its linear region.

The table gives the P pole from a small current injected at P (scratch decks, the -3 dB point of
the impedance at P, 1/gm(MP) = 50 kOhm). Most of the load on P was MC's own 20 um drain, not
MBP's.

| P load | tt, code 0 | ff, 1.4 V, 85 C, code 0 |
|---|---|---|
| MBC's drain on P, MC 20/0.45 um | 2.21 ns | 2.31 ns |
| MBC's drain on `mm`, MC 20/0.45 um | 2.02 ns | 2.07 ns |
| MBC's drain on `mm`, MC 2/0.45 um (drawn) | 1.30 ns | 1.30 ns |

A current injected at `mm` sees 1.49 ns, so the `mm` node adds about 0.2 ns.

## Linearity with the drawn preamplifier

Every bench runs on the extracted preamplifier. The table gives lin (`signoff sim`, extracted
preamp, trimmed code in parentheses) before and after the take-off at `mm` with MC at 2/0.45 um,
with the gain at 0.5 and at 4 fC after it. The crossings before are from `make crossings` on
the schematic preamplifier.

| corner | P take-off | `mm` take-off | gain, 0.5 / 4 fC |
|---|---|---|---|
| tt | 1.92 % (0) | 2.21 % (0) | 29.15 / 27.92 mV/fC |
| ss_cold | 2.65 % (3) | 2.63 % (2) | 29.98 / 28.71 mV/fC |
| ff_hot | 3.20 % (0) | 1.22 % (0) | 28.14 / 29.83 mV/fC |
| ff, 1.4 V, 85 C | 4.51 % (0) | 4.41 % (0) | 32.44 / 29.93 mV/fC |
| ss, bcs passives, 27 C | 4.88 % | 4.85 % (0) | 33.08 / 29.87 mV/fC |

Only ff_hot is expansive. The compression at the other points comes from the preamplifier's
output current. A zero-volt probe at node A recorded that current for 0.5 and 4 fC (scratch
decks of the channel), and its peaks through a linear stand-in of the shaper (poles of 16, 2, 2
and 1.7 ns) give the ratio of the gain at 4 fC to that at 0.5 fC:

| corner | ratio |
|---|---|
| tt | 0.924 |
| ss_cold | 0.934 |
| ff_hot | 1.000 |
| ff, 1.4 V, 85 C | 0.898 |
| ss, bcs passives, 27 C | 0.868 (0.864 with the schematic preamplifier) |

A single pole of 30 ns, or poles of 10, 5 and 5 ns, give the same ratios within 0.7 %. At ff,
1.4 V, 85 C a small pulse delivers 9.99 fC per fC into A in its first 20 ns against 9.13 for
4 fC, and then undershoots by 96 nA per fC (40 nA per fC at 4 fC): the conveyor loop rings
more at small signals. The drawing is not the cause: at ss with bcs passives the schematic
preamplifier gives the same ratio.

The shaper alone, driven at A by pulses of a fixed shape (double exponential of 2 and 6 ns,
9.3 fC per fC, scratch decks at code 0), is expansive: the gain at `out` rises by 3.1 % from
0.5 to 4 fC at ff_hot (2.33 %) and by 2.9 % at ss with bcs passives (2.03 %). Most of it is the
current-mode filter at A, where gm(MD) follows the signal at the smallest code current (the
current at P rises by 2.5 %). The channel's linearity is the balance of the two, so the
crossings cannot be met in the shaper: a shaper that expands by 10 % would break ff_hot,
where the preamplifier is linear. The preamplifier's output current has to be linear to a few
percent first.

## Mismatch budget

The table is a hand calculation with the kit's figures (sigma of dVT 7 mV um for NMOS and
4.5 mV um for PMOS for each device, a pair taking sqrt 2 more; sigma of beta 0.5 and 0.4 % um)
and the transconductances of a scratch deck at tt at code 3 and code 7 (the round of MD and
MM at 36/7.5 um; at 24/5 um the areas are 0.44 times smaller and the errors 1.5 times larger
at the same gm). It counts the additive errors at P. The chain NR to PC is common to A and P
and is not counted.

| source | sigma at P, code 3 / 7 | at `sh`, code 7 (2 R2 = 84 kOhm) |
|---|---|---|
| MD against MM, dVT | 66 / 120 nA | 10 mV |
| MD against MM, beta | 7 / 19 nA | 1.6 mV |
| MBA against MBP, dVT | 48 / 86 nA | 7.2 mV |
| MBA against MBP, beta | 6 / 18 nA | 1.5 mV |
| replica sink MS against MDR | 65 nA | 5.5 mV |
| M7R against M5R | 27 nA | 2.3 mV |
| sum of powers | 109 / 166 nA | 14 mV |

Scaled to 24/5 um (the MD/MM lines times 1.5), the sum at code 7 is about 210 nA, under a
quarter of the 2.2 uA pedestal (550 nA). The project's row `linearity_mc` runs lin on ten
mismatch samples at tt (make test).

## The `sh` window

At ss_cold `sh` rests at 150 mV and reaches 279 mV with 4 fC (make test, func); 4 sigma at
the top code adds about 70 mV. The output follower leaves about 0.3 V at 1.4 V and -20 C, so
the window is met with little margin. At ss_cold the linearity (2.77 %) is compressive, which
is the follower's headroom showing; a larger pedestal would make it worse.

## Trim range and pulse height

Three scratch rounds (single-channel decks outside the project, tt unless named) moved MBC's
drain from P to the cascode node `mm`, where it stays saturated and its capacitance no longer
loads P, and switched three capacitors onto node A (0.40, 0.70 and 1.0 pF from the bottom plate
by NMOS switches on the inverted bits). The range grew to 21.7 to 16.0 ns with every step under
1.2 ns and the P pole at 1.3 to 1.5 ns. But the pulse at the code nearest 20 ns fell to 76 mV
(code 2, 20.1 ns). With the pedestal at 1.6 uA and R2 at 46 kOhm (P 1.7 ns, `sh` 1.9 ns), the
pulse at 20.0 ns read 101 mV, and with the process at ff (27 C, 1.5 V) the search still took
code 0 (20.0 ns), now with 62 mV.

The preamplifier's current into A peaks 4 ns after the charge and decays in about 6 ns. A
20 ns peak made by one long tau2 behind poles of 2 ns or less loses about 20 mV for each ns of
peaking time near 20 ns. The gain cannot make this up: at ss_cold the output follower leaves
only about 0.18 V above the `sh` baseline (the source's saturation voltage is 0.24 V, set by
vbp). A trim that lengthens the peaking time at the fast corner must therefore also slow
another pole, which the 2 ns budget for P, `sh` and `out` does not allow. The drawn shaper keeps
the second-step trim until the budget is settled.

## Gain at small charges

The lin bench also gives a 0.25 fC charge and prints `gain_dev_pct`, the gain at 0.25 fC
over the gain at 4 fC less one, each peak taken over the baseline just before it. The row
`gain_flatness` holds its absolute value to 3 % at every corner, so that a calibration at
4 fC holds near the threshold. The table is `signoff sim` of lin on commit 1b91fb9 (the
shaper as it was before the replica change below, extracted preamplifier).

| corner | trimmed code | linearity | gain at 0.25 fC against 4 fC |
|---|---|---|---|
| tt | 1 | 1.31 % | +3.13 % |
| ss_cold | 4 | 2.15 % | +3.64 % |
| ff_hot | 0 | 2.00 % | +5.13 % |
| ff, 1.4 V, 85 C | 0 | 2.33 % | +5.49 % |
| ss, 1.4 V, 85 C | 4 | 2.59 % | +3.23 % |

The error is compressive at every corner: the gain falls steadily from 0.25 to 4 fC
(34.5 to 32.8 mV/fC at ff_hot). It does not come from the preamplifier's voltage. In a
scratch copy of the tt run with the stage peaks measured (C1 at 21 um and the stacked
base feed of `doc/failures.md` 62, code 2), `vo` gives 4.49 mV/fC at both
charges, `sh` loses 2.95 % between them and `out` 3.62 %. The output stage adds about
0.7 %, and the rest sits between the current `iout` and `sh`.

The cause is the shape of `iout`, not its charge. A 0 V probe between `iout` and node A
(scratch copies of the lin runs of df35405 at ff_hot, code 0, and tt, code 1) shows the same
charge per fC for 0.25 and 4 fC over 300 ns, within 0.4 %, but the small charge delivers 5 %
more of it in the first 20 ns and then undershoots, as the conveyor loop is less damped at
small signals. Pushed into A at the same small size with the preamplifier at rest, the small
charge's pulse gives 6.2 % more at `out` than the large one's at ff_hot (5.3 % at tt). The
shaper works against this. With the signal in MD, gm(MD) rises and tau2 shortens (the pole of
MD's current moves from 11.1 to 12.3 MHz with 1.66 uA added at A at ff_hot), and the 4 fC
pulse at its full size gains 3.8 % more than scaled down (3.2 % at tt). The row sees the
difference of the two (`doc/failures.md` 75).

A variant with MBA and MBP at half of PC, so that MD carries half the code current and the
signal moves gm(MD) about twice as much, and C1 at 12 um instead of 17 um, which keeps tau2
and the trimmed codes, meets the row at every corner. The table compares the two shapers (`signoff sim` of lin at each corner,
extracted preamp, schematic shaper; on df35405 for the former shaper and on c785ea7 for the
new one).

| corner | df35405: code, linearity, gain at 0.25 fC | half code current, C1 12 um |
|---|---|---|
| tt | 1, 1.02 %, +2.01 % | 1, 0.18 %, +0.73 % |
| ss_cold | 4, 2.11 %, +3.49 % | 4, 1.38 %, +2.42 % |
| ff_hot | 0, 1.35 %, +2.27 % | 0, 0.38 %, +0.75 % |
| tt, 1.4 V, 85 C | 1, 1.14 %, +1.77 % | 1, 0.35 %, +0.58 % |
| ss, 1.4 V, 85 C | 4, 2.56 %, +3.17 % | 4, 1.43 %, +1.47 % |
| ff, 1.4 V, 85 C | 0, 1.77 %, +2.98 % | 0, 0.91 %, +1.59 % |

The variant holds the row by a non-linearity of the opposite sign, so a change to the damping
of the preamplifier's conveyor moves it again, and with it two ss_cold samples of one draw
found no operating point (below). It is not in the shaper as built (`doc/failures.md` 77,
78): the shaper keeps MBA and MBP at the size of PC and C1 at 17 um, and with the output
stage of `doc/failures.md` 66 and 67 the row reads +2.03 % at tt, +3.65 % at ss_cold and
+1.61 % at ff_hot (the CI run of ce2bb58), so it is pending at ss_cold. The mend belongs at
the source, in the conveyor's damping.

The variant's other figures at tt on c785ea7 (`signoff sim` of func, tpeak, ret and enc at tt, extracted
preamp) are listed below. ENC and the shaper's noise share were not run at ss_cold and ff_hot,
and power and wake-up were not run on this shaper.

| figure at tt | value |
|---|---|
| 4 fC at `out` (func) | 126.6 mV |
| t_p trimmed, code 1 (tpeak) | 20.13 ns |
| t_p at code 4, untrimmed (tpeak) | 18.68 ns |
| return 200 ns after the peak (ret) | 0.019 % |
| ENC (enc) | 562.6 e |
| the shaper's share of the noise power at `sh` (enc) | 20.15 % |

## Pedestal at the lowest code

The pedestal at P is the current that MC and MP carry with no signal: the unit PED plus
the preamplifier's standing output current less the replica's sink. At ff_hot and code 0
it is 2.93 uA (PED 2.82 uA, `iout` 1.41 uA, sink 1.30 uA), at tt 2.26 uA (operating points
of the lin deck, scratch). The table is a hand budget of the sigma of that current at
ff_hot and code 1, with the kit's figures (sigma of dVT 4.5 mV um for PMOS and 7 mV um for
NMOS a device, sigma of beta 0.4 and 0.5 % um) and gm/I from the inversion level of each
pair.

| source at P | pair | sigma |
|---|---|---|
| M7 against M6 in the preamplifier (`iout`, 1.41 uA) | 3.6 mV, weak inversion | 128 nA |
| MD against MM (12.9 uA) | 0.9 mV, strong inversion | 78 nA |
| MS against MDR (sink, 1.30 uA) | 2.7 mV, moderate inversion | 64 nA |
| beta of QR against Q1, 3 % | counted by hand | 39 nA |
| MBA against MBP (9.9 uA) | 0.45 mV | 26 nA |
| M6R against M5R (one 1/2 um device against 25) | 3.2 mV, weak inversion | 127 nA |
| M7R against M5R | 0.9 mV, weak inversion | 35 nA |
| beta terms of MD/MM and MBA/MBP | | 9 nA |
| sum of powers | | 215 nA |

Four sigma is 0.86 uA, under a third of the 2.93 uA pedestal. The kit cannot draw a beta
mismatch between QR and Q1 (its npn13G2 mismatch scales I_S and the base current
together), so that line is entered by hand. The largest line is in the preamplifier, and
no replica in the shaper can follow it.

A stacked base feed lowers the M6R line to about 18 nA but raised the noise
(`doc/failures.md` 62), and is not used.

The table is for MBA and MBP at the size of PC. At half that size their pair carries half
the current with half the area, and its line falls to about 18 nA; MD and MM carry less
current, and their line falls to about 61 nA. The sum is then about 210 nA (hand estimate).

### Beta of the replica

A run with QR's beta offset shows the hand line. A current-controlled source beside M6R
feeds 3 % of M6R's current into QR's base, or draws it out, so that QR needs 3 % less or
more base current from M6R for the same collector current, which is a beta 3 % above or
below Q1's. The table is the lin deck of `signoff sim` at ff_hot on df35405 (the former
shaper, extracted preamp, code 0), run again with that source in a scratch copy.

| QR's beta against Q1 | `sh` at rest | linearity | gain at 0.25 fC against 4 fC |
|---|---|---|---|
| 3 % lower | 214.6 mV | 1.33 % | +2.24 % |
| equal | 217.5 mV | 1.35 % | +2.27 % |
| 3 % higher | 220.3 mV | 1.37 % | +2.29 % |

`sh` moves 2.8 mV for 3 %, which is 38 nA at P through the 73 kOhm from A to `sh`, as
counted in the budget. Neither figure moves by more than 0.05 %.

### Linearity on mismatch samples

The samp bench measures the linearity of each mismatch sample on its own trim. The table is
`signoff sim` of samp with ten samples a draw on c785ea7, the variant with half the code
current (extracted preamp, schematic shaper); the draw at seed 9011 is from the shaper as built,
at 6de9658. The rows' own draws on the shaper as built are judged in CI (linearity_mc at tt,
linearity_mc_corners at ss_cold and ff_hot).

| corner, seed | samples with a value | linearity, worst | t_p | other rows |
|---|---|---|---|---|
| ff_hot, 9012 | 10 | 0.90 % (0.12 to 0.90 %) | 17.9 to 19.4 ns | return 0.022 %, baseline shift 5.85 % at most |
| ff_hot, 9013 | 10 | 0.68 % (0.06 to 0.68 %) | 18.0 to 19.5 ns | return 0.021 %, baseline shift 5.81 % at most |
| ss_cold, 9012 | 8 of 10 | 2.83 % (1.08 to 2.83 %) | | |
| ss_cold, 9011 (6de9658) | 10 | 2.89 % | | |

At ss_cold, samples 3 and 10 of seed 9012 found no operating point (`doc/failures.md` 78), so
signoff gives the draw no value for any of its four rows; the eight others trim to codes 3 to
5. The same two decks with the shaper as built converge and read 2.43 and 1.86 %. With the
operating-point hints of node A, `dd` and `sbp` scaled to half the code current, sample 3
converges on the variant and reads 2.31 % at code 5 (scratch copy).

## Trim ends

At 27 C the fast process peaks at 18.5 ns at code 0 and the slow one at 20.7 and 19.8 ns
at codes 3 and 4 (trim search of the lin runs above). The spread between the two corners
at one code is larger than the whole range of the trim (about 3.3 ns), so a shift of the
range alone cannot put ff_hot on code 1 and keep ss_cold at or below code 6
(`doc/failures.md`).
