#!/usr/bin/env python3
"""Schematic/extracted-level ngspice benches for the capacitive majority-not cell cc_majn_1.

The cell under test is always a subckt `cc_majn_1 A B C R Y VDD VSS` read from a file given on
the command line (--cell), so an extracted netlist can replace the schematic
(char/majnot/cc_majn_1_sch.spice).  Standard library only.

Studies (python3 char/majnot/study.py <study> --cell FILE [options]):
  sweep   capacitor W=L / inverter sweep (uses generated schematic variants, not --cell)
  levels  X levels and Y correctness over the 56-transition Euler walk at all corners/temps
  hold    time a static state keeps Y correct after a reset, per corner/temp
  mc      Monte Carlo (kit mismatch models, mos_tt_mismatch), Euler walk at tt 25 C
  timing  minimum reset pulse width and last-input-edge -> valid Y delay
  vsw     DC switching point of the sense inverter (schematic sizes only)
Outputs (decks, raw data, logs, json summaries) go to build/majnot/<study>/ (see --out).
"""
import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from char.stimulus import all_transitions  # noqa: E402
OUT = ROOT / "build" / "majnot"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"  # the only kit this study uses (ignores a PDK set for other work)
NGSPICE_DIR = PDK_ROOT / PDK / "libs.tech" / "ngspice"
STDCELL = PDK_ROOT / PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
TEMPLATE = HERE / "tb_majn.sp.tmpl"
SCH = HERE / "cc_majn_1_sch.spice"

VALID_LO, VALID_HI = 0.2, 0.8   # Y valid-level thresholds (fraction of VDD)

# name -> (model section, VDD, temperature)
NOMINAL = [("tt", "mos_tt", 1.20, 25), ("ss", "mos_ss", 1.08, 125), ("ff", "mos_ff", 1.32, -40)]


def conditions():
    """Nominal corners plus every model corner at 0, 25 and 125 C (at that corner's VDD)."""
    out = []
    for name, lib, vdd, _ in NOMINAL:
        for t in (0, 25, 125):
            out.append({"name": f"{name}_{t}C", "lib": lib, "vdd": vdd, "temp": t})
    out.append({"name": "ff_-40C", "lib": "mos_ff", "vdd": 1.32, "temp": -40})
    return out


def cond(name):
    for c in conditions():
        if c["name"] == name:
            return c
    raise KeyError(name)


# ---------------------------------------------------------------- stimulus
def euler_walk(n=3):
    """Every ordered pair of distinct states once, from 0 (the project's own walk, char/stimulus.py)."""
    return all_transitions(n)


def maj(s):
    return 1 if bin(s).count("1") >= 2 else 0


def stimulus(states, vdd, hold=2e-9, t_reset=(0.2e-9, 1.2e-9), t_first=2.0e-9, tr=20e-12):
    """PWL sources (at the inputs of the kit buffers) for: R high over t_reset while inputs are 0,
    then states[1:] applied at t_first + k*hold.  Returns (pwl dict, windows) where windows is a
    list of (t_edge, t_end, state) for every applied state (state 0 window = after reset)."""
    pwl = {p: [(0.0, 0.0)] for p in "ABCR"}
    r0, r1 = t_reset
    pwl["R"] += [(r0, 0.0), (r0 + tr, vdd), (r1, vdd), (r1 + tr, 0.0)]
    windows = [(r1, t_first, states[0])]
    prev = states[0]
    t = t_first
    for s in states[1:]:
        for i, p in enumerate("ABC"):
            a, b = (prev >> i) & 1, (s >> i) & 1
            if a != b:
                pwl[p] += [(t, a * vdd), (t + tr, b * vdd)]
        windows.append((t, t + hold, s))
        prev = s
        t += hold
    return pwl, windows


def pwl_text(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# ---------------------------------------------------------------- deck / run / parse
def build_deck(cell, corner, pwl, tstop, tstep, maxstep=None, xnode="xdut.x", ic=None,
               seed=None, datafile="out.dat", template=TEMPLATE):
    """Fills the testbench template.  cell: path of the file holding subckt cc_majn_1.
    corner: dict(lib, vdd, temp).  ic: optional initial voltage of X."""
    text = Path(template).read_text()
    rep = {
        "LIB": corner["lib"],
        "STDCELL": str(STDCELL),
        "CELL": str(Path(cell).resolve()),
        "TEMP": f"{corner['temp']}",
        "VDD": f"{corner['vdd']}",
        "PWL_A": pwl_text(pwl["A"]), "PWL_B": pwl_text(pwl["B"]),
        "PWL_C": pwl_text(pwl["C"]), "PWL_R": pwl_text(pwl["R"]),
        "OPTIONS": (f".options seed={seed}" if seed is not None else ""),
        "IC": (f".ic v({xnode})={ic}" if ic is not None else ""),
        "TRAN": f"tran {tstep:.4g} {tstop:.4g}" + (f" 0 {maxstep:.4g}" if maxstep else ""),
        "XNODE": xnode,
        "DATA": datafile,
    }
    for k, v in rep.items():
        text = text.replace("{" + k + "}", v)
    return text


def write_deck(work, name, deck):
    """Writes work/name.sp beside the kit's .spiceinit with one thread per run (runs go in parallel
    as separate processes); returns the ngspice environment."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text((NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (work / f"{name}.sp").write_text(deck.replace("{NAME}", name))
    return dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT))


HANG_S = 3600   # a hang guard, far above any run's expected time (runs end on their step counts)


def ngspice(work, name, env):
    """Runs ngspice -b on work/name.sp (written by write_deck), its output into work/name.log; returns
    work/name.dat, the data its wrdata wrote. A non-zero exit, a hang guard's expiry or no data file
    is an error naming the deck. An older data file is removed first, so that it is never read as
    this run's."""
    work = Path(work)
    deck, dat = work / f"{name}.sp", work / f"{name}.dat"
    dat.unlink(missing_ok=True)
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=env, capture_output=True,
                           text=True, timeout=HANG_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{deck}: ngspice still running after {HANG_S} s, stopped (hang guard)") from None
    except FileNotFoundError:
        raise RuntimeError(f"{deck}: ngspice not on PATH") from None
    (work / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice failed (exit {p.returncode}), see {work / name}.log")
    if not dat.is_file():
        raise RuntimeError(f"{deck}: ngspice wrote no {dat.name} (a run stopped short?), see {work / name}.log")
    return dat


def run(deck, work, name):
    """Writes the deck to work/name.sp, runs ngspice -b there, returns parsed columns (dict)."""
    work = Path(work)
    env = write_deck(work, name, deck)
    t0 = time.time()
    d = parse_wrdata(ngspice(work, name, env))
    d["_runtime"] = time.time() - t0
    return d


def parse_wrdata(path):
    """wrdata with wr_singlescale + wr_vecnames: header line of names, then columns. Every line
    after the header must hold one number per name; one that does not is an error naming the file
    and line (a short or garbled line would otherwise drop a time point unseen)."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise RuntimeError(f"{path}: no header of vector names (line 1: {lines[0][:80]!r})")
    cols = {n: [] for n in names}
    for k, ln in enumerate(lines[1:], 2):
        f = ln.split()
        if not f:
            continue
        try:
            vals = [float(v) for v in f]
        except ValueError:
            vals = []
        if len(vals) != len(names) or not all(math.isfinite(v) for v in vals):
            raise RuntimeError(f"{path}:{k}: not {len(names)} finite numbers: {ln[:120]!r}")
        for n, v in zip(names, vals):
            cols[n].append(v)
    if not cols[names[0]]:
        raise RuntimeError(f"{path}: no data rows")
    out = {"time": cols[names[0]]}
    for n in names[1:]:
        key = n.lower()
        key = "x" if key.startswith("v(") and key.endswith(".x)") or key == "x" else key
        out[key.replace("v(", "").replace(")", "")] = cols[n]
    return out


def at(d, key, t):
    """Linear interpolation of column key at time t."""
    ts, vs = d["time"], d[key]
    lo, hi = 0, len(ts) - 1
    if t <= ts[0]:
        return vs[0]
    if t >= ts[-1]:
        return vs[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0
    return vs[lo] + f * (vs[hi] - vs[lo])


def crossings(d, key, level, t0, t1):
    """Times where column key crosses level within [t0, t1]."""
    ts, vs = d["time"], d[key]
    out = []
    for i in range(1, len(ts)):
        if ts[i] < t0 or ts[i - 1] > t1:
            continue
        a, b = vs[i - 1] - level, vs[i] - level
        if a == 0 or a * b < 0:
            out.append(ts[i - 1] + (ts[i] - ts[i - 1]) * (a / (a - b) if a != b else 0))
    return out


def check_walk(d, windows, vdd, sample_before=50e-12):
    """Per window: X and Y sampled just before the next edge, Y correctness (Y=not maj, with
    Y beyond 20%/80% of VDD, i.e. a valid logic level for the kit buffer that loads it), and the
    delays from the last DUT-input 50% crossing to Y crossing 50% (d50) and reaching 20%/80%
    (dvalid)."""
    res = []
    for i, (t0, t1, s) in enumerate(windows):
        ts = t1 - sample_before
        x, y = at(d, "x", ts), at(d, "y", ts)
        exp = 1 - maj(s)
        ok = (y > VALID_HI * vdd) if exp else (y < VALID_LO * vdd)
        r = {"state": s, "n": bin(s).count("1"), "x": x, "y": y, "ok": bool(ok), "t": t0}
        if i > 0:
            tin = [c for p in "abc" for c in crossings(d, p, vdd / 2, t0, t1)]
            ty = crossings(d, "y", vdd / 2, t0, t1)
            prev_exp = 1 - maj(windows[i - 1][2])
            if prev_exp != exp:  # Y must change: its delays, or None where a crossing never came
                tl = max(tin) if tin else None
                r["d50"] = (ty[-1] - tl) if ty and tin else None
                lvl = VALID_HI * vdd if exp else VALID_LO * vdd
                tv = crossings(d, "y", lvl, t0, t1)
                r["dvalid"] = (tv[-1] - tl) if tv and tin else None
        res.append(r)
    return res


def summarize_levels(res):
    """min/max X per number of high inputs, all-correct flag, worst margins."""
    by = {}
    for r in res:
        by.setdefault(r["n"], []).append(r["x"])
    lv = {n: (min(v), max(v)) for n, v in sorted(by.items())}
    bad = [r for r in res if not r["ok"]]
    yhi = [r["y"] for r in res if maj(r["state"]) == 0]
    ylo = [r["y"] for r in res if maj(r["state"]) == 1]
    # A worst delay over transitions of which one never crossed is no figure (None), never the
    # worst of the others.
    d50 = [r["d50"] for r in res if "d50" in r]
    dv = [r["dvalid"] for r in res if "dvalid" in r]
    worst = lambda v: max(v) if v and None not in v else None  # noqa: E731
    return {"levels": lv, "n_ok": len(res) - len(bad), "n": len(res), "fails": bad,
            "d50_max": worst(d50),
            "y_high_min": min(yhi) if yhi else None, "y_low_max": max(ylo) if ylo else None, "dvalid_max": worst(dv),
            "missing_delay": sum(1 for r in res if "d50" in r and (r["d50"] is None or r.get("dvalid") is None))}


# ---------------------------------------------------------------- schematic variants
def schematic(w=0.8, l=None, wn=1.2, wp=0.45, wr=0.15, lr=0.13, cw=0.5, ln=0.13, lp=0.13):
    """Text of a cc_majn_1 schematic variant (sizes in um, cw in fF)."""
    l = w if l is None else l
    return "\n".join([
        ".subckt cc_majn_1 A B C R Y VDD VSS",
        f"XCA A X A A sg13_lv_pmos w={w}u l={l}u",
        f"XCB B X B B sg13_lv_pmos w={w}u l={l}u",
        f"XCC C X C C sg13_lv_pmos w={w}u l={l}u",
        f"XMN Y X VSS VSS sg13_lv_nmos w={wn}u l={ln}u",
        f"XMP Y X VDD VDD sg13_lv_pmos w={wp}u l={lp}u",
        f"XMR X R VSS VSS sg13_lv_nmos w={wr}u l={lr}u",
        f"CW X VSS {cw}f",
        ".ends cc_majn_1", ""])


def vsw(corner, wn=1.2, wp=0.45, ln=0.13, lp=0.13, work=None):
    """DC switching point (VIN = VOUT) of the sense inverter loaded by a kit buf_1."""
    work = Path(work or OUT / "vsw")
    deck = f"""* inverter switching point
.lib cornerMOSlv.lib {corner['lib']}
.include {STDCELL}
.temp {corner['temp']}
VDD vdd 0 {corner['vdd']}
VX x 0 0
XMN y x 0 0 sg13_lv_nmos w={wn}u l={ln}u
XMP y x vdd vdd sg13_lv_pmos w={wp}u l={lp}u
XL yl y vdd 0 sg13g2_buf_1
.control
set wr_singlescale
set wr_vecnames
dc VX 0 {corner['vdd']} 1m
let y = v(y)
wrdata {{NAME}}.dat y
.endc
.end
"""
    name = f"vsw_{corner['name']}_{wn}x{ln}_{wp}x{lp}"
    env = write_deck(work, name, deck)
    return switching_point(ngspice(work, name, env))


def switching_point(dat):
    """VIN = VOUT from a DC sweep's data (input, output); an inverter swept from 0 to VDD crosses
    it once: a sweep that does not is an error naming the file, never a missing value."""
    d = parse_wrdata(dat)
    xs, ys = d["time"], d["y"]
    for x0, y0, x1, y1 in zip(xs, ys, xs[1:], ys[1:]):
        if (y0 - x0) >= 0 > (y1 - x1):
            return x0 + (x1 - x0) * (y0 - x0) / ((y0 - x0) - (y1 - x1))
    raise RuntimeError(f"{dat}: the output never crosses the input over the sweep (no switching point)")


# ---------------------------------------------------------------- studies
def walk_run(cell, corner, work, name, seed=None, ic=None, t_reset=(0.2e-9, 1.2e-9), hold=2e-9):
    states = euler_walk(3)
    t_first = t_reset[1] + 0.8e-9
    pwl, win = stimulus(states, corner["vdd"], hold=hold, t_reset=t_reset, t_first=t_first)
    tstop = win[-1][1]
    deck = build_deck(cell, corner, pwl, tstop, 5e-12, maxstep=10e-12, seed=seed, ic=ic)
    d = run(deck, work, name)
    res = check_walk(d, win, corner["vdd"])
    s = summarize_levels(res)
    s["runtime"] = d["_runtime"]
    return s, res


def pmap(fn, items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


def study_levels(cell, out, jobs, conds=None):
    conds = conds or conditions()

    def one(c):
        s, res = walk_run(cell, c, out, f"walk_{c['name']}")
        return c["name"], s, res
    results = pmap(one, conds, jobs)
    summary = {}
    print(f"{'cond':9s} {'ok':>6s} " + " ".join(f"{'X'+str(n)+' min..max':>15s}" for n in range(4))
          + "  d50max  dvalidmax  Yhi_min Ylo_max")
    for name, s, res in results:
        lv = s["levels"]
        print(f"{name:9s} {s['n_ok']:3d}/{s['n']:<2d} " + " ".join(
            f"{lv[n][0]:7.3f}..{lv[n][1]:6.3f}" for n in range(4))
            + f"  {fmt_ps(s['d50_max'])} {fmt_ps(s['dvalid_max'])}  {s['y_high_min']:.3f}   {s['y_low_max']:.3f}")
        for f in s["fails"]:
            print(f"    FAIL at t={f['t']*1e9:.2f} ns state={f['state']:03b} X={f['x']:.3f} Y={f['y']:.3f}")
        summary[name] = {k: v for k, v in s.items() if k != "fails"}
        summary[name]["fails"] = [{k: f[k] for k in ("t", "state", "x", "y")} for f in s["fails"]]
        summary[name]["per_state"] = res
    return summary


def fmt_ps(v):
    return f"{v*1e12:6.0f}ps" if v is not None else "   n/a  "


def hold_tstop(temp):
    return {125: 5e-3, 25: 0.2, 0: 1.0}.get(temp, 10.0)


def study_hold(cell, out, jobs, conds=None, states=range(1, 8), tstop=None):
    """After a reset, go to one static state and hold; time at which Y first goes wrong."""
    conds = conds or conditions()
    items = [(c, s) for c in conds for s in states]

    def one(item):
        c, s = item
        ts = tstop or hold_tstop(c["temp"])
        pwl, win = stimulus([0, s], c["vdd"], hold=ts)
        deck = build_deck(cell, c, pwl, ts, 1e-11, maxstep=ts / 4000)
        d = run(deck, out, f"hold_{c['name']}_{s:03b}")
        exp = 1 - maj(s)
        t_set = win[1][0] + 5e-9
        thr = c["vdd"] / 2
        cr = [t for t in crossings(d, "y", thr, t_set, ts)]
        lvl = (VALID_HI if exp else VALID_LO) * c["vdd"]
        cv = [t for t in crossings(d, "y", lvl, t_set, ts)]
        x0 = at(d, "x", t_set)
        x_end = at(d, "x", ts)
        y_set = at(d, "y", t_set)
        ok0 = (y_set > thr) == bool(exp)
        return c["name"], s, {"t_fail": (cr[0] - win[1][0]) if cr else None, "ok_at_start": ok0,
                              "t_invalid": (cv[0] - win[1][0]) if cv else None,
                              "x_start": x0, "x_end": x_end, "tstop": ts}
    res = pmap(one, items, jobs)
    summary = {}
    for name, s, r in res:
        summary.setdefault(name, {})[f"{s:03b}"] = r
    print(f"{'cond':9s} " + " ".join(f"{s:03b}:t_fail(X0->Xend)".rjust(24) for s in states))
    for name in summary:
        row = []
        for s in states:
            r = summary[name][f"{s:03b}"]
            tf = ("  >%.3gs" % r["tstop"]) if r["t_fail"] is None else ("%9.3gs" % r["t_fail"])
            if not r["ok_at_start"]:
                tf = "  WRONG@0"
            row.append(f"{tf}({r['x_start']:.2f}->{r['x_end']:.2f})".rjust(24))
        print(f"{name:9s} " + " ".join(row))
    worst = {n: min((r["t_fail"] if r["t_fail"] is not None else float("inf"))
                    for r in v.values()) for n, v in summary.items()}
    worstv = {n: min((r["t_invalid"] if r["t_invalid"] is not None else float("inf"))
                     for r in v.values()) for n, v in summary.items()}
    print("worst-state hold time (Y crosses VDD/2 | Y leaves 20/80% band):")
    for n in worst:
        f = lambda w: f"{w:.3g}s" if w != float("inf") else ">tstop"
        print(f"  {n:9s} {f(worst[n]):>10s} | {f(worstv[n]):>10s}")
    return {"per_state": summary, "worst": worst, "worst_invalid": worstv}


def study_mc(cell, out, jobs, n=200, lib="mos_tt_mismatch", temp=25, vdd=1.2):
    """n Monte Carlo samples, seeds 1..n: the count, never the clock, bounds the study."""
    corner = {"name": f"mc_{lib}", "lib": lib, "vdd": vdd, "temp": temp}
    t0 = time.time()
    results = []

    def one(seed):
        s, res = walk_run(cell, corner, out, f"mc_{seed}", seed=seed)
        return seed, s
    for r in pmap(one, range(1, n + 1), jobs):
        results.append(r)
    elapsed = time.time() - t0
    npass = sum(1 for _, s in results if s["n_ok"] == s["n"])
    per = [s["runtime"] for _, s in results]
    mn = {k: min(s["levels"][k][0] for _, s in results) for k in range(4)}
    mx = {k: max(s["levels"][k][1] for _, s in results) for k in range(4)}
    print(f"MC {lib} {temp}C {vdd}V: {npass}/{len(results)} samples with all transitions correct; "
          f"{elapsed:.0f}s wall, {sum(per)/len(per):.1f}s cpu-wall/sample, jobs={jobs}")
    print("X range over all samples per #high:", {k: (round(mn[k], 3), round(mx[k], 3)) for k in range(4)})
    sig = {k: None for k in range(4)}
    for k in range(4):
        import statistics
        lo = [s["levels"][k][0] for _, s in results]
        hi = [s["levels"][k][1] for _, s in results]
        sig[k] = (statistics.mean(lo), statistics.pstdev(lo), statistics.mean(hi), statistics.pstdev(hi))
    print("per #high: mean/std of per-sample min X, mean/std of per-sample max X:",
          {k: tuple(round(v, 4) for v in sig[k]) for k in range(4)})
    fails = [(seed, s["fails"]) for seed, s in results if s["n_ok"] != s["n"]]
    for seed, f in fails[:10]:
        print(f"  seed {seed}: {len(f)} wrong, e.g. state {f[0]['state']:03b} X={f[0]['x']:.3f}")
    return {"n": len(results), "pass": npass, "elapsed": elapsed, "levels_min": mn, "levels_max": mx,
            "stats": sig, "fail_seeds": [s for s, _ in fails]}


def study_timing(cell, out, jobs, conds=None, widths=(0.1e-9, 0.2e-9, 0.3e-9, 0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 3e-9),
                 ics=(1.32, 0.6, -0.4)):
    """Minimum reset pulse width (at the input of the R buffer) after which the full Euler walk
    is correct, starting from X forced to each value in ics (None: DC solution), and the max
    delay from the last input edge to Y (50%) and to valid Y (10/90%) over the walk."""
    conds = conds or [cond("ss_125C")]
    items = [(c, w, ic) for c in conds for w in widths for ic in ics]

    def one(item):
        c, w, ic = item
        icv = None if ic is None else min(ic, c["vdd"])
        s, _ = walk_run(cell, c, out, f"rst_{c['name']}_{w*1e12:.0f}ps_{ic}", ic=icv,
                        t_reset=(0.2e-9, 0.2e-9 + w))
        return c["name"], w, ic, s
    res = pmap(one, items, jobs)
    summary = {}
    for name, w, ic, s in res:
        summary.setdefault(name, {}).setdefault(str(ic), {})[w] = s
    for name, v in summary.items():
        for ic, ws in v.items():
            row = " ".join(f"{w*1e12:.0f}ps:{'ok' if s['n_ok']==s['n'] else 'FAIL'}" for w, s in sorted(ws.items()))
            okw = [w for w, s in sorted(ws.items()) if s["n_ok"] == s["n"]]
            # minimum width = smallest width from which all larger widths pass
            mw = None
            for w in sorted(ws, reverse=True):
                if ws[w]["n_ok"] == ws[w]["n"]:
                    mw = w
                else:
                    break
            print(f"{name} X(0)={ic}: {row}  -> min reset width {mw*1e12 if mw else float('nan'):.0f} ps")
            big = ws[max(ws)]
            print(f"   delay last input edge -> Y50%: {fmt_ps(big['d50_max'])}, -> Y valid(20/80%): {fmt_ps(big['dvalid_max'])}")
    return {n: {ic: {f"{w*1e12:.0f}ps": {"ok": s["n_ok"] == s["n"], "d50_max": s["d50_max"],
                                          "dvalid_max": s["dvalid_max"]} for w, s in ws.items()}
                 for ic, ws in v.items()} for n, v in summary.items()}


def study_sweep(out, jobs, sizes=(0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2), inv=((1.2, 0.45),),
                conds=None, wr=0.15, lr=0.13, cw=0.5):
    """Cap W=L sweep with generated schematic variants: walk at every condition; reports the
    per-step X increment, the effective parasitic/coupling ratio and margins to the inverter VSW."""
    conds = conds or conditions()
    vs = {}
    for wn, wp in inv:
        for c in conds:
            vs[(wn, wp, c["name"])] = vsw(c, wn, wp, work=Path(out) / "vsw")
    items = []
    for wn, wp in inv:
        for w in sizes:
            f = Path(out) / f"sch_w{w}_n{wn}_p{wp}_r{wr}x{lr}.spice"
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(schematic(w=w, wn=wn, wp=wp, wr=wr, lr=lr, cw=cw))
            for c in conds:
                items.append((f, w, wn, wp, c))

    def one(item):
        f, w, wn, wp, c = item
        s, _ = walk_run(f, c, out, f"sw_{f.stem}_{c['name']}")
        return w, wn, wp, c, s
    res = pmap(one, items, jobs)
    table = []
    for w, wn, wp, c, s in res:
        v = vs[(wn, wp, c["name"])]
        lv = s["levels"]
        step = (lv[1][0] + lv[1][1]) / 2 - (lv[0][0] + lv[0][1]) / 2
        swing = (lv[3][0] + lv[3][1]) / 2 - (lv[0][0] + lv[0][1]) / 2
        # effective C ratio from the full 0->3 swing: swing = VDD*Cc/(Cc+Cp)
        ratio = c["vdd"] / swing - 1 if swing > 0 else float("nan")
        m_lo = v - lv[1][1] if v is not None else None    # VSW above worst 1-high
        m_hi = lv[2][0] - v if v is not None else None    # worst 2-high above VSW
        table.append({"w": w, "wn": wn, "wp": wp, "cond": c["name"], "vsw": v, "step1": step,
                      "swing03": swing, "cp_over_cc": ratio, "m1": m_lo, "m2": m_hi,
                      "ok": f"{s['n_ok']}/{s['n']}", "levels": lv})
    table.sort(key=lambda r: (r["wn"], r["w"], r["cond"]))
    print(f"{'W=L':>5s} {'inv':>9s} {'cond':9s} {'VSW':>6s} {'dX1':>6s} {'X0..3':>6s} {'Cp/Cc':>6s} "
          f"{'X1max':>6s} {'X2min':>6s} {'m1':>6s} {'m2':>6s} ok")
    for r in table:
        print(f"{r['w']:5.2f} {r['wn']:.2f}/{r['wp']:.2f} {r['cond']:9s} {r['vsw']:6.3f} {r['step1']:6.3f} "
              f"{r['swing03']:6.3f} {r['cp_over_cc']:6.3f} {r['levels'][1][1]:6.3f} {r['levels'][2][0]:6.3f} "
              f"{r['m1']:6.3f} {r['m2']:6.3f} {r['ok']}")
    return table


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("study", choices=["sweep", "levels", "hold", "mc", "timing", "vsw"])
    ap.add_argument("--cell", default=str(SCH), help="file with subckt cc_majn_1 A B C R Y VDD VSS")
    ap.add_argument("--out", default=None, help="output folder (default build/majnot/<study>)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--cond", action="append", help="condition name(s), e.g. tt_25C ss_125C ff_-40C")
    ap.add_argument("--n", type=int, default=200, help="MC samples")
    ap.add_argument("--sizes", default="0.5,0.6,0.7,0.8,0.9,1.0,1.2", help="sweep: cap W=L list (um)")
    ap.add_argument("--inv", default="1.2/0.45", help="sweep: inverter Wn/Wp list, e.g. 1.2/0.45,1.0/0.3")
    ap.add_argument("--wr", type=float, default=0.15)
    ap.add_argument("--lr", type=float, default=0.13)
    ap.add_argument("--states", default="1,2,3,4,5,6,7", help="hold: states (ints, bit0=A)")
    a = ap.parse_args(argv)
    out = Path(a.out or OUT / a.study)
    out.mkdir(parents=True, exist_ok=True)
    conds = [cond(n) for n in a.cond] if a.cond else None
    if a.study == "levels":
        r = study_levels(a.cell, out, a.jobs, conds)
    elif a.study == "hold":
        r = study_hold(a.cell, out, a.jobs, conds, states=[int(s) for s in a.states.split(",")])
    elif a.study == "mc":
        r = study_mc(a.cell, out, a.jobs, n=a.n)
    elif a.study == "timing":
        r = study_timing(a.cell, out, a.jobs, conds)
    elif a.study == "sweep":
        inv = [tuple(float(x) for x in p.split("/")) for p in a.inv.split(",")]
        r = study_sweep(out, a.jobs, sizes=[float(s) for s in a.sizes.split(",")], inv=inv,
                        conds=conds, wr=a.wr, lr=a.lr)
    else:
        inv = [tuple(float(x) for x in p.split("/")) for p in a.inv.split(",")]
        r = {c["name"]: {f"{wn}/{wp}": vsw(c, wn, wp, work=out) for wn, wp in inv}
             for c in (conds or conditions())}
        print(json.dumps(r, indent=1))
    (out / f"{a.study}_summary.json").write_text(json.dumps(r, indent=1, default=str))
    print(f"summary: {out / (a.study + '_summary.json')}")


if __name__ == "__main__":
    sys.exit(main())
