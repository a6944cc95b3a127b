"""Tests of tools/noise_shares.py on the hand-written rawfiles in tests/cases/noise_*.rawtxt.

In noise_known.rawtxt the sources add as powers (in 1e-12 V^2) to: Q1 25 (ic 9, ib 16), shaper
44 + 25 (a duplicated flicker name 4 + 4, idid 36, and an r3_cmc source whose name holds
spaces 25), bias 5, sensor 1; onoise_total^2 = 100. The preamp's devices are sorted by their
nets in the hand-written netlists noise_cells*.spice. The device totals 7e-3 and 9e-3 stand for
the input-referred figures of OSDI devices and must be left out.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import noise_shares  # noqa: E402


def run(raw, netlist=CASES / "noise_cells.spice"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "noise_shares.py"), "--raw", str(raw),
                           "--netlist", str(netlist)], capture_output=True, text=True)


def figures(text):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in text.splitlines() if "=" in l)}


@pytest.mark.parametrize("case", ["noise_known.rawtxt", "noise_known_rev.rawtxt"])
def test_known_shares_in_both_orders(case):
    done = run(CASES / case)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["share_q1_pct"] == pytest.approx(25, abs=0.01)
    assert got["share_shaper_pct"] == pytest.approx(69, abs=0.01)
    assert got["share_bias_pct"] == pytest.approx(5, abs=0.01)
    assert got["share_sensor_pct"] == pytest.approx(1, abs=0.01)
    assert got["share_load_pct"] == 0
    assert got["share_sum_pct"] == pytest.approx(100, abs=0.01)


def test_duplicate_source_names_both_count():
    preamp = noise_shares.preamp_blocks(CASES / "noise_cells.spice")
    result, total = noise_shares.shares(noise_shares.read_ascii_raw(CASES / "noise_known.rawtxt"), preamp)
    # one flicker dropped would leave 65 %
    assert result["shaper"] == pytest.approx(69, abs=0.01)
    assert total == pytest.approx(100, abs=0.01)


def test_device_totals_are_not_summed():
    vectors = noise_shares.read_ascii_raw(CASES / "noise_known.rawtxt")
    names = [n for n, _ in vectors]
    assert "v(onoise_total_n.xch.xslice.xsh.xr2.nr1_body thermal noise)" in names
    result, _ = noise_shares.shares(vectors, noise_shares.preamp_blocks(CASES / "noise_cells.spice"))
    assert max(result.values()) < 100


def test_sources_short_of_the_total_fail():
    done = run(CASES / "noise_short.rawtxt")
    assert done.returncode == 1
    assert "add up to 25.000 %" in done.stderr


def test_garbled_value_fails():
    done = run(CASES / "noise_garbled.rawtxt")
    assert done.returncode == 1
    assert "garbled" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.raw")
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_file_without_total_fails(tmp_path):
    text = (CASES / "noise_known.rawtxt").read_text().replace("v(onoise_total)\t", "v(other)\t")
    raw = tmp_path / "no_total.rawtxt"
    raw.write_text(text)
    done = run(raw)
    assert done.returncode == 1
    assert "no onoise_total" in done.stderr


@pytest.mark.parametrize("netlist", ["noise_cells.spice", "noise_cells_extracted.spice"])
def test_preamp_devices_sorted_by_their_nets(netlist):
    blocks = noise_shares.preamp_blocks(CASES / netlist)
    named = {"noise_cells.spice": ("xq1", "xq2", "xmpl", "xm5", "xrf", "xmkp"),
             "noise_cells_extracted.spice": ("xq1", "xq2", "x1", "x0", "x2", "x3")}[netlist]
    assert [blocks[n] for n in named] == ["q1", "load", "load", "conveyor", "conveyor", "other"]
    assert blocks["xq3"] == "conveyor"


def test_missing_netlist_fails(tmp_path):
    done = run(CASES / "noise_known.rawtxt", tmp_path / "none.spice")
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_netlist_without_q1_fails():
    done = run(CASES / "noise_known.rawtxt", CASES / "noise_cells_noq1.spice")
    assert done.returncode == 1
    assert "no npn13G2 with its base on in" in done.stderr


def test_netlist_without_the_preamp_fails():
    done = run(CASES / "noise_known.rawtxt", CASES / "npn_blocks.inc")
    assert done.returncode == 1
    assert "no subcircuit bamps_preamp" in done.stderr
