BAMPS — cases from the second review of the plan
=================================================

Cases found by reading the plan and the specification (a person's review; nothing was simulated
there). Each is entered here with what the project ran for it. Figures are from the schematic
at the named corner, made by ``signoff sim signoff/bamps.toml BENCH --corner C``.

1. Mirror mismatch against a small pedestal at ``sh``
-----------------------------------------------------

*Case.* The bias subtracted on the way to ``sh`` is ten or more times the signal, so a mirror
error of a few per cent of it can exceed a 30 mV pedestal and cut small pulses off; no row ran
the linearity on mismatch samples.

*Held for the plan:* yes. In the built shaper the code-switched bias is copied and subtracted at
the PMOS diode node P, and the pedestal is a fixed unit fed into node A with no copy at P, so a
copy error is an error in the pedestal current. The pedestal at ``sh`` is 75 mV at tt and 51 mV
at ss_cold (bench func, ``sh_base_mv``), not 30 mV; its author's hand budget covers 3 sigma of
the copy mismatch only up to the middle codes.

*Run.* The project's own row ``linearity_mc`` (lin on ten fixed-seed mismatch samples, at most
3 %, gating) stands in ``signoff/bamps.toml`` beside the part it guards. It confirms the case:
3 of the 10 samples miss, the worst at 65 % (sample 5; the best 0.55 %), and the output
baseline spreads by 39 mV sigma (row baseline_spread). *Still open, and listed* in
``signoff/pending``: the pedestal must be budgeted against 3 sigma of the copy at the top code.

2. The subtraction at ``sh`` needs an NMOS sink with only ~30 mV across it
--------------------------------------------------------------------------

*Case.* Subtracting the whole bias at ``sh``, which rests at ~30 mV above vss, leaves the sink
in triode; its conductance shunts small pulses and the gain grows with amplitude.

*Held for the plan:* yes. *Fixed* as suggested: the bias copy is taken off one mirror earlier,
at the PMOS diode node P (where both devices have headroom), so only signal and pedestal reach
``sh``; no device sinks current from ``sh`` but R2. Linearity 1.19 % at tt, 1.70 % at
ss_cold and 2.94 % at ff_hot (bench lin). The cost the case foresaw is real: P runs at the pedestal current
(~0.3 uA), its pole (~4.5-5 ns) does not move with the code, and it narrows the trim range
(t_p 23.4 to 19.0 ns over the codes at tt, bench tpeak); this stays open in
``signoff/pending``.
