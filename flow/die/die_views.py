"""The test die's inputs: its top and work folder, the views of each cell family (LEF, Liberty, GDS,
simulation models, CDL), the cells the flow inserts, the netlist reader, and the pre-check that every
cell is in every view of its family before OpenROAD runs."""
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "tests" / "lib"))
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(HERE))
import gen_die  # noqa: E402
import kit  # noqa: E402
import precheck  # noqa: E402

TOP = gen_die.TOP
WORK = ROOT / "build" / "flow" / "die"
THREADS = int(os.environ.get("DIE_THREADS", 3))   # at most 3 on the shared machine
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
REF = kit.KIT / "libs.ref"
SCRIPTS = kit.KLAYOUT_TECH / "scripts"
DIE_UM = 1000
HANG_S = 1800   # a hang guard for a tool run, far above its expected time; its expiry is no verdict

# The views of each cell family: LEF, Liberty (all checked; the first given to OpenROAD), GDS,
# simulation models, CDL. Our cells: one LEF/GDS run of the generator and the committed Liberty.
VIEWS = {
    "ours": dict(lef=ROOT / "build" / "cells" / "cc_cells.lef", gds=ROOT / "build" / "cells" / "cc_cells.gds",
                 libs=sorted((ROOT / "views").glob("cc_cells_*.lib"), key=lambda p: "_typ_" not in p.name)),
    "kit": dict(lef=REF / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef",
                gds=REF / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds",
                libs=[REF / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"],
                models=[REF / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v",
                        REF / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"],
                cdl=REF / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"),
    "io": dict(lef=REF / "sg13g2_io" / "lef" / "sg13g2_io.lef", gds=REF / "sg13g2_io" / "gds" / "sg13g2_io.gds",
               libs=[REF / "sg13g2_io" / "lib" / "sg13g2_io_typ_1p2V_3p3V_25C.lib"],
               models=[REF / "sg13g2_io" / "verilog" / "sg13g2_io.v"],
               cdl=REF / "sg13g2_io" / "cdl" / "sg13g2_io.cdl"),
    "bondpad": dict(lef=PLATFORM / "lef" / "bondpad_70x70.lef", gds=PLATFORM / "gds" / "bondpad_70x70.gds", libs=[]),
}
TECH_LEF = REF / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
# cells the flow inserts itself (not in the netlist), by family
PHYSICAL = {"ours": ["cc_tap", "cc_fill_1", "cc_fill_2", "cc_fill_4", "cc_fill_8"],
            "kit": ["sg13g2_decap_8", "sg13g2_decap_4", "sg13g2_fill_1", "sg13g2_fill_2"],
            "io": ["sg13g2_Corner", "sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler1000",
                   "sg13g2_Filler2000", "sg13g2_Filler4000", "sg13g2_Filler10000"],
            "bondpad": ["bondpad_70x70"]}

_VIEW_CACHE = {}   # parsed views by (kind, path): the pad GDS is 71 MB


class InputError(Exception):
    """A cell missing from a view: the flow stops before OpenROAD, naming it."""


def family(master):
    if master.startswith("cc_"):
        return "ours"
    if master.startswith(("sg13g2_IOPad", "sg13g2_Corner", "sg13g2_Filler")):
        return "io"
    if master.startswith("bondpad"):
        return "bondpad"
    return "kit"


def stale_outputs():
    """Names of gen_die.py's committed outputs (netlist, pad order, testbench) that differ from what it
    would write now."""
    return [p.name for p, text in gen_die.outputs().items() if not p.exists() or p.read_text() != text]


def netlist_cells(path):
    """{master: [instance, ...]} of the leaf cells a hierarchical structural Verilog file instantiates
    (modules defined in the file itself, the rings, are followed, not listed)."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text)             # attributes: (* keep *)
    defined = set(re.findall(r"^\s*module\s+(\w+)", text, re.M))
    keywords = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0", "supply1"}
    cells = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M):
        if m.group(1) not in keywords and m.group(1) not in defined:
            cells.setdefault(m.group(1), []).append(m.group(2))
    return cells


def check_inputs(netlist, views):
    """Every netlist cell and every cell the flow inserts in the LEF, every Liberty and the GDS of its
    family. Returns error lines, each naming the cell and the file that lacks it."""
    errors = []
    cells = netlist_cells(netlist)
    if not cells:
        return [f"netlist {netlist} instantiates no cells"]
    cache = _VIEW_CACHE

    def lef(p):
        return cache.setdefault(("lef", p), precheck.lef_macros(p))

    def lib(p):
        return cache.setdefault(("lib", p), precheck.liberty_cells(p))

    def gds(p):
        return cache.setdefault(("gds", p), precheck.GdsIndex(p))

    wanted = [(m, f"{m} (instances: {', '.join(v[:3])}{' ...' if len(v) > 3 else ''})", True) for m, v in sorted(cells.items())]
    wanted += [(m, f"{m} (inserted by the flow)", False) for fam in PHYSICAL for m in PHYSICAL[fam]]
    for m, where, logic in wanted:
        v = views[family(m)]
        for f in (v["lef"], v["gds"], *v["libs"]):
            if not Path(f).exists():
                raise InputError(f"view file missing: {f}")
        if m not in lef(v["lef"]):
            errors.append(f"cell {where} is not a MACRO in the LEF {v['lef']}")
        if logic:
            for l in v["libs"]:
                if m not in lib(l):
                    errors.append(f"cell {where} is not a cell in the Liberty {l}")
        n = gds(v["gds"]).get(m)
        if n is None:
            errors.append(f"cell {where} has no structure in the GDS {v['gds']}")
        elif n == 0:
            errors.append(f"cell {where} is empty in the GDS {v['gds']}")
    return errors


def inputs_verdict(netlist, views):
    """(ok, detail) of the pre-check; a missing view file raises InputError, which is no verdict."""
    errors = check_inputs(netlist, views)
    return not errors, "every cell found" if not errors else "; ".join(errors)
