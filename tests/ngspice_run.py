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
