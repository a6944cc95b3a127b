#!/usr/bin/env python3
"""Noise shares by block at the shaper output.

    noise_shares.py --raw RAW

RAW is the integrated-noise plot of an ngspice .noise run, written as an ASCII rawfile
(`setplot noise2`, `set filetype=ascii`, `write FILE all`). Every noise source of every
device has its own vector onoise_total_<device>_<source>; those vectors add as powers to
onoise_total. Per-device vectors (onoise_total_<device>) are not summed, since for the
kit's OSDI devices they hold an input-referred figure.

Prints one line a block, `share_<block>_pct = x`, then `share_sum_pct`. Exits 1 on a
missing or garbled rawfile, one without onoise_total, or sources that do not add up to
onoise_total within 1 %.
"""

import argparse
import math
import re
import sys
from pathlib import Path

# Blocks by instance path; the first match wins.
BLOCKS = [
    ("q1", r"\.xslice\.xpre\.xq1\."),
    ("load", r"\.xslice\.xpre\.x(q2|mpl)\."),
    ("conveyor", r"\.xslice\.xpre\.x(q3|m5|m6[a-e]|m7|ms5|ms6|ms7|mps|rf|cf|mc)\."),
    ("shaper", r"\.xslice\.xsh\."),
    ("output", r"\.xslice\.xob\."),
    ("bias", r"\.xbias\.|\.xslice\.xpb\."),
    ("sensor", r"^[a-z]\.xs\."),
]
OTHER = "other"


class NoiseError(Exception):
    pass


def read_ascii_raw(path):
    """[(name, value)] of a one-point ASCII rawfile, in file order, duplicates kept."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII rawfile")
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected the one of an integrated-noise plot")
    names = []
    for line in lines[start:values_at]:
        # Names may hold spaces (the r3_cmc sources): index, name, type.
        match = re.fullmatch(r"\s*\d+\s+(.+?)\s+\S+\s*", line)
        if not match:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(match.group(1))
    values = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: garbled value {line!r}")
    if len(names) != count or len(values) != count:
        raise NoiseError(f"{path}: {count} variables announced, {len(names)} named, {len(values)} values")
    return list(zip(names, values))


def strip_vector(name):
    match = re.fullmatch(r"v\((.*)\)", name)
    return (match.group(1) if match else name).lower()


def block_of(device):
    for block, pattern in BLOCKS:
        if re.search(pattern, device):
            return block
    return OTHER


def shares(vectors):
    """{block: % of the noise power}, and the sources' sum in % of onoise_total."""
    output = [(strip_vector(n), v) for n, v in vectors]
    output = [(n, v) for n, v in output if n.startswith("onoise_total")]
    totals = [v for n, v in output if n == "onoise_total"]
    if not totals:
        raise NoiseError("no onoise_total in the rawfile")
    total = totals[0]
    if not total > 0:
        raise NoiseError(f"onoise_total is {total}")
    names = {n for n, _ in output}
    prefixes = set()
    for name in names:
        parts = name.split("_")
        for i in range(1, len(parts)):
            prefixes.add("_".join(parts[:i]))

    # Sum only leaves: a name that prefixes another is a device total.
    power = {}
    for name, value in output:
        if name == "onoise_total" or name in prefixes:
            continue
        device = name[len("onoise_total_"):]
        block = block_of(device)
        power[block] = power.get(block, 0.0) + value * value
    if not power:
        raise NoiseError("no per-source vectors onoise_total_<device>_<source>")
    result = {b: 100 * p / total**2 for b, p in power.items()}
    return result, 100 * sum(power.values()) / total**2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True)
    args = parser.parse_args(argv)
    try:
        result, total = shares(read_ascii_raw(args.raw))
    except NoiseError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for block, _ in BLOCKS + [(OTHER, None)]:
        print(f"share_{block}_pct = {result.get(block, 0.0):.4g}")
    print(f"share_sum_pct = {total:.6g}")
    if abs(total - 100) > 1:
        print(f"noise_shares: the sources add up to {total:.3f} % of onoise_total", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
