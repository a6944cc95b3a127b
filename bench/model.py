#!/usr/bin/env python3
"""BAMPS model bench"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
Q_SIGNAL = 4.0
Q_REFERENCE = 0.25
Q_CURVE = (1.0, 8.0)
IL = 10e-9
T_Q = 400e-9
PULSE_GAP = 500e-9

# Block fit starts: rf, tau1, taul, tauz1, taup / ks, tau2, taua, taub, tauc, taud, tauz2 / ko, tauo
PRE_START = [5e4, 8e-9, 3.5e-9, 2e-9, 0.7e-9]
SHAPER_START = [15.0, 10e-9, 3e-9, 2.7e-9, 1.9e-9, 0.8e-9, 1.5e-9]
OUT_START = [1.0, 2e-9]


class BenchError(Exception):
    pass


# Block transfer functions

def second_order(s, a, b):
    return 1 + s*a + s*s*a*b


def preamp_h(p, s):
    rf, tau1, taul, tauz1, taup = p
    return rf*(1 + s*tauz1)/(second_order(s, tau1, taul)*(1 + s*taup))


def shaper_h(p, s):
    ks, tau2, taua, taub, tauc, taud, tauz2 = p
    return ks*(1 - s*tauz2)/((1 + s*tau2)*second_order(s, taua, taub)*second_order(s, tauc, taud))


def output_h(p, s):
    ko, tauo = p
    return ko/(1 + s*tauo)


# Fitting

def band(f, h, floor):
    """Points from the lowest frequency up to where |h| first falls under floor times its first value."""
    keep = np.abs(h) >= floor*np.abs(h[0])
    n = len(keep) if keep.all() else int(np.argmin(keep))
    if n < 8:
        raise BenchError(f"only {n} points above {floor} of the low-frequency gain")
    return f[:n], h[:n]


def fit(fun, start, free, f, h):
    """Levenberg-Marquardt on log|H| and phase; positive parameters, fitted as logarithms."""
    s = 2j*np.pi*np.asarray(f)
    start = np.asarray(start, float)
    index = np.flatnonzero(free)

    def full(q):
        p = start.copy()
        p[index] = np.exp(q)
        return p

    def residual(q):
        r = fun(full(q), s)/h
        return np.concatenate([np.log(np.abs(r)), np.angle(r)])

    q = np.log(start[index])
    r = residual(q)
    cost = r @ r
    damping = 1e-3
    for _ in range(400):
        jac = np.empty((len(r), len(q)))
        for j in range(len(q)):
            dq = np.zeros_like(q)
            dq[j] = 1e-6
            jac[:, j] = (residual(q + dq) - r)/1e-6
        a = jac.T @ jac
        g = jac.T @ r
        step = None
        while damping < 1e10:
            trial = np.linalg.solve(a + damping*(np.diag(np.diag(a)) + 1e-12*np.eye(len(q))), -g)
            r_new = residual(q + trial)
            if r_new @ r_new < cost:
                q, r, cost, step = q + trial, r_new, r_new @ r_new, trial
                damping = max(damping/5, 1e-12)
                break
            damping *= 5
        if step is None or np.max(np.abs(step)) < 1e-8:
            break
    return full(q), float(np.sqrt(cost/len(r)))


def fit_best(fun, starts, free, f, h):
    results = [fit(fun, p, free, f, h) for p in starts]
    return min(results, key=lambda x: x[1])


def curve(gl, xl, x):
    """Large-signal curve: slope one at zero, gl (relative to the small signal) beyond xl."""
    return gl*x + (1 - gl)*xl*np.tanh(x/xl)


def solve_curve(relative, q_reference, per_fc):
    """gl and xl of the large-signal curve that gives the channel's relative gains {charge: gain at
    that charge over the gain at q_reference}; x is the linear model's peak, per_fc times the charge."""
    if not per_fc > 0:
        raise BenchError(f"the linear model's peak per fC is {per_fc:g}")
    (q1, r1), (q2, r2) = sorted(relative.items())
    x0, x1, x2 = (per_fc*q for q in (q_reference, q1, q2))

    def gain(xl):
        # gl from the first relative gain, at this xl
        t0, t1 = xl*np.tanh(x0/xl), xl*np.tanh(x1/xl)
        target = r1*x1/x0
        return (target*t0 - t1)/((x1 - t1) - target*(x0 - t0))

    def miss(xl):
        gl = gain(xl)
        return curve(gl, xl, x2)/curve(gl, xl, x0)*x0/x2 - r2

    grid = np.geomspace(1e-3, 10, 400)
    values = np.array([miss(xl) for xl in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if len(change) == 0:
        raise BenchError(f"no large-signal curve gives the relative gains {r1:.4f} and {r2:.4f}")
    low, high = grid[change[0]], grid[change[0] + 1]
    for _ in range(100):
        mid = np.sqrt(low*high)
        if np.sign(miss(mid)) == np.sign(miss(low)):
            low = mid
        else:
            high = mid
    xl = float(np.sqrt(low*high))
    gl = float(gain(xl))
    if not gl > 0:
        raise BenchError(f"large-signal gain {gl:.3f} is not positive")
    return gl, xl


def clamp(p, y):
    """Soft clamp between -lo and hi with knee width w, zero at zero."""
    hi, lo, w = p
    def shape(y):
        return y - w*np.logaddexp(0, (y - hi)/w) + w*np.logaddexp(0, (-lo - y)/w)
    return shape(y) - shape(0.0)


def fit_clamp(y, d):
    """Swing above (hi) and below (lo) the baseline and knee width (w) of the clamp that fits the
    DC transfer d(y); the knees leave the slope at zero within 0.5 % of one."""
    best = None
    for hi in np.linspace(0.05, 1.2, 70):
        for lo in np.linspace(0.01, 0.6, 60):
            for w in (0.0025, 0.005, 0.01, 0.02, 0.04):
                if 1/(1 + np.exp(lo/w)) + 1/(1 + np.exp(hi/w)) > 0.005:
                    continue
                e = np.sum((clamp((hi, lo, w), y) - d)**2)
                if best is None or e < best[0]:
                    best = (e, hi, lo, w)
    if best is None:
        raise BenchError("no clamp fits the DC transfer")
    e, hi, lo, w = best
    return hi, lo, w, float(np.sqrt(e/len(y)))


def peak_above(t, v, t_from, t_to, base_from, base_to):
    """Peak of v above its average baseline over [base_from, base_to], searched in [t_from, t_to]."""
    t = np.asarray(t)
    v = np.asarray(v)
    b = (t >= base_from) & (t <= base_to)
    w = (t >= t_from) & (t <= t_to)
    if b.sum() < 2 or w.sum() < 2:
        raise BenchError("peak window or baseline window holds no samples")
    base = np.trapezoid(v[b], t[b])/(t[b][-1] - t[b][0])
    j = np.argmax(v[w])
    if j == w.sum() - 1:
        raise BenchError("the peak lies at the end of its window")
    return float(v[w][j] - base), float(t[w][j]), float(base)


def read_table(path, columns):
    """ngspice wrdata output: rows of numbers, columns wide."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise BenchError(f"{path}: unparsed line {line[:60]!r}")
        if len(rows[-1]) != columns:
            raise BenchError(f"{path}: {len(rows[-1])} columns, expected {columns}")
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")
    return np.array(rows)


def log_values(path, label, count, separator=None):
    """Numbers after label on the last log line that starts with it (separator words skipped)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [l for l in path.read_text(errors="replace").splitlines() if l.startswith(label)]
    if not lines:
        raise BenchError(f"{path}: no line '{label}'")
    words = [w for w in lines[-1][len(label):].split() if w != separator]
    try:
        values = [float(w) for w in words[:count]]
    except ValueError:
        raise BenchError(f"{path}: unparsed line {lines[-1][:60]!r}")
    if len(values) != count:
        raise BenchError(f"{path}: {len(values)} numbers after '{label}', expected {count}")
    return values


def code_bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


# Decks

def channel_deck(title, header, netlist, code, il, body, cdet="5p", tp_ac=False):
    b0, b1, b2 = code_bits(code)
    tp_source = "dc 0 ac 1" if tp_ac else "0"
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/spice/bamps_channel.spice
.include {ROOT}/bench/sensor.inc
.include {ROOT}/bench/nodeset.inc
.param tb0={b0} tb1={b1} tb2={b2}
vsup vdd 0 {{vdd}}
vpd pdd 0 0
rpd pdd pd 1k
vtp tpd 0 {tp_source}
rtp tpd tp 50
vt0 t0d 0 {{tb0*vdd}}
rt0 t0d t0 1k
vt1 t1d 0 {{tb1*vdd}}
rt1 t1d t1 1k
vt2 t2d 0 {{tb2*vdd}}
rt2 t2d t2 1k
xch vdd 0 in tp pd t0 t1 t2 out bamps_channel
cl out 0 1p
xs in 0 bamps_sensor il={il} cdet={cdet}
{body}
.end
"""


def ac_body(name):
    return f"""iac in 0 dc 0 ac 1
.control
set num_threads=1
* hints for the run's temperature, as trim.inc sets them
alterparam hint_t = $temp
reset
op
let out_dc = v(out)
echo "operating point: out $&out_dc"
ac dec 20 1k 3g
wrdata {name}.txt v(xch.xslice.vo) v(xch.xslice.sh) v(out)
.endc"""


RAMP_START = 1e-6


def ramp_body(name, current, duration):
    """A slow ramp of the input current from zero, as a DC transfer: a DC sweep of the channel finds
    no first point at some corners (its solve takes no .nodeset), a transient starts from the
    operating point."""
    return f"""idc in 0 pwl(0 0 {RAMP_START:g} 0 {RAMP_START + duration:g} {current:g})
.control
set num_threads=1
op
tran 20n {RAMP_START + duration:g}
wrdata {name}.txt v(out)
.endc"""


def ramp_transfer(path, current, duration):
    """Input current and out from a ramp's transient, the ramp's start dropped."""
    d = read_table(path, 2)
    keep = d[:, 0] >= RAMP_START
    return np.column_stack([current*(d[keep, 0] - RAMP_START)/duration, d[keep, 1]])


def trim_body(name):
    charges = [Q_REFERENCE, *Q_CURVE]
    sources = "\n".join(f"xq{k + 1} in 0 bamps_charge qe={q:g} tq={T_Q + (k + 1)*PULSE_GAP:g}"
                        for k, q in enumerate(charges))
    stop = T_Q + len(charges)*PULSE_GAP + 150e-9
    return f""".param tq={T_Q:g}
.csparam trim_tq={{tq}}
xq in 0 bamps_charge qe={Q_SIGNAL:g} tq={{tq}}
{sources}
.control
set num_threads=1
set trim_out = "v(out)"
.include {ROOT}/bench/trim.inc
echo "trimmed code $&trim_code ok $&trim_ok"
tran 0.1n {stop:g}
wrdata {name}.txt v(out)
.endc"""


def model_deck(title, osdi, params, code, il, charge, stop):
    card = " ".join(f"{k}={v:.6g}" for k, v in params.items())
    return f"""* {title}
.model bamps_fit bamps {card} code={code} il={il:g}
n1 in out 0 bamps_fit
iq in 0 pulse(0 {charge*0.5e-6:g} {T_Q - 1.25e-9:g} 0.5n 0.5n 1.5n 1)
.control
pre_osdi {osdi}
set num_threads=1
tran 0.02n {stop:g}
wrdata model_pulse.txt v(out)
.endc
.end
"""


# Running

def run_ngspice(workdir, name, text, outputs):
    deck = workdir/f"{name}.sp"
    deck.write_text(text)
    log = workdir/f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck.name], cwd=workdir, stdout=fh, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines() if l.lower().startswith("error") or "timestep too small" in l
           or "simulation interrupted" in l.lower()]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice rc {rc}: {bad[:3]}")
    for out in outputs:
        if not (workdir/out).is_file():
            raise BenchError(f"{name}: wrote no {out}")


def prepare(workdir):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root/"ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir/".spiceinit")
    osdi = workdir/"bamps.osdi"
    rc = subprocess.call(["openvaf", str(ROOT/"model/bamps.va"), "-o", str(osdi)],
                         stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if rc != 0 or not osdi.is_file():
        raise BenchError("openvaf could not compile model/bamps.va")
    return osdi


def ac_blocks(workdir, name):
    d = read_table(workdir/f"{name}.txt", 9)
    f = d[:, 0]
    vo = d[:, 1] + 1j*d[:, 2]
    sh = d[:, 4] + 1j*d[:, 5]
    out = d[:, 7] + 1j*d[:, 8]
    return f, vo, sh/vo, out/sh


def fit_preamp(f, h):
    ff, hh = band(f, h, 0.03)
    start = list(PRE_START)
    start[0] = abs(h[0])
    return fit(preamp_h, start, [1]*5, ff, hh)


def fit_shaper(f, h, fixed=None):
    ff, hh = band(f, h, 0.03)
    if fixed is None:
        starts = []
        for tau2 in (5e-9, 10e-9, 20e-9):
            p = list(SHAPER_START)
            p[0], p[1] = abs(h[0]), tau2
            starts.append(p)
        return fit_best(shaper_h, starts, [1]*7, ff, hh)
    starts = []
    for tau2 in (5e-9, 10e-9, 20e-9):
        p = list(fixed)
        p[0], p[1] = abs(h[0]), tau2
        starts.append(p)
    return fit_best(shaper_h, starts, [1, 1, 0, 0, 0, 0, 0], ff, hh)


def fit_output(f, h):
    ff, hh = band(f, h, 0.3)
    start = list(OUT_START)
    start[0] = abs(h[0])
    return fit(output_h, start, [1, 1], ff, hh)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    osdi = prepare(workdir)
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Channel: trim search, 4 fC, then the charges of the large-signal curve
    print(f"model bench {corner}: channel, trim search and pulses", flush=True)
    run_ngspice(workdir, "channel", channel_deck("channel, trimmed", header, netlist, 0, IL, trim_body("channel")),
                ["channel.txt"])
    code, trim_ok = log_values(workdir/"channel.log", "trimmed code", 2, "ok")
    code = int(round(code))
    if trim_ok != 1:
        raise BenchError("the trim search found no peak inside its window")
    tr = read_table(workdir/"channel.txt", 2)
    channel_peak, channel_t, channel_base = peak_above(tr[:, 0], tr[:, 1], T_Q, T_Q + 100e-9, T_Q - 50e-9, T_Q - 5e-9)
    peaks = {}
    for k, q in enumerate([Q_REFERENCE, *Q_CURVE]):
        tq = T_Q + (k + 1)*PULSE_GAP
        peaks[q] = peak_above(tr[:, 0], tr[:, 1], tq, tq + 100e-9, tq - 50e-9, tq - 5e-9)[0]
    print(f"  code {code}: {channel_peak*1e3:.2f} mV at {Q_SIGNAL:g} fC; "
          + ", ".join(f"{peaks[q]*1e3:.2f} mV at {q:g} fC" for q in peaks), flush=True)
    relative = {q: peaks[q]/q/(peaks[Q_REFERENCE]/Q_REFERENCE) for q in Q_CURVE}

    # Blocks: small signal at the trimmed code, without and with leakage
    print("  blocks: AC at the trimmed code, 0 and 10 nA", flush=True)
    run_ngspice(workdir, "ac_trim", channel_deck("blocks AC", header, netlist, code, 0, ac_body("ac_trim")),
                ["ac_trim.txt"])
    run_ngspice(workdir, "ac_leak", channel_deck("blocks AC, leakage", header, netlist, code, IL, ac_body("ac_leak")),
                ["ac_leak.txt"])
    f, h_pre, h_sh, h_out = ac_blocks(workdir, "ac_trim")
    pre, e_pre = fit_preamp(f, h_pre)
    shaper, e_sh = fit_shaper(f, h_sh)
    output, e_out = fit_output(f, h_out)
    _, _, h_sh_leak, _ = ac_blocks(workdir, "ac_leak")
    shaper_leak, _ = fit_shaper(f, h_sh_leak)
    out0 = log_values(workdir/"ac_trim.log", "operating point: out", 1)[0]
    out_leak = log_values(workdir/"ac_leak.log", "operating point: out", 1)[0]
    print(f"  fit residuals (rms of ln H): preamp {e_pre:.4f}, shaper {e_sh:.4f}, output {e_out:.4f}", flush=True)
    for name, e in (("preamp", e_pre), ("shaper", e_sh), ("output", e_out)):
        if not e < 0.15:
            raise BenchError(f"the {name} fit misses its block (rms {e:.3f})")

    # Shaper: tau2 and gain at each code
    tau2 = {}
    ks = {}
    for c in range(8):
        if c == code:
            tau2[c], ks[c] = shaper[1], shaper[0]
            continue
        name = f"ac_code{c}"
        run_ngspice(workdir, name, channel_deck(f"shaper AC, code {c}", header, netlist, c, 0, ac_body(name)),
                    [f"{name}.txt"])
        fc, _, hc, _ = ac_blocks(workdir, name)
        pc, ec = fit_shaper(fc, hc, fixed=shaper)
        if not ec < 0.15:
            raise BenchError(f"the shaper fit at code {c} misses (rms {ec:.3f})")
        tau2[c], ks[c] = pc[1], pc[0]
    print("  tau2 per code (ns): " + " ".join(f"{tau2[c]*1e9:.2f}" for c in range(8)), flush=True)

    # Swing: DC transfer of the channel, from slow ramps of the input current
    transfer = {}
    for side, current, duration in (("up", 2e-6, 40e-6), ("down", -0.5e-6, 20e-6)):
        name = f"dc_ramp_{side}"
        run_ngspice(workdir, name, channel_deck("DC transfer", header, netlist, code, 0,
                                                ramp_body(name, current, duration)), [f"{name}.txt"])
        transfer[side] = ramp_transfer(workdir/f"{name}.txt", current, duration)
        np.savetxt(workdir/f"dc_swing_{side}.txt", transfer[side])
    dc = np.vstack([transfer["down"][::-1], transfer["up"][1:]])
    current, vout = dc[:, 0], dc[:, 1]
    zero = int(np.argmin(np.abs(current)))
    near = np.abs(current) <= 50e-9
    if near.sum() < 5:
        raise BenchError("the DC transfer holds too few points near zero")
    slope = np.polyfit(current[near], vout[near], 1)[0]
    y_lin = slope*current
    usable = y_lin < 1.5
    yhi, ylo, ysoft, e_clamp = fit_clamp(y_lin[usable], vout[usable] - vout[zero])

    # Large signal: the linear model's peak, then the curve that gives the channel's relative gains
    params = {
        "rf": pre[0], "tau1": pre[1], "taul": pre[2], "tauz1": pre[3], "taup": pre[4],
        **{f"tau2_{c}": tau2[c] for c in range(8)},
        **{f"ks_{c}": ks[c] for c in range(8)},
        "taua": shaper[2], "taub": shaper[3], "tauc": shaper[4], "taud": shaper[5], "tauz2": shaper[6],
        "ko": output[0], "tauo": output[1],
        "gl": 1.0, "xl": 1.0, "yhi": yhi, "ylo": ylo, "ysoft": ysoft,
        "out0": out0, "kleak": (out_leak - out0)/IL, "ktau": (shaper_leak[1]/shaper[1] - 1)/IL,
    }
    stop = T_Q + 200e-9
    run_ngspice(workdir, "model_linear", model_deck("model, linear", osdi, params, code, IL, Q_SIGNAL, stop),
                ["model_pulse.txt"])
    m = read_table(workdir/"model_pulse.txt", 2)
    linear_peak = peak_above(m[:, 0], m[:, 1], T_Q, T_Q + 100e-9, T_Q - 50e-9, T_Q - 5e-9)[0]
    params["gl"], params["xl"] = solve_curve(relative, Q_REFERENCE, linear_peak/Q_SIGNAL)

    # Model against the channel at 4 fC
    run_ngspice(workdir, "model", model_deck("model, 4 fC", osdi, params, code, IL, Q_SIGNAL, stop),
                ["model_pulse.txt"])
    m = read_table(workdir/"model_pulse.txt", 2)
    model_peak, model_t, model_base = peak_above(m[:, 0], m[:, 1], T_Q, T_Q + 100e-9, T_Q - 50e-9, T_Q - 5e-9)
    record = {"corner": corner, "code": code, "params": params, "channel_peak": channel_peak,
              "model_peak": model_peak, "channel_peaks": {str(q): v for q, v in peaks.items()}}
    (workdir/"params.json").write_text(json.dumps(record, indent=1))

    print(f"model_peak_mv = {model_peak*1e3:.3f}")
    print(f"channel_peak_mv = {channel_peak*1e3:.3f}")
    print(f"peak_err_pct = {abs(model_peak - channel_peak)/channel_peak*100:.3f}")
    print(f"linear_err_pct = {(linear_peak - channel_peak)/channel_peak*100:.3f}")
    print(f"model_tpeak_ns = {(model_t - T_Q)*1e9:.2f}")
    print(f"channel_tpeak_ns = {(channel_t - T_Q)*1e9:.2f}")
    print(f"model_base_mv = {model_base*1e3:.2f}")
    print(f"channel_base_mv = {channel_base*1e3:.2f}")
    print(f"code = {code}")
    print(f"tau1_ns = {pre[1]*1e9:.3f}")
    print(f"tau2_ns = {tau2[code]*1e9:.3f}")
    print(f"rf_kohm = {pre[0]*1e-3:.3f}")
    print(f"gl = {params['gl']:.4f}")
    print(f"xl_mv = {params['xl']*1e3:.2f}")
    print(f"kleak_mv_per_na = {params['kleak']*1e-6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
