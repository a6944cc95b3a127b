"""bench/trim.inc on a stand-in whose peaking time per code is known from a sweep of all 8 codes."""
from pathlib import Path

import pytest

from ngspice_run import run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/trim_standin.cir"
TRIM = ROOT / "bench/trim.inc"


def circuit(direction, step, vdd=1.6, temp=85):
    text = CASE.read_text().replace("STEP", step)
    return f"trim test\n.temp {temp}\n.param vdd={vdd} dir={direction}\n{text}\n"


def sweep(direction, step):
    """t_p of every code at 27 C and 1.5 V, by brute force: the known answer."""
    lines = ["let tp = vector(8)", "let k = 0", "while k lt 8",
             "  let b = k - 2*floor(k/2)", "  alterparam tb0 = $&b",
             "  let b = floor(k/2) - 2*floor(k/4)", "  alterparam tb1 = $&b",
             "  let b = floor(k/4)", "  alterparam tb2 = $&b",
             "  reset", "  tran 50p 140n", "  meas tran tpk max_at v(n2) from=100n to=140n",
             "  let tp[k] = (tpk - 100n)*1e9", "  destroy $curplot", "  let k = k + 1", "end",
             "let i = 0", "while i lt 8", "  let v = tp[i]", '  echo "tp$&i = $&v"', "  let i = i + 1", "end"]
    figures, _ = run(circuit(direction, step, 1.5, 27) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return [figures[f"tp{i}"] for i in range(8)]


def trimmed(direction, step, trim=TRIM):
    body = trim.read_text()
    after = ["op", "let vs = v(vdd)", 'echo "vdd_after = $&vs"', "let ts = v(tsense)", 'echo "tsense_after = $&ts"',
             'echo "code = $&trim_code"', 'echo "runs = $&trim_runs"', 'echo "ok = $&trim_ok"']
    deck = circuit(direction, step) + '.control\nset trim_out = "v(n2)"\n' + body + "\n" + "\n".join(after) + "\n.endc\n.end\n"
    figures, _ = run(deck)
    return figures


@pytest.mark.parametrize("direction", [1, -1])
def test_code_nearest_20ns_in_both_directions(direction):
    tp = sweep(direction, "3n")
    assert min(tp) < 20 < max(tp)
    nearest = min(range(8), key=lambda k: abs(tp[k] - 20))
    figures = trimmed(direction, "3n")
    assert figures["code"] == nearest
    assert figures["ok"] == 1
    assert figures["runs"] <= 4


def test_target_beyond_the_range_takes_the_end_code():
    tp = sweep(1, "0.2n")  # every code's t_p below 20 ns: the slowest code is the answer
    assert max(tp) < 20
    assert trimmed(1, "0.2n")["code"] == max(range(8), key=lambda k: tp[k])


def test_corner_supply_and_temperature_come_back():
    figures = trimmed(1, "3n")
    assert figures["vdd_after"] == pytest.approx(1.6, abs=1e-9)
    # rhot = 1k * (1 + 0.01 * (85 - 27)) against 1k: the divider reads 1.6 / 2.58
    assert figures["tsense_after"] == pytest.approx(1.6 / 2.58, rel=1e-3)


def test_missing_search_input_fails(tmp_path):
    broken = tmp_path / "trim.inc"
    broken.write_text(TRIM.read_text().replace("trim_tq", "trim_tq_missing"))
    with pytest.raises(RuntimeError):
        trimmed(1, "3n", broken)
