"""The array's power and wake benches' measurements on stand-ins whose answers are known."""
from pathlib import Path

import pytest

from ngspice_run import control_block, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# The trim search is tested on its own (test_trim.py); here it stands as a chosen code.
TRIMMED = "let trim_vc = 1.5\nlet trim_code = 3\n"


def deck(bench, case, params):
    block = control_block(ROOT / "bench" / bench)
    if ".include trim.inc" not in block:
        raise ValueError(f"{bench} no longer includes the trim search where the test expects it")
    block = block.replace(".include trim.inc", TRIMMED)
    return f"{bench} test\n.param {params}\n" + case.read_text() + "\n" + block + "\n.end\n"


def wake(t1, t2, t3, t4, case=CASES / "array_wake_standin.cir"):
    params = f"t1={t1}u t2={t2}u t3={t3}u t4={t4}u tq2=7u\n.csparam trim_tq=100n\n.csparam wake_tq={{tq2}}"
    figures, _ = run(deck("array_wake.sp", case, params))
    return figures


def power(rl, di=0, case=CASES / "array_power_standin.cir"):
    figures, _ = run(deck("array_power.sp", case, f"rl={rl} di={di}\n.csparam trim_tq=100n"))
    return figures


def test_wake_per_channel_and_core():
    figures = wake(0.8, 1.1, 0.5, 0.9)
    assert figures["wake_ch1_us"] == pytest.approx(0.8, abs=0.005)
    assert figures["wake_ch2_us"] == pytest.approx(1.1, abs=0.005)
    assert figures["wake_ch3_us"] == pytest.approx(0.5, abs=0.005)
    assert figures["wake_us"] == pytest.approx(1.1, abs=0.005)
    # each stage ramps linearly to its level: it enters its band a band's width early
    assert figures["st_core_us"] == pytest.approx(0.3 * (1 - 5e-3 / 0.437), abs=0.005)
    assert figures["st_vcas_us"] == pytest.approx(0.4 * (1 - 5e-3 / 1.13), abs=0.005)
    assert figures["st_in_us"] == pytest.approx(0.5 * (1 - 1e-3 / 0.226), abs=0.005)
    assert figures["st_vo_us"] == pytest.approx(0.6 * (1 - 0.2e-3 / 0.046), abs=0.005)
    assert figures["st_sh_us"] == pytest.approx(0.7 * (1 - 1e-3 / 0.18), abs=0.005)
    assert figures["ipd_ua"] == pytest.approx(1, rel=1e-3)
    assert figures["code"] == 3


@pytest.mark.parametrize("order", [(1.4, 0.6, 0.6, 0.6), (0.6, 0.6, 0.6, 1.4)])
def test_wake_worst_channel_in_both_orders(order):
    assert wake(*order)["wake_us"] == pytest.approx(1.4, abs=0.005)


def test_power_per_channel():
    figures = power(1250)  # 1.5 V on 1250 Ohm: 1800 uW for four channels
    assert figures["power_uw"] == pytest.approx(1800, rel=1e-3)
    assert figures["power_per_ch_uw"] == pytest.approx(450, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["vo3_mv"] == pytest.approx(52, rel=1e-3)


def test_power_drift_shows():
    figures = power(1250, 0.12e-3)  # 1.2 mA, then 1.32 mA from 7 us
    assert figures["power_per_ch_uw"] == pytest.approx(495, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(100 * 0.06 / 1.32, rel=1e-2)


@pytest.mark.parametrize("bench, case, node", [
    ("wake", "array_wake_standin.cir", "vo3 out3"),
    ("power", "array_power_standin.cir", "vv vo"),
])
def test_missing_node_fails(tmp_path, bench, case, node):
    broken = tmp_path / case
    broken.write_text((CASES / case).read_text().replace(node, node + "x"))
    with pytest.raises(RuntimeError):
        if bench == "wake":
            wake(0.8, 1.1, 0.5, 0.9, broken)
        else:
            power(1250, case=broken)
