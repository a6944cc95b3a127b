#!/usr/bin/env python3
"""BAMPS long records and datasheet curves"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CHARGES = (0.1, 0.2, 0.5, 1, 2, 3, 4, 6, 8, 12, 16, 20, 25, 30, 40)
FAMILY = (0.5, 1, 2, 4, 8, 16, 40)
RATES_MHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50)
TRAIN_PULSES = 20
CDET_PF = (1, 2, 5, 10, 20)
OTHER_SIGN_FC = (4, 40, 100)
ELECTRON = 1.602176634e-19
T_Q = model.T_Q


class Run:
    """A model bench run folder: parameters, header, cells and the compiled model."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        path = self.folder/"params.json"
        if not path.is_file():
            raise model.BenchError(f"{path} is missing: run the model bench first")
        data = json.loads(path.read_text())
        self.corner = data["corner"]
        self.code = data["code"]
        self.params = data["params"]
        self.channel_peak = data["channel_peak"]
        self.model_peak = data["model_peak"]
        self.header = self.folder/"header.spice"
        self.netlist = self.folder/"cells.spice"
        self.osdi = self.folder/"bamps.osdi"
        for p in (self.header, self.netlist, self.osdi):
            if not p.is_file():
                raise model.BenchError(f"{p} is missing")


def charge_source(label, q, tq):
    return f"i{label} in 0 pulse(0 {q*0.5e-6:g} {tq - 1.25e-9:g} 0.5n 0.5n 1.5n 1)"


def model_wave(run, work, name, sources, stop, step=0.05e-9):
    card = " ".join(f"{k}={v:.6g}" for k, v in run.params.items())
    text = f"""* {name}
.model bamps_fit bamps {card} code={run.code} il={model.IL:g}
n1 in out 0 bamps_fit
{sources}
.control
pre_osdi {run.osdi}
set num_threads=1
tran {step:g} {stop:g}
wrdata {name}.txt v(out)
.endc
.end
"""
    model.run_ngspice(work, name, text, [f"{name}.txt"])
    d = model.read_table(work/f"{name}.txt", 2)
    return d[:, 0], d[:, 1]


def peak(t, v, tq, span=250e-9):
    return model.peak_above(t, v, tq, tq + span, tq - 50e-9, tq - 5e-9)


# Model records

def linearity(run, work):
    """Peaks from 0.1 to 40 fC and their departure from the line through 0.5 to 4 fC."""
    rows = []
    waves = {}
    for q in CHARGES:
        t, v = model_wave(run, work, "lin", charge_source("q", q, T_Q), T_Q + 300e-9)
        h, tp, base = peak(t, v, T_Q)
        rows.append([q, h, (tp - T_Q)*1e9])
        if q in FAMILY:
            waves[q] = (t, v - base)
    q = np.array([r[0] for r in rows])
    v = np.array([r[1] for r in rows])
    fit = (q >= 0.5) & (q <= 4)
    slope, offset = np.polyfit(q[fit], v[fit], 1)
    line = offset + slope*q
    table = [(r[0], r[1]*1e3, r[2], (r[1] - ll)/ll*100) for r, ll in zip(rows, line)]
    return table, slope*1e3, waves


def trains(run, work):
    """20 pulses of 4 fC at each rate: the last peak above the level before it, and that level's shift."""
    rows = []
    for rate in RATES_MHZ:
        period = 1e-6/rate
        sources = "\n".join(charge_source(f"q{k}", 4, T_Q + k*period) for k in range(TRAIN_PULSES))
        last = T_Q + (TRAIN_PULSES - 1)*period
        t, v = model_wave(run, work, "train", sources, last + min(period, 300e-9), min(0.05e-9, period/2000))
        base0 = np.mean(v[(t > T_Q - 50e-9) & (t < T_Q - 5e-9)])
        level = np.mean(v[(t > last - 5e-9) & (t < last - 1e-9)])
        top = v[(t > last) & (t < last + min(period, 100e-9))].max()
        rows.append((rate, (top - level)*1e3, (level - base0)*1e3))
    return rows


# Transistor records

def enc_point(run, work, code, cdet):
    name = f"enc_c{code}_{cdet:g}p"
    body = f"""xq in 0 bamps_charge qe=4 tq={T_Q:g}
.options sparse
.control
set num_threads=1
let gain = 0
let total = 0
op
tran 0.1n {T_Q + 150e-9:g}
meas tran base avg v(xch.xslice.sh) from={T_Q - 50e-9:g} to={T_Q - 5e-9:g}
meas tran top max v(xch.xslice.sh) from={T_Q:g} to={T_Q + 100e-9:g}
let gain = (top - base)/(4e-15/{ELECTRON})
destroy $curplot
reset
noise v(xch.xslice.sh) vtp dec 20 1k 10G 1
setplot noise2
let total = onoise_total
echo "enc record: gain $&gain noise $&total"
.endc"""
    text = model.channel_deck(name, run.header, run.netlist, code, model.IL, body, cdet=f"{cdet:g}p", tp_ac=True)
    model.run_ngspice(work, name, text, [])
    gain, noise = model.log_values(work/f"{name}.log", "enc record: gain", 2, "noise")
    if not gain > 0:
        raise model.BenchError(f"{name}: gain {gain:g}")
    return noise/gain


def tpeak_point(run, work, code):
    name = f"tp_c{code}"
    body = f"""xq in 0 bamps_charge qe=4 tq={T_Q:g}
.control
set num_threads=1
op
tran 0.05n {T_Q + 60e-9:g}
wrdata {name}.txt v(out)
.endc"""
    model.run_ngspice(work, name, model.channel_deck(name, run.header, run.netlist, code, model.IL, body), [f"{name}.txt"])
    d = model.read_table(work/f"{name}.txt", 2)
    h, tp, _ = model.peak_above(d[:, 0], d[:, 1], T_Q, T_Q + 59e-9, T_Q - 50e-9, T_Q - 5e-9)
    return (tp - T_Q)*1e9


def other_sign(run, work):
    """+4, +40 and +100 fC (charge pushed into in), 3 us apart: the swing and the time back within
    1 % of the 4 fC peak."""
    name = "other_sign"
    gap = 3e-6
    sources = "\n".join(f"xq{k} in 0 bamps_charge qe={-q:g} tq={T_Q + k*gap:g}" for k, q in enumerate(OTHER_SIGN_FC))
    body = f"""{sources}
.control
set num_threads=1
op
tran 0.2n {T_Q + len(OTHER_SIGN_FC)*gap:g}
wrdata {name}.txt v(out)
.endc"""
    model.run_ngspice(work, name, model.channel_deck(name, run.header, run.netlist, run.code, model.IL, body), [f"{name}.txt"])
    d = model.read_table(work/f"{name}.txt", 2)
    t, v = d[:, 0], d[:, 1]
    base = np.mean(v[(t > T_Q - 50e-9) & (t < T_Q - 5e-9)])
    rows = []
    for k, q in enumerate(OTHER_SIGN_FC):
        t0 = T_Q + k*gap
        w = (t > t0) & (t < t0 + gap - 10e-9)
        away = w & (np.abs(v - base) > 0.01*run.channel_peak)
        back = (t[away].max() - t0)*1e6 if away.any() else 0.0
        rows.append((q, (v[w].min() - base)*1e3, (v[w].max() - base)*1e3, back))
    return rows


def wake(run, work):
    name = "wake_record"
    body = """.control
set num_threads=1
tran 1n 8u uic
wrdata wake_record.txt v(out)
.endc"""
    text = model.channel_deck(name, run.header, run.netlist, run.code, model.IL, body).replace(
        "vpd pdd 0 0", "vpd pdd 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)")
    model.run_ngspice(work, name, text, [f"{name}.txt"])
    d = model.read_table(work/f"{name}.txt", 2)
    return d[:, 0], d[:, 1]


def leakage_limits(run):
    """Input current of each sign, from the model bench's DC transfer, that moves out by 25 % of the
    4 fC peak."""
    limits = []
    for side in ("up", "down"):
        d = model.read_table(run.folder/f"dc_swing_{side}.txt", 2)
        moved = np.abs(d[:, 1] - d[0, 1]) > 0.25*run.channel_peak
        if not moved.any():
            raise model.BenchError(f"the DC transfer ({side}) never moves out by 25 % of the peak")
        j = int(np.argmax(moved))
        limits.append(abs(np.interp(0.25*run.channel_peak, np.abs(d[j - 1:j + 1, 1] - d[0, 1]), d[j - 1:j + 1, 0])))
    return limits


# Output

def plots(doc, runs, results, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    doc.mkdir(parents=True, exist_ok=True)

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(doc/name, dpi=90)
        plt.close(fig)
        figures.append(name)

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for c, run in runs.items():
        d = model.read_table(run.folder/"channel.txt", 2)
        w = (d[:, 0] > T_Q - 20e-9) & (d[:, 0] < T_Q + 200e-9)
        base = np.mean(d[(d[:, 0] > T_Q - 50e-9) & (d[:, 0] < T_Q - 5e-9), 1])
        ax.plot((d[w, 0] - T_Q)*1e9, (d[w, 1] - base)*1e3, label=f"{c}, code {run.code}")
    ax.set(xlabel="time after the charge (ns)", ylabel="out - baseline (mV)", title="4 fC, transistors")
    ax.legend()
    ax.grid(alpha=0.3)
    save(fig, "pulse_corners.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for q, (t, v) in sorted(results["tt"]["waves"].items()):
        w = (t > T_Q - 20e-9) & (t < T_Q + 200e-9)
        ax.plot((t[w] - T_Q)*1e9, v[w]*1e3, label=f"{q:g} fC")
    ax.set(xlabel="time after the charge (ns)", ylabel="out - baseline (mV)", title="Charge family, model at tt")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "charge_family.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for c in runs:
        table = results[c]["linearity"]
        ax.semilogx([r[0] for r in table], [r[3] for r in table], "o-", label=c, ms=3)
    ax.axvspan(0.5, 4, color="0.9")
    ax.set(xlabel="charge (fC)", ylabel="departure from the 0.5-4 fC line (%)", title="Linearity, model")
    ax.legend()
    ax.grid(alpha=0.3)
    save(fig, "linearity.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for c in runs:
        ax.plot(range(8), results[c]["tpeak"], "o-", label=c)
    ax.axhspan(17, 23, color="0.92")
    ax.set(xlabel="trim code", ylabel="peaking time (ns)", title="Peaking time per code, transistors")
    ax.legend()
    ax.grid(alpha=0.3)
    save(fig, "tpeak_codes.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.plot(CDET_PF, results["tt"]["enc_cdet"], "o-")
    ax.set(xlabel="detector capacitance (pF)", ylabel="ENC (e rms)",
           title=f"ENC at tt, code {runs['tt'].code}, 10 nA, transistors")
    ax.grid(alpha=0.3)
    save(fig, "enc_cdet.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    t, v = results["tt"]["wake"]
    ax.plot(t*1e6, v, lw=0.8)
    ax.axvline(2, color="0.5", ls="--")
    ax.set(xlabel="time (us), power-down released at 2 us", ylabel="out (V)", title="Wake-up at tt, transistors")
    ax.grid(alpha=0.3)
    save(fig, "wake.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for c in runs:
        rows = results[c]["trains"]
        ax.semilogx([r[0] for r in rows], [r[1] for r in rows], "o-", label=f"{c} peak")
        ax.semilogx([r[0] for r in rows], [r[2] for r in rows], "s--", label=f"{c} level", ms=3)
    ax.set(xlabel="rate of 4 fC pulses (MHz)", ylabel="mV", title="Pulse trains, model")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "trains.png")


def write_markdown(path, runs, results, figures, source):
    tt = results["tt"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=model.ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["# BAMPS records", "",
             f"Generated by `make records` (bench/records.py) on commit {commit}, from the model bench runs in {source}: "
             "model records on the Verilog-A model with the parameters fitted at each corner, transistor "
             "records on the schematic with the extracted preamplifier. Do not edit; rerun the target.", ""]
    lines += ["## Model parameters", "", "| corner | code | tau1 (ns) | tau2 (ns) | rf (kOhm) | gl | xl (mV) | 4 fC model / channel (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for c, run in runs.items():
        p = run.params
        lines.append(f"| {c} | {run.code} | {p['tau1']*1e9:.2f} | {p[f'tau2_{run.code}']*1e9:.2f} | {p['rf']*1e-3:.1f} "
                     f"| {p['gl']:.3f} | {p['xl']*1e3:.1f} | {run.model_peak*1e3:.1f} / {run.channel_peak*1e3:.1f} |")
    lines += ["", "## Linearity from 0.1 to 40 fC (model)", "",
              "| charge (fC) | " + " | ".join(f"{c} peak (mV) | {c} departure (%)" for c in runs) + " |",
              "|---|" + "---|---|"*len(runs)]
    for k, q in enumerate(CHARGES):
        lines.append(f"| {q:g} | " + " | ".join(f"{results[c]['linearity'][k][1]:.1f} | {results[c]['linearity'][k][3]:+.2f}"
                                                  for c in runs) + " |")
    lines += ["", "## Pulse trains of 4 fC (model)", "",
              "| rate (MHz) | " + " | ".join(f"{c} peak (mV) | {c} level shift (mV)" for c in runs) + " |",
              "|---|" + "---|---|"*len(runs)]
    for k, r in enumerate(RATES_MHZ):
        lines.append(f"| {r:g} | " + " | ".join(f"{results[c]['trains'][k][1]:.1f} | {results[c]['trains'][k][2]:+.1f}"
                                                   for c in runs) + " |")
    lines += ["", f"## ENC against detector capacitance (transistors, tt, code {runs['tt'].code}, 10 nA)", "",
              "| Cdet (pF) | " + " | ".join(f"{c:g}" for c in CDET_PF) + " |", "|---|" + "---|"*len(CDET_PF),
              "| ENC (e) | " + " | ".join(f"{e:.0f}" for e in tt["enc_cdet"]) + " |"]
    lines += ["", "## ENC and peaking time against the code (transistors, 5 pF, 10 nA)", "",
              "| code | " + " | ".join(str(c) for c in range(8)) + " |", "|---|" + "---|"*8,
              "| ENC at tt (e) | " + " | ".join(f"{e:.0f}" for e in tt["enc_code"]) + " |"]
    for c in runs:
        lines.append(f"| t_p at {c} (ns) | " + " | ".join(f"{x:.2f}" for x in results[c]["tpeak"]) + " |")
    drawn, pushed = tt["leak"]
    lines += ["", "## Limits of use (transistors, tt)", "",
              f"- Leakage drawn from the input: the baseline moves by 25 % of the 4 fC peak at {drawn*1e9:.0f} nA "
              f"(DC transfer); pushed into the input, at {pushed*1e9:.0f} nA.",
              "- Charge of the other sign (pushed into the input), swing and time back within 1 % of the 4 fC peak:", "",
              "| charge (fC) | lowest (mV) | highest (mV) | back within 1 % (us) |", "|---|---|---|---|"]
    for q, low, high, back in tt["other_sign"]:
        lines.append(f"| +{q:g} | {low:.1f} | {high:.1f} | {back:.2f} |")
    lines += ["", "## Figures", ""] + [f"![{f}](plots/{f})" for f in figures] + [""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="BAMPS records")
    parser.add_argument("runs", help="folder holding the model bench runs (spec/model/CORNER)")
    parser.add_argument("--doc", default=str(model.ROOT/"doc"))
    parser.add_argument("--work", default=str(model.ROOT/"build/records/work"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    runs = {c: Run(Path(args.runs)/c/"spec/model"/c) for c in CORNERS}
    work = Path(args.work)
    results = {c: {} for c in CORNERS}

    def task(key, corner, fun, *a):
        folder = work/f"{corner}_{key}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder/".spiceinit").write_text((runs[corner].folder/".spiceinit").read_text())
        print(f"records: {corner} {key}", flush=True)
        return corner, key, fun(runs[corner], folder, *a)

    jobs = []
    for c in CORNERS:
        jobs.append(("linearity", c, linearity))
        jobs.append(("trains", c, trains))
        for code in range(8):
            jobs.append((f"tpeak{code}", c, tpeak_point, code))
    for cdet in CDET_PF:
        jobs.append((f"enc_cdet{cdet}", "tt", enc_point, runs["tt"].code, cdet))
    for code in range(8):
        jobs.append((f"enc_code{code}", "tt", enc_point, code, 5))
    jobs.append(("other_sign", "tt", other_sign))
    jobs.append(("wake", "tt", wake))
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(lambda j: task(*j), jobs))
    for corner, key, value in done:
        results[corner][key] = value
    for c in CORNERS:
        table, _, waves = results[c].pop("linearity")
        results[c]["linearity"], results[c]["waves"] = table, waves
        results[c]["tpeak"] = [results[c].pop(f"tpeak{k}") for k in range(8)]
    results["tt"]["enc_cdet"] = [results["tt"].pop(f"enc_cdet{x}") for x in CDET_PF]
    results["tt"]["enc_code"] = [results["tt"].pop(f"enc_code{k}") for k in range(8)]
    results["tt"]["leak"] = leakage_limits(runs["tt"])
    figures = []
    doc = Path(args.doc)
    plots(doc/"plots", runs, results, figures)
    write_markdown(doc/"records.md", runs, results, figures, args.runs)
    print(f"records: wrote {doc/'records.md'} and {len(figures)} figures")


if __name__ == "__main__":
    try:
        main()
    except model.BenchError as e:
        print(f"records failed: {e}", file=sys.stderr)
        sys.exit(1)
