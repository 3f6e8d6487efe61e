"""Input pre-check for the block flow: every cell the netlist instantiates must be a macro in the LEF,
a cell in every Liberty file and a (non-empty) structure in the GDS; the physical cells the flow
inserts (tap, fill) must be in the LEF and the GDS. Plain Python (no KLayout): the flow runs it before
OpenROAD, so a missing cell stops the flow with its name instead of being routed around."""
import re
import struct
from pathlib import Path


def lef_macros(path):
    return set(re.findall(r"^\s*MACRO\s+(\S+)", Path(path).read_text(), re.M))


def liberty_cells(path):
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", Path(path).read_text(), re.M))


def gds_cells(path):
    """{structure name: number of elements} from a GDSII stream (records: 2-byte length, 1-byte type)."""
    data = Path(path).read_bytes()
    cells, name, count, i = {}, None, 0, 0
    while i + 4 <= len(data):
        size, rtype = struct.unpack(">HB", data[i:i + 3])
        if size < 4:
            break
        body = data[i + 4:i + size]
        if rtype == 0x06:                                  # STRNAME
            name, count = body.rstrip(b"\0").decode(), 0
        elif rtype in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D, 0x2E):   # BOUNDARY PATH SREF AREF TEXT BOX NODE
            count += 1
        elif rtype == 0x07 and name is not None:           # ENDSTR
            cells[name] = count
            name = None
        elif rtype == 0x04:                                # ENDLIB
            break
        i += size
    return cells


def strname_record(cell):
    """The GDS STRNAME record that names structure `cell` (padded to an even length)."""
    name = cell.encode()
    if len(name) % 2:
        name += b"\0"
    return struct.pack(">HBB", 4 + len(name), 0x06, 0x06) + name


class GdsIndex:
    """Which structures a GDS holds, found by searching for each one's STRNAME record (bytes.find:
    seconds on the 71 MB pad library, where walking every record in Python takes a minute).
    get(cell): None if absent, 0 if the structure is empty (ENDSTR follows its name), else 1."""
    def __init__(self, path):
        self.data = Path(path).read_bytes()

    def get(self, cell):
        rec = strname_record(cell)
        i = self.data.find(rec)
        if i < 0:
            return None
        j = i + len(rec)
        return 0 if self.data[j + 2:j + 3] == b"\x07" else 1


def netlist_masters(path):
    """{master: [instance, ...]} of a flat structural Verilog module (`master inst (.P(n), ...);`)."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    keywords = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0", "supply1"}
    masters = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M):
        if m.group(1) not in keywords:
            masters.setdefault(m.group(1), []).append(m.group(2))
    return masters


def check(netlist, lef, libs, gds, physical):
    """Returns a list of error lines, each naming a cell and the view that lacks it (empty: all there)."""
    errors = []
    masters = netlist_masters(netlist)
    if not masters:
        errors.append(f"netlist {netlist} instantiates no cells")
    macros = lef_macros(lef)
    structures = gds_cells(gds)
    lib_sets = {str(lib): liberty_cells(lib) for lib in libs}
    for cell in sorted(masters):
        where = f"{cell} (instances: {', '.join(masters[cell][:3])}{' ...' if len(masters[cell]) > 3 else ''})"
        if cell not in macros:
            errors.append(f"cell {where} is not a MACRO in the LEF {lef}")
        for lib, cells in lib_sets.items():
            if cell not in cells:
                errors.append(f"cell {where} is not a cell in the Liberty {lib}")
        if cell not in structures:
            errors.append(f"cell {where} has no structure in the GDS {gds}")
        elif structures[cell] == 0:
            errors.append(f"cell {where} is empty in the GDS {gds}")
    for cell in physical:
        if cell not in macros:
            errors.append(f"flow cell {cell} is not a MACRO in the LEF {lef}")
        if not structures.get(cell):
            errors.append(f"flow cell {cell} has no (or an empty) structure in the GDS {gds}")
    return errors
