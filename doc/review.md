# BAMPS — review table

The findings of the plan's design review (DR1-DR9; the architecture names them), each with the
run that shows it mended, or the pending row that says it is not. Figures are from the
schematic with estimated wire loads, made by `signoff run signoff/bamps.toml`
on 2026-12-23 (first cut, the three locked corners and ten mismatch samples); CI repeats it.

| id | finding | what was built | run that shows it | state |
|---|---|---|---|---|
| DR1 | `sh` has no DC room | bias copy from the same code-switched array subtracted at the PMOS diode node P (second review, case 2), beta replica subtracted at node A, fixed pedestal unit | func prints `sh_base_mv` and `sh_peak_mv`: tt 75 / 251 mV, ss_cold 51 / 226 mV (the window, 0.25 V, binds at ss_cold), ff_hot 149 / 256 mV | mended at the three corners; on mismatch samples not (row linearity_mc, pending) |
| DR2 | bias-core noise multiplied into the load | rppd-cmim low-pass at the gates of every signal-carrying source in each block (preamp 50 kOhm + 1 pF, ~1.8 MHz; shaper and output 100 kOhm + 0.3 pF), a decade under the shaping band | enc: 716 e at tt, 709 e at ss_cold, 699 e at ff_hot (limit 900) ; enc lists the npn13G2 and sensor shares of the noise power (tt, in the CI run of the same day: Q1 32 %, beta replica 2.3 %, core npn 1.4 %, leakage 0.17 %) | met; the filter corner was moved up from the plan's 0.5 MHz for the wake-up (doc/failures.md 5); the MOS and rppd shares are pending (`enc_noise_shares`) |
| DR3 | peaking time off-centre, trim too narrow | t_p = 20 ns at code 4 from the measured poles; trim on the diode's bias current, 8 monotonic codes | tpeak prints t_p for all 8 codes: tt 23.4 .. 19.0 ns, ss_cold 26.9 .. 21.4 ns, ff_hot 20.2 .. 17.1 ns; trimmed tt 19.98 (code 4), ss_cold 21.43 (code 7), ff_hot 20.18 (code 0); untrimmed 19.98 / 22.58 / 17.73 | centred at tt, but the range is narrow: pending `trim_range` |
| DR4 | starved follower | standing PTAT current I_s = 40 uA into Q3's collector beside M5 | lin 1.19 % at tt, 1.70 % at ss_cold, 2.94 % at ff_hot; func's `undershoot_pct` 0.007 % at tt, 0.18 % at ss_cold | mended (ff_hot close to its limit) |
| DR5 | stability bench leaves a loop closed | R and Cf both on `fb`; stab breaks vo-fb with Tian's voltage and current injection (arithmetic checked on a known loop, tests/test_stab_method.py) | stab: 91.5 deg at tt, 96.1 at ss_cold, 85.1 at ff_hot; the closed loop's step undershoots 1.96 % (tt), 0.05 % (ss_cold), 1.04 % (ff_hot) | met; see the note below |
| DR6 | npn13G2 on a PMOS diode sees the supply | pd switches in the sources of M5/M6/M7 and tie-downs of y and the gain node; the core's npn collector behind an NMOS switch; a clamp on y (PMOS from y to vss, gate at a PTAT reference vk) for positive charges | vce walks ramp, idle, -4, -40, +4 (tp's rising edge), +40 fC, 10 nA, pd, wake: 1.29 V at tt, 1.28 V at ss_cold, 1.30 V at ff_hot (the worst: Q3 at the +40 fC charge) | met |
| DR7 | wake-up and power-down state | one pd state with every node low, a pd-switched keeper (0.27 uA) holding `in` near its working point | wake: pd current 0.27 / 0.19 / 0.34 uA; wake-up 2.66 us at tt, 3.77 us at ss_cold, 1.48 us at ff_hot; each stage's time printed (`st_core_us`, `st_in_us`, `st_vo_us`, `st_sh_us`; ff_hot 1.84, 1.75, 2.43, 1.95 us): the core's vbp is the slowest | pd met; wake-up missed: pending `bamps:spec:wakeup` |
| DR8 | beta replica: noise and settling | replica npn at Q1's density in a small copy of the conveyor loop, its output filtered (200 kOhm, 0.5 pF) to DC | enc and wake at every corner (above) | enc met; its part of the wake-up is in `st_sh_us` |
| DR9 | CI time of trim searches | trim bisects the monotonic code in 3-4 short transients that stop 40 ns after the charge; each step reloads the circuit for a clean operating point | `.ci/run` prints its duration | see CI's output |

Note on DR5. Seen from `fb`, the conveyor holds Q3's emitter current, so at low frequency the
amplifier is a current output and Tian's loop gain rises with frequency before it falls: it
crosses unity upward near 10 MHz and downward near 120 MHz; the margin is read at the falling
crossing. The closed loop's step (undershoot 2 %) agrees with a well-damped loop.
