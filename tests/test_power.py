"""The power bench: its wiring against the channel's, and its block currents on a stand-in."""
import re
from pathlib import Path

import pytest

from ngspice_run import control_block, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench/power.sp"
CASE = ROOT / "tests/cases/power_standin.cir"

# The trim search is tested on its own (test_trim.py); here it stands as a chosen code.
TRIMMED = "let trim_vc = 1.5\nlet trim_code = 3\n"

# The bench's block supplies, each of which is vdd in the channel
SUPPLIES = {"vbias": "vdd", "vpb": "vdd", "vpre": "vdd", "vsh": "vdd", "vob": "vdd"}
RENAMES = {"power_slice": "bamps_slice", "power_channel": "bamps_channel"}


def subckt(text, name):
    """The element lines of one subcircuit, comments dropped, and its port list."""
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = [line.split(";")[0].split() for line in match.group(2).splitlines()]
    return match.group(1).split(), sorted(line for line in lines if line and not line[0].startswith("*"))


def as_channel(ports, lines):
    """A bench subcircuit with its block supplies joined into vdd, as the channel wires it."""
    join = lambda word: RENAMES.get(word, SUPPLIES.get(word, word))
    ports = list(dict.fromkeys(join(port) for port in ports))
    return ports, sorted(collapse([join(word) for word in line]) for line in lines)


def collapse(words):
    """An instance line with its joined supply pins as the single vdd pin they become."""
    return [word for i, word in enumerate(words) if not (word == "vdd" and i and words[i - 1] == "vdd")]


def wiring(bench_text):
    """Pairs of (bench, channel) subcircuits, the bench's joined as in the channel."""
    slice_text = (ROOT / "spice/bamps_slice.spice").read_text()
    channel_text = (ROOT / "spice/bamps_channel.spice").read_text()
    return [
        (as_channel(*subckt(bench_text, "power_slice")), subckt(slice_text, "bamps_slice")),
        (as_channel(*subckt(bench_text, "power_channel")), subckt(channel_text, "bamps_channel")),
    ]


def measure(case_text, **params):
    block = control_block(BENCH)
    if ".include trim.inc" not in block or ".include levels.inc" not in block:
        raise ValueError("the bench no longer includes the trim search and levels where the test expects them")
    block = block.replace(".include trim.inc", TRIMMED)
    block = block.replace(".include levels.inc", (ROOT / "bench/levels.inc").read_text())
    line = ".param " + " ".join(f"{k}={v}" for k, v in params.items()) if params else ""
    figures, log = run("power test\n" + case_text + "\n" + line + "\n" + block + "\n.end\n")
    return figures, log


def test_wiring_matches_the_channel():
    for bench, channel in wiring(BENCH.read_text()):
        assert bench == channel


def test_changed_wiring_shows():
    text = BENCH.read_text().replace("xsh vsh vss iout sh vbp", "xsh vsh vss iout vo vbp")
    assert any(bench != channel for bench, channel in wiring(text))


def test_known_block_currents():
    figures, _ = measure(CASE.read_text())
    assert figures["i_bias_ua"] == pytest.approx(30, rel=1e-3)
    assert figures["i_prebias_ua"] == pytest.approx(2.5, rel=1e-3)
    assert figures["i_preamp_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["i_shaper_ua"] == pytest.approx(60, rel=1e-3)
    assert figures["i_outbuf_ua"] == pytest.approx(30, rel=1e-3)
    assert figures["i_channel_ua"] == pytest.approx(272.5, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(408.75, rel=1e-3)
    assert figures["vo_mv"] == pytest.approx(47, rel=1e-3)
    assert figures["code"] == 3


def test_current_past_the_blocks_gives_no_power():
    figures, log = measure(CASE.read_text(), rx="150k")  # 10 uA that no sense source sees
    assert figures["i_channel_ua"] == pytest.approx(282.5, rel=1e-3)
    assert "power_uw" not in figures
    assert "no power figure" in log


def test_missing_sense_source_fails():
    with pytest.raises(RuntimeError):
        measure(CASE.read_text().replace("vi_shaper vdd vd_shaper 0", "rshort vdd vd_shaper 1m"))
