"""The sign bench's excursion and recovery on a stand-in whose output is known."""
from pathlib import Path

import pytest

from ngspice_run import bench_on_stand_in

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/sign_standin.cir"
BENCH = ROOT / "bench/sign.sp"

TIMING = r"(?m)^\.(?:param tq=|csparam (?:trim_tq|sg_)).*$"


def measure(case=CASE, **moves):
    return bench_on_stand_in(BENCH, case, TIMING, 6, includes=("recover.inc", "levels.inc"),
                             trim_code=5, title="sign test", **moves)


def test_quiet_return():
    figures = measure()
    print("quiet:", figures)
    assert figures["peak_mv"] == pytest.approx(120, rel=1e-3)
    assert figures["exc4_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["exc40_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["vo_min_mv"] == pytest.approx(48, rel=1e-3)
    assert figures["code"] == 5
    # 30 mV under a 1.2 mV band: the band is left at 20 + 30*(28.8/30) ns on the way up
    assert figures["rec4_us"] == pytest.approx(0.0588, abs=0.002)


def test_known_false_pulse_and_its_recovery():
    figures = measure(e4="18m", r4="200n", e40="6m", r40="500n")
    print("false pulse:", figures)
    assert figures["exc4_pct"] == pytest.approx(15, rel=1e-2)
    assert figures["exc40_pct"] == pytest.approx(5, rel=1e-2)
    # 18 mV decays to the 1.2 mV band at 60 ns + 200 ns*(16.8/18) after the charge
    assert figures["rec4_us"] == pytest.approx(0.06 + 0.2 * 16.8 / 18, abs=0.002)
    assert figures["rec40_us"] == pytest.approx(0.06 + 0.5 * 4.8 / 6, abs=0.002)


@pytest.mark.parametrize("first, second", [("9m", "3m"), ("3m", "9m")])
def test_each_window_keeps_its_own_excursion(first, second):
    figures = measure(e4=first, e40=second)
    assert figures["exc4_pct"] == pytest.approx(float(first[:-1]) / 1.2, rel=1e-2)
    assert figures["exc40_pct"] == pytest.approx(float(second[:-1]) / 1.2, rel=1e-2)


def test_baseline_still_moved_counts_the_whole_window():
    figures = measure(s4="3m")
    # the window runs from 1.25 ns before the 4 fC charge to 60 ns before the 40 fC one
    window = (3.0 - 0.06) - (1.5 - 0.00125)
    assert figures["rec4_us"] == pytest.approx(window, abs=0.002)


def test_test_step_edge():
    figures = measure(ep="2.4m")
    assert figures["excp_pct"] == pytest.approx(2, rel=1e-2)


def test_missing_output_fails(tmp_path):
    broken = tmp_path / "sign_standin.cir"
    broken.write_text(CASE.read_text().replace("vout out 0", "vout outx 0").replace("rout out 0", "rout outx 0"))
    with pytest.raises(RuntimeError):
        measure(broken)
