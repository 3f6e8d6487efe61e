"""Damaged copies of views, made by the tests (never by the product): a LEF without one macro, a
Liberty without one cell, a GDS without (or with a renamed) structure, and the row of a damage made
on a copy. The flows read these copies through their ordinary inputs; nothing in src/, char/ or
flow/ knows that a copy is damaged."""
import re
import struct
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import precheck  # noqa: E402  (the GDS STRNAME record, one definition)
import verdict  # noqa: E402


class DamageNotMade(verdict.NoVerdict):
    """A damage edit that found nothing to change: there is no damaged copy, so nothing to catch."""


def damage_row(make, check, expect=None):
    """(caught, detail) of a damage: make() writes the damaged copy and says what it changed (or raises
    DamageNotMade naming what it looked for); check() -> (ok, detail) runs the check on that copy and
    counts as catching it only if it ran to a verdict and failed as `expect` says (verdict.damage)."""
    try:
        what = make()
    except DamageNotMade as e:
        return False, f"NOT caught: damage not made: {e}"
    except Exception as e:  # noqa: BLE001  (a missing source: no damaged copy either)
        return False, f"NOT caught: damage not made: {type(e).__name__}: {e}"
    caught, detail = verdict.damage(check, expect=expect)
    return caught, f"{what}: {detail}"


def drop_lef_macro(src, dst, cell):
    """Copies a LEF without MACRO `cell`; DamageNotMade when it has no such macro."""
    text = Path(src).read_text()
    new = re.sub(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", "", text, flags=re.M | re.S)
    if new == text:
        raise DamageNotMade(f"no MACRO {cell} in {src}")
    Path(dst).write_text(new)


def drop_liberty_cell(src, dst, cell):
    """Copies a Liberty without cell(`cell`) and its group; DamageNotMade when it has no such cell."""
    lines = Path(src).read_text().splitlines(keepends=True)
    out, depth, skipping, found = [], 0, False, False
    for l in lines:
        if not skipping and re.match(rf"\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", l):
            skipping, depth, found = True, 0, True
        if skipping:
            depth += l.count("{") - l.count("}")
            if depth <= 0 and "}" in l:
                skipping = False
            continue
        out.append(l)
    if not found:
        raise DamageNotMade(f"no cell ({cell}) in {src}")
    Path(dst).write_text("".join(out))


def drop_gds_cell(src, dst, cell):
    """Copies a GDS without one structure (records BGNSTR .. ENDSTR whose STRNAME is `cell`)."""
    data = Path(src).read_bytes()
    out, i, hold, name, found = bytearray(), 0, None, None, False
    while i + 4 <= len(data):
        size, rtype = struct.unpack(">HB", data[i:i + 3])
        if size < 4:
            break
        rec = data[i:i + size]
        if rtype == 0x05:                       # BGNSTR: hold until the name is known
            hold, name = bytearray(rec), None
        elif hold is not None:
            hold += rec
            if rtype == 0x06:
                name = rec[4:].rstrip(b"\0").decode()
            if rtype == 0x07:                   # ENDSTR
                if name != cell:
                    out += hold
                else:
                    found = True
                hold = None
        else:
            out += rec
        i += size
    if not found:
        raise DamageNotMade(f"no structure {cell} in {src}")
    Path(dst).write_bytes(bytes(out))


def rename_gds_cell(src, dst, cell):
    """Copies a GDS with one structure's STRNAME record renamed (same length, last letter changed):
    the structure `cell` is gone, fast even on the 71 MB pad library."""
    rec = precheck.strname_record(cell)
    name = rec[4:]
    data = Path(src).read_bytes()
    if data.count(rec) != 1:
        raise DamageNotMade(f"{cell}: STRNAME record not found once in {src}")
    new = rec[:-1 - (len(name) != len(cell))] + b"Q" + (b"\0" if len(name) != len(cell) else b"")
    Path(dst).write_bytes(data.replace(rec, new))
