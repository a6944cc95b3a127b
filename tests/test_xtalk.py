"""The crosstalk bench's measurement on a stand-in whose pulses are known."""
import re
from pathlib import Path

import pytest

from ngspice_run import control_block, run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/xtalk_standin.cir"
BENCH = ROOT / "bench/xtalk.sp"

QUIET = {"h1_4": 0, "h3_4": 0, "h4_4": 0, "h1_40": 0, "h3_40": 0, "h4_40": 0,
         "h1_100": 0, "h3_100": 0, "h4_100": 0, "d1": 0, "d3": 0, "d4": 0, "m4": 0, "m40": 0, "m100": 0}


def timing():
    """The bench's own charge times, as it declares them."""
    text = BENCH.read_text()
    lines = re.findall(r"(?m)^\.(?:param tq1|csparam xt_).*$", text)
    if len(lines) != 5:
        raise ValueError("the bench's timing lines are not where the test expects them")
    return "\n".join(lines)


def measure(case=CASE, **moves):
    values = dict(QUIET, **moves)
    params = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
    deck = "xtalk test\n" + timing() + "\n" + params + "\n" + case.read_text() + "\n" + control_block(BENCH) + "\n.end\n"
    figures, _ = run(deck)
    return figures


def test_known_excursions_in_each_window():
    figures = measure(h1_4=0.3e-3, h3_4=-0.6e-3, h1_40=-9e-3, h3_40=3e-3, h4_100=12e-3, h1_100=-4.5e-3,
                      m4=0.1e-3, m40=-50e-3, m100=-90e-3)
    assert figures["peak_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["xtalk_ch1_pct"] == pytest.approx(0.2, rel=1e-2)
    assert figures["xtalk_ch3_pct"] == pytest.approx(0.4, rel=1e-2)
    assert figures["xtalk_pct"] == pytest.approx(0.4, rel=1e-2)
    assert figures["xtalk40_pct"] == pytest.approx(6, rel=1e-2)
    assert figures["xtalk40_ch3_pct"] == pytest.approx(2, rel=1e-2)
    assert figures["xtalk100_pct"] == pytest.approx(8, rel=1e-2)
    assert figures["xtalk100_ch1_pct"] == pytest.approx(3, rel=1e-2)
    assert figures["vcas_mv"] == pytest.approx(0.1, rel=1e-2)
    assert figures["vcas40_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["vcas100_mv"] == pytest.approx(90, rel=1e-3)
    assert figures["rest_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("left, right", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_worst_neighbour_in_both_orders(left, right):
    figures = measure(h1_40=left, h3_40=-right)
    assert figures["xtalk40_pct"] == pytest.approx(100 * max(left, right) / 0.15, rel=1e-2)


def test_unsettled_baseline_shows():
    figures = measure(d3=-2e-3)
    assert figures["rest_mv"] == pytest.approx(2, rel=1e-2)


def test_missing_line_fails(tmp_path):
    broken = tmp_path / "standin.cir"
    broken.write_text(CASE.read_text().replace("vv vcas vss", "vv vcasx vss"))
    with pytest.raises(RuntimeError):
        measure(broken)
