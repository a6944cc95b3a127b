"""The stab bench's loop-gain arithmetic (Tian's injection) on a loop with a known answer."""
import cmath
import math
from pathlib import Path

import pytest

from ngspice_run import control_block, run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/tian_known_loop.cir"
BENCH = ROOT / "bench/stab.sp"


def known_loop(f, gm=10e-3, ro=10e3, rf=20e3, rin=5e3, co=1e-12, cin=2e-12):
    s = 2j * math.pi * f
    zin = 1 / (1 / rin + s * cin)
    zout = 1 / (1 / ro + s * co + 1 / (rf + zin))
    return gm * zout * zin / (rf + zin)


def known_margin():
    lo, hi = 1e3, 1e10
    for _ in range(200):  # |T| falls monotonically here: bisect for |T| = 1
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(known_loop(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(known_loop(lo))), lo


def deck(circuit):
    # the bench's loop-gain arithmetic: its .control block up to the transient step that follows
    block = control_block(BENCH).split("* The closed loop's step")[0]
    return "known loop\n" + circuit + "\n" + block + "\n.endc\n.end\n"


def test_known_margin_and_crossing():
    figures, _ = run(deck(CASE.read_text()))
    pm, fu = known_margin()
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["fu_mhz"] == pytest.approx(fu / 1e6, rel=0.01)
    assert figures["t0_db"] == pytest.approx(20 * math.log10(abs(known_loop(1e3))), abs=0.05)


def test_missing_injection_fails():
    broken = CASE.read_text().replace("Iinj 0 fb DC 0 AC {ai}", "")
    with pytest.raises(RuntimeError):
        run(deck(broken))
