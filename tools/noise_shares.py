#!/usr/bin/env python3
"""Noise shares by block at the shaper output."""

import argparse
import math
import re
import sys
from pathlib import Path

# Blocks by instance path; the first match wins.
PREAMP = r"\.xslice\.xpre\.([^.]+)\."
BLOCKS = [
    ("q1", None),
    ("load", None),
    ("conveyor", None),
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


CONVEYOR_NETS = {"y", "s5", "s6", "s7", "m6a", "m6b", "m6c", "m6d", "iout", "fb", "vo"}


def preamp_blocks(netlist):
    """{instance name in lower case: block} for the devices of subcircuit bamps_preamp."""
    path = Path(netlist)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    text = path.read_text(errors="replace").lower()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+bamps_preamp\b(.*?)^\.ends", text, re.S | re.M)
    if not match:
        raise NoiseError(f"{path}: no subcircuit bamps_preamp")
    # Sort by nets: an extracted preamplifier names its devices X0, X1 and so on.
    blocks = {}
    for line in match.group(1).splitlines()[1:]:
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        name, model = fields[0], next((f for f in fields[1:] if "=" not in f and f in
                                       ("sg13_hv_pmos", "sg13_hv_nmos", "npn13g2", "rppd", "cap_cmim")), None)
        if model is None:
            continue
        nodes = fields[1:fields.index(model)]
        if model == "npn13g2" and nodes[1] == "in":
            blocks[name] = "q1"
        elif model == "npn13g2" and nodes[0] == "gn":
            blocks[name] = "load"
        elif model == "sg13_hv_pmos" and "gn" in (nodes[0], nodes[2]) and nodes[1] == "vbpf":
            blocks[name] = "load"
        elif CONVEYOR_NETS & set(nodes):
            blocks[name] = "conveyor"
        else:
            blocks[name] = OTHER
    if "q1" not in blocks.values():
        raise NoiseError(f"{path}: no npn13G2 with its base on in in bamps_preamp")
    return blocks


def block_of(device, preamp):
    match = re.search(PREAMP, device)
    if match:
        return preamp.get(match.group(1), OTHER)
    for block, pattern in BLOCKS:
        if pattern and re.search(pattern, device):
            return block
    return OTHER


def shares(vectors, preamp):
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

    # Sum only the sources. A name that prefixes another is a device's total, which the kit's
    # OSDI devices fill with an input-referred figure.
    power = {}
    for name, value in output:
        if name == "onoise_total" or name in prefixes:
            continue
        device = name[len("onoise_total_"):]
        block = block_of(device, preamp)
        power[block] = power.get(block, 0.0) + value * value
    if not power:
        raise NoiseError("no per-source vectors onoise_total_<device>_<source>")
    result = {b: 100 * p / total**2 for b, p in power.items()}
    return result, 100 * sum(power.values()) / total**2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)
    try:
        result, total = shares(read_ascii_raw(args.raw), preamp_blocks(args.netlist))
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
