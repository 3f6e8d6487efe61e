"""The steps that make the test die and check it without the kit's DRC and LVS: `build` (make die:
pre-check, OpenROAD, merge, seal ring, fill, PNG, gate-level simulation of the routed netlist) and
`quick` (the tests' group die: generator current, pre-check, simulation of the generated netlist).
Each returns its rows (name, ok, detail) and wall times."""
import time

from die_views import TOP, VIEWS, WORK, InputError, inputs_verdict, stale_outputs  # first: puts flow/ on the path
from die_par import PAR, die_stats, merge, place_and_route, render_png, seal_and_fill
from die_sim import sim_check
import block  # flow/block.py: the route verdict
import gen_die
import verdict
from verdict import NoVerdict


def build():
    checks, times = [], {}
    add = lambda n, ok, d: checks.append((n, bool(ok), str(d)))  # noqa: E731
    t_all = time.time()
    out = PAR
    t = time.time()
    stale = stale_outputs()
    add("netlist is gen_die.py's", not stale, "netlist, pad order and testbench current" if not stale else
        f"{', '.join(stale)} differ; run python3 flow/die/gen_die.py")
    times["pre-check"] = time.time() - t
    rc, text, steps = block.openroad_rows(add, times, lambda: place_and_route(out),
                                          "every netlist cell, pad, tap, fill and bond pad found", InputError)
    placed = rc is not None and "FLOW-STEP groute" in text
    add("pads, rows, taps, power grid, placement", placed, "check_placement clean" if placed else
        ("not run" if rc is None else f"failed; see {out}/openroad.log"))
    routed, detail = block.route_verdict(text, out) if placed else (False, "not run")
    add("route", routed, detail)
    written = rc == 0 and (out / f"{TOP}.def").exists()
    extra = {}
    final = None
    if written:
        try:
            extra = die_stats(out, text)
        except (OSError, ValueError, IndexError, NoVerdict) as e:
            add("die statistics (stats.txt, openroad.log)", False, f"no figures: {type(e).__name__}: {e}")
        t = time.time()
        ok, detail = merge(out)
        add("merge (routed DEF + our, kit, pad and bond-pad GDS)", ok, detail)
        times["merge"] = time.time() - t
        if ok:
            ok, detail, t2 = seal_and_fill(out)
            times.update(t2)
            add("seal ring (sealring.py) and fill (filler.py)", ok, detail)
            if ok:
                final = out / f"{TOP}.gds"
        else:
            add("seal ring (sealring.py) and fill (filler.py)", False, "not run: no merged GDS")
    else:
        add("merge", False, "not run: no routed DEF")
        add("seal ring (sealring.py) and fill (filler.py)", False, "not run: no routed DEF")
    t = time.time()
    png = WORK / f"{TOP}.png"
    png.unlink(missing_ok=True)   # a picture from an earlier run is no picture of this one
    if final:
        add("PNG written", *render_png(final, png))
        times["PNG"] = time.time() - t
    else:
        add("PNG written", False, "not run: no final GDS")
    t = time.time()
    # a row even when there is no routed netlist (FAIL, no verdict)
    add("gate-level simulation of the routed netlist", *sim_check(out / f"{TOP}.v", WORK / "sim", True))
    times["simulation"] = time.time() - t
    times["total"] = time.time() - t_all
    return checks, times, extra


def quick():
    checks, times = [], {}
    t = time.time()
    stale = stale_outputs()
    checks.append(("netlist is gen_die.py's", not stale, "current" if not stale else f"{', '.join(stale)} differ"))
    checks.append(("inputs in LEF, Liberty and GDS", *verdict.check(inputs_verdict, gen_die.NETLIST, VIEWS)))
    times["pre-check"] = time.time() - t
    t = time.time()
    checks.append(("gate-level simulation of the generated netlist", *sim_check(gen_die.NETLIST, WORK / "qsim", False)))
    times["simulation"] = time.time() - t
    return checks, times
