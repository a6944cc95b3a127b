"""The samp bench's figures on a stand-in whose output is known."""
from pathlib import Path

import numpy as np
import pytest

from ngspice_run import bench_on_stand_in

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/samp_standin.cir"
BENCH = ROOT / "bench/samp.sp"

TIMING = r"(?m)^\.(?:param tq=|csparam ).*$"


def measure(case=CASE, **moves):
    return bench_on_stand_in(BENCH, case, TIMING, 3, title="samp test", **moves)


def nonlin(peaks):
    q = np.array([4, 0.5, 1, 2, 3])
    b, a = np.polyfit(q, peaks, 1)
    fit = a + b * q
    return np.max(np.abs(peaks - fit) / fit) * 100


def test_linear_pulses():
    figures = measure()
    print("linear:", figures)
    assert figures["tpeak_ns"] == pytest.approx(18, abs=0.1)
    assert figures["residue_pct"] == pytest.approx(1, rel=1e-2)
    assert figures["nonlin_pct"] == pytest.approx(0, abs=1e-3)
    # 1 MV/A times 10 nA over the 120 mV pulse
    assert figures["shift_pct"] == pytest.approx(10 / 120 * 100, rel=1e-3)
    assert figures["code"] == 3


def test_peak_time_and_residue_follow_the_wave():
    figures = measure(tp="22n", r="-3.6m")
    assert figures["tpeak_ns"] == pytest.approx(22, abs=0.1)
    assert figures["residue_pct"] == pytest.approx(3, rel=1e-2)


@pytest.mark.parametrize("p1, p4", [("0.0165", "0.09"), ("0.015", "0.0945")])
def test_linearity_error_either_end(p1, p4):
    figures = measure(p1=p1, p4=p4)
    expect = nonlin(np.array([0.12, float(p1), 0.03, 0.06, float(p4)]) * 1e3)
    assert figures["nonlin_pct"] == pytest.approx(expect, rel=1e-2)
    assert expect > 1


def test_shift_is_over_the_peak_at_0_nA():
    # the pulses are 10 % lower at 10 nA: a shift over that peak would read 9.26 %
    figures = measure(kg="1e7")
    assert figures["shift_pct"] == pytest.approx(10 / 120 * 100, rel=1e-3)
    assert figures["nonlin_pct"] == pytest.approx(0, abs=1e-3)


def test_shift_of_either_sign():
    assert measure(kl="-2e6")["shift_pct"] == pytest.approx(20 / 120 * 100, rel=1e-3)


def test_missing_output_fails(tmp_path):
    broken = tmp_path / "samp_standin.cir"
    broken.write_text(CASE.read_text().replace("bout out 0", "bout outx 0").replace("rout out 0", "rout outx 0"))
    with pytest.raises(RuntimeError):
        measure(broken)
