"""Run a small ngspice deck in a temporary folder and read its `name = number` lines."""
import re
import subprocess
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def control_block(deck):
    """The .control ... .endc block of a bench deck, as text."""
    text = Path(deck).read_text()
    match = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    if not match:
        raise ValueError(f"{deck} has no .control block")
    return match.group(0)


def run(text, timeout=120):
    """Run the deck text; return (figures, log). Raises on an ngspice error or time-out."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "deck.sp")
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", log):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def bench_on_stand_in(bench, case, timing, count, includes=("levels.inc",), trim_code=3, title="stand-in", **moves):
    """Run a bench's .control block on a stand-in channel; return its figures.

    The trim search (tested on its own in test_trim.py) stands as a chosen code. `timing` is a
    regular expression for the bench's own charge-time lines, of which `count` must be found;
    each name in `includes` is taken from bench/ by its full path.
    """
    bench, case = Path(bench), Path(case)
    lines = re.findall(timing, bench.read_text())
    if len(lines) != count:
        raise ValueError("the bench's timing lines are not where the test expects them")
    block = control_block(bench)
    swaps = [(".include trim.inc", f"let trim_vc = 1.5\nlet trim_code = {trim_code}\n")]
    swaps += [(f".include {name}", f".include {bench.parent / name}") for name in includes]
    for include, text in swaps:
        if include not in block:
            raise ValueError(f"the bench no longer has '{include}' where the test expects it")
        block = block.replace(include, text)
    params = ".param " + " ".join(f"{k}={v}" for k, v in moves.items()) if moves else ""
    deck = f"{title}\n" + "\n".join(lines) + "\n" + case.read_text() + "\n" + params + "\n" + block + "\n.end\n"
    figures, _ = run(deck)
    return figures
