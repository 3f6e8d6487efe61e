#!/usr/bin/env python3
"""Writes flow/block/cc_mult4s.v: a signed 4 x 4 Baugh-Wooley multiplier in our cells only.

    python3 flow/block/gen_mult.py            # rewrites cc_mult4s.v and checks it against a*b

The netlist is committed; this script is how it was made and how it is re-made. It also evaluates the
netlist it writes with the cells' functions (every a, b) before writing, so a wrong netlist is never written.

Structure (p = a * b, two's complement, 8 bits):
- input buffers: a[2:0] cc_buf_1, b[2:0] cc_buf_2, a[3] and b[3] cc_buf_4 (each drives four partial
  products, the sign bits also three MAJ-not capacitors), rst cc_buf_4 (six MAJ-not reset gates and the R of the reset adders);
- partial products a_i.b_j (i, j < 3, and a3.b3) as AND = MAJ3(a, b, 0): cc_maj3_1 with C from cc_tielo;
- the six Baugh-Wooley sign terms ~(a3.b_j), ~(a_i.b3) as NAND = MAJ-not(a, b, 0): cc_majn_1, reset by rst
  (the MAJ-not protocol: rst high while a = b = 0, then released; a and b may then change freely);
- the Baugh-Wooley constants 2^4 (cc_tiehi into a full adder) and 2^7, folded into the top column: its
  first XOR becomes an XNOR (x xnor y = x ^ y ^ 1), or, when the column holds one bit (it does at N = 4,
  only the carry from column 6), a cc_inv_1;
- column compression, low column first: three bits make a full adder, two make a half adder; full adders
  rotate through cc_fa_mxc_1, cc_fa_mirror_1, cc_fa_maj16_1, cc_fa_pt10r_1, cc_fa_cpl_1 and a split adder
  (S = XNOR(XNOR(x, y), z), CO = MAJ3(x, y, z)); the two with a reset (cc_fa_mxc_1, cc_fa_maj16_1, R on
  rst) only where their three bits are zero during the reset (elsewhere their turn passes), half
  adders between S = XOR2 and S = INV(XNOR2), carry MAJ3(x, y, 0); the top column keeps sums only;
- output drivers: each p[k] through cc_inv_2 then cc_inv_4.
"""
import itertools
import sys
from pathlib import Path

OUT = Path(__file__).resolve().parent / "cc_mult4s.v"
N = 4


class Net:
    def __init__(self):
        self.cells = []   # (master, name, {pin: net})
        self.count = {}
        self.wires = []

    def wire(self, hint):
        k = self.count.get(hint, 0)
        self.count[hint] = k + 1
        name = f"{hint}_{k}"
        self.wires.append(name)
        return name

    def cell(self, master, pins, out_hint=None, out_pin=None):
        name = f"u_{len(self.cells):03d}_{master[3:]}"
        out = None
        if out_pin:
            out = self.wire(out_hint or master[3:])
            pins = dict(pins, **{out_pin: out})
        self.cells.append((master, name, pins))
        return out


# The full-adder cells of the library (each gets used as the columns are compressed).
FULL_ADDERS = ("cc_fa_mirror_1", "cc_fa_pt10r_1", "cc_fa_cpl_1", "cc_fa_mxc_1", "cc_fa_maj16_1")
# Full adders with the MAJ-not reset (pin R on rst): each must see A = B = CI = 0 while rst is high
# with a = b = 0, so one is used only where its three bits are zero then (partial products and what
# is made of them alone); check() verifies it on the netlist.
RESET_ADDERS = ("cc_fa_mxc_1", "cc_fa_maj16_1")


def full_adder(g, kind, x, y, z, r, c):
    s, co = g.wire(f"s{c}"), g.wire(f"c{c}")
    pins = {"A": x, "B": y, "CI": z, "S": s, "CO": co}
    g.cells.append((kind, f"u_{len(g.cells):03d}_{kind[3:]}", dict(pins, R=r) if kind in RESET_ADDERS else pins))
    return s, co


def build():
    g = Net()
    lo = [g.cell("cc_tielo", {}, "lo", "L") for _ in range(3)]   # one tie per few loads, spread
    hi = g.cell("cc_tiehi", {}, "hi", "H")
    a = [g.cell("cc_buf_4" if i == N - 1 else "cc_buf_1", {"A": f"a[{i}]"}, f"a{i}", "Y") for i in range(N)]
    b = [g.cell("cc_buf_4" if j == N - 1 else "cc_buf_2", {"A": f"b[{j}]"}, f"b{j}", "Y") for j in range(N)]
    r = g.cell("cc_buf_4", {"A": "rst"}, "rstb", "Y")
    cols = [[] for _ in range(2 * N)]
    zero = set()  # nets at 0 while rst is high with a = b = 0
    k = 0
    for i in range(N):
        for j in range(N):
            sign = (i == N - 1) != (j == N - 1)
            if sign:
                y = g.cell("cc_majn_1", {"A": a[i], "B": b[j], "C": lo[k % 3], "R": r}, f"pn{i}{j}", "Y")
            else:
                y = g.cell("cc_maj3_1", {"A": a[i], "B": b[j], "C": lo[k % 3]}, f"pp{i}{j}", "Y")
                zero.add(y)
            k += 1
            cols[i + j].append(y)
    cols[N].append(hi)                       # Baugh-Wooley + 2^N
    top_const = True                         # Baugh-Wooley + 2^(2N-1), folded into an XNOR
    fa_kind = itertools.cycle(["cc_fa_mxc_1", "cc_fa_mirror_1", "cc_fa_maj16_1", "cc_fa_pt10r_1", "cc_fa_cpl_1", "split"])
    ha_kind = itertools.cycle(["xor", "xnor_inv"])
    unused = set(RESET_ADDERS)
    p = []
    for c in range(2 * N):
        bits = cols[c]
        last = c == 2 * N - 1
        while len(bits) >= 2:
            if last:
                x, y = bits.pop(0), bits.pop(0)
                if top_const:
                    s = g.cell("cc_xnor2_1", {"A": x, "B": y}, f"s{c}", "Y")
                    top_const = False
                else:
                    s = g.cell("cc_xor2_1", {"A": x, "B": y}, f"s{c}", "Y")
                bits.append(s)
            elif len(bits) >= 3:
                x, y, z = bits.pop(0), bits.pop(0), bits.pop(0)
                kind = next(fa_kind)
                while kind in RESET_ADDERS and not {x, y, z} <= zero:
                    kind = next(fa_kind)
                if kind in FULL_ADDERS:
                    s, co = full_adder(g, kind, x, y, z, r, c)
                    unused.discard(kind)
                else:
                    t = g.cell("cc_xnor2_1", {"A": x, "B": y}, f"t{c}", "Y")
                    s = g.cell("cc_xnor2_1", {"A": t, "B": z}, f"s{c}", "Y")
                    co = g.cell("cc_maj3_1", {"A": x, "B": y, "C": z}, f"c{c}", "Y")
                if {x, y, z} <= zero:
                    zero |= {s, co}
                bits.append(s)
                cols[c + 1].append(co)
            elif {bits[0], bits[1]} <= zero and unused:
                # A half adder whose bits are zero during the reset: a reset adder not placed yet
                # (their full-adder places with three zero bits are too few), CI from a tie.
                x, y = bits.pop(0), bits.pop(0)
                s, co = full_adder(g, min(unused), x, y, lo[c % 3], r, c)
                unused.discard(min(unused))
                zero |= {s, co}
                bits.append(s)
                cols[c + 1].append(co)
            else:
                x, y = bits.pop(0), bits.pop(0)
                if next(ha_kind) == "xor":
                    s = g.cell("cc_xor2_1", {"A": x, "B": y}, f"s{c}", "Y")
                else:
                    t = g.cell("cc_xnor2_1", {"A": x, "B": y}, f"t{c}", "Y")
                    s = g.cell("cc_inv_1", {"A": t}, f"s{c}", "Y")
                co = g.cell("cc_maj3_1", {"A": x, "B": y, "C": lo[c % 3]}, f"c{c}", "Y")
                if {x, y} <= zero:
                    zero |= {s, co}
                bits.append(s)
                cols[c + 1].append(co)
        if last and top_const:               # a single bit in the top column: invert it
            bits = [g.cell("cc_inv_1", {"A": bits[0]}, f"s{c}", "Y")]
        assert len(bits) == 1
        pn = g.cell("cc_inv_2", {"A": bits[0]}, f"pn{c}", "Y")
        g.cells.append(("cc_inv_4", f"u_{len(g.cells):03d}_inv_4", {"A": pn, "Y": f"p[{c}]"}))
    return g


FUNCS = {
    "cc_inv_1": lambda v: {"Y": 1 - v["A"]}, "cc_inv_2": lambda v: {"Y": 1 - v["A"]},
    "cc_inv_4": lambda v: {"Y": 1 - v["A"]},
    "cc_buf_1": lambda v: {"Y": v["A"]}, "cc_buf_2": lambda v: {"Y": v["A"]}, "cc_buf_4": lambda v: {"Y": v["A"]},
    "cc_xor2_1": lambda v: {"Y": v["A"] ^ v["B"]}, "cc_xnor2_1": lambda v: {"Y": 1 - (v["A"] ^ v["B"])},
    "cc_maj3_1": lambda v: {"Y": int(v["A"] + v["B"] + v["C"] >= 2)},
    "cc_majn_1": lambda v: {"Y": 1 if v["R"] else int(v["A"] + v["B"] + v["C"] < 2)},
    **{fa: lambda v: {"S": v["A"] ^ v["B"] ^ v["CI"], "CO": int(v["A"] + v["B"] + v["CI"] >= 2)}
       for fa in FULL_ADDERS},
    "cc_fa_mxc_1": lambda v: {"S": v["A"] ^ v["B"] ^ v["CI"], "CO": 0 if v["R"] else int(v["A"] + v["B"] + v["CI"] >= 2)},
    # While R is high: CO = 0 and S = the mux with CO = 0, that is OR.NAND of the inputs.
    "cc_fa_maj16_1": lambda v: ({"CO": 0, "S": int(0 < v["A"] + v["B"] + v["CI"] < 3)} if v["R"] else
                                {"S": v["A"] ^ v["B"] ^ v["CI"], "CO": int(v["A"] + v["B"] + v["CI"] >= 2)}),
    "cc_tiehi": lambda v: {"H": 1}, "cc_tielo": lambda v: {"L": 0},
}
OUTPUTS = {"Y", "S", "CO", "H", "L"}


def evaluate(g, a, b, rst=0, nets=False):
    val = {f"a[{i}]": (a >> i) & 1 for i in range(N)}
    val.update({f"b[{i}]": (b >> i) & 1 for i in range(N)})
    val["rst"] = rst
    pending = list(g.cells)
    while pending:
        rest = []
        for m, _, pins in pending:
            ins = {p: n for p, n in pins.items() if p not in OUTPUTS}
            if all(n in val for n in ins.values()):
                for p, v in FUNCS[m]({p: val[n] for p, n in ins.items()}).items():
                    val[pins[p]] = v
            else:
                rest.append((m, _, pins))
        assert len(rest) < len(pending), "combinational loop or undriven net"
        pending = rest
    return val if nets else sum(val[f"p[{k}]"] << k for k in range(2 * N))


def reset_values(g):
    """Every net's value during the reset (rst high, a = b = 0)."""
    return evaluate(g, 0, 0, rst=1, nets=True)


def check(g):
    val = reset_values(g)  # every reset adder must be armed
    for m, name, pins in g.cells:
        if m in RESET_ADDERS and any(val[pins[p]] for p in ("A", "B", "CI")):
            raise SystemExit(f"netlist wrong: {name} ({m}) has an input high during the reset")
    for a in range(1 << N):
        for b in range(1 << N):
            sa = a - (1 << N) if a >> (N - 1) else a
            sb = b - (1 << N) if b >> (N - 1) else b
            want = (sa * sb) & ((1 << 2 * N) - 1)
            got = evaluate(g, a, b)
            if got != want:
                raise SystemExit(f"netlist wrong: a={a} b={b} gives {got}, want {want}")


def verilog(g):
    lines = ["// cc_mult4s: signed 4 x 4 Baugh-Wooley multiplier, p = a * b, in cinder-carry cells only.",
             "// Written by flow/block/gen_mult.py (see there for the structure); edit the generator, not this file.",
             "// rst: the MAJ-not and majority-adder reset; hold it high with a = b = 0, release it, then apply a and b.",
             "module cc_mult4s (a, b, rst, p);",
             "  input [3:0] a;", "  input [3:0] b;", "  input rst;", "  output [7:0] p;"]
    for w in g.wires:
        lines.append(f"  wire {w};")
    for m, name, pins in g.cells:
        conns = ", ".join(f".{p}({n})" for p, n in pins.items())
        lines.append(f"  {m} {name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    g = build()
    check(g)
    OUT.write_text(verilog(g))
    from collections import Counter
    print(f"wrote {OUT}: {len(g.cells)} cells", dict(Counter(m for m, _, _ in g.cells)))
