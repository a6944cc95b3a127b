#!/usr/bin/env python3
"""Draw an xschem schematic and symbol from one hand-written SPICE subcircuit.

Used once per leaf cell to lay out its first schematic: every device of the
subcircuit becomes an instance of the kit's symbol, every pin gets a net label,
and the comment after ';' on a device line becomes a text beside it (the reason
for its size). After that the .sch in xschem/ is the source and is edited there.

    python3 tools/sp2sch.py CELL.spice xschem/      # writes CELL.sch and CELL.sym

Devices understood: sg13_hv_nmos, sg13_hv_pmos (D G S B), npn13G2 (C B E S),
rppd and rhigh (P M, body), cap_cmim (top, bottom), cparasitic (cap_cpara).
"""
import re
import sys
from pathlib import Path

SYMS = {  # model: (symbol, pin names in the SPICE order, pin offsets from the origin)
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["D", "G", "S", "B"], [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["D", "G", "S", "B"], [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "npn13G2": ("sg13g2_pr/npn13G2.sym", ["C", "B", "E", "S"], [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"], [(0, -30), (0, 30)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", ["P", "M"], [(0, -30), (0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"], [(0, -30), (0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", ["c0", "c1"], [(0, -30), (0, 30)]),
}
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def parse(text):
    lines, joined = [], ""
    for raw in text.splitlines():
        if raw.startswith("+"):
            joined += " " + raw[1:].strip()
            continue
        if joined:
            lines.append(joined)
        joined = raw.rstrip()
    if joined:
        lines.append(joined)
    head = next((l for l in lines if l.lower().startswith(".subckt")), None)
    if head is None:
        raise SystemExit("sp2sch: no .subckt line")
    words = head.split()
    cell, ports = words[1], words[2:]
    devices, notes = [], []
    for line in lines:
        if line.startswith("*") and not line.startswith("**"):
            notes.append(line[1:].strip())
            continue
        if not line[:1].upper() == "X":
            continue
        body, _, reason = line.partition(";")
        w = body.split()
        model = next((x for x in w[1:] if x in SYMS), None)
        if model is None:
            raise SystemExit(f"sp2sch: unknown device in: {line}")
        i = w.index(model)
        nets, params = w[1:i], w[i + 1:]
        devices.append((w[0], model, nets, params, reason.strip()))
    return cell, ports, devices, notes


def main(src, out):
    cell, ports, devices, notes = parse(Path(src).read_text())
    out = Path(out)
    s = [HEADER]
    y0 = -200
    for k, note in enumerate(notes):
        s.append(f"T {{{note}}} -400 {y0 - 40 * (len(notes) - k)} 0 0 0.3 0.3 {{}}\n")
    for k, p in enumerate(ports):
        s.append(f"C {{iopin.sym}} -400 {k * 40} 0 1 {{name=p{k + 1} lab={p}}}\n")
    cols = 4
    for k, (name, model, nets, params, reason) in enumerate(devices):
        sym, pins, offs = SYMS[model]
        x, y = (k % cols) * 700, (k // cols) * 260
        attrs = [f"name={name[1:]}", f"model={model}", "spiceprefix=X"]
        if model in ("rppd", "rhigh"):
            if len(nets) != 3:
                raise SystemExit(f"sp2sch: {name} needs P M body")
            attrs.append(f"body={nets[2]}")
            nets = nets[:2]
        if len(nets) != len(pins):
            raise SystemExit(f"sp2sch: {name} has {len(nets)} nets, its symbol {len(pins)}")
        kv = dict(p.split("=", 1) for p in params)
        if model == "cparasitic":
            kv = {"C": kv.get("C", kv.get("c", "1f"))}
        attrs += [f"{a}={b}" for a, b in kv.items()]
        if model == "npn13G2" and "selft" in kv:  # the kit's symbol netlists Nx only
            attrs.append('format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"')
        s.append(f"C {{{sym}}} {x} {y} 0 0 {{{' '.join(attrs)}}}\n")
        for pin, (dx, dy), net in zip(pins, offs, nets):
            flip = 1 if dx >= 0 else 0
            s.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{name[1:]}_{pin} lab={net}}}\n")
        if reason:
            s.append(f"T {{{name[1:]}: {reason}}} {x + 90} {y - 20} 0 0 0.2 0.2 {{}}\n")
    (out / f"{cell}.sch").write_text("".join(s))
    h = 20 * (len(ports) + 1)
    sym = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'),
           f"B 4 -60 {-h // 2} 60 {h // 2} {{}}\n", f"T {{@symname}} -50 {-h // 2 - 20} 0 0 0.2 0.2 {{}}\n"]
    for k, p in enumerate(ports):
        yy = -h // 2 + 20 * (k + 1)
        sym.append(f"B 5 -62.5 {yy - 2.5} -57.5 {yy + 2.5} {{name={p} dir=inout}}\n")
        sym.append(f"L 7 -80 {yy} -60 {yy} {{}}\n")
        sym.append(f"T {{{p}}} -55 {yy - 6} 0 0 0.15 0.15 {{}}\n")
    (out / f"{cell}.sym").write_text("".join(sym))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
