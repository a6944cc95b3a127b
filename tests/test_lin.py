"""The lin bench's linearity and small-charge gain on a stand-in whose peaks are known."""
from pathlib import Path

import numpy as np
import pytest

from ngspice_run import bench_on_stand_in

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/lin_standin.cir"
BENCH = ROOT / "bench/lin.sp"
CHARGES = {"s4": 4, "s05": 0.5, "s1": 1, "s2": 2, "s3": 3}

TIMING = r"(?m)^\.(?:param tq=|csparam (?:trim_tq|lin_spacing)).*$"


def measure(case=CASE, **scales):
    return bench_on_stand_in(BENCH, case, TIMING, 3, title="lin test", **scales)


def expected_nonlin(scales):
    """Largest deviation from the least-squares line through the five charges, in %."""
    q = np.array(list(CHARGES.values()))
    v = np.array([q_ * scales.get(name, 1) for name, q_ in CHARGES.items()])
    b, a = np.polyfit(q, v, 1)
    return float(np.max(np.abs(v - a - b * q) / (a + b * q)) * 100)


def test_linear_channel():
    figures = measure()
    print("linear:", figures)
    assert figures["nonlin_pct"] == pytest.approx(0, abs=0.01)
    assert figures["gain_dev_pct"] == pytest.approx(0, abs=0.01)
    assert figures["gain_dev_abs_pct"] == pytest.approx(0, abs=0.01)
    assert figures["code"] == 3


@pytest.mark.parametrize("small, large, deviation", [(1.05, 1, 5), (1, 1.05, -100 * (1 - 1 / 1.05)),
                                                     (0.9, 1, -10), (1, 0.9, 100 * (1 / 0.9 - 1))])
def test_gain_at_a_quarter_fc_against_4fc(small, large, deviation):
    figures = measure(s025=small, s4=large)
    print(f"0.25 fC x{small}, 4 fC x{large}:", figures)
    assert figures["gain_dev_pct"] == pytest.approx(deviation, abs=0.02)
    assert figures["gain_dev_abs_pct"] == pytest.approx(abs(deviation), abs=0.02)


def test_quarter_fc_stays_out_of_the_fit():
    figures = measure(s025=1.2)
    assert figures["nonlin_pct"] == pytest.approx(0, abs=0.01)
    assert figures["gain_dev_pct"] == pytest.approx(20, abs=0.02)


@pytest.mark.parametrize("scales", [{"s05": 1.06, "s3": 0.98}, {"s05": 0.98, "s3": 1.06}])
def test_worst_point_of_the_fit(scales):
    figures = measure(**scales)
    assert figures["nonlin_pct"] == pytest.approx(expected_nonlin(scales), abs=0.02)


def test_missing_output_fails(tmp_path):
    broken = tmp_path / "lin_standin.cir"
    broken.write_text(CASE.read_text().replace("vout out 0", "vout outx 0").replace("rout out 0", "rout outx 0"))
    with pytest.raises(RuntimeError):
        measure(broken)


def test_lost_quarter_fc_pulse_reads_as_a_full_miss(tmp_path):
    flat = tmp_path / "lin_standin.cir"
    flat.write_text(CASE.read_text().replace("{b0+0.25*g*s025}", "{b0}"))
    figures = measure(flat)
    assert figures["gain_dev_pct"] == pytest.approx(-100, abs=0.01)
    assert figures["gain_dev_abs_pct"] == pytest.approx(100, abs=0.01)
