#!/usr/bin/env python3
"""Ring oscillator netlists, one per library full adder.

    python3 flow/ring/gen_ring.py --adder cc_fa_mirror_1 --stages 11 --out ring.v

Each stage is a full adder's carry path made inverting: B = 0 (cc_tielo), CI from the previous stage,
CO into a cc_inv_1 whose output is the stage output; with A != B, CO = CI, so a stage inverts. Stage 0
has A = EN, every other stage A = 1 (cc_tiehi): with EN = 0 stage 0 holds CO = 0 and the rest of the
ring settles to alternate levels (a rest state with one defined start), and EN rising sends a single
edge round the ring, so the ring starts in its fundamental mode. (With A = EN on every stage, all stages
rest at 1 and EN flips them all at once: the ring starts in the mode where every stage switches
together, which takes many cycles to decay, and an even ring toggles in it too.) Every stage has the
same loads and side state (A = 1, B = 0) while EN = 1. S is left open. OUT is the last stage's output.

The adders with a MAJ-not reset (RESET_ADDERS, pin R) evaluate right only after R was high while
A = B = CI = 0, and R forces CO = 0, so an inverter after CO would hold every CI at 1 during the reset.
Their ring `cc_ro_<adder>_<N>(EN, R, OUT)` takes the ring reset R: each stage's inverting cell is a
cc_xnor2_1 (A = CO, B = R): R high gives stage output = CO = 0, so every CI is 0; R low gives ~CO, the
inverter again. Stage 0 has A = EN, every other stage A = ~R (one cc_inv_1 of R: 0 during the reset, 1
after), so during the reset A = B = CI = 0 on every adder. Protocol: R high with EN low, R falls (the
ring settles to alternate levels from stage 0, which EN = 0 holds), then EN rises and starts it.
An even stage count is refused (the ring would latch, not oscillate).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "block"))
from gen_mult import FULL_ADDERS, RESET_ADDERS  # noqa: E402  (the library's full adders: one list)

# The adders with a MAJ-not reset (pin R) are not rung yet: arming needs A = B = CI = 0 while R is
# high, but R forces CO = 0, so the stage inverter holds every CI at 1 during the reset.
RING_ADDERS = tuple(a for a in FULL_ADDERS if a not in RESET_ADDERS)
# Every library adder has a ring in flow/ring (the reset adders with the xnor stage); the die keeps
# RING_ADDERS.
ALL_RING_ADDERS = tuple(FULL_ADDERS)
INVERTER = "cc_inv_1"
XNOR = "cc_xnor2_1"


def stage_cell(adder):
    """The inverting cell after each adder's CO: cc_xnor2_1 (B = R) for a reset adder, else cc_inv_1."""
    return XNOR if adder in RESET_ADDERS else INVERTER

DEFAULT_STAGES = 11


def module_name(adder, stages):
    return f"cc_ro_{adder[3:]}_{stages}"


def ring_verilog(adder, stages):
    if stages < 3:
        raise ValueError(f"{adder}: a ring needs at least 3 stages, got {stages}")
    if stages % 2 == 0:
        raise ValueError(f"{adder}: {stages} stages is even: the ring would latch, not oscillate")
    name = module_name(adder, stages)
    if adder in RESET_ADDERS:
        return reset_ring_verilog(adder, stages, name)
    lines = [f"// {name}: {stages}-stage ring oscillator through the carry path of {adder}",
             "// (written by flow/ring/gen_ring.py).",
             f"module {name} (input EN, output OUT);",
             "  wire lo, hi;",
             f"  wire [{stages - 1}:0] co, n;",
             "  cc_tielo u_lo (.L(lo));",
             "  cc_tiehi u_hi (.H(hi));"]
    for i in range(stages):
        prev = f"n[{(i - 1) % stages}]"
        lines.append(f"  {adder} u_fa{i} (.A({'EN' if i == 0 else 'hi'}), .B(lo), .CI({prev}), .CO(co[{i}]), .S());")
        lines.append(f"  cc_inv_1 u_inv{i} (.A(co[{i}]), .Y(n[{i}]));")
    lines += [f"  assign OUT = n[{stages - 1}];", "endmodule", ""]
    return "\n".join(lines)


def reset_ring_verilog(adder, stages, name):
    lines = [f"// {name}: {stages}-stage ring oscillator through the carry path of {adder}",
             "// (reset adder: cc_xnor2_1 stages with B = R; written by flow/ring/gen_ring.py).",
             f"module {name} (input EN, input R, output OUT);",
             "  wire lo, rn;",
             f"  wire [{stages - 1}:0] co, n;",
             "  cc_tielo u_lo (.L(lo));",
             f"  {INVERTER} u_rn (.A(R), .Y(rn));"]
    for i in range(stages):
        prev = f"n[{(i - 1) % stages}]"
        lines.append(f"  {adder} u_fa{i} (.A({'EN' if i == 0 else 'rn'}), .B(lo), .CI({prev}), .R(R), "
                     f".CO(co[{i}]), .S());")
        lines.append(f"  {XNOR} u_x{i} (.A(co[{i}]), .B(R), .Y(n[{i}]));")
    lines += [f"  assign OUT = n[{stages - 1}];", "endmodule", ""]
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--adder", required=True, help=f"one of {', '.join(ALL_RING_ADDERS)}")
    ap.add_argument("--stages", type=int, default=DEFAULT_STAGES)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if a.adder not in ALL_RING_ADDERS:
        sys.exit(f"gen_ring.py: {a.adder} is not a library full adder ({', '.join(ALL_RING_ADDERS)})")
    try:
        text = ring_verilog(a.adder, a.stages)
    except ValueError as e:
        sys.exit(f"gen_ring.py: {e}")
    Path(a.out).write_text(text)


if __name__ == "__main__":
    main()
