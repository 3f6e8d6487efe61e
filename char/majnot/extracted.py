"""MAJ-not on its extracted netlist: majority-node levels (8 states through all 56 transitions, tt/ss/ff
at 0/25/125 C), the capacitor-sizing rule checked after extraction, hold time after a reset, Monte Carlo
with the kit's mismatch models, and reset/evaluation timing. Writes build/reports/majn.md (copied to
docs/reports/ by `make report`). Run by `make majn` (outside CI: about 4 minutes on 8 cores).

    python3 char/majnot/extracted.py [--jobs N] [--mc N] [--quick | --levels-only] [--cell cc_fa_mxc_1]

--cell names an adder whose carry is this MAJ-not (pins A B CI R): its extracted netlist is wrapped as
the bench's cc_majn_1 (CI as C, the carry inverter's input COb, the inverter on X, as Y); the report
goes to build/reports/majn_<cell>.md. The exit status is 1 when a check is not met (the sizing rule
or the transitions at a condition, the Monte Carlo samples, a reset width); the report is written
either way and its verdict line names each.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
import study  # noqa: E402
from char import pex  # noqa: E402

CELL = "cc_majn_1"
OUT = ROOT / "build" / "majnot_extracted"
MARGIN_MIN = 0.050   # the sizing rule: switching point at least this far (V) from the 1-high and 2-high levels


def extracted_netlist():
    """Magic extraction of the cell between taps, with the summing node (the reset device's drain)
    named X so that the benches can probe it."""
    # A library cell is built by `make cells`, a draft (cc_fa_mxc_1) into build/drafts by the majn target.
    found = [d / "checks" / f"{CELL}_tapped.gds" for d in (ROOT / "build" / "cells", ROOT / "build" / "drafts")]
    tapped = next((f for f in found if f.is_file()), None)
    if tapped is None:
        raise SystemExit(f"{CELL}: none of {', '.join(map(str, found))} exists: run `make majn` (or `make`) first")
    path = pex.extract(CELL, tapped, ROOT / "cells" / CELL / f"{CELL}.cdl", OUT / "pex")
    lines = path.read_text().splitlines()
    x = None
    for l in lines:
        t = l.split()
        if t and t[0].startswith("X") and len(t) > 5 and t[2] == "R" and "nmos" in t[5]:
            x = t[1] if t[3] == "VSS" else t[3]
    if x is None:
        raise SystemExit(f"{path}: no reset NMOS (gate R) found")
    ren = {x: "X"}
    if CELL != "cc_majn_1":  # an adder: the inverter on X drives COb, which becomes the bench's Y
        y = {t[1] if t[3] == "VSS" else t[3] for t in map(str.split, lines)
             if t and t[0].startswith("X") and len(t) > 5 and t[2] == x and "nmos" in t[5]}
        if len(y) != 1:
            raise SystemExit(f"{path}: no single inverter on X ({y})")
        ren.update({y.pop(): "Y", "CI": "C", "CO": "CO_int", "S": "S_int"})
        lines = [f".subckt cc_majn_1 A B C R Y VDD VSS" if l.startswith(".subckt") else l for l in lines]
    text = "\n".join(" ".join(ren.get(tok, tok) for tok in l.split()) if not l.startswith((".subckt", "*")) else l
                     for l in lines) + "\n"
    out = OUT / f"{CELL}_pex_x.spice"
    out.write_text(text)
    caps = sum(float(re.sub(r"f$", "", t.split()[3])) for t in text.splitlines()
               if t.startswith("C") and "X" in t.split()[1:3])
    return out, caps


def inverter_sizes():
    """Sense inverter (W, L) in um from its CDL (devices MN and MP)."""
    cdl = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    out = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
           re.finditer(r"^(MN|MP)\d* \S+ X \S+ \S+ \S+ w=([\d.]+)u l=([\d.]+)u", cdl, re.M)}
    if set(out) != {"MN", "MP"}:
        raise SystemExit(f"{CELL}.cdl: sense inverter MN/MP not found")
    return out


def main():
    global CELL, OUT
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--mc", type=int, default=200)
    ap.add_argument("--quick", action="store_true", help="levels only (no hold, MC or timing)")
    ap.add_argument("--cond", action="append", help="with --quick: conditions, e.g. ss_0C (default tt/ss/ff nominal)")
    ap.add_argument("--cell", default=CELL, help="cc_majn_1, or an adder with its carry from it")
    ap.add_argument("--levels-only", action="store_true", help="every condition, levels only (no hold, MC or timing)")
    args = ap.parse_args()
    CELL = args.cell
    if CELL != "cc_majn_1":
        OUT = OUT / CELL
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    cell, cx = extracted_netlist()
    conds = study.conditions()
    if args.quick:
        conds = [study.cond(n) for n in (args.cond or ("tt_25C", "ss_125C", "ff_-40C"))]
    levels = study.study_levels(str(cell), OUT / "levels", args.jobs, conds)
    inv = inverter_sizes()
    sw = {c["name"]: study.vsw(c, wn=inv["MN"][0], wp=inv["MP"][0], ln=inv["MN"][1],
                                lp=inv["MP"][1], work=OUT / "vsw") for c in conds}
    args.quick |= args.levels_only
    hold = None if args.quick else study.study_hold(str(cell), OUT / "hold", args.jobs, conds)
    mc = None if args.quick else study.study_mc(str(cell), OUT / "mc", args.jobs, n=args.mc)
    timing = None if args.quick else study.study_timing(
        str(cell), OUT / "timing", args.jobs, [study.cond(n) for n in ("ss_125C", "ss_0C", "tt_25C")])
    unmet = write_report(levels, sw, hold, mc, timing, cx, time.time() - t0, args)
    if unmet:  # the report is written either way; a check not met fails the run
        print(f"extracted: not met: {'; '.join(unmet)}", file=sys.stderr)
        return 1
    return 0


def min_reset(ws):
    """Smallest reset width (ps label) from which every larger width passes."""
    best = None
    for w in sorted(ws, key=lambda k: float(k[:-2]), reverse=True):
        if not ws[w]["ok"]:
            break
        best = w
    return best or "none"


def write_report(levels, sw, hold, mc, timing, cx, seconds, args):
    title = "MAJ-not (cc_majn_1)" if CELL == "cc_majn_1" else \
        f"The MAJ-not carry of {CELL} (X and its inverter's output COb as Y; C is CI)"
    L = [f"# {title} on its extracted netlist", "",
         "Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell "
         "between taps, summing node X probed at the reset device's drain; inputs and R through kit "
         "sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk "
         "over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: "
         "char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice." +
         ("" if CELL == "cc_majn_1" else
          f" Here the cell is {CELL}: Y is its inner node COb (the output of the inverter on X), loaded by the "
          "cell's own CO inverter besides the bench's buffer; S and CO are left to their parasitics."), "",
         "## Capacitor sizing rule", "",
         f"Rule: the inverter switching point must sit at least {MARGIN_MIN * 1000:.0f} mV above the highest "
         "1-high level and below the lowest 2-high level of X, at every corner and temperature, after "
         "extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling "
         "(effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 "
         "step clears the switching point by the margin on both sides.", "",
         f"Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): "
         f"{cx:.2f} fF.", "",
         "| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | "
         "switching point | margin 1 / 2 (mV) | rule | transitions right |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    unmet = []
    for name, s in levels.items():
        lv = s["levels"]
        vdd = study.cond(name)["vdd"]
        v = sw[name]
        m1, m2 = v - lv[1][1], lv[2][0] - v
        p = vdd / (lv[3][0] - lv[0][1]) - 1
        steps = [lv[n + 1][0] - lv[n][1] for n in range(3)]
        good = m1 >= MARGIN_MIN and m2 >= MARGIN_MIN
        unmet += ([f"sizing rule at {name} (margins {m1 * 1000:.0f} / {m2 * 1000:.0f} mV)"] if not good else []) + \
            ([f"transitions at {name} ({s['n_ok']}/{s['n']} right)"] if s["n_ok"] != s["n"] else [])
        L.append(f"| {name} | " + " | ".join(f"{lv[n][0]:.3f}..{lv[n][1]:.3f}" for n in range(4)) +
                 f" | {steps[0]:.3f} / {steps[1]:.3f} / {steps[2]:.3f} | {p:.2f} | {v:.3f} | "
                 f"{m1 * 1000:.0f} / {m2 * 1000:.0f} | {'met' if good else 'NOT MET'} | {s['n_ok']}/{s['n']} |")
    L += ["", f"Output levels over the walk: lowest Y high / highest Y low per condition: " +
          ", ".join(f"{n} {s['y_high_min']:.3f}/{s['y_low_max']:.3f} V" for n, s in levels.items()) + ".",
          f"Worst delay from the last input edge to Y at 50%: " +
          ", ".join(f"{n} {s['d50_max'] * 1e12:.0f} ps" if s["d50_max"] is not None else
                    f"{n} no figure ({s['missing_delay']} edges of Y never crossed)" for n, s in levels.items()) + ".", ""]
    if hold:
        L += ["## Hold time after a reset", "",
              "Time from entering a static state (after a reset) until Y crosses VDD/2 (and until it leaves "
              "the 20/80% band), worst of the 7 non-zero states. X has no DC path: its charge leaks away, "
              "so the cell needs a reset (R high with A=B=C=0) more often than this.", "",
              "| condition | Y crosses VDD/2 | Y leaves 20/80% band |", "|---|---|---|"]
        f = lambda w: ">run end" if w == float("inf") else (f"{w * 1e6:.3g} us" if w < 1e-3 else f"{w * 1e3:.3g} ms")
        for n in hold["worst"]:
            L.append(f"| {n} | {f(hold['worst'][n])} | {f(hold['worst_invalid'][n])} |")
        L.append("")
    if mc:
        if mc["pass"] != mc["n"]:
            unmet.append(f"Monte Carlo ({mc['pass']}/{mc['n']} samples with all transitions right)")
        L += ["## Mismatch (Monte Carlo)", "",
              f"Kit mismatch models (`mos_tt_mismatch`, tt 25 C, 1.2 V), one seed per sample: "
              f"**{mc['pass']}/{mc['n']}** samples with all transitions right ({mc['elapsed']:.0f} s wall).",
              "X range over all samples per number of high inputs: " +
              ", ".join(f"{k}-high {mc['levels_min'][k]:.3f}..{mc['levels_max'][k]:.3f} V" for k in range(4)) + ".", ""]
    if timing:
        L += ["## Reset timing", "",
              "Shortest reset pulse (at the input of R's driving buffer) after which the whole 56-transition "
              "walk is right, with X forced beforehand to the given level; and the delay from the last input "
              "edge to a valid Y (20/80%) over the walk.", "",
              "| condition | X forced to | shortest reset | delay to Y 50% / valid |", "|---|---|---|---|"]
        for n, v in timing.items():
            for ic, ws in v.items():
                big = ws[max(ws, key=lambda k: float(k[:-2]))]
                d50 = "no figure" if big["d50_max"] is None else f"{big['d50_max'] * 1e12:.0f} ps"
                dv = "no figure" if big["dvalid_max"] is None else f"{big['dvalid_max'] * 1e12:.0f} ps"
                if min_reset(ws) == "none":
                    unmet.append(f"reset timing at {n}, X forced to {ic} V (no reset width of the sweep works)")
                L.append(f"| {n} | {ic} V | {min_reset(ws)} | {d50} / {dv} |")
        L.append("")
    L += ["## Circuit choice", "",
          "From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` "
          "(char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) "
          "and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one "
          "NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions "
          "off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); "
          "its L was then raised on the extracted netlist, where the parasitics on X are larger than the study "
          "assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.", "",
          f"Run wall time {seconds:.0f} s with {args.jobs} jobs.", "",
          "Verdict: " + ("every check met at every condition run (sizing rule, transitions" +
                         (", Monte Carlo" if mc else "") + (", reset timing" if timing else "") + ")." if not unmet
                         else "NOT met: " + "; ".join(unmet) + ".")]
    out = ROOT / "build" / "reports" / ("majn.md" if CELL == "cc_majn_1" else f"majn_{CELL}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    print(f"report: {out}")
    return unmet


if __name__ == "__main__":
    sys.exit(main())
