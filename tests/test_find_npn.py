"""Tests of tools/find_npn.py and tools/vce_max.py on the inputs in tests/cases/.

The *.rawtxt cases are ngspice ASCII raw files of five time points written by hand for these
tests, not simulation output.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import find_npn  # noqa: E402
import vce_max  # noqa: E402

# The three devices of npn_two_level.sp, with ngspice's paths and node vectors.
KNOWN = {
    ("xq0", "vdd", "0"),
    ("xdut.xq1", "xdut.c1", "0"),
    ("xdut.xin.xq2", "out", "xdut.xin.qe"),
}


def run(tool, *args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / tool), *map(str, args)],
                          capture_output=True, text=True, cwd=CASES)


@pytest.mark.parametrize("deck", ["npn_two_level.sp", "npn_two_level_rev.sp"])
def test_finds_exactly_the_three(deck):
    found = find_npn.find(CASES / deck)
    assert set(found) == KNOWN
    assert len(found) == 3


def test_command_prints_collector_and_emitter_vectors():
    done = run("find_npn.py", "npn_two_level.sp")
    assert done.returncode == 0, done.stderr
    lines = set(done.stdout.split("\n")) - {""}
    assert lines == {"xq0 v(vdd) 0", "xdut.xq1 v(xdut.c1) 0", "xdut.xin.xq2 v(out) v(xdut.xin.qe)"}


def test_save_lines():
    done = run("find_npn.py", "--save", "npn_two_level_rev.sp")
    assert done.returncode == 0, done.stderr
    assert set(done.stdout.split("\n")) - {""} == {".save v(vdd)", ".save v(xdut.c1)", ".save v(out) v(xdut.xin.qe)"}


@pytest.mark.parametrize("deck, says", [
    ("npn_no_such_deck.sp", "no such file"),
    ("npn_missing_include.sp", "no such file"),
    ("npn_garbled.sp", "needs collector, base and emitter"),
    ("npn_wrong_ports.sp", "which has 4 ports"),
    ("npn_none.sp", "no npn13G2"),
])
def test_fails_clearly(deck, says):
    done = run("find_npn.py", deck)
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("raw, device, time", [
    ("vce_q1_worst.rawtxt", "xa.xq1", 2e-6),
    ("vce_q2_worst.rawtxt", "xq2", 2e-6),
])
def test_vce_max_picks_the_worst_in_either_order(raw, device, time):
    found = vce_max.worst(find_npn.find(CASES / "vce_two.sp"), vce_max.read_raw(CASES / raw))
    vce, moment, path, _, _ = found[0]
    # 1.20 V exactly: a swapped collector and emitter reads 0.30 V, a factor of 2 0.6 or 2.4 V
    assert vce == pytest.approx(1.20, abs=1e-9)
    assert path == device
    assert moment == pytest.approx(time)
    assert found[1][0] == pytest.approx(0.90, abs=1e-9)


def test_vce_max_command():
    done = run("vce_max.py", "--deck", "vce_two.sp", "--raw", "vce_q2_worst.rawtxt")
    assert done.returncode == 0, done.stderr
    assert "vce_max_v = 1.2\n" in done.stdout
    assert "worst npn13G2: xq2, collector v(c2), emitter v(e2)" in done.stdout


def test_vce_max_from_a_later_time():
    found = vce_max.worst(find_npn.find(CASES / "vce_two.sp"), vce_max.read_raw(CASES / "vce_q1_worst.rawtxt"), 2.5e-6)
    assert found[0][2] == "xq2" and found[0][0] == pytest.approx(0.90) and found[0][1] == pytest.approx(3e-6)


@pytest.mark.parametrize("raw, says", [
    ("vce_garbled.rawtxt", "garbled number"),
    ("vce_no_such.rawtxt", "no such file"),
    ("npn_none.sp", "the header ends before its data"),
])
def test_vce_max_fails_on_bad_input(raw, says):
    done = run("vce_max.py", "--deck", "vce_two.sp", "--raw", raw)
    assert done.returncode != 0
    assert says in done.stderr


def test_vce_max_fails_when_a_node_is_not_saved():
    done = run("vce_max.py", "--deck", "npn_two_level.sp", "--raw", "vce_q1_worst.rawtxt")
    assert done.returncode != 0
    assert "has no v(" in done.stderr


def test_vce_max_reads_binary_raw(tmp_path):
    text = (CASES / "vce_q1_worst.rawtxt").read_text()
    head, _, values = text.partition("Values:\n")
    numbers = [float(word) for i, word in enumerate(values.split()) if i % 7]
    import array
    binary = tmp_path / "q1.raw"
    binary.write_bytes((head + "Binary:\n").encode() + array.array("d", numbers).tobytes())
    found = vce_max.worst(find_npn.find(CASES / "vce_two.sp"), vce_max.read_raw(binary))
    assert found[0][2] == "xa.xq1" and found[0][0] == pytest.approx(1.20)
