"""Model bench arithmetic: block fits, the large-signal curve, peaks and file reading."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

F = np.geomspace(1e3, 3e9, 130)
S = 2j*np.pi*F


def test_preamp_fit_recovers_known_poles():
    known = [51.2e3, 8.3e-9, 3.9e-9, 2.5e-9, 0.73e-9]
    p, rms = model.fit_preamp(F, model.preamp_h(known, S))
    assert rms < 1e-4
    np.testing.assert_allclose(p, known, rtol=0.01)


def test_shaper_fit_recovers_known_poles_and_zero():
    known = [15.6, 13.8e-9, 2.9e-9, 2.7e-9, 1.95e-9, 0.76e-9, 1.57e-9]
    p, rms = model.fit_shaper(F, model.shaper_h(known, S))
    assert rms < 1e-3
    np.testing.assert_allclose(p, known, rtol=0.02)


def test_shaper_fit_with_fixed_poles_moves_tau2_only():
    fixed = [15.6, 13.8e-9, 2.9e-9, 2.7e-9, 1.95e-9, 0.76e-9, 1.57e-9]
    other = list(fixed)
    other[0], other[1] = 14.7, 5.9e-9
    p, _ = model.fit_shaper(F, model.shaper_h(other, S), fixed=fixed)
    assert p[1] == pytest.approx(5.9e-9, rel=0.01)
    assert p[0] == pytest.approx(14.7, rel=0.01)
    assert p[2:] == pytest.approx(fixed[2:])


def test_output_fit_tells_a_pole_from_twice_it():
    p1, _ = model.fit_output(F, model.output_h([0.99, 1.8e-9], S))
    p2, _ = model.fit_output(F, model.output_h([0.99, 3.6e-9], S))
    assert p1[1] == pytest.approx(1.8e-9, rel=0.01)
    assert p2[1] == pytest.approx(3.6e-9, rel=0.01)


def test_band_stops_where_the_gain_falls():
    h = 1/(1 + S*10e-9)
    f, _ = model.band(F, h, 0.1)
    assert 1.4e8 < f[-1] < 1.6e8


def test_band_of_a_flat_response_is_everything():
    f, _ = model.band(F, np.ones_like(S), 0.03)
    assert len(f) == len(F)


def test_band_with_too_few_points_fails():
    with pytest.raises(model.BenchError):
        model.band(F, 1/(1 + S*1e-3), 0.5)


@pytest.mark.parametrize("gl, xl", [(0.92, 0.03), (1.15, 0.014), (0.85, 0.07)])
def test_curve_recovers_known_large_signal_gain(gl, xl):
    per_fc = 0.033
    peak = {q: model.curve(gl, xl, per_fc*q) for q in (0.25, 1.0, 8.0)}
    relative = {q: peak[q]/q/(peak[0.25]/0.25) for q in (1.0, 8.0)}
    g, x = model.solve_curve(relative, 0.25, per_fc)
    assert g == pytest.approx(gl, rel=1e-3)
    assert x == pytest.approx(xl, rel=1e-2)


def test_curve_tells_compression_from_expansion():
    down = model.solve_curve({1.0: 0.99, 8.0: 0.96}, 0.25, 0.033)
    up = model.solve_curve({1.0: 1.01, 8.0: 1.06}, 0.25, 0.033)
    assert down[0] < 1 < up[0]


def test_curve_of_unit_gain_is_a_straight_line():
    assert model.curve(1.0, 0.03, 0.1) == pytest.approx(0.1)
    assert model.curve(1.0, 0.03, -0.1) == pytest.approx(-0.1)


def test_curve_out_of_reach_fails():
    with pytest.raises(model.BenchError):
        model.solve_curve({1.0: 0.5, 8.0: 3.0}, 0.25, 0.033)
    with pytest.raises(model.BenchError):
        model.solve_curve({1.0: 0.99, 8.0: 0.96}, 0.25, 0.0)


def test_clamp_is_zero_at_zero_with_unit_slope():
    p = (0.57, 0.11, 0.02)
    assert model.clamp(p, 0.0) == 0.0
    assert (model.clamp(p, 1e-4) - model.clamp(p, -1e-4))/2e-4 == pytest.approx(1, abs=0.005)


def test_clamp_fit_finds_ceiling_and_floor():
    y = np.linspace(-0.4, 1.4, 181)
    d = model.clamp((0.57, 0.11, 0.01), y)
    hi, lo, w, rms = model.fit_clamp(y, d)
    assert hi == pytest.approx(0.57, abs=0.02)
    assert lo == pytest.approx(0.11, abs=0.011)
    assert rms < 0.005


def pulse(t, t0, height, base):
    return base + height*np.exp(-((t - t0)/5e-9)**2)


def test_peak_above_baseline():
    t = np.linspace(0, 500e-9, 5001)
    v = pulse(t, 420e-9, 0.1275, 0.933)
    h, tp, b = model.peak_above(t, v, 400e-9, 500e-9, 350e-9, 395e-9)
    assert h == pytest.approx(0.1275, rel=1e-3)
    assert tp == pytest.approx(420e-9, abs=0.2e-9)
    assert b == pytest.approx(0.933, abs=1e-4)


def test_peak_takes_the_larger_of_two_in_either_order():
    t = np.linspace(0, 500e-9, 5001)
    a = pulse(t, 420e-9, 0.10, 0.9) + pulse(t, 460e-9, 0.05, 0.0)
    b = pulse(t, 420e-9, 0.05, 0.9) + pulse(t, 460e-9, 0.10, 0.0)
    assert model.peak_above(t, a, 400e-9, 499e-9, 350e-9, 395e-9)[1] == pytest.approx(420e-9, abs=0.2e-9)
    assert model.peak_above(t, b, 400e-9, 499e-9, 350e-9, 395e-9)[1] == pytest.approx(460e-9, abs=0.2e-9)


def test_peak_of_a_falling_pulse_is_not_a_peak():
    t = np.linspace(0, 500e-9, 5001)
    v = pulse(t, 420e-9, -0.1, 0.9)
    h, _, _ = model.peak_above(t, v, 400e-9, 500e-9, 350e-9, 395e-9)
    assert h < 0.001


def test_peak_at_the_window_end_fails():
    t = np.linspace(0, 500e-9, 5001)
    v = 0.9 + (t > 400e-9)*(t - 400e-9)*1e6
    with pytest.raises(model.BenchError):
        model.peak_above(t, v, 400e-9, 450e-9, 350e-9, 395e-9)


def test_empty_window_fails():
    t = np.linspace(0, 300e-9, 301)
    with pytest.raises(model.BenchError):
        model.peak_above(t, t*0, 400e-9, 500e-9, 350e-9, 395e-9)


def test_table_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e-9 0.5\n 2e-9 0.6\n")
    assert model.read_table(good, 2).shape == (2, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e-9 0.5\n 2e-9 nan-ish\n")
    with pytest.raises(model.BenchError):
        model.read_table(garbled, 2)
    with pytest.raises(model.BenchError):
        model.read_table(good, 3)
    with pytest.raises(model.BenchError):
        model.read_table(tmp_path / "missing.txt", 2)


def test_ramp_transfer_maps_time_to_current(tmp_path):
    ramp = tmp_path / "ramp.txt"
    t = np.linspace(0, 41e-6, 411)
    ramp.write_text("\n".join(f"{x:.6e} {0.9 + 0.5*max(x - 1e-6, 0)/40e-6:.6e}" for x in t))
    d = model.ramp_transfer(ramp, 2e-6, 40e-6)
    assert d[0, 0] == pytest.approx(0, abs=1e-12)
    assert d[-1, 0] == pytest.approx(2e-6)
    assert np.interp(1e-6, d[:, 0], d[:, 1]) == pytest.approx(1.15, abs=1e-3)
    down = model.ramp_transfer(ramp, -0.5e-6, 40e-6)
    assert down[-1, 0] == pytest.approx(-0.5e-6)


def test_log_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trimmed code 3 ok 1\noperating point: out 0.9328\n")
    assert model.log_values(log, "trimmed code", 2, "ok") == [3.0, 1.0]
    assert model.log_values(log, "operating point: out", 1) == [0.9328]
    with pytest.raises(model.BenchError):
        model.log_values(log, "no such line", 1)
    log.write_text("trimmed code three ok 1\n")
    with pytest.raises(model.BenchError):
        model.log_values(log, "trimmed code", 2, "ok")


def test_code_bits():
    assert model.code_bits(1) == (1, 0, 0)
    assert model.code_bits(4) == (0, 0, 1)
    assert model.code_bits(6) == (0, 1, 1)
