"""Gate-level simulation of the test die: Icarus runs the testbench flow/die/tb_cc_die.v (written by
gen_die.py) on the generated (hierarchical) or the routed (flat, -DFLAT) netlist with our cells' models
and the kit's stdcell and io models."""
from pathlib import Path

from die_views import HANG_S, VIEWS, family, netlist_cells  # first: it puts flow/ and tests/lib/ on the path
import block  # flow/block.py: our cells' models, the Icarus runner, the testbench line reader
import gen_die
import verdict
from verdict import NoVerdict


def simulate(netlist, work, flat, tb=gen_die.TESTBENCH, hang_s=HANG_S):
    """Icarus: the testbench `tb` on `netlist`. (ok, detail) when the testbench ran to its verdict (its
    closing line `TB PASS ...` or `TB FAIL <n> errors`); NoVerdict when it did not: a missing model, a
    missing tool, an iverilog error, a crash, the hang guard's expiry, no closing line. `hang_s` is that
    guard, far above the second the run takes (the bench ends on its own count)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cells = netlist_cells(netlist)
    ours = sorted(m for m in cells if family(m) == "ours")
    missing = [m for m in ours if not block.cell_model(m).exists()]
    if missing:
        raise NoVerdict(f"simulation of {netlist}: no Verilog model for {' '.join(missing)}")
    stubs = work / "stubs.v"     # cells without logic that write_verilog lists (bond pads)
    stubs.write_text("".join(f"module {m} (pad); inout pad; endmodule\n" for m in cells if family(m) == "bondpad"))
    exe = work / "tb.vvp"
    cmd = ["iverilog", "-g2005", "-o", str(exe), "-s", "tb_cc_die"] + (["-DFLAT"] if flat else []) + \
          [str(tb), str(netlist)] + [str(block.cell_model(m)) for m in ours] + \
          [str(p) for p in VIEWS["kit"]["models"] + VIEWS["io"]["models"]] + [str(stubs)]
    log = work / "sim.log"
    # "sorry: ifnone": iverilog's note on the kit models' specify blocks, not an error. A hang here
    # would be a ring loop running without its force.
    r = block.icarus(cmd, exe, log, f"simulation of {netlist}", hang_s=hang_s, ignore=("sorry: ifnone",))
    return tb_verdict(r.returncode, r.stdout, log)


def tb_verdict(rc, out, log):
    """(ok, detail) of the die's testbench output (block.tb_lines: NoVerdict unless it ran to its closing
    line): a pass is its closing `TB PASS ...` with no FAIL line, else a failure listing the FAIL lines."""
    lines = block.tb_lines(rc, out, log)
    fails = [l for l in lines if "FAIL" in l]
    if lines[-1].startswith("TB PASS") and not fails:
        return True, "; ".join(l[8:] for l in lines if l.startswith("TB INFO"))
    return False, "; ".join(fails)[:400]


def sim_check(netlist, work, flat, **kw):
    """(ok, detail) of the gate-level simulation; no verdict is a FAIL (verdict.check)."""
    return verdict.check(simulate, netlist, work, flat, **kw)
