#!/usr/bin/env python3
"""List every npn13G2 in a SPICE netlist."""

import argparse
import re
import sys
from pathlib import Path

MODEL = "npn13g2"
NPN_PINS = 3  # collector, base, emitter; the substrate pin follows
GROUND = {"0", "gnd", "gnd!"}


class NetlistError(Exception):
    pass


def _logical_lines(path, seen=()):
    """(file, line number, text) of each card, includes read in, continuations joined, comments gone."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    if path.resolve() in seen:
        raise NetlistError(f"{path}: includes itself")
    cards = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if line.lower().startswith(("**.subckt", "**.ends")):
            line = line[1:].lstrip("*")
            line = "." + line.lstrip(".")
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s(;|\$\s).*$|^(;|\$\s).*$", "", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1], cards[-1][2] + " " + line[1:].strip())
        else:
            cards.append((path, number, line))
    control = False
    for where, number, line in cards:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise NetlistError(f"{where}:{number}: .include names no file")
            other = Path(name) if Path(name).is_absolute() else where.parent / name
            yield from _logical_lines(other, (*seen, path.resolve()))
        elif word in (".end", ".lib", ".endl"):
            continue
        else:
            yield where, number, line


def _instance(where, number, line):
    """(name, nodes, model) of an X-line; parameters (k=v and after params:) dropped."""
    text = re.split(r"(?i)\sparams:", line)[0]
    text = re.sub(r"\s*=\s*", "=", text)
    words = [word for word in text.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"{where}:{number}: '{line}': an instance needs a name, nodes and a model")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def parse(deck):
    """{subcircuit: (ports, instances)} with '' for the top level; instances are (name, nodes, model, where)."""
    cells, stack, globals_ = {"": ([], [])}, [""], set(GROUND)
    for where, number, line in _logical_lines(deck):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}:{number}: '{line}': .subckt needs a name")
            ports = [word.lower() for word in re.split(r"(?i)\sparams:", line)[0].split()[2:] if "=" not in word]
            cells[words[1].lower()] = (ports, [])
            stack.append(words[1].lower())
        elif first == ".ends":
            if len(stack) == 1:
                raise NetlistError(f"{where}:{number}: .ends with no .subckt")
            stack.pop()
        elif first == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif first[0] == "x":
            name, nodes, model = _instance(where, number, line)
            cells[stack[-1]][1].append((name, nodes, model, f"{where}:{number}"))
    if len(stack) > 1:
        raise NetlistError(f"{deck}: .subckt {stack[-1]} has no .ends")
    return cells, globals_


def find(deck):
    """[(path, collector node, emitter node)] of every npn13G2 reached from the top level."""
    cells, globals_ = parse(deck)
    found = []

    def walk(cell, prefix, outer, chain):
        for name, nodes, model, where in cells[cell][1]:
            mapped = [n if n in globals_ else outer.get(n, prefix + n) for n in nodes]
            if model == MODEL:
                if len(nodes) < NPN_PINS:
                    raise NetlistError(f"{where}: {name}: an npn13G2 needs collector, base and emitter")
                found.append((prefix + name, mapped[0], mapped[2]))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{where}: {name}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
                if model in chain:
                    raise NetlistError(f"{where}: {name}: {model} instantiates itself")
                walk(model, f"{prefix}{name}.", dict(zip(ports, mapped)), (*chain, model))

    walk("", "", {}, ())
    if not found:
        raise NetlistError(f"{deck}: no npn13G2 in the netlist")
    return found


def vector(node):
    return "0" if node in GROUND else f"v({node})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--save", action="store_true", help="print .save lines")
    args = parser.parse_args(argv)
    try:
        devices = find(args.deck)
    except NetlistError as error:
        print(f"find_npn: {error}", file=sys.stderr)
        return 1
    for path, collector, emitter in devices:
        if args.save:
            print(".save " + " ".join(vector(node) for node in (collector, emitter) if node not in GROUND))
        else:
            print(f"{path} {vector(collector)} {vector(emitter)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
