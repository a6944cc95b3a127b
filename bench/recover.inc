* Excursion and recovery after one charge

* baseline before the charge, band of 1 % of the reference peak
meas tran rc_base avg $n_out from=$&rc_b0 to=$&rc_b1
meas tran rc_hi max $n_out from=$&rc_a to=$&rc_z
let rc_band = 0.01*rc_ref
let rc_win = (time ge rc_a) * (time le rc_z)

* Clip the excursion at zero: an output that never rises above its baseline has none.
let rc_exc_pct = max(rc_hi - rc_base, 0)/rc_ref*100

* Take the last time outside the band; one still outside at rc_z counts the whole window.
let rc_out = (abs($n_out - rc_base) gt rc_band) * rc_win
let rc_last = vecmax(rc_out*time)
let rc_rec_us = (max(rc_last, rc_a) - rc_a)*1e6
