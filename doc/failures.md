# Design failures met while building BAMPS

Each entry: what failed, its cause, and the fix. Runs named are the schematic's, at tt unless
said; "scratch" runs were single-block decks outside the project.

## Preamplifier

1. **The conveyor loop rang.** A 0.5 fC step at vo undershot by 12% (scratch, preamp alone).
   Cause: the clamp PMOS that limits Q3's collector had its gate on Q1's collector `c1`; its
   20 um gate coupled the node y into the cascode's emitter, a local loop around Q2 and Q3.
   Fix: the clamp's gate moved to a quiet reference `vk` (an rppd drop of a PTAT current,
   held by 0.5 pF); the undershoot fell to 2% (bench stab at tt: step_undershoot_pct = 1.96).
2. **The clamp conducted in normal operation at ff_hot.** With its gate on `c1`, 16.6 uA
   flowed at ff, 1.6 V, 85 C. Cause: y sits at vdd - V_SG(M5), which rises with vdd, while
   c1 does not. Fix: the same `vk` reference, PTAT so that vk + V_SG(clamp) stays near 1.25 V;
   the leak at ff_hot is 3.9 uA, and Q3's largest Vce for +40 fC is 1.29 V at tt (bench vce).
3. **The clamp was too weak.** With a 10/0.5 um clamp, y rose to 1.39 V (tt) and 1.40 V
   (ff_hot) for +40 fC. Cause: sg13_hv PMOS needed V_SG = 0.88 V for 40 uA. Fix: 40/0.5 um.
4. **The pole at y (M5's diode) slowed and shaped the conveyor.** M5 as 50 units of 2/2 um
   put ~0.7 pF on a node whose conductance is only gm5 at 7 uA. Fix: M5 is 10 units of
   1/0.5 um in parallel and M6 five such units in series (gamma = 50 with one unit shape).
5. **Wake-up was slow (4 us).** The vbp filter (160 kOhm, 2 pF, 0.5 MHz) had to settle from
   vdd after power-down. Fix (partial): 50 kOhm and 1 pF in the preamp, 100 kOhm and 0.3 pF
   in the shaper; the channel still wakes in 2.66 us at tt (row wakeup pending).

## Shaper (from its first and second cuts)

6. **Slow, non-linear P-node pole.** With the bias subtracted at P (the mended plan), P
   carries only signal and pedestal: 80 fF against 5.6 uS gave a 14 ns pole and 7.8%
   nonlinearity. Fix: smaller P devices and a cascoded Md/Mm (C_P ~ 30 fF); nonlinearity
   1.19% at tt (bench lin).
7. **A pedestal proportional to the bias starved P at low codes.** Fix: a fixed pedestal unit
   into node A that has no copy at P.
8. **The replica's output filter slew-limited its wake-up (2.4 us).** Fix: the replica's
   copy at 0.66 uA with a 200 kOhm filter resistor; it settles in ~1 us.
9. **The trim range is narrow (19.0-23.4 ns at tt).** Cause: the P-node pole and the output
   follower's pole do not move with the code. Still open (see signoff/pending).

## Bias core

10. **The start-up locked on.** A sense sink stronger than the sense copy held the injector
    on (6.15 uA unit current). Fix: the sink's gate moved onto vbp.
11. **vcas sagged under base-current load at ss_cold (74 mV).** Fix: a full unit source.

## Simulation

12. **Operating points stalled or settled on false solutions.** The channel's DC operating
    point stopped with "timestep too small" (npn13G2 self-heating nodes at NaN), or converged
    on a false state with `in` at -0.6 V and Q1's collector above vdd (its ideal 10 nA sink
    holding `in` down), so .noise ran on a dead channel and gave ENC = 73 e.
    Fixes: selft=0 on every npn13G2 (P*rth below 0.2 K: Q3 34 uW x 6.1 kK/W); the options
    rshunt=1e12 and gmin=1e-10 (1 TOhm to every node, 70 pA at most per junction, against a
    150 nA base current); the sensor's leakage falls to zero within ~50 mV of 0 V, as a real
    sensor's does when its bias collapses; operating-point hints in bench/nodeset.inc; and
    each trim step reloads the circuit (alterparam and reset) instead of altering sources,
    so every operating point starts again from the hints.
13. **A step in `tran` sometimes stopped at its stop time** with "timestep too small" on the
    stand-in channel (npn13G2 plus a pulse source). Mitigation: 50 ps steps with no explicit
    tmax in the short transients; not seen on the transistor channel.

## Second step

### Preamplifier

14. **Larger gamma-mirror units made the conveyor loop ring and compress.** Units of 3/1.5,
    2/1, 1.5/0.75 and 3/0.75 um (for a 2 % spread of gamma) gave a closed-loop step undershoot
    of 77, 32, 14 and 21 % (bench stab at tt, `step_undershoot_pct`) against 2 % with 1/0.5 um.
    Cause: M6 is five units in series at 0.14 uA, and each inner node charges through the
    transconductance of a 0.14 uA device; a probe at tt showed M6's current peaking 13 ns after
    vo's, a delay inside a loop whose own time constant is 10 ns. The delay also compresses
    the charge that reaches the shaper: lin at tt read 1.93 % with 1.5/0.75 um units and
    0.80 % with 1/0.5 um (schematic, the same shaper). Two units in series under 25 in
    parallel rang less but spread more (5.3 %). Fix: back to 1/0.5 um units; M7 is two
    units (k = 5), which halves the spread of 1/k. The spread of gamma stays above its
    budget (`signoff/pending`).
15. **In was coupled to y in the drawn preamp (7.7 fF).** The two ran on neighbouring mirror
    tracks and on parallel Metal5 over ~20 um; the extracted loop's step undershot 52 %.
    Fix: `in` on the far track and kept 2 um from `y` (2.2 fF).
16. **The extracted preamp's operating point ended in NaN at ss_cold.** Magic's extraction
    cannot carry the instance parameter selft=0, so Q1, Q2 and Q3 ran with self-heating and
    ngspice reported "The temperature limiting function received NaN". Fix: `make layout`
    adds selft=0 to the three npn13G2 of the extraction, as in the schematics, and the
    configurations name that netlist as the cell's extraction.
17. **Layout rule faults while drawing.** Small Metal2 to Metal4 areas on short gate pads and
    inside via stacks (M2.d to M4.d), a 0.16 um Metal2 space at a guard-ring via (M2.b) and
    an NWell notch (NW.b). Fixes: larger pads, 0.3 x 0.5 um ring vias, a filled notch.

17a. **The mirror row did not fit 1/0.5 um units.** The script drew 1.5/0.75 um units; at
    1/0.5 um the strip pads of neighbouring units stood 0.2 um apart (M2.b), the gate risers
    passed 0.14 um from drain risers (M3.b) and the dummies' gate ties missed the shorter
    strips (LVS: two gate nets left open). Fixes: 0.41 um pads in the mirror, gate risers
    over source strips, a tie bar covering each dummy's gate pad.
17b. **With the drawn preamp inside the channel, the linearity went over the row.** lin read
    3.15 % at tt and 3.70 % at ss_cold with the extraction against 2.06 and 2.77 % on the
    schematic. Cause: 2.4 fF between `in` and `y`. `y` swings with the logarithm of M5's
    current, and the coupling returns a compressed share of that swing to the input, in the
    signal's direction. The schematic with 2.4 fF added between the two read
    3.66 % at tt (lin, scratch copy); 30 fF from `y` to vss or 12 fF from `gn` to vss changed
    nothing. A split extraction (each piece of both nets labelled apart, Magic's ext2spice,
    scratch) placed 1.06 fF on `y`'s Metal5 run beside Cf's bottom plate, 0.55 fF on the two
    parallel Metal5 runs, 0.48 fF on the mirror's Metal4 tracks and 0.26 fF on M6E's riser.
    Fix: `y` on Metal3 under the trunks and clear of Cf, `in` on Metal5 above the cell
    straight to M6E's riser, with no mirror track. 0.49 fF remain; lin with the extraction
    read 1.92 % at tt and 2.65 % at ss_cold (`signoff sim`, 2026-12-24).

17c. **The 4 fC pulse fell under the row on mismatch samples at ff_hot.** The new project row
    `pulse_mc_ff_hot` read 89.8 to 126.0 mV (sigma 11.7 mV, two of ten under 100 mV) with
    the extracted preamp. Cause: the charge gain is gamma/k = M7/M6, and M7 was two 1/0.5 um
    units. Fix: M7 as two in series of four units each, the same ratio with four times the
    area (sigma 8.8 mV, 93.9 to 119.4 mV, one sample under; `signoff sim` of func at ff_hot
    on ten samples, extracted). M6 cannot grow (entry 14); the rest of the spread is the
    shaper's. Not met yet (`signoff/pending`).

17d. **The charge gain fell with the signal.** On a scratch deck of the channel at ss
    transistors with bcs passives, M6 returned exactly the input charge, but M7 gave 9.21 times
    it for 0.5 fC and 8.82 times for 4 fC (4.2 % less; 2.7 % at tt). A DC sweep of the mirror
    alone (ss, 27 C) read M7/M6 = 9.45 at 7 uA in M5 and 8.80 at 27 uA; with the pd switches
    shorted it read 9.98 and 9.92. Cause: the switches degenerate the sources. MS5 and MS7
    drop alike (both scaled to their mirror), but MS6, a 2/0.45 um device for 1/50 of MS5's
    current, dropped a fifth as much, so M6 gained on M5 and M7 as the current rose. Fix: MS6
    at 2/2 um, about 1/50 of MS5's W/L; the sweep then reads 9.87 to 10.09 from 7 to 37 uA at
    ss and ff, -20 and 85 C.

### Shaper and output stage

18. **A linear-in-code bias on a strong-inversion diode could not span the trim.** Fix: a
    multiplying chain, the code current (2 + b0 + 2 b1)(1 + 3 b2) units.
19. **The trim reference ran its unit sources in triode** (NR too narrow, V_GS 1.14 V). Fix:
    NR at 4/2 um.
20. **At code 7 the pedestal jumped from 1.1 to 3.5 uA**: MD near triode, then the P-side
    cascode pushed MBP out of saturation. Fix: wider cascodes (MCD, MC 20 um; MBC 16 um).
21. **MP/MSH at L = 0.45 um compressed the gain by ~3 %** through their channel-length
    mismatch while `sh` swings. Fix: L = 0.8 um and the cascode MSC under MSH.
22. **A PMOS cascode with its gate on vss sits in its linear region at P (~0.9 V)** and puts
    MBP's drain capacitance on P: the P pole is 4.6 to 5.6 ns. Not fixed (`signoff/pending`).
22a. **Expansive non-linearity at ff_hot (6.1 %, lin on the schematic with R2 at 52 kOhm)
    with the 1/0.5 um gamma mirror.** ff_hot
    trims to code 0, where the slow P lets small pulses lose more than large ones. Fix: the
    pedestal doubled to 2.2 uA and MBC narrowed to 8 um (2.50 %, CI run), R2 cut to 42 kOhm to
    keep the `sh` window at ss_cold (2.77 %, compressive there).

### Bias core

23. **A start-up with an absolute threshold locked on**: a sink on vdd outpulled the sense
    copy and held vbp at 0.37 V. Fix: a replica comparator whose threshold follows the PTAT
    current.
24. **The start-up stuck off after a fast pull-down**: the filter capacitors lifted vbp back.
    Fix: a 0.1 uA leak on the sense node.
25. **vcas lagged vbp on wake-up**, so Q3 ran ~150 uA and M6 pushed `in` 60 mV high. Fix:
    vcas lifted while the start-up injects.
26. **A single Nx = 24 QB stalled ngspice at the power-down release.** Fix: two Nx = 12
    devices (not reduced to a smallest deck, so no claim against the tool).

### Simulation

27. **The channel's operating point failed after the vcas filter was added.** The new node
    had no hint. Fix: a hint for `vcasf`.
28. **Hints taken at 27 C and 1.5 V steered the solver away at -20 C.** With them the
    operating point at ss_cold failed even through ngspice's transient fallback; without
    them only the fallback found it. Fix: each hint carries its slope in temperature and
    supply, read from power-up transients, and `bench/trim.inc` sets the hints' temperature
    with the corner's; every bench's operating point then converges directly at tt,
    ss_cold and ff_hot.
29. **The power bench stalled at its first step** from the all-zero state with the supply
    already up. Fix: the supply ramps in 0.2 us.

## Third round of the shaper

30. **The shaper woke slowly cold (2.26 us at ss_cold).** PC ran at a quarter of MBA, so `vcf`
    slewed across about 2 pF of gates on 1 to 3 uA, and the replica's 0.66 uA charged CR from
    vss. Fix: PC the size of MBA with the chain copying four times more, and `x`, `y` held near
    the gate voltage of MDR in power-down by a weak switched source (PX1, PX2). The channel
    wakes in 0.89 us at ss_cold (`signoff sim` of wake, schematic).
31. **Switched capacitors on node A widened the trim but cost the pulse.** The code copy taken
    off at `mm` and 0.4, 0.7 and 1.0 pF switched onto A gave 21.7 to 16.0 ns at tt with the P
    pole at 1.5 ns, but 76 mV at the code nearest 20 ns (scratch decks). Not kept.
32. **A lower pedestal and more gain did not bring the pulse back.** Pedestal 1.6 uA with MSH
    three times MP: 111 mV at 19.2 ns, but the `sh` baseline and the 4 sigma spread then fill
    the follower's window at ss_cold. Pedestal 1.6 uA with R2 at 46 kOhm: 101 mV at 20.0 ns at
    tt, and the ff process (27 C) still trims to code 0 (62 mV). Cause: a 20 ns peak from one
    long tau2 behind poles of 2 ns or less loses about 20 mV/ns (doc/shaper.md). Not kept; the
    trim range and pulse margin stay open.
33. **A shorter output source drew 177 uA.** MS in the output stage at 4/1 um (for less
    saturation voltage) is no longer a unit of vbp's device at L = 2 um. Reverted.

## Linearity round with the drawn preamplifier

34. **The code copy taken off at `mm` left MC in its linear region at 1.4 V.** With MBC's drain
    on `mm`, MC carries only the pedestal, its V_GS falls and `mm` rises toward P: at ff, 1.4 V,
    85 C, code 0 MC had 0.094 V across it against a saturation voltage of 0.134 V, and 0.094
    against 0.097 V at ss_cold, code 3 (operating points of scratch decks). The P pole barely
    moved (2.21 to 2.02 ns at tt, code 0), since MC's own 20 um drain was most of the load on P.
    lin (`signoff sim`, extracted preamp) read 1.53 % at ff_hot, but 3.34 % at ss_cold, where
    the trim now took code 4. Fix: MC at 2/0.45 um, which lowers `mm` by 0.05 to 0.08 V and
    brings the P pole to 1.30 ns; lin then reads 2.21 % at tt, 2.63 % at ss_cold (code 2) and
    1.22 % at ff_hot.
35. **The crossings ff, 1.4 V, 85 C and ss with bcs passives stay over the row (4.41 and
    4.85 %, compressive).** Cause: the preamplifier's output current. Its peaks through a linear
    stand-in of the shaper's poles (scratch decks) fall from 0.5 to 4 fC by 10 % and 13 %, and
    the shaper alone is expansive by about 3 % at code 0 (doc/shaper.md). Not fixed in the
    shaper: a shaper that expands enough for these two would break ff_hot, where the
    preamplifier is linear.
36. **A mismatch sample at ff_hot found no operating point.** Sample 1 of pulse_mc_ff_hot
    failed at the trim search's third code (27 C, 1.5 V): gmin and source stepping and the
    transient fallback all stopped (`signoff sim` of func on ten samples, extracted preamp).
    Cause: the operating-point hints of the shaper were those of the first cut (`sh` 0.086
    against 0.183 V, `p` 0.754 against 0.686 V) and held the code-dependent levels (`vcf`,
    node A, `dd`, `sbp`) at code 4 for every code. Fix: those hints taken again from
    operating points at codes 0 and 4 and made to follow the code current; the same sample
    then converged in `op` at every code, but a `tran` alone still failed at code 1 of sample
    4, and ngspice starts each analysis from the last solution it holds. So the trim search
    now runs `op` before each of its transients and once more after its last reset, and each
    transient starts from that solution: every sample then converges, the transients by
    gmin stepping at most, and pulse_mc_ff_hot reads 107.4 to 132.8 mV (`signoff sim` of
    func on ten samples at ff_hot, extracted preamp). In one sample the `op` at code 2 itself
    needed ngspice's transient fallback before the search's transient converged by gmin
    stepping.
37. **Linearity at the slow crossings after the preamp's charge gain was mended.** With MS6 at
    2/2 um and the code copy taken off at `mm`, lin reads 0.85 % at tt, 2.52 % at ss_cold and
    2.63 % at ff_hot, but 4.62 % at ss, 1.4 V, 85 C (code 4) and 3.24 % with ss transistors
    and bcs passives (code 0), both compressive (`signoff sim` of lin, extracted preamp).
    Peaks per stage (scratch copies of those runs): the preamp's `vo` per fC holds within
    0.7 %; `sh` per fC falls 2.9 % and 5.6 % from 0.5 to 4 fC; the output stage adds 2.6 % at
    1.4 V, where its source MS keeps about 0.3 V at the peak. At ff_hot the shaper expands
    instead (`sh` per fC rises 8.5 %): at code 0 the signal at A, about 1.6 uA at 4 fC, is half
    the standing current in MD (3.3 uA), so gm(MD) and tau2 move with the signal. Not mended
    in this step; the row linearity_ss_hot_low and the crossing with bcs passives stay on the
    pending list.
38. **tpeak_mc at tt: one sample without an operating point at one code.** In the CI run of
    117537a, sample 9 at code 2 went through gmin and source stepping and ngspice's
    transient fallback, and stopped; after the hint below was mended, sample 6 at code 3 did
    the same (`signoff sim` of tpeak on ten samples at tt, extracted preamp). Cause: two
    things. The hint of the code current's diode `nr` was fixed at its code-0 level (0.682
    against 0.739 V at code 2). And 80 nodes had no hint at all: with every one of the 118
    nodes set to its solution the op converged at once, and with any one of three groups
    of them (the output `out`; the preamp's pd-switch sources and M6's stack; the code
    switches' sources and inverters) it converged too, so the solver sat at the edge of its
    basin. Fix: `nr`, `sh` and `out` follow the code, and the code switches, their sources
    and the preamp's nodes near vdd have hints (bench/nodeset.inc). A scratch harness that
    solves `op` at all eight codes converged directly, without stepping, on 208 decks: the
    eleven tpeak runs at tt, tpeak at ss_cold and ff_hot, the ten func samples at ff_hot,
    the ten leak samples at tt, lin and wake at their crossing rows, and tpeak at the six
    crossings; before, 14 of 88 ops at tt needed gmin stepping and one failed. tpeak_mc then
    reads 19.78 to 20.33 ns on ten samples, none with a fallback (`signoff sim` of tpeak at
    tt, ten samples).
39. **Linearity at the slow crossings, second recorded attempt: the output stage (not kept).**
    At ss, 1.4 V, 85 C (code 4) the 4 fC pulse gains 2.6 % less than the 0.5 fC pulse from
    `sh` to `out`, and `sh` itself 2.5 % less (lin 4.62 %). The follower MF (60/0.45 um) sits
    `out` at 0.978 V there, 0.42 V under the supply, so its source MS keeps about 0.3 V at the
    peak. Scratch copies of the lin runs held at code 4, extracted preamp:

    | variant at ss, 1.4 V, 85 C, code 4 | `out` level | 4 fC at `out` | lin |
    |---|---|---|---|
    | as drawn (MF 60 um, MS 60 uA) | 0.978 V | 122.9 mV | 4.62 % |
    | MS 120 uA | higher | | 8.72 % |
    | MS 40 uA | 0.935 V | 124.9 mV | 3.25 % |
    | MF 120 um | 0.908 V | 133.2 mV | 2.77 % |
    | MF 180 um | | 135.1 mV | 2.34 % |
    | MF 90 um, MS 40 uA | | 130.3 mV | 2.73 % |

    More current made it worse, so the compression is the follower's headroom, and `sh`
    compresses with it (the follower's gain falls at the peak, and MF's gate, bootstrapped
    by that gain, loads `sh` more). MF at 120 um, held at each corner's code, read 0.74 % at
    tt, 2.07 % at ss_cold, 2.60 % at ff_hot, 2.36 % at ff, 1.4 V, 85 C and 2.88 % with ss
    transistors and bcs passives. But MF's larger gate slows the `sh` pole from 1.82 to
    2.30 ns at tt and from 1.98 to 2.50 ns at ss_cold (AC current into `sh`, scratch decks,
    code 0), past its budget of 2 ns, and t_p at code 3 at ss, 27 C grows from 20.5 to
    21.7 ns. The lin bench's trim then picks code 6 at ss, 1.4 V, 85 C, where `sh` sits at
    0.33 V, and reads 8.99 % (`signoff sim` of lin at ss_cold with vdd 1.4 and temp 85). Three
    variants brought the `sh` pole back by a shorter R2 and a wider MSH (MSH 2.5, 2.67 and 3
    times MP with R2 at 0.8, 0.75 and 2/3; `sh` pole 2.02, 1.95 and 1.82 ns at tt), and each
    broke ff_hot instead (3.04 % and 3.34 %, held at code 0): MSH's extra gate loads P, whose
    pole moves with the signal and makes the shaper expand at ff. Not kept: MF stays at
    60/0.45 um.
40. **Linearity at the slow crossings, third recorded attempt: MS's own reference (kept).**
    MS, the follower's 60 uA source, took its gate from the filtered vbp, so it ran at the
    overdrive of the bias core's PMOS reference, and at ss, 1.4 V, 85 C it left saturation at
    the 4 fC peak (failures 39). The output stage now makes its own gate for MS: MR (one
    vbp unit, 5 uA) into the NMOS mirror NR1/NR2, whose 5 uA flows into PR, two units of MS's
    size; MS is 24 such units. MS then runs at 1/sqrt(2) of vbp's overdrive with the same
    60 uA and the same `out` level, and the `sh` pole does not move. `signoff sim` with the
    output stage's netlist changed so (scratch worktree, extracted preamp): lin 2.53 % at ss,
    1.4 V, 85 C (code 4; with MS and PR at L = 1 um, 2.65 %), 2.95 % with ss transistors and
    bcs passives (`bench/crossings.toml`, code 0), 2.57 % at ff_hot and 2.33 % at ff, 1.4 V,
    85 C; power 445.5 uW at tt, where the trim now picks code 1 (420.8 uW with code 0
    before); wake-up 1.66 us at ff, 1.6 V, -20 C (1.59 us before; `sh` settles last, at
    1.665 us) and 1.25 us at ss_cold. The new nodes have operating-point hints; the harness of
    failures 38 solved all eight codes directly on 216 decks with this output stage. The CI
    run of 92c940f then read lin 1.34, 2.16 and 2.57 % at tt, ss_cold and ff_hot, 2.53 % at
    ss, 1.4 V, 85 C and 2.33 % at ff, 1.4 V, 85 C, the 4 fC pulse 127.5 mV at tt, power
    445.5 uW and wake-up 1.66 us at ff, 1.6 V, -20 C; `make crossings` on that commit read
    2.95 % with bcs passives. The aim of 2.4 % stays missed at those three (pending, margins).
41. **The shaper's noise share, three recorded attempts (none kept).** At tt the shaper's
    23.5 % of the noise power at `sh` (CI run of 92c940f) is mostly noise that reaches P
    without passing through tau2: MM's drain noise 5.2 % and gate noise 0.9 %, MBP's drain
    noise 4.9 % and gate noise 1.1 %; then MP 1.6 %, the beta replica QR's base shot noise
    1.4 % (through M5R/M7R and MS into A), MBA 1.0 %, MD 1.0 %, MSH 1.0 % (per-source vectors
    of that enc run, summed by device). Scratch runs of `signoff sim` of enc at tt, extracted
    preamp, with the shaper's netlist changed:
    - PC, MBA and MBP at 14/7 um (twice the length, gm down by sqrt(2)): 23.15 %. MBP's
      drain noise fell to 3.9 %, but its gate noise rose to 1.7 % with the area, and at the
      top code MBA, whose drain is node A at 1.1 V, would have less headroom than its
      overdrive. Not kept.
    - CR, the replica's filter capacitor, at 30/30 um (twice): 22.43 %, and wake-up at ff,
      1.6 V, -20 C 1.60 us (1.66 us before).
    - CR at 36/36 and 42/42 um: 22.07 % and 21.83 %, but wake-up 2.06 and 2.68 us at ff,
      1.6 V, -20 C, over the row: `sh` waits for the replica's current. Since 30 um sits
      this close to that edge, no CR change is kept.
    What would meet the budget is a different split of the shaper's gain: MM larger than MD
    (and MBP with it) and a smaller mirror from P to `sh`, so that the signal at P grows
    faster than MM's and MBP's noise; it adds MM's gate to C_A and code current to the
    supply, and is left to a later step.
42. **Wake-up at ff, 1.6 V, -20 C over the aim of 1.6 us.** With MS on its own reference
    the wake bench reads 1.66 us there (CI run of 92c940f): the bias core settles at
    0.42 us, `in` at 1.23 us, `vo` at 1.59 us and `sh` last at 1.665 us. Scratch runs of
    `signoff sim` of wake at that crossing, with the shaper's netlist changed: the replica
    filter's RR at 0.75 and 0.5 of its length read 1.667 and 1.669 us (and the noise share
    at tt 23.8 and 24.4 %); CR at twice the area read 1.60 us but 2.06 us at 2.9 times
    (failures 41). So `sh` follows the preamplifier, whose `vo` settles at 1.59 us after
    `in` has charged the 5 pF sensor; a faster wake-up has to come from the preamplifier's
    start (the keeper on `in`), which is drawn and extracted and was not changed in this
    step. The row (2 us) is met; the aim stays pending (margins).

## Four-channel array

43. **Crosstalk of large charges over the row.** For +40 fC on channel 2 the other channels
    move 6.6 to 9.5 % of the 4 fC peak, and for +100 fC 8.3 to 11.3 %, against 5 %
    (`signoff sim` of xtalk at tt, ss_cold and ff_hot on 910de21, code 0). Cause: Q1 and Q2
    of the hit slice saturate and Q2's base draws its current through the slice's vcas
    filter; the core's vcas generator cannot source it, the shared line falls 45 to 117 mV,
    and every other slice's Q2 base follows it. Fix: see 46.
44. **Array power per channel over 500 uW at ff_hot.** 568.5 uW per channel at 1.6 V and
    85 C, code 0 (`signoff sim` of array_power on d220e48). Cause: the channel itself, which
    reads 609.5 uW there alone (power bench at ff_hot on 910de21); the specification bounds
    its power at tt only, and the shared core saves only about 41 uW per
    channel. Fix: none; the project's row follows the specification's and holds at tt
    (416.6 uW per channel), and the other corners are recorded in `doc/array.md`.
45. **The crosstalk bench first held code 4.** Its ratios were 18 % lower than at code 0 for
    +40 fC at tt (6.56 against 8.02 %), since the neighbours move by nearly the same
    millivolts at every code while the 4 fC peak grows with the code. Fix: the bench holds
    code 0, the lowest gain, which gives the largest ratios of codes 0, 1, 4 and 7.
46. **The vcas source of the core (fix for 43).** The shunt QS carried about 4 uA beside the
    divider R1/R2, less than the base current that a saturated Q2 draws. A first scratch
    attempt with MC at three units moved the shared line 19 and 34 mV for +40 and +100 fC
    at tt (crosstalk 3.61 and 4.40 %), 23 and 36 mV at ss_cold (4.09 and 5.09 %, the
    second over the row), and raised vcas by 48 mV, since QS's Vbe grew with its current.
    MC at four units with R1 at 95 um overshot to 1.096 V at tt (crosstalk 2.17 and
    2.55 %). Kept: MC at four units (about 20 uA at tt) and R1 shortened from 123 to 107 um, which
    brings vcas back to 1.141 V at tt (1.138 V before). Scratch runs of `signoff sim` of
    xtalk with the core's netlist changed: crosstalk 2.49 and 2.95 % at tt, 2.59 and
    3.16 % at ss_cold, the line moving 12 and 23 mV at tt; the channel's pulse at tt is
    unchanged (127.52 mV) and its power rises from 445.5 to 467.4 uW (func and power at
    tt). The budget of 10 mV for +100 fC on the line is still missed (vcas_kick).
47. **The stab bench's operating point at ff_hot.** After the bias core's schematic was
    redrawn, its netlist lists the same devices in another order, and the stab deck found no
    operating point at ff_hot (gmin and source stepping failed at QA; CI run of 6739f29).
    Cause: the stab deck lacked the hints that the channel's got in failures 38 (the
    shaper's code switches, the preamplifier's pd switches and M6's stack) and those of the
    core's pdb and nv. Fix: the same hints in bench/stab.sp; the deck then solves at ff_hot
    on that netlist (92.4 deg, a scratch signoff sim of stab).
48. **The model bench's DC transfer at ff_hot.** Its DC sweep of the input current found no
    first point at ff_hot once the core's vcas source had four units (CI run of 7d726ab), and
    with an `op` before it, the sweep towards a pushed-in current stopped at -0.14 uA. Cause:
    ngspice's DC sweep does not take the deck's .nodeset hints for its first point. Fix: the
    bench takes the DC transfer from slow ramps of the input current in transients, which start
    from the operating point (0 to 2 uA in 40 us, 0 to -0.5 uA in 20 us); on the netlist of
    that run the ramp agrees with the DC sweep within 1 mV (scratch runs at ff_hot), and the
    bench reads 3.08 % at ff_hot.

## Power

49. **The power bench's second copy of the channel stalled its operating points.** A first
    cut of the per-block bench ran a copy of the channel, its blocks on separate sensed
    supplies held at 0 V during the trim search, beside the channel itself. With the bias core
    and output stage of 50 and 51 the copy's operating point failed at every trim run
    ("singular matrix" at the sense sources, then a failed transient operating point), and
    the run took over five minutes at tt instead of 1.5. Fix: the bench holds one channel,
    wired again from the leaves with one sensed supply a block; `tests/test_power.py` holds
    that wiring equal to `spice/bamps_slice.spice` and `spice/bamps_channel.spice`, and the
    bench prints no power when the blocks do not account for the supply's current.
50. **The bias core's diode at one unit (kept).** MB at three units carried 15 uA for a fast
    tail; at one unit, with QB and QB2 at four emitters each and R at 11.1k (the same
    V_T ln 8 across R, and the same density in QR as in QB, so the start-up threshold holds),
    the core draws 30.6 uA instead of 40.4 uA at tt and the unit current is unchanged
    (preamp 147.6 uA, shaper 54.7 uA at code 1; power bench at tt). The core starts in
    0.33 us at tt against 0.22 us before (start at tt), and the channel wakes in 1.46 us at
    tt, 1.57 us at ss_cold and 1.11 us at ff_hot (0.93, 1.26 and 0.98 us before), 1.62 us at
    ff, 1.6 V, -20 C and 1.48 us at ss, 1.6 V, -20 C (wake at the three corners). The pulse at
    tt is 127.7 mV at code 1 (func at tt). Scratch runs of `signoff sim` on the branch power.
51. **The output stage at 29 uA moved the trim and raised the power.** MS at 32 units of
    2/1 um from a 1.8 uA branch (MR at 4/10 um, PR one 2/1 unit) gives a 28.7 uA follower, but
    MF (60/0.45 um) then runs in moderate inversion at about 12 gm/I, and the pole at `out`
    into 1 pF is 3.09 ns (1.92 ns at 58 uA; AC of the stage alone from an ideal `sh`, scratch
    deck at tt). The peak came 2.2 ns later at every code, the trim at tt chose code 5 for
    code 1, and the shaper's code current rose from 54.4 to 120.5 uA: the channel read
    498.0 uW (power at tt) against 467.4 uW. A wider MF lowers the pole at `out` but loads
    `sh`, which R2 (41.2k) drives: into 1.05 pF and with 28.7 uA, MF at 60, 120 and 240 um gives
    3.00, 2.48 and 2.03 ns at `out`, while the pole at `sh` grows from 1.91 to 2.61 and
    3.59 ns and the two together from 2.64 to 3.02 and 3.81 ns (2.00 ns for today's stage;
    scratch deck with an ideal current source). Fix: none yet. The output stage stays at
    60 uA, and the budget is pending (output_stage); a follower of the same speed at half the
    current needs more than a plain source follower, for example a flipped voltage follower.
## Supply rejection

52. **The supply reaches `out` in the shaping band.** The psrr bench reads -18.5 dB at 1 MHz,
    -1.3 dB at 10 MHz and -3.2 dB at 30 MHz from vdd to `out` (largest -1.1 dB at 12.6 MHz),
    and a 10 mV supply step moves `out` by 6.46 mV, 5.2 % of the 4 fC pulse (`signoff sim` of
    psrr at tt, extracted preamp, code 1). Scratch decks of that run, held at code 1, give each
    block its own supply. The blocks partly cancel, and a block's share is only clean once the
    lines that cross into it (vbp, vcas) follow its own supply. With vbp held at vdd - 1.063 V
    and vcas at 1.138 V, the preamplifier with its prebias gives -7.6 dB at 10 MHz and -5.8 dB
    at 30 MHz, the shaper -24.8 and -13.3 dB, the output stage -33.4 and -28.9 dB. The bias
    core's vbp follows vdd to within -17.9 dB at 10 MHz, and that error alone moves the
    channel from -7.3 to -1.3 dB at 10 MHz and from -28.4 to -18.5 dB at 1 MHz. Holding vcas
    changes less than 0.3 dB.
53. **The gain node is not the main path in the preamplifier.** With ideal vbp and vcas, the
    gain node's coupling to the supply was taken out in a scratch copy of the extracted
    netlist: MPL's drain junctions set to nil, and the wiring from `gn` to vdd (7.7 fF) and to
    vbpf (6.5 fF) moved to vss. `vo` falls from -28.8 to -32.1 dB at 10 MHz, but `out` only
    from -7.3 to -9.6 dB at 10 MHz and from -3.7 to -6.5 dB at 30 MHz. The current into the
    shaper's node A carries the rest: 6.8 uA/V at 10 MHz and 16 uA/V at 30 MHz, from M7,
    whose gate `y` falls behind vdd (`y` - vdd is -7.4 dB at 10 MHz and 0 dB at 30 MHz).
    Filtering MPL's well is struck: with its well held quiet, body effect takes the channel
    to +22.5 dB at 10 MHz.
54. **The mirror node `y`, first attempt: MC's well on vdd (not kept).** MC's body on vdd
    instead of `y` (or MC left out) takes `vo` from -36.0 to -56.1 dB at 1 MHz, but `out`
    only from -7.3 to -9.4 dB at 10 MHz, and it moves the clamp's threshold. Adding 100 fF
    from `y` to vss moves `y`'s error by 0.8 dB only, so `y` is not held back by its own
    capacitance. 1 pF from `y` to vdd makes it worse near the loop's peak (-3.6 dB at
    10 MHz, -2.8 dB at 12.6 MHz) and better at 30 MHz (-9.3 dB). Cause: `y` is set by the
    conveyor loop (M6 into `in`, Q1, `vo`, Q3, M5), whose time constant is the first shaping
    pole, so above a few MHz `y` follows the loop and not vdd. Not mended in this step; the
    next step is to take M7's and M6's gate drive from a node referenced to vdd at those
    frequencies, in the drawn preamplifier.

## Charges of the other sign

55. **A charge of the other sign fired a false pulse.** The sign bench (`bench/sign.sp`: -4 fC,
    then -40 fC, then the test step's own rising edge, each against the same run's 4 fC peak)
    read an excursion of the signal's sign of 23.9 % of the 4 fC peak at ss_cold with the
    extracted preamp (14.3 % on the preamp's schematic). Cause: for a charge Q of the other
    sign M6 must lower its current by Q/tau1, about 400 nA for 4 fC, but it carries only
    I_b + I_L; M5 turns off, `y` falls and the conveyor re-engages with an overshoot of `vo`.
    The clamp MC on Q3's collector caught `y` only at its PTAT reference vk, which at ss_cold
    sat 0.4 V under `y`'s resting point.
56. **A class-AB return from `in` (not kept).** Three scratch variants of a path that conducts
    from `in` only while M5 is off: a PMOS from the gain node (29 % at ss_cold, 43 % with a
    lower threshold), a copy of M5's current at N = 4 (24.5 %) and at N = 10 (25 to 28 %).
    Each conducted too late: by the time its gate moved, `vo` had already left. An NMOS diode
    mirror from MC's drain cannot work at ss_cold, where its threshold does not fit under
    `y`. Scratch decks at ss_cold with the extracted preamp.
57. **vk from a PTAT current into a resistor cannot follow `y` (not kept).** With RK halved
    (vk 0.205 V at ss_cold) the sign bench read 6.0 % at ss_cold (signoff sim of sign at
    ss_cold: peak 138.6 mV, rec4 0.088 us, rec40 0.32 us), 0.36 % at tt and 0.004 % at ff_hot,
    but MC carried 0.61 uA at rest at tt, 8 % of M5's current, whose shot noise counts in ENC;
    with RK quartered ss_cold read 0.11 % and MC carried 7.8 uA at tt. `y` moves with the
    threshold and temperature of M5 and MC, while PTAT times R does not: the margin needs vk at
    most about 0.15 V under `y` at ss_cold and at least about 0.25 V at tt. A chain sunk by a
    resistor (rhigh) moved its margin and MC's rest current tenfold over the corners (MC
    1.46 uA at ff_hot; four times R: 4.5 % at ss_cold). A chain of ten M5 units had no
    operating point at ss_cold without hints.
58. **vk from a replica of `y` (kept).** vk is now set by a replica of M5 and MC in series, M5R
    (21 units of M5's 1/0.5 um, diode) and MCR (8/0.5 um, diode, body on its source), run from
    vdd through MSK (off in power-down) and sunk by a constant 0.3 uA from the prebias's own
    vbpf (MK 1/8 um into the mirror MN1, MN2 at 1/4 um). The replica runs at a current density
    about a seventh of M5's, so vk sits a fixed few tens of mV of MC's threshold under `y` at
    every corner, and CK (18 x 18 um cmim) now ties vk to vdd, which the replica follows. Sign
    bench, extracted preamp (signoff sim of sign at each corner, commit b2ee29f with the bias
    core of 50): excursion 0.18 / 0.36 / 0.46 % of the 4 fC peak at ss_cold / tt / ff_hot,
    back within 1 % in 0.064 / 0.094 / 0.115 us after -4 fC and 0.37 / 0.35 / 0.43 us after
    -40 fC. MC's rest current (scratch decks at the trimmed code) is 2 / 6 / 18 nA, the
    chain's 0.2 / 0.3 / 0.4 uA. The nodeset hints gained vk, yc, kn and ys.
59. **The replica's vk left Q3 unclamped on wake-up and at -40 fC.** With vk held by CK to
    vdd and nothing sinking it in power-down, vk sat at its operating level when pd fell, and
    `y` rose to 1.486 V over `vo` 134 ns after the release at ff_hot (vce at ff_hot: 1.485 V
    against the 1.4 V row); at -40 fC the clamp held `y` at vk + 0.66 V, since MC then takes
    all of MPS's 40 uA (1.453 V). Fix: MTK (0.45/20 um, gate on vbpf, which sits at vdd in
    power-down) ties vk to vss in power-down and lets go as vbpf falls; it draws about 10 nA
    beside the 0.4 uA sink at ff_hot (hand estimate from a DC sweep of a 0.45/8 um device at
    ff and 85 C, 25 nA at vbpf's 0.55 V, scaled to 20 um). MCR at 1 um in place of 8 um lowers vk by about 0.12 V,
    so that MC, at forty times MCR's width, holds `y` 0.11 V over yc with MPS's current in it.
    vce at ff_hot then reads 1.365 V at -40 fC (signoff sim of vce and sign at ff_hot on the
    schematic with the extracted preamp); the sign figures at ff_hot barely move (0.47 %,
    0.10 us and 0.36 us), and the 4 fC pulse falls from 131.4 to 130.2 mV.

## Shaper gain flatness, pedestal and trim ends

60. **The gain at 0.25 fC is 3.1 to 5.5 % above that at 4 fC.** The new row gain_flatness
    reads 3.13 % at tt, 3.64 % at ss_cold and 5.13 % at ff_hot (`signoff sim` of lin on
    1b91fb9, extracted preamplifier). The error is compressive, not the expansion at small
    charge that the review expected. `vo` is linear to 0.02 %, and the loss sits between
    `iout` and `sh` (2.95 % at tt) with 0.7 % more in the output stage. Fix: none yet.
61. **A larger C_A does not lift the fast corner off code 0 (not kept).** C1 at 21 um
    (0.66 pF, C_A about 25 % larger) moved tt from code 1 to code 2, but ff_hot stayed on
    code 0 (18.53 to 18.98 ns at 27 C), and the gain error grew to 3.62 % at tt and 5.54 % at
    ff_hot, which fits a chosen code with more current, where the shaper's own small
    expansion offsets less of the compression. Scratch copies of the lin runs with the
    shaper's netlist changed. C1 stays at 17 um.
62. **A stacked base feed in the replica raised the noise (not kept).** M6R as five 1/4 um
    units in series, with M5R and M7R at five parallel 1/4 um units (ratio 25 kept), cuts the
    hand sigma of the sink from about 130 to 70 nA and moves the sink at tt from 1.309 to
    1.293 uA. lin is unchanged (tt 1.32 % and +3.11 %, ff_hot 2.01 % and +5.19 %; scratch copies
    of the lin runs), func, tpeak and ret at tt hold (127.7 mV, 19.78 ns at code 1, 0.015 %),
    but ENC at tt reads 608 e with the shaper's share at 32.0 % (`signoff sim` of each at tt on
    e40fcad), against 575 e and 23.9 % for the same bench on the former replica. The replica's
    own noise passes its filter more, which was not traced further. M6R stays one 1/2 um device.

## Output stage

63. **A super source follower rang into 1 pF.** M1 (PMOS, gate at `sh`) at a fixed 8 uA into
    node x, with an NMOS shunt M2 at x pulling `out` down and MS sourcing 28 uA, gives a local
    loop whose two poles (x and `out`) sit close together. With an RC of 10.4k and 0.15 pF
    from x to vss the response peaked by 3.4 dB, and 20.8k with 0.6 pF brought the peaking to
    0.5 dB (scratch deck of the stage at tt), but the peaking fell in the
    pulse band, so the 4 fC pulse at `out` came out 5 % above the one at `sh`, 2.9 ns after
    it, and the trim at tt moved from code 1 to code 3 (channel 419.0 uW; `signoff sim` of func
    and power at tt, scratch netlist). Not kept.
64. **The same follower with a diode at x expanded large pulses.** A diode MX at x, with M2 a
    1 : 12 mirror of it, damps the loop and is flat for small signals (gain 0.99), but the
    channel's own 4 fC pulse at `sh` came out 5 % larger at `out` (scratch deck of the stage,
    fed with `sh` of a channel run). Cause: the rising edge needs about 16 uA into 1 pF, and
    the class-A shunt can give it only by nearly cutting M2 off; x then falls by 80 mV and
    overshoots as it recovers. In the channel the peak no longer moved with the code (t_p
    18.3 ns at codes 3 to 7), the trim chose code 7 and the channel read 582.4 uW (power at
    tt, scratch netlist). Coupling x to MS's gate through 0.15 to 0.7 pF, to make MS push on
    the rising edge, raised the gain at `out` to 1.09 to 1.19. Not kept.
65. **A flipped voltage follower with a loop gain of 4 ran the trim out of codes.** M2 became
    a PMOS from vdd, which sources the rising edge with a small change at x, and the loop
    closes through an NMOS cascode NC from node d to x, with a diode MX at x (M2 : MX = 4 : 1).
    The stage is flat and linear (4 fC at `out` 1.001 of `sh`, 1.002 for a tenth of it; pole
    at `out` 1.0 ns), but t_p fell by 2 ns: tt trimmed to code 0 at 17.9 ns, and the pulse
    fell to 114.0 mV (func at tt, scratch netlist; 382.7 uW from power at tt). Fix: the loop
    gain set to 2.5 (M2 : MX = 5 : 2), which holds the pole at `out` near 1.7 ns (kept, 66).
66. **Kept: the flipped voltage follower at 29.6 uA.** M1 (20/0.45 um, own well) runs at the
    current of NA (35 units of 1/1 um, 28.2 uA) and holds `out` at `sh` plus its V_SG. NC, with
    its gate at the 0.45 uA reference vc, carries the part of NA's current that M1 does not
    take, and M2 (five 4/0.45 um units) mirrors it from MX (two units). The bias branch is
    1.4 uA (MR at 0.8 uA into NR1, MR2 at 0.45 uA into NRC). In power-down MPV turns MR and MR2
    off, MX pulls x to vdd and MTO holds `out` low. The stage alone at tt (ideal current into
    R2 and MSC at `sh`, scratch deck) has its pole at 1.56 ns into 1 pF and 1.72 ns into
    1.1 pF (1.90 and 2.07 ns for the 60 uA source follower), no peaking, and a gain of 0.99;
    the pole at `sh` falls from 1.84 to 1.29 ns, since M1 loads `sh` less than MF did. The
    trim at tt moves from code 1 to code 0, the end of the range: t_p at code 0 is 19.23 ns at
    tt and 17.33 ns at ff_hot (18.68 ns before), 0.33 ns above the row. With code 0 the 4 fC
    pulse at tt is 114.1 mV against 127.6 mV at code 1, under the 120 mV aim. The other runs on
    this netlist, all `signoff sim` with the extracted preamp: power 382.8 uW at tt, 290.1 uW
    at ss_cold (code 2), 538.7 uW at ff_hot; array_power 348.3 uW a channel at tt; linearity
    1.12 % at tt; return 0.020 %; wake-up 1.30 us and 0.53 uA in power-down; core start
    0.33 us; preamp_pm 92.9 deg; the sign rows 0.77 % and 0.107 us for 4 fC, 0.366 us for
    40 fC. An electron charge of 40 fC (scratch deck at tt, code 1) tops out 560.4 mV above
    the baseline (560.1 mV before) and is back within 0.003 mV after 1 us.
67. **The faster output stage ran tt to the end of the trim (mended).** With the flipped
    voltage follower (66) the pole at `sh` fell from 1.84 to 1.29 ns, since M1 loads `sh` less
    than MF did, and the pole at `out` from 1.90 to 1.56 ns; t_p at code 0 fell from 20.43 to
    19.23 ns at tt, tt trimmed to code 0 and the 4 fC pulse fell to 114.1 mV. Fix: CSH, a
    22 fF cmim from `sh` to vss in the output stage, which gives `sh` back the load it had.
    tt trims to code 1 again (19.98 ns, pulse 121.9 mV), ff_hot to code 0 (18.53 ns, pulse
    124.6 mV), and the channel draws 394.8 uW at tt (signoff sim of tpeak, func and power at
    tt and ff_hot on the schematic with the extracted preamp).

## Supply rejection, second round

68. **The prebias filter carries the supply below 10 MHz.** On this branch (main 5c290c6,
    bias core at 30.6 uA) the psrr bench reads -18.0, -3.5 and -3.8 dB at 1, 10 and 30 MHz
    at tt (largest -3.2 dB at 14.1 MHz, step 5.66 mV or 4.44 %) and -17.1, -2.7 and -3.3 dB
    at ss_cold (largest -2.4 dB at 13.3 MHz, step 4.55 %) and -19.4, -4.0 and -3.3 dB at
    ff_hot (largest -3.0 dB at 21.1 MHz, step 4.25 %) (`signoff sim` of psrr, extracted
    preamp). Scratch AC decks of the tt run, held at code 1, make one block's vbp filter
    ideal at a time with 1 nF to vdd. The prebias filter alone then gives -28.2 dB at 1 MHz
    and -18.9 dB at 10 MHz. The shaper's moves the channel by 3.4 dB at 1 MHz and the output
    stage's by 7.6 dB, and neither by more than 1.3 dB at 10 MHz. Of the prebias loads, MPL
    is the path: its gates alone on an ideal filter give -25.6 and -20.0 dB, while MPS's
    alone make it worse (-17.7 and -2.2 dB), since its share partly cancels MPL's. An error
    at MPL's gate is a current at Q1's collector, which the charge loop returns at `vo`
    multiplied by about gm(MPL)/gm(Q1) times (C_det + Cf)/Cf, near 4.7.
69. **CB at 3 pF (not kept).** CB grown from 26 to 45 um square (1 to 3 pF, 1 MHz with RB)
    gives -20.7, -9.1 and -5.8 dB at tt (largest -5.8 dB at 29.9 MHz, step 3.27 %), -20.0,
    -8.9 and -4.6 dB at ss_cold (step 3.33 %) and -21.6, -9.3 and -5.9 dB at ff_hot (step
    3.12 %). ENC at tt falls from 574.9 to 570.0 e (the bias share from 3.5 to 1.1 %), the
    pulse from 127.6 to 126.1 mV; t_p (19.8 ns, code 1), the phase margin (92.6 against 92.9
    deg) and the sign rows at ss_cold (0.10 %, 0.07 and 0.41 us) hold. But the wake-up at tt
    goes from 1.47 to 1.95 us (budget 1.6 us). The added 2 pF must take 1.06 V through the
    core's vbp line, which sinks only QB's current once the start-up has released, with the
    little excess gain of the core loop near its operating point; the array puts four slices
    on one line. (`signoff sim` of psrr at the three corners, and of func, tpeak, enc, stab
    and wake at tt and sign at ss_cold, against the same benches on the unchanged
    schematic.)
70. **A capacitor on the core's vbp (not kept).** The core's vbp follows vdd to -30 dB at 1
    MHz and -19.6 dB at 10 MHz. It has about 140 fF to vss (50 fF of it the estimated wire
    loads of the slice and channel, the rest QB's collector, MSW and the filter resistors'
    bodies) against about 27 uS in MB. 2, 4 and 8 pF from vbp to vdd give -19.9, -21.6 and
    -24.1 dB at 1 MHz but only -9.0, -9.8 and -9.9 dB at 10 MHz (scratch AC at tt). 4 pF
    with CB at 3 pF reads -23.2, -14.3 and -5.6 dB and a 2.87 % step at tt, and the wake-up
    at ss_cold 2.95 us against 1.27 us with CB alone (`signoff sim` of psrr and wake). MSW
    at a quarter of its width changes nothing. The vbp wire loads referenced to vdd (vbp run
    between vdd lines) give -21.0 dB at 1 MHz, and -23.4 dB with CB at 3 pF.
71. **RB changed (not kept).** RB three times as long with CB at 1 pF reads -17.4, -4.8 and
    -2.9 dB, worse at 1 and 30 MHz. RB at a half and a quarter of its length with CB at 3 pF
    reads -7.0 and -5.4 dB at 10 MHz, against -9.1 dB. vbpf is coupled to its own neighbours
    (MPL's overlap and 6.5 fF of wiring to gn, RB's body to vss), and only capacitance to
    vdd at vbpf holds it.
72. **The hump at 30 MHz follows `vo` (not mended).** Once the prebias path is taken out,
    the largest gain sits at 28-30 MHz. AC currents at 30 MHz (CB at 3 pF, tt) show `vo`
    moving 52 mV/V, so Q3's current moves 52.7 uA/V through R. M5 takes it at an effective
    77 uS, `y` - vdd is 0.72 V/V, and M7 passes it to node A. M7's gates held to vdd in AC
    (a diagnostic that also removes the pulse) read -13.6 dB at 30 MHz and a 1.2 mV step,
    which the shaper and output stage make alone. `vo` follows gn, whose wiring to vdd and
    vbpf (7.7 and 6.5 fF) and MPL's drain junctions tie it to the supply. With that wiring
    moved to vss the largest gain falls from -3.2 to -4.1 dB and the step from 5.66 to 4.72
    mV (tran of the tt run at code 1), and nil junctions change it by 0.2 dB more. MPL in
    2/1 um units (CB at 3 pF) reads -6.4 against -6.1 dB. 0.1, 0.3 and 1 pF from `y` to vdd
    read -5.7, -6.2 and -4.8 dB, since they slow the conveyor loop. With the core capacitor
    of 70 and CB at 3 pF, holding the shaper's vcf ideal takes the largest gain from -5.9
    to -4.1 dB, so the shaper's share partly cancels the preamp's. The next steps are gn
    drawn away from vdd and vbpf inside MPL's array, the shaper's own path into node A, and
    a filter charge at wake-up that does not pass through QB.
73. **RB at half length and CB at 4 pF (kept).** RB at 48 um (24.8 kOhm) and CB at 52 um
    square (4 pF) give the prebias filter 100 ns, against 50 ns before and 150 ns in 69.
    The psrr bench reads -21.7, -8.7 and -6.0 dB at tt (largest -6.1 dB at 29.9 MHz, step
    4.05 mV or 3.22 %), -21.0, -8.3 and -4.9 dB at ss_cold (largest -4.9 dB, step 3.30 %)
    and -22.6, -9.1 and -6.3 dB at ff_hot (largest -6.3 dB, step 3.05 %). With RB at half
    length and CB at 3 pF the step at tt is 4.36 mV (tran of the tt run at code 1). The
    wake-up reads 1.15, 1.68 and 1.02 us at tt, ss_cold and ff_hot (1.47, 1.59 and 1.06 us
    before) and 1.52 us at ff_hot with -20 C (1.45 us before). ss_cold now misses the 1.6 us
    budget by 0.08 us, and the row's 2 us holds. At tt the pulse is 125.8 mV (127.6 before),
    t_p 19.8 ns at code 1 as before, ENC 570.7 e (574.9 e, the bias share from 3.5 to 1.1
    %), the phase margin 92.5 deg (92.9), the power 452.3 uW as before, and the sign rows at
    ss_cold 0.10 %, 0.07 and 0.41 us. (`signoff sim` of each bench, extracted preamp,
    against the same benches on the unchanged schematic.)

## Power of the array

74. **The output stage's reference branches could not give the last 0.3 uW (not kept).**
    With the output stage of 66 and 67 the channel draws 394.8 uW at tt, but the array reads
    360.3 uW a channel against its 360 uW budget (signoff sim of power and array_power at tt,
    extracted preamp). The stage's own branches (MR 0.8 uA into NR1, MR2 0.45 uA into NRC)
    were the lever that would not touch the follower. Three variants, each with power,
    array_power and func at tt: MR and MR2 twice as long with NRC at half length lowered vc,
    NA fell into its linear region (20.8 uA, then 25.7 uA with NA at 86 units) and the trim
    moved to codes 6 and 5 (487.5 uW); MR at 4/20 and 4/40 um with NR1 at 2.4 and 4.8 um and
    NRC longer (NA at 35 and 28 units) gave 36.5 and 29.9 uA in the stage (array 370.7 and
    360.8 uW); MR and MR2 at half width with NR1 at 2 um or NA at 70 units gave 31.1 and
    29.7 uA (array 362.5 and 360.5 uW). NA's drain sits at 0.2 V and NR1's at 0.7 V, so a
    change of the reference's current density moves the mirror's ratio by as much as the
    branch saves. The stage stays as in 66 and 67.

## Shaper gain flatness, cause and third attempt

75. **The compression comes from the shape of the preamplifier's output current.** Scratch
    copies of the lin runs of df35405 (extracted preamp, code 0 at ff_hot and code 1 at tt)
    with a 0 V probe between `iout` and node A and one on MD's drain show it. The charge
    into A over 300 ns is the same for 0.25 and 4 fC (10.08 and 10.12 fC per fC at ff_hot),
    but the small charge delivers more of it early: 10.62 against 10.08 fC per fC in the
    first 20 ns at ff_hot (9.59 against 9.23 at tt), and then undershoots, while the large
    charge peaks sooner and higher (1012 against 949 nA per fC, at 4.6 against 6.3 ns). Each
    recorded `iout` pulse, scaled to 0.25 fC and pushed into A with the preamplifier at rest,
    gives 6.2 % more at `out` for the small charge's shape at ff_hot (5.3 % at tt). The
    shaper itself expands: the 4 fC shape at its full size gives 3.8 % more per fC than
    scaled down (3.2 % at tt), since gm(MD) rises with the signal (the pole of MD's current
    moves from 11.1 to 12.3 MHz with 1.66 uA added at A, AC of the same deck at ff_hot, and
    the DC gain to `sh` by 0.4 %). The row reads the difference. More pedestal at A, a
    resistor in place of gm(MD) or degeneration would each take away the shaper's
    expansion and so make the error larger. The source, the conveyor's damping changing
    with the signal current in M5, is in the preamplifier and was not changed here.
76. **The gain error at ss_cold stayed over the row on df35405.** lin reads +3.49 % at
    ss_cold (code 4) against +2.01 % at tt and +2.27 % at ff_hot (`signoff sim` of lin at
    each corner on df35405, extracted preamp). At code 4 the code current in MD is largest,
    so the shaper's expansion offsets least of the preamplifier's compression (as in 61).
77. **Half the code current into A, with C1 at 12 um (not kept in this step).** MBA and MBP at half of
    PC (two 14/3.5 um fingers each), so MD carries half the code current and the signal
    moves gm(MD) twice as much, and C1 goes from 17 to 12 um so that tau2 stays near its old
    value at each code. The pedestal at P is unchanged. lin then reads +0.73, +2.42 and
    +0.75 % at tt, ss_cold and ff_hot, with linearity 0.18, 1.38 and 0.38 % at the same codes
    (1, 4 and 0; `signoff sim` of lin at each corner on c785ea7, extracted preamp). This mends the row by a larger opposing non-linearity in
    the shaper and not at its source, so it holds only while the preamplifier's current keeps
    its present shape. It was not merged: it leaves two ss_cold samples without an operating
    point (78), and the hints, the model bench and the runs at every corner would have had to
    be redone on the output stage of 66 and 67 within this step. The shaper stays with MBA
    and MBP at the size of PC and C1 at 17 um.
78. **Two ss_cold mismatch samples find no operating point with the half code current.** In
    `signoff sim` of samp at ss_cold, seed 9012, ten samples on c785ea7, samples 3 and 10
    stop with "timestep too small" in the transient operating point after gmin and source
    stepping fail (sample 3 at its first `op` and again in the trim search), so the draw's
    four rows have no value. The same two decks with the former sizes (MBA and MBP at the
    size of PC, C1 at 17 um) converge (2.43 and 1.86 %). The operating-point hints of node A,
    `dd` and `sbp` in `bench/nodeset.inc` still follow the former code current. With the
    hints of `dd` and `sbp` scaled to half of it, a scratch copy of sample 3 passed its first
    `op` and failed later in the trim search; with node A's hint scaled too, it converged at
    every step (some by gmin stepping), trimmed to code 5 and read 2.31 %. The hints were
    not changed, since the half code current was not kept.

## Wake-up of the array

79. **The prebias filter at 4 pF slows the array's wake-up (kept, open).** With RB at
    24.8 kOhm and CB at 4 pF in every slice (73), the four-channel array wakes in 2.91, 4.03
    and 1.34 us at tt, ss_cold and ff_hot against 2 us, and one channel alone in 1.37, 1.95
    and 1.19 us (array_wake and wake in the CI run of ce2bb58). On release, each slice's CB
    must be charged from vdd down to vbpf through RB, and the core's diode MB, at one unit
    since 50, sinks only a few uA for all four slices. Two ways back were run. CB at 2 pF (RB
    unchanged) wakes one channel in 1.35 us at ss_cold, but the supply gain improves only to
    -4.2 dB at 10 MHz at tt (signoff sim of wake and psrr, scratch copy). The filter at its
    former 49.5 kOhm and 1 pF wakes one channel in 1.13 us at ss_cold, but in the CI run of
    4ffe504 linearity at ss_cold fell from 2.12 to 2.45 %, the gain at 0.25 fC rose from 3.65
    to 4.39 % over that at 4 fC, one mismatch sample at ss_cold read 4.17 % against the 3 %
    row, and the model bench lost its operating point at ss_cold, code 3: the larger filter
    also holds MPL's gate against the pulse, which couples into vbpf through gn. The filter
    stays at 4 pF; a charge path for the filters at wake-up that does not pass through MB is
    the next step.
80. **The bias core's cut slowed the array's wake-up past its row (open).** With MB at one
    unit (50) the array woke in 2.69 us at tt and 2.73 us at ff_hot against 2 us, while one
    channel alone woke in 1.35 us at tt (signoff sim of array_wake and wake at the three
    corners on 2a1f143, with the prebias filter at 1 pF; 2.91 us at tt and 4.03 us at ss_cold
    with it at 4 pF, 79). The shared vbp line must charge the filters
    of four slices, and MB, now a third of its former size at the same current density, has
    a third of its gm to do it with: vbp was still 4 mV under its final value 1.9 us after
    the release (a copy of the tt run with vbp, vbpf, vk and y saved). With the former core
    (MB at three units, QB and QB2 at 12 emitters, R at 3.71k) the same bench reads 1.46 us
    at tt and 1.36 us at ff_hot (scratch copy), but the core then draws 9.7 uA more, which
    puts the channel at about 409 uW against the 400 uW budget. The core stays cut and the
    row is pending for the array's step: the vbp line needs a faster settling at wake-up
    that costs no standing current.

## Wake-up at slow transistors, 1.4 V and 85 C

81. **The channel woke in 2.36 us at ss, 1.4 V, 85 C (mended in 82).** The crossing
    ss_hot_low (ss transistors, wcs passives) read 2.358 us against the 2 us row (`signoff
    sim bench/crossings.toml wake --corner ss_hot_low` on d8e6a1a), with ss_cold at 1.95 us;
    `make crossings` had last run on f597f43, before the core's diode went to one unit and the
    prebias filter to 4 pF, so no run showed it. On release the start-up's MD (1/2 um, about
    21 uA at tt with its gate at vdd) pulled vbp down while vbp dragged the prebias filter's
    4 pF through RB: vbpf lagged vbp by 0.2 to 0.26 V, and the start-up let go 0.5 to 0.7 us
    after the release with vbpf 0.07 to 0.23 V above its final value. The core then took that
    charge through MB: the line has 70 kOhm at that corner (AC of the operating point with a
    test current into vbp) and about 7.5 pF behind RB (CB and the preamp's mirror gates), a
    tail of about 0.6 us that `out` follows at about 0.27 mV per mV of vbpf (a copy of the
    run with the bias lines saved).
82. **A pull-down on each prebias filter and a stronger start-up (kept).** Scratch copies of
    the wake deck at ss, 1.4 V, 85 C with code 4 held: MD at 4/2 and 8/1 um alone, 2.49 and
    2.50 us (vbp falls in 0.1 us, but the filter still holds its charge when the start-up
    lets go); an NMOS on vbpf driven by the start-up's g (a new port; 2.5, 5 and 10 um at
    2 um length), 2.32 to 2.44 us, since vbp and vbpf then overshoot 0.08 to 0.25 V below
    their final values and the same tail follows; an ideal 1 mS from vbpf to vss above
    vbp + 30 mV, 1.16 us, which confirms the path. Kept: in each prebias MSA (1/8 um, gate
    vbp, 0.3 uA as MK) against MNF (four times MN1, gate kn) at node ast, whose excess MND
    mirrors 30 times into MPD on vbpf, so that vbpf is taken to vss while its copy is under a
    quarter of vbp's; and MD at 2/2 um. It reads 1.32 us; with the mirror at 20, 40 and 60
    times 1.58, 1.23 and 2.18 us (at 60 vbpf undershoots by 0.1 V), with MD at 1, 1.5 and
    3 um 1.51, 1.34 and 1.59 us, and with MNF at twice MN1 (a smaller dead zone) 1.39 us. At
    rest MNF holds ast low and MPD is off; in power-down MSA is off; the channel draws
    0.3 uA more (395.2 uW at tt, power bench). `signoff sim` of wake: 1.06, 1.31 and 0.94 us
    at tt, ss_cold and ff_hot, and 1.32, 1.56 and 1.28 us at ss 1.4 V 85 C, ff 1.6 V -20 C and
    ss 1.6 V -20 C; `make crossings` on the circuits of 83d3d1b meets every wake-up at every
    crossing.
83. **The array's wake-up is later with the pull-down (open).** array_wake reads 4.50, 4.48
    and 4.43 us at tt, ss_cold and ff_hot (`signoff sim` on the circuits of 83d3d1b) against
    2.91, 4.03 and 1.34 us before. The shared line has four slices' filters and mirror gates
    on one core, a tail of about 1 us, and any error that the start-up leaves at its release
    decays with it. Before, the start-up's overshoot below the final vbp (-59 mV at ff_hot)
    was offset by the charge still in each filter (+19 mV), and the line landed within 7 mV
    (a copy of the ff_hot run); with the pull-down the filters follow vbp down and the line
    starts its tail 20 to 90 mV low. Scratch array decks with MD at 1 um: the pull-down at
    15 or 30 times with MNF at two or four times MN1, or enabled only by the start-up's g or
    only by the core's sense node s, 3.6 to 4.3 us at tt and ff_hot; at 15 times with MNF at
    twice MN1, 3.08, 2.63 and 2.88 us at tt, ss_cold and ff_hot, with the channel at 1.84 us
    at ss, 1.4 V, 85 C. MD at 2 um without the pull-down reads 3.92 us at tt, and an ideal
    pull-down with a 100 mV dead zone and MD at 1 um 2.82 us at tt (the channel 1.52 us; with
    a 200 mV zone 2.13 us). No variant kept ff_hot under 2 us. The channel's row is the
    specification's, so the pull-down stays; the array needs a lower output resistance on
    the shared line (a larger core diode at the same density, which the power budget does not
    hold today) and stays pending.
84. **Operating points on two ss_cold samples and in the model bench after 82 (mended).** In the
    CI run of 83d3d1b the samp bench found no operating point on ss_cold samples 8 and 9, and
    the model bench none for its AC deck at ss_cold, code 5 ("timestep too small" after gmin
    and source stepping), so four sampled rows and model_agree had no value there. The
    pull-down's node ast had no hint. With `ast` at 0.02 V in `bench/nodeset.inc`,
    `bench/nodeset_array.inc` and `bench/stab.sp` the model deck and sample 8 converge
    (model_agree 2.48 % at ss_cold; sample 8 t_p 20.6 ns, linearity 1.64 %, shift 7.09 %), but
    sample 9's fresh operating point at 10 nA fell into the preamplifier's false solution
    (`in` at -1.54 V, `out` at vdd; shift 769 %). The new devices also change the order of the
    draws, so these are not the samples of earlier runs. Fix: samp now steps the leakage in one
    transient from the operating point at 0 nA (2.5 nA every 1.5 us, each in 100 ns), as a
    sensor's leakage moves, in place of an `alter` and a fresh operating point at each step.
    All twenty samples at ss_cold and ff_hot then converge (`signoff sim` of samp). On the
    ss_cold samples that converged both ways the stepped transient first read 0.04 to 0.07
    points under the fresh operating points (5.90 against 5.95 % on sample 1). The baselines
    agreed to 1 uV, and plateaus of 3 us read the same; the 4 fC peak, taken in the sweep at a
    1 ns step, read 0.75 % high. The peak at 0 nA now comes from its own transient at the
    0.1 ns step of the other measures, and sample 1 reads 5.95 % again.

## Power-up at slow transistors, 1.6 V and -20 C

85. **QS saw 1.46 V on a fast power-up (mended).** With the supply ramped from 0 to 1.6 V in
    1 us from rest at ss and -20 C, the bias core's QS (collector vcas) reached 1.460 V
    against 1.4 V (vce_up, `signoff sim` at ss_cold with 1.6 V and -20 C, on the circuits of
    488c765). The locked vce bench had not shown it: it runs at 1.6 V only at ff_hot, its ramp
    takes 5 us, and with `uic` it started from the operating-point hints, every node biased
    with the supply at 0 V. Cause, read from that run: during the ramp the start-up's sense
    node s rides up with vdd (2.02 V at the ramp's end; only MK's 0.1 uA pulls it down), so g
    stays low and the core waits for the ramp's end. The start-up then fires and chatters for
    about 0.4 us (g toggles every 10 to 40 ns): each time MD, at 2/2 um since 82,
    takes vbp to about 0.43 V, MC's four units and MV2 drive tens of uA into vcas, whose only
    load is gates and about 50 fF. QS's base nb follows through R1 alone (317 kOhm into nb's
    own capacitance), so the line overshot its 1.19 V before QS sank the current. Fix: CFF,
    200 fF across R1, so that nb follows a step of vcas and QS clamps the line at once; R1
    and R2 still set its level. vce_up then reads 1.194 V, the line's final level (scratch
    copies of that run: 50, 100 and 500 fF give 1.199, 1.195 and 1.192 V; with 200 fF, ramps
    of 0.1 and 10 us 1.194 and 1.193 V, and tt and ff at 1.6 V, -20 C 1.177 and 1.163 V). MD
    back at 1/2 um had given 1.326 V in the fault's report, with less wake-up margin (1.84 us
    at ff, 1.6 V, -20 C); that was not run here and is not kept. The vce bench with CFF, still
    starting from the hints, read 1.31 and 1.37 V on QP at its first time step at tt and
    ss_cold, a state that no chip passes through; it now starts from rest like vce_up (1.14,
    1.19 and 1.37 V at tt, ss_cold and ff_hot, the last the preamplifier's Q3 at -40 fC as
    before). With CFF the shared vcas line of the array also moves less for charge of the
    other sign (xtalk, `signoff sim` at the three corners: 9.2 to 11.2 mV for +40 fC and 11.8
    to 15.0 mV for +100 fC, from 9.9 to 14.2 and 19.1 to 25.5 mV), and array_wake is
    unchanged (4.50, 4.48 and 4.43 us).
86. **No operating point in the model bench and on one sample after 85 (mended).** In
    `signoff run` of bamps on d6886c8 the model bench's AC deck at ss_cold, code 5, and samp's
    ss_cold sample 8 found no operating point ("timestep too small" after gmin and source
    stepping). CFF adds a node and, in the mismatch models, an area draw before the
    preamplifier, so the solver's path and every later draw change. The model bench's AC
    decks solved at -20 C with the hints for 27 C: they never set hint_t. With `alterparam
    hint_t = $temp` and a reset, as `trim.inc` does, code 5 converges, and model_agree reads
    0.54, 2.49 and 0.36 % (`signoff sim` of model). samp solved a fresh operating point at
    0 nA for the 4 fC peak and for the leakage sweep; on sample 8 it failed both from the end
    of the pulses' run and, after a reset, from the hints, while the solve at 10 nA (the trim
    search's and the pulses') converged. Both runs now start from the operating point at
    10 nA after a reset, and the leakage moves within the transient: the 4 fC peak at 0 nA
    comes 2 us after the leakage falls to 0 nA, and the sweep steps down from 10 nA to 0 nA.
    All twenty samples converge (`signoff sim` of samp at ss_cold and ff_hot). On the samples
    that converged both ways the shift reads at most 0.003 points above the former bench's.
    The stand-in test's pulses are now 10 % lower at 10 nA, so that a shift taken over the
    peak at 10 nA would read 9.26 % against 8.33 % and fail.
87. **The vce bench's first charge came before the channel had started, at ss_cold (mended).**
    Since the vce bench starts from rest (85), the channel comes out of its start about 3 us
    after the 5 us ramp at ss_cold: `out` sat at vdd and `in` reached 0.782 V only near 8 us,
    where the first charge (4 fC) came (CI run of 68ddfa8). Every event now comes 3 us later
    (charges from 11 us, power-down 21 to 27 us, 33 us in all), and `in` is at its level from
    9 us. vce reads 1.143, 1.191 and 1.365 V at tt, ss_cold and ff_hot, as before (`signoff
    sim` of vce). The vce figures of `make crossings` on d6886c8 are from the bench before this
    move and were not run again.
