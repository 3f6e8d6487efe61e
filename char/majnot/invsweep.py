#!/usr/bin/env python3
"""Sense-inverter sweep on the EXTRACTED cc_majn_1 (issue 3): the caps, reset device and every
parasitic stay as Magic extracted them (extracted.extracted_netlist()); only the sense inverter
(extracted devices N: gate X, drain Y and P: gate X, drain Y) is replaced by a variant.

Variant kinds (sizes in um):
  inv   one inverter X -> Y: n=(W, L, stack) p=(W, L)
  inv3  three stages X -> Z1 -> Z2 -> Y: first stage as given (the stage whose switching point the
        rule uses), then a minimum inverter, then the extracted output inverter (0.6/0.5 um);
        each new node gets EXTRA_C of wiring capacitance to VSS (an estimate: not extracted).
For each variant at all 10 conditions: the first stage's DC switching point (VIN = VOUT), X levels
over the 56-transition walk, margins 1/2, transitions right and worst delay (last input edge to Y 50%).

    python3 char/majnot/invsweep.py [--jobs 4] [--only NAME ...] [--out docs/reports/majn_study/invsweep.txt]
"""
import argparse
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import study      # noqa: E402
import extracted  # noqa: E402

OUT = study.ROOT / "build" / "majnot_invsweep"
EXTRA_C = 0.3  # fF per node added by an inv3 variant
MARGIN = extracted.MARGIN_MIN

# name -> (kind, nmos (W, L, stack), pmos (W, L))
VARIANTS = {
    "base 0.6x0.13/0.5x0.13": ("inv", (0.6, 0.13, 1), (0.5, 0.13)),
}
for ln in (0.2, 0.3, 0.5, 0.8, 1.0):
    VARIANTS[f"Ln {ln}: 0.6x{ln}/0.5x0.13"] = ("inv", (0.6, ln, 1), (0.5, 0.13))
for wn, ln, wp, lp in [(0.3, 0.5, 0.5, 0.13), (1.0, 0.5, 0.5, 0.13), (0.6, 0.5, 0.3, 0.13), (0.6, 0.5, 0.8, 0.13),
                       (0.3, 1.0, 0.5, 0.13), (1.0, 1.0, 0.5, 0.13), (0.6, 1.0, 0.8, 0.13),
                       (0.6, 0.13, 0.5, 0.3), (0.6, 0.5, 0.5, 0.3), (1.0, 0.13, 0.3, 0.13), (0.3, 0.13, 0.8, 0.13),
                       # refinement around 0.6x0.5/0.8x0.13 (Ln <= 0.47 fits the present 37 sites)
                       (0.6, 0.4, 0.8, 0.13), (0.6, 0.45, 0.8, 0.13), (0.6, 0.4, 1.0, 0.13), (0.6, 0.45, 1.0, 0.13),
                       (0.6, 0.5, 1.0, 0.13), (0.45, 0.45, 0.8, 0.13), (0.6, 0.45, 1.2, 0.13), (0.8, 0.45, 1.0, 0.13),
                       (0.6, 0.3, 0.8, 0.13), (0.6, 0.3, 1.0, 0.13), (0.6, 0.35, 0.8, 0.13), (0.6, 0.35, 0.9, 0.13),
                       (0.6, 0.4, 0.7, 0.13), (0.6, 0.4, 0.9, 0.13)]:
    VARIANTS[f"{wn}x{ln}/{wp}x{lp}"] = ("inv", (wn, ln, 1), (wp, lp))
for k in (2, 3):
    VARIANTS[f"stack{k}: {k}x0.6x0.13/0.5x0.13"] = ("inv", (0.6, 0.13, k), (0.5, 0.13))
for wn, ln, wp in [(0.3, 1.0, 0.3), (0.3, 0.5, 0.3), (0.15, 1.0, 0.15), (0.3, 0.8, 0.5)]:
    VARIANTS[f"3-stage: {wn}x{ln}/{wp}x0.13 >min>out"] = ("inv3", (wn, ln, 1), (wp, 0.13))


def dev(name, d, g, s, b, model, w, l, ref=None):
    """Device line; junction area/perimeter scaled from the extracted device ref (W change only)."""
    p = f"{name} {d} {g} {s} {b} {model}"
    if ref:
        r = {k: float(v.rstrip("pu")) for k, v in re.findall(r"(\w+)=([\d.]+[pu])", ref) if k in ("ad", "as", "pd", "ps")}
        w0 = float(re.search(r"w=([\d.]+)u", ref).group(1))
        p += (f" ad={r['ad'] * w / w0:.4g}p pd={r['pd'] + 2 * (w - w0):.4g}u"
              f" as={r['as'] * w / w0:.4g}p ps={r['ps'] + 2 * (w - w0):.4g}u")
    return p + f" w={w}u l={l}u"


def stage(tag, inp, out, n, p, vdd="VDD", vss="VSS", refn=None, refp=None):
    wn, ln, k = n
    nodes = [out] + [f"{tag}s{i}" for i in range(1, k)] + [vss]
    lines = [dev(f"X{tag}N{i}", nodes[i], inp, nodes[i + 1], vss, "sg13_lv_nmos", wn, ln, refn if k == 1 else None)
             for i in range(k)]
    lines.append(dev(f"X{tag}P", out, inp, vdd, vdd, "sg13_lv_pmos", p[0], p[1], refp))
    return lines


def variant_netlist(base_text, kind, n, p):
    lines = base_text.splitlines()
    t = lambda l: l.split()
    inv = [l for l in lines if l.startswith("X") and t(l)[2] == "X" and t(l)[1] == "Y"]
    refn = next(l for l in inv if "nmos" in l)
    refp = next(l for l in inv if "pmos" in l)
    body = [l for l in lines if l not in inv and not l.startswith(".ends")]
    if kind == "inv":
        body += stage("S1", "X", "Y", n, p, refn=refn, refp=refp)
    else:  # first stage X -> Z1, minimum inverter Z1 -> Z2, the extracted output inverter Z2 -> Y
        body += stage("S1", "X", "Z1", n, p) + stage("S2", "Z1", "Z2", (0.15, 0.13, 1), (0.3, 0.13))
        body += [refn.replace(" X ", " Z2 ", 1), refp.replace(" X ", " Z2 ", 1)]
        body += [f"CZ1 Z1 VSS {EXTRA_C}f", f"CZ2 Z2 VSS {EXTRA_C}f"]
    return "\n".join(body + [".ends", ""])


def vsw(c, n, p, work, tag):
    """VIN = VOUT of the first stage (as drawn: stack, W, L), loaded by a kit buf_1."""
    st = "\n".join(stage("S", "x", "y", n, p, vdd="vdd", vss="0"))
    deck = f"""* first-stage switching point
.lib cornerMOSlv.lib {c['lib']}
.include {study.STDCELL}
.temp {c['temp']}
VDD vdd 0 {c['vdd']}
VX x 0 0
{st}
XL yl y vdd 0 sg13g2_buf_1
.control
set wr_singlescale
set wr_vecnames
dc VX 0 {c['vdd']} 0.5m
let y = v(y)
wrdata {{NAME}}.dat y
.endc
.end
"""
    name = f"vsw_{tag}_{c['name']}"
    env = study.write_deck(work, name, deck)
    return study.switching_point(study.ngspice(work, name, env))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--only", action="append", help="substring of variant names to run")
    ap.add_argument("--out", default=str(study.ROOT / "docs" / "reports" / "majn_study" / "invsweep.txt"))
    a = ap.parse_args()
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    extracted.OUT = OUT  # keep the extraction out of build/majnot_extracted
    cell, cx = extracted.extracted_netlist()
    base = cell.read_text()
    conds = study.conditions()
    vs = {k: v for k, v in VARIANTS.items() if not a.only or any(o in k for o in a.only)}
    items = []
    for i, (name, (kind, n, p)) in enumerate(vs.items()):
        f = OUT / f"v{i:02d}.spice"
        f.write_text(variant_netlist(base, kind, n, p))
        items += [(name, i, f, c) for c in conds]

    def one(item):
        name, i, f, c = item
        kind, n, p = vs[name]
        v = vsw(c, n, p, OUT / "vsw", f"v{i:02d}")
        s, _ = study.walk_run(str(f), c, OUT / "walk", f"v{i:02d}_{c['name']}")
        return name, c["name"], v, s
    res = study.pmap(one, items, a.jobs)
    L = [f"# Sense-inverter sweep on the extracted cc_majn_1 (char/majnot/invsweep.py, {len(vs)} variants x "
         f"{len(conds)} conditions, {time.time() - t0:.0f} s with {a.jobs} jobs)",
         f"# caps, reset and parasitics as extracted (X: {cx:.2f} fF of C elements); W x L in um; inv3: added nodes "
         f"{EXTRA_C} fF each (estimate)",
         "# per variant: m1 = Vsw - max X(1-high), m2 = min X(2-high) - Vsw (mV), rule >= 50 mV; d50 = worst last-input-edge -> Y 50%", ""]
    summary = []
    for name in vs:
        rows = [r for r in res if r[0] == name]
        L.append(f"## {name}")
        L.append(f"{'cond':9s} {'Vsw':>6s} {'X1max':>6s} {'X2min':>6s} {'m1':>5s} {'m2':>5s} {'ok':>6s} {'d50':>7s}")
        m1s, m2s, bad, d = [], [], 0, {}
        for _, cn, v, s in rows:
            lv = s["levels"]
            m1, m2 = (v - lv[1][1]) * 1e3, (lv[2][0] - v) * 1e3
            m1s.append((m1, cn)); m2s.append((m2, cn)); bad += s["n"] - s["n_ok"]
            d[cn] = s["d50_max"]
            L.append(f"{cn:9s} {v:6.3f} {lv[1][1]:6.3f} {lv[2][0]:6.3f} {m1:5.0f} {m2:5.0f} {s['n_ok']:3d}/{s['n']:<2d} "
                     f"{study.fmt_ps(s['d50_max'])}")
        mm1, mm2 = min(m1s), min(m2s)
        summary.append((name, mm1, mm2, bad, d))
        L.append("")
    L += ["## Summary (min over the 10 conditions)",
          f"{'variant':40s} {'min m1':>14s} {'min m2':>14s} {'wrong':>5s} {'d50 ss_0C':>9s} {'tt_25C':>7s} {'ff_125C':>7s} {'worst':>7s} rule"]
    for name, mm1, mm2, bad, d in summary:
        ok = mm1[0] >= MARGIN * 1e3 and mm2[0] >= MARGIN * 1e3 and bad == 0
        f = lambda x: f"{x * 1e12:.0f}" if x is not None else "no figure"
        # no figure where a condition has none (a delay that never came), never the worst of the rest
        worst = None if None in d.values() else max(d.values(), default=None)
        L.append(f"{name:40s} {mm1[0]:4.0f} {mm1[1]:>9s} {mm2[0]:4.0f} {mm2[1]:>9s} {bad:5d} {f(d['ss_0C']):>9s} "
                 f"{f(d['tt_25C']):>7s} {f(d['ff_125C']):>7s} {f(worst):>7s} {'met' if ok else 'NOT met'}")
    text = "\n".join(L) + "\n"
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
