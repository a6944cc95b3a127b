BAMPS design review
===================

The plan was reviewed three times before and during the design: the architecture (DR1 to DR9),
two cases from a second reading of the plan (S1, S2), the first cut at its corners, crossings
and mismatch samples (R1 to R11), and the budgets of the second step (B1 to B5). A fourth
review ran the built channel as a sensor and a chip use it (T1 to T14), and a reading of its
budgets mended them (P1 to P5); this table holds the findings that the first part of that work
took up, and the rest (T4 to T6, T8, T10, T11, P1, P4) follow with the array, the model and the
datasheet. The reviews themselves were reading and hand calculation; the table gives, for each
finding, what the project built and the run that shows it. Figures are from the schematic
unless marked extracted, from ``make test`` (``signoff run`` on ``signoff/bamps.toml`` and
``signoff/preamp.toml``) of 2026-12-24 unless another run is named. Severity: *high* fails a
row of the specification, *medium* eats a margin or a budget, *low* costs time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 30 22 15

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run that covers it
     - state
   * - DR1
     - ``sh`` has no DC room: the whole diode current, bias included, reached R2
     - high
     - the code-switched bias copied and taken off at P, the beta replica sunk at A, a
       pedestal into A only
     - func prints ``sh_base_mv`` and ``sh_peak_mv`` at every corner
     - mended
   * - DR2
     - bias-core noise multiplied into the 100 uA load and the shaper bias
     - high
     - rppd-cmim low-pass at the gates of every signal-carrying source (``bamps_prebias`` for
       the preamp, in the shaper and the output stage)
     - enc at every corner, with shares by block (``tools/noise_shares.py``)
     - mended: the bias core's share is under 1 %
   * - DR3
     - peaking time off-centre and trim too narrow
     - high
     - t_p centred from the measured poles; a multiplying trim law
     - tpeak prints t_p at every code and corner
     - centred; the range is still narrow (R4)
   * - DR4
     - the follower starved at I_C3 = gamma (I_b + I_L)
     - high
     - a standing PTAT current I_s = 40 uA into Q3's collector
     - lin at every corner; func prints ``undershoot_pct``
     - mended
   * - DR5
     - the stability bench left the conveyor loop closed
     - high
     - R and Cf both on ``fb``; Tian's voltage and current injection between ``vo`` and ``fb``
     - stab at every corner with the closed loop's step; its arithmetic tested on a known loop
     - mended
   * - DR6
     - an npn13G2 fed from a PMOS diode sees the supply in power-down, on the supply ramp and
       on a positive charge
     - high
     - series switches and tie-downs on pd; the clamp MC on Q3's collector
     - vce: ramp, idle, -4, -40, +4, +40 fC, 10 nA, pd, wake-up, every corner
     - mended on pd; the ramp tie-down is not built (its Vce is listed)
   * - DR7
     - wake-up and the power-down state
     - high
     - one power-down state with every node low, a keeper on ``in``
     - wake at every corner, each stage's time printed
     - pd current met; wake-up met at every locked corner and at the cold crossings since
       the third round of the shaper (R7)
   * - DR8
     - the beta replica's noise and settling
     - medium
     - the replica's output filtered to DC
     - enc (its share is in the shaper's) and wake
     - mended
   * - DR9
     - CI time of the trim searches
     - low
     - the monotonic code bisected in 2 to 4 short transients
     - ``.ci/run`` prints its duration and CPU-seconds
     - mended
   * - S1
     - mirror mismatch against a small pedestal cuts small pulses
     - high
     - the shaper of the second step: strong-inversion MD/MM, a 2.2 uA pedestal
     - the project's row ``linearity_mc`` (lin on ten samples)
     - met: 1.39 to 2.87 % (CI run)
   * - S2
     - a sink at ``sh`` with 30 mV across it
     - medium
     - the bias copy taken off at P, where both devices have headroom
     - lin at every corner
     - mended
   * - R1
     - MD/MM mismatch ate the pedestal (sigma at P 178 to 232 nA against 361 nA)
     - high
     - MD and MM 24/5 um in strong inversion; the pedestal 2.2 uA; sigma at P by hand in
       ``doc/shaper.md``
     - ``linearity_mc``; ``baseline_spread``
     - met on the ten samples; the baseline spreads 25.9 mV (sigma), 39 mV before
   * - R2
     - the shaper made half the noise power at ``sh``
     - medium
     - a smaller gm(MD) per unit of signal in strong inversion; k = 5 doubles the signal into
       the shaper
     - enc at every corner with shares by block
     - ENC 537 to 605 e, under the stretch row; the shaper's share is 23 to 26 %, over its
       20 % budget
   * - R3
     - the noise shares were read from the per-device vectors
     - medium
     - the per-source vectors summed by block; the sum is checked against ``onoise_total``
     - enc's post step, tested on hand-written rawfiles
     - mended
   * - R4
     - the trim moves only tau2 against fixed poles
     - medium
     - a faster P (larger pedestal, narrower MBC); a multiplying trim law
     - tpeak at every code and corner
     - not met: about 3.3 ns of range, the fast corners trim to code 0; the P pole is
       1.30 ns at tt since MC is 2/0.45 um and MBC's drain is on ``mm``
       (``doc/failures.md`` 34); three rounds recorded (``signoff/pending``, trim_range)
   * - R5
     - the 4 fC pulse fell to the row at code 0
     - high
     - the shaper's gain at P and R2; the output stage's source MS at a lower overdrive
     - func at every corner; pulse_mc_ff_hot
     - met: 127.5, 138.6 and 124.6 mV at tt, ss_cold and ff_hot, at least 124.1 mV at the
       crossings, over the 120 mV budget (CI run of 92c940f, ``doc/crossings.md``); 106.5 to
       131.7 mV on ten samples at ff_hot
   * - R6
     - expansive non-linearity when slow and hot
     - high
     - a faster P pole; the output stage's source MS biased from its own reference
     - lin at every corner and at the crossings
     - met everywhere: 2.57 % at ff_hot, 2.53 % at ss, 1.4 V, 85 C, 2.33 % at ff, 1.4 V,
       85 C and 2.95 % with ss transistors and bcs passives (CI run of 92c940f and
       ``make crossings`` on it; ``doc/failures.md`` 37, 39, 40); the 2.4 % aim is missed
       at those three; ``doc/crossings.md``
   * - R7
     - wake-up missed almost everywhere
     - high
     - a bias core with a three-unit diode and a start-up held by a replica current sense
       at 70 % of the core current; vcas lifted during the start
     - wake, each stage's time; start
     - met: the core settles in under 0.8 us everywhere and the shaper's output wakes in
       0.89 us at ss_cold (``doc/failures.md`` 30); wake-up at most 1.66 us, at ff, 1.6 V,
       -20 C, where ``sh`` settles last: under the row, over the 1.6 us aim (CI run of
       92c940f; ``signoff/pending``, margins); ``doc/crossings.md``
   * - R8
     - operating points found only by the transient fallback
     - medium
     - hints that follow temperature and supply, set by the trim search and the stab bench
     - every bench prints ``in_v``, ``vo_mv`` and ``sh_mv``
     - mended: the shaper's hints follow the trim code since a mismatch sample at ff_hot
       failed (``doc/failures.md`` 36), and the nodes near vdd, the code switches and the
       output have hints since a sample at tt failed (38); ``op`` at all eight codes then
       converges without stepping on 216 decks (scratch harness), and the CI run of
       92c940f has no sample without a figure
   * - R9
     - current sources in triode at the corners
     - medium
     - cascodes at A and P sized for 1.4 V
     - the shaper's operating points at tt (``doc/shaper.md``)
     - MBC's drain moved to ``mm`` and MC narrowed, which keeps MC saturated at 1.4 V
       (``doc/failures.md`` 34); the output stage's source MS keeps only about 0.3 V at the
       peak at 1.4 V and 85 C (37)
   * - R10
     - ``vcas`` is one stiff-less line
     - medium
     - a 50 kOhm, 1 pF filter at each slice's Q2 base (``bamps_prebias``); the core's vcas
       source at four units, so that its shunt keeps sinking while a saturated slice draws
       Q2's base current (``doc/failures.md`` 46)
     - xtalk, the four-channel array's bench, at every corner (rows crosstalk,
       crosstalk_40fc, crosstalk_100fc)
     - crosstalk met; the line's 10 mV budget for +100 fC not (``signoff/pending``)
   * - R11
     - schematics cannot be read
     - low
     - every leaf is drawn by hand in xschem: rails, upright stacks, mirrors side by side,
       wires between neighbours, labels only for rails, bias lines and distant nets, the reason
       for each size beside the device
     - ``make schematic-png`` (``doc/schematics``); netgen and the device lines match the
       netlists before the redraw
     - drawn
   * - B1
     - a slow baseline holder cannot settle in the wake-up
     - high
     - none built
     - wake
     - followed
   * - B2
     - 0.5 MHz filters break the wake-up budget
     - high
     - each filter's settling counted; the output stage's source filtered at ~13 MHz
     - wake, stage times
     - followed
   * - B3
     - a start-up released at 90 % of the core current fails over temperature
     - high
     - the release threshold follows the PTAT current (a replica at 70 %)
     - start and wake at every corner and crossing
     - followed
   * - B4
     - seven steps of 1 ns cannot span 7.5 ns
     - medium
     - steps up to 1.5 ns allowed
     - tpeak at every code
     - the steps are under 1 ns; the span is short (R4)
   * - B5
     - a smaller C_A in moderate inversion loses the linearity
     - high
     - MD and MM in strong inversion
     - lin at every corner
     - followed
   * - T1
     - a charge of the other sign leaves a false pulse: at ss_cold the test step's rising edge
       gave +33 mV of the signal's sign at ``out``, 24 % of a 4 fC pulse
     - high
     - the clamp MC on Q3's collector takes its reference vk from a replica of M5 and MC
       (``bamps_prebias``: M5R, MCR, sunk by a constant 0.3 uA), so that it catches ``y``
       just under its resting point at every corner and conducts only while M5 is off; no
       standing current (``doc/failures.md`` 55 to 58)
     - sign at every corner (rows sign_4fc_excursion, sign_4fc_recovery,
       sign_40fc_recovery)
     - mended: 0.18 / 0.36 / 0.46 % at ss_cold / tt / ff_hot, back within 1 % in 0.12 us
       at most after -4 fC and 0.43 us after -40 fC (signoff sim of sign on b2ee29f)
   * - T2
     - ENC divided by the 4 fC gain, 12 % above the small-signal gain at ff_hot
     - medium
     - enc takes the gain from 0.1 fC; checked once against the impulse response from the
       AC transimpedance (0.6 % apart, ``doc/benches.md``); lin prints the gain at 0.25 fC
       against 4 fC
     - enc at every corner (row enc_budget, 650 e); lin (row gain_flatness)
     - ENC 601 e at ff_hot (signoff sim of enc on 5c290c6); the gain at 0.25 fC is within
       3 % of that at 4 fC at tt and ff_hot, not at ss_cold (3.65 %, ``gain_flatness`` in
       ``signoff/pending``; the cause is in the preamp, ``doc/failures.md`` 75)
   * - P2
     - the standing current for the other sign was sized too small, and the right size cost
       ENC
     - medium
     - no standing current: the replica-referenced clamp (T1) conducts only while M5 is off;
       MC's rest current is 2 to 18 nA over the corners
     - sign and enc at every corner
     - followed
   * - T14
     - no operating point on one mismatch sample: ss_cold, seed 9011, sample 9 gave no tpeak,
       return or baseline shift
     - high
     - hints for the prebias's new nodes (vk, yc, kn, ys) that follow temperature and supply;
       a short bench (``bench/samp.sp``) that takes tpeak, return, linearity and the leakage
       shift on one trim, so that the sampled rows run at ss_cold and ff_hot too
     - rows tpeak_mc_corners, return_mc_corners, baseline_shift_mc_corners and
       linearity_mc_corners (ten samples at ss_cold and at ff_hot); the locked sampled rows at tt
     - mended: the same draw reaches its operating point in tpeak and leak (20.48 ns,
       6.92 %; a copy of the run folder with that sample's seed, on 6de9658) and in samp
       (all ten samples, worst linearity 2.89 %, signoff sim of samp at ss_cold with seed 9011)
   * - T7
     - the trim is at its end at the fast corner: ff_hot trims to code 0
     - medium
     - none that holds: the spread of t_p between ff and ss at one code (about 2.1 ns at code 0)
       is near the whole range of the codes, so no shift of the range takes ff_hot off code 0
       and keeps ss_cold off code 7 (``doc/failures.md`` 61; three earlier rounds in 31, 32)
     - tpeak at every corner prints the code
     - open (``trim_range`` in ``signoff/pending``)
   * - T9
     - the power margin is thin: 467 uW at tt, the output stage at 68 uA for a 13 uA need
     - medium
     - the output stage as a flipped voltage follower at 29.6 uA with a 1.4 uA branch (pole
       1.56 ns into 1 pF), CSH at ``sh`` so that the trim holds; the bias core's diode at one
       unit, 30.6 uA (``doc/failures.md`` 50, 63 to 67)
     - power at every corner, by block (rows power_budget, array_power_budget)
     - mended for the channel: 394.8 uW at tt (signoff sim of power at tt on bd2129e); the
       array reads 360.3 uW a channel against 360 uW, and with the core's diode at one
       unit and the prebias filter at 4 pF the array wakes in up to 4.0 us against 2 us
       (``array_power_budget`` and
       ``array_wakeup`` in ``signoff/pending``, ``doc/failures.md`` 80)
   * - P3
     - the output stage's pole and power lines contradicted each other
     - medium
     - a follower whose pole a local loop sets, not the current alone
     - power; the stage alone in a scratch deck
     - followed
   * - T3
     - the supply reaches ``out`` in the shaping band: -1 to -2 dB at 10 to 14 MHz, a 10 mV
       step 5 % of the 4 fC pulse
     - medium
     - the path found block by block (``doc/failures.md`` 52 to 54, 68 to 73): the prebias's
       vbp filter, which holds MPL's gate to vdd, is the main path below 10 MHz, and is now
       24.8 kOhm and 4 pF to vdd; above 10 MHz ``vo`` follows gn's coupling to vdd and vbpf.
       The larger filter slows the array's wake-up (79)
     - psrr at every corner
     - open (``psrr`` in ``signoff/pending``): -7.0 dB at 10 MHz, -4.9 dB at the worst, a step
       of 3.60 % at tt (signoff sim of psrr on d6886c8; the other corners not rerun)
   * - P5
     - a filter in the preamp's supply does not fit
     - medium
     - struck; gates and wells filtered instead (the vbp filter of T3)
     - psrr
     - followed
   * - T12
     - linearity fails on mismatch samples at the slow and fast corners, with the pedestal at
       the lowest code partly eaten
     - high
     - the pedestal at the lowest code budgeted against every source's sigma by hand
       (``doc/shaper.md``): about 215 nA of sigma against 2.9 uA, above 4 sigma at ff_hot; the
       largest line is the preamp's M7 against M6, which no replica in the shaper follows
     - linearity_mc at tt and linearity_mc_corners at ss_cold and ff_hot (samp); more draws
       outside CI in ``doc/shaper.md``
     - on the rows' draws in CI; another draw at ss_cold (seed 9011, ten samples) reads
       2.89 % at worst
   * - T13
     - the replica QR's beta is never mismatched in simulation
     - medium
     - 3 % of beta counted by hand in the pedestal (39 nA), and one lin run with QR's beta
       offset by +3 and -3 % through a current beside M6R
     - the lin run with the offset, recorded in ``doc/shaper.md``
     - followed: ``sh`` moves 2.8 mV, linearity and the gain at 0.25 fC by at most 0.05 %
   * - W1
     - wake-up 2.36 us at ss, 1.4 V, 85 C
     - high
     - a pull-down on each prebias filter while vbpf lags vbp; the start-up's MD at 2/2 um
     - wakeup_ss_hot_low; ``make crossings``
     - met, 1.32 us; the array's wake-up is later (pending, ``doc/failures.md`` 81-83)
   * - W2
     - QS at 1.46 V on a fast power-up at ss, 1.6 V, -20 C
     - high
     - CFF, 200 fF across R1: QS clamps vcas as it rises
     - vce_power_up; vce and vce_up in ``make crossings``
     - met, 1.194 V (``doc/failures.md`` 85)
