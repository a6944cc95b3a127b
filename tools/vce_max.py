#!/usr/bin/env python3
"""The largest collector-emitter voltage of every npn13G2 over a run."""

import argparse
import array
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import find_npn  # noqa: E402


class RawError(Exception):
    pass


def read_raw(path):
    """{vector name in lower case: [values]} of the first plot of an ngspice rawfile."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    data = path.read_bytes()
    header, names, points, flags, at, count = {}, [], None, "real", 0, 0
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise RawError(f"{path}: the header ends before its data")
        line = data[at:end].decode("latin-1").rstrip("\r")
        at = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key in ("no. variables", "no. points"):
            if not value.strip().isdigit():
                raise RawError(f"{path}: '{line}' is not a count")
            if key == "no. variables":
                count = int(value)
            else:
                points = int(value)
        elif key == "variables":
            if count <= 0:
                raise RawError(f"{path}: 'Variables:' before a count of them")
            for _ in range(count):
                end = data.find(b"\n", at)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                words = data[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            header["kind"] = key
            break
        elif not line.strip() and at >= len(data):
            raise RawError(f"{path}: no data")
    if not names or points is None:
        raise RawError(f"{path}: not an ngspice rawfile (no variables or points)")
    if "complex" in flags:
        raise RawError(f"{path}: complex data; a transient is real")
    columns = [[] for _ in names]
    if header["kind"] == "binary":
        values = array.array("d")
        need = points * len(names) * 8
        if len(data) - at < need:
            raise RawError(f"{path}: {len(data) - at} bytes of data where {need} are needed")
        values.frombytes(data[at:at + need])
        if sys.byteorder != "little":
            values.byteswap()
        for index, value in enumerate(values):
            columns[index % len(names)].append(value)
    else:
        words = data[at:].decode("latin-1").split()
        step = len(names) + 1
        if len(words) < points * step:
            raise RawError(f"{path}: {len(words)} numbers where {points * step} are needed")
        try:
            for point in range(points):
                row = words[point * step:(point + 1) * step]
                if int(row[0]) != point:
                    raise RawError(f"{path}: point {point} is out of order")
                for index, word in enumerate(row[1:]):
                    columns[index].append(float(word.split(",")[0]))
        except ValueError as error:
            raise RawError(f"{path}: a garbled number ({error})") from None
    return dict(zip(names, columns))


def worst(devices, vectors, start=0.0):
    """[(largest Vce, time, path, collector, emitter)] a device, largest first."""
    if "time" not in vectors:
        raise RawError("the rawfile has no time scale")
    time = vectors["time"]
    keep = [index for index, moment in enumerate(time) if moment >= start]
    if not keep:
        raise RawError(f"no point at or after {start} s")

    def wave(node):
        if node in find_npn.GROUND:
            return [0.0] * len(time)
        name = find_npn.vector(node)
        if name not in vectors:
            raise RawError(f"the rawfile has no {name}: save every npn13G2's collector and emitter")
        return vectors[name]

    found = []
    for path, collector, emitter in devices:
        vc, ve = wave(collector), wave(emitter)
        index = max(keep, key=lambda i: vc[i] - ve[i])
        found.append((vc[index] - ve[index], time[index], path, collector, emitter))
    return sorted(found, key=lambda one: -one[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--deck", required=True)
    parser.add_argument("--raw", required=True)
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="first time (s) that counts")
    args = parser.parse_args(argv)
    try:
        found = worst(find_npn.find(args.deck), read_raw(args.raw), args.start)
    except (find_npn.NetlistError, RawError) as error:
        print(f"vce_max: {error}", file=sys.stderr)
        return 1
    vce, moment, path, collector, emitter = found[0]
    print(f"vce_max_v = {vce:.6g}")
    print(f"vce_max_at_us = {moment * 1e6:.6g}")
    print(f"worst npn13G2: {path}, collector {find_npn.vector(collector)}, emitter {find_npn.vector(emitter)}")
    for vce, moment, path, _, _ in found:
        print(f"  {path}: largest Vce {vce:.4f} V at {moment * 1e6:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
