"""Writes the per-cell report from a test run's results: area, DRC, LVS, XOR, and the area of the
nearest kit cell (from the kit's LEF). Every figure comes from the run or the files it read."""
import re
from pathlib import Path

from lib import cdl, kit
from lib.tech import Tech


def nearest_kit(cell):
    m = re.match(r"cc_(inv|buf|fill|xor2|xnor2)_(\d+)$", cell)
    if m:
        return f"sg13g2_{m.group(1)}_{m.group(2)}"
    if cell in ("cc_tiehi", "cc_tielo"):
        return "sg13g2_" + cell[3:]
    return None  # the kit has no tap cell (its ties sit inside every cell) and no majority cell


def our_sizes(cells_gds):
    """{cell: (w, h)} from our library LEF and, where the generator wrote it, the drafts' LEF."""
    sizes = kit.lef_sizes(Path(cells_gds).with_suffix(".lef"))
    drafts = Path(cells_gds).parent / "checks" / "cc_drafts.lef"
    return {**sizes, **kit.lef_sizes(drafts)} if drafts.is_file() else sizes


def _got(results, key):
    """A check's figure for the report: '-' where it did not run, 'no verdict' where it ran to none."""
    x = results.get(key, "-")
    return "no verdict" if x is None else x


def write_cells(summary, names, cells_gds, out, seconds, drafts=()):
    site = Tech().params["site_width"]
    ours = our_sizes(cells_gds)
    theirs = kit.lef_sizes()
    lines = ["# Cell report", "",
             "Written by `tests/run_tests.py` (make test) from this run's DRC, LVS and XOR results; "
             "areas from our generated LEF and the kit's sg13g2_stdcell.lef.", "",
             "| cell | sites | width um | area um2 | DRC errors (between taps) | LVS vs CDL from the circuit | "
             "min XOR vs kit um2 (device core) | nearest kit cell | kit area um2 | area ratio |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        if n not in ours:
            lines.append(f"| {n} | not in our LEF | - | - | {_got(summary.get(n, {}), 'drc')} | - | - | - | - | - |")
            continue
        w, h = ours[n]
        s = summary.get(n, {})
        k = nearest_kit(n)
        ka = theirs[k][0] * theirs[k][1] if k in theirs else None
        xor = s.get("xor")
        lines.append(f"| {n}{' (draft)' if n in drafts else ''} | {round(w / site)} | {w:.2f} | {w * h:.4f} | {_got(s, 'drc')} | {_got(s, 'lvs')} | "
                     f"{'-' if not xor else f'{xor[2]:.3f} ({xor[3]})'} | {k or 'none in the kit'} | "
                     f"{'-' if ka is None else f'{ka:.4f}'} | {'-' if ka is None else f'{w * h / ka:.2f}'} |")
    arr = summary.get("cc_abutment_array", {})
    lines += ["", f"Abutment array (every cell beside every other, drafts included, alternate rows mirrored, "
                  f"some rows flipped left-right): {_got(arr, 'drc')} DRC errors.",
              "(draft): drawn and checked, but not in the library views (docs/reports/drafts.md says why).",
              f"Check run wall time: {seconds:.0f} s.", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _v(x):
    """A level in volts for the report; one the run did not measure says so."""
    return "not measured" if x is None else f"{x:.3f}"


def write_sim(summary, names, tech, corners, out):
    """Per cell and corner: pass/fail on the extracted netlist, worst output levels, swing."""
    lines = ["# Simulation report (extracted netlists)", "",
             "Written by `tests/run_tests.py` (make test) from this run: Magic extraction of each cell between "
             "taps, kit buffers driving the inputs and loading the outputs, every input-to-input transition, "
             "outputs sampled after each state and compared with the cell's Verilog model (Icarus). "
             "Worst levels are at the cell output; 'after load' is the load buffer's output. A cell with a reset "
             "input (cc_majn_1, cc_fa_maj16_1) counts its reset release as one more transition (57 = 1 + 56).", "",
             "| cell | corner | VDD | result | transitions | worst high / low at output (V) | after load (V) | swing |",
             "|---|---|---|---|---|---|---|---|"]
    for n in names:
        for c in corners:
            x = summary.get(n, {}).get("sim", {}).get(c)
            vdd = tech.corners[c]["vdd"]
            if not x:  # the run gave no result for it: a row all the same, never a silent gap
                lines.append(f"| {n} | {c} | {vdd} | FAIL: no result (extraction or bench failed; see the sim "
                             "group's FAIL line) | - | - | - | - |")
                continue
            if x["kind"] == "logic":
                lv = ", ".join(f"{o} {_v(v['high_min'])} / {_v(v['low_max'])}" for o, v in x["levels"].items())
                ll = ", ".join(f"{o} {_v(v['high_min_load'])} / {_v(v['low_max_load'])}" for o, v in x["levels"].items())
                sw = "full (within 10% of rails)" if x["full_swing"] else "measured: " + ", ".join(
                    f"{o} {_v(None if v['high_min'] is None or v['low_max'] is None else v['high_min'] - v['low_max'])} V"
                    for o, v in x["levels"].items())
                lines.append(f"| {n} | {c} | {vdd} | {'pass' if x['ok'] else 'FAIL'} | {x['transitions']} | {lv} | {ll} | {sw} |")
            elif x["kind"] == "tie":
                lines.append(f"| {n} | {c} | {vdd} | {'pass' if x['ok'] else 'FAIL'} | DC | level {_v(x['level'])} "
                             f"with {x['load_ua']:g} uA drawn against it | - | - |")
            else:
                amps = "not measured" if x["supply_ua"] is None else f"{x['supply_ua'] * 1000:.3g} nA"
                lines.append(f"| {n} | {c} | {vdd} | {'pass' if x['ok'] else 'FAIL'} | DC | supply current "
                             f"{amps} beside an inverter (limit {x['limit_ua']:g} uA) | - | - |")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def kit_full_adder():
    """Yosys/ABC maps a behavioural full adder onto the kit's typ Liberty: (area um2, cells)."""
    import subprocess
    lib = kit.STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    src = Path(__file__).resolve().parent / "cases" / "full_adder.v"
    script = (f"read_verilog {src}; synth -top full_adder -flatten; "
              f"abc -liberty {lib}; opt_clean; stat -liberty {lib}")
    out = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    m = re.search(r"Chip area for (?:top )?module '\\?full_adder':\s*([\d.]+)", out.stdout)
    if not m:
        raise RuntimeError(f"yosys: no chip area for full_adder in its output:\n{out.stdout[-1500:]}{out.stderr[-800:]}")
    cells = re.findall(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(sg13g2_\w+)", out.stdout, re.M)
    return float(m.group(1)), ", ".join(f"{n}x {c}" for n, c in cells)


def write_adders(summary, names, cells_gds, cells_dir, out, drafts=()):
    """Per adder: transistor count (its CDL), width in sites, area; beside them the kit-cell full
    adder that Yosys/ABC maps, the reference a designer would otherwise use."""
    site = Tech().params["site_width"]
    ours = our_sizes(cells_gds)
    ref_area, ref_cells = kit_full_adder()
    lines = ["# Full adder cells", "",
             "Written by `tests/run_tests.py` (make test): transistors counted in each CDL written from the circuit, "
             "sizes from our generated LEF, DRC/LVS from this run. Reference: a behavioural full adder "
             "(tests/cases/full_adder.v) mapped by Yosys/ABC onto the kit's typ Liberty.", "",
             "| cell | transistors | sites | width um | area um2 | vs kit-cell adder | DRC | LVS |",
             "|---|---|---|---|---|---|---|---|"]
    for n in names:
        if not n.startswith("cc_fa_"):
            continue
        path = Path(cells_dir) / n / f"{n}.cdl"
        t, caps = cdl.devices(path.read_text(), n, path)
        t = f"{t} + {caps} MOS capacitors" if caps else t
        w, h = ours[n]
        s = summary.get(n, {})
        lines.append(f"| {n}{' (draft)' if n in drafts else ''} | {t} | {round(w / site)} | {w:.2f} | {w * h:.2f} | {w * h / ref_area:.2f}x | "
                     f"{_got(s, 'drc')} | {_got(s, 'lvs')} |")
    lines += ["", f"Kit-cell full adder (Yosys/ABC, typ 1.20 V Liberty): {ref_area:.2f} um2 ({ref_cells}).",
              "(draft): drawn and checked (DRC, LVS, XOR, abutment), not in the library views; its measured "
              "swing and wrong transitions: docs/reports/drafts.md.", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def write_times(seconds, res, cpus, lanes, out, stages=None):
    """Seconds of each build stage (when CI's script recorded them: lines `stage<TAB>seconds`) and of
    each test group: seconds maps a group to its (start, end) from the start of the test run; groups
    run `lanes` at a time, so their times overlap and the run's wall time is the latest end."""
    per = {}
    for group, name, ok, _ in res.rows:   # ok None: a listed miss of UNMET.md
        per.setdefault(group, [0, 0, 0])[0 if ok else 2 if ok is None else 1] += 1
    lines = ["# CI time", "",
             f"Written by `tests/run_tests.py` from this run on {cpus} cores (the build stages by `.ci/run`, "
             f"which times them). Test groups run {lanes} at a time, the longest first, sharing the cores, so "
             "their times overlap.", "",
             "| stage | seconds | from - to (s into the test run) | checks passed / failed (listed misses) |",
             "|---|---|---|---|"]
    build = 0.0
    if stages and Path(stages).is_file():
        for line in Path(stages).read_text().splitlines():
            name, _, sec = line.partition("\t")
            if sec.strip():
                build += float(sec)
                lines.append(f"| build: {name} | {float(sec):.0f} | | |")
    for g, (a, b) in sorted(seconds.items(), key=lambda x: x[1][0]):
        pf = per.get(g, [0, 0, 0])
        lines.append(f"| test group: {g} | {b - a:.0f} | {a:.0f} - {b:.0f} | {pf[0]} / {pf[1]}" +
                     (f" ({pf[2]})" if pf[2] else "") + " |")
    wall = max((b for _, b in seconds.values()), default=0.0)
    lines.append(f"| test run (wall) | {wall:.0f} | | {res.passed} / {res.failed}" +
                 (f" ({res.missed})" if res.missed else "") + " |")
    if build:
        lines.append(f"| build and test (wall) | {build + wall:.0f} | | |")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
