"""The supply-rejection bench's measurement on a stand-in whose transfer and step are known."""
import math
import re
from pathlib import Path

import pytest

from ngspice_run import control_block, run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/psrr_standin.cir"
BENCH = ROOT / "bench/psrr.sp"


def source_lines():
    """The bench's own supply, ripple source and timing lines."""
    text = BENCH.read_text()
    lines = re.findall(r"(?m)^(?:\.param (?:tstep|tq)=.*|\.csparam .*|vsup .*|vrip .*)$", text)
    if len(lines) != 6:
        raise ValueError("the bench's supply and timing lines are not where the test expects them")
    return "\n".join(lines)


def control():
    """The bench's control block with a fixed code in place of the trim search and no level prints."""
    text = control_block(BENCH)
    for line in (".include trim.inc", ".include levels.inc"):
        if line not in text:
            raise ValueError(f"the bench has no {line}")
    return text.replace(".include trim.inc", "let trim_code = 1").replace(".include levels.inc", "")


def measure(case_text=None, k=0.2):
    case_text = CASE.read_text() if case_text is None else case_text
    deck = "psrr test\n.param vdd=1.5\n" + source_lines() + "\n" + case_text + f"\n.param k={k}\n" + control() + "\n.end\n"
    figures, _ = run(deck)
    return figures


def band_pass_db(k, f, f0=10e6, q=1.0):
    x = f / f0 - f0 / f
    return 20 * math.log10(abs(k) / (1 + (q * x) ** 2) ** 0.5)


def test_known_transfer_and_pulse():
    figures = measure(k=0.2)
    assert figures["psrr_1m_db"] == pytest.approx(band_pass_db(0.2, 1e6), abs=0.05)
    assert figures["psrr_10m_db"] == pytest.approx(band_pass_db(0.2, 10e6), abs=0.05)
    assert figures["psrr_30m_db"] == pytest.approx(band_pass_db(0.2, 30e6), abs=0.05)
    assert figures["psrr_max_db"] == pytest.approx(-13.98, abs=0.05)
    assert figures["psrr_max_mhz"] == pytest.approx(10, rel=0.1)
    assert figures["peak_mv"] == pytest.approx(120, rel=1e-3)
    assert figures["code"] == 1


@pytest.mark.parametrize("k", [0.2, -0.2])
def test_step_sign_both_ways(k):
    figures = measure(k=k)
    expected = 0.5463 * k * 10
    assert figures["step_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["step_pct"] == pytest.approx(100 * abs(expected) / 120, rel=0.02)


def test_missing_output_fails():
    with pytest.raises(RuntimeError):
        measure(CASE.read_text().replace("bout out 0", "bout outx 0"))
