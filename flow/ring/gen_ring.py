#!/usr/bin/env python3
"""Ring oscillator netlists, one per library full adder (issue 8).

    python3 flow/ring/gen_ring.py --adder cc_fa_mirror_1 --stages 11 --out ring.v

Each stage is a full adder's carry path made inverting: B = 0 (cc_tielo), CI from the previous stage,
CO into a cc_inv_1 whose output is the stage output; with A != B, CO = CI, so a stage inverts. Stage 0
has A = EN, every other stage A = 1 (cc_tiehi): with EN = 0 stage 0 holds CO = 0 and the rest of the
ring settles to alternate levels (a rest state with one defined start), and EN rising sends a single
edge round the ring, so the ring starts in its fundamental mode. (With A = EN on every stage, all stages
rest at 1 and EN flips them all at once: the ring starts in the mode where every stage switches
together, which takes many cycles to decay, and an even ring toggles in it too.) Every stage has the
same loads and side state (A = 1, B = 0) while EN = 1. S is left open. OUT is the last stage's output.
An even stage count is refused here (it would latch, not oscillate); `--allow-even` exists only so the
checks can build the damaged ring and show that they catch it.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "block"))
from gen_mult import FULL_ADDERS, RESET_ADDERS  # noqa: E402  (the library's full adders: one list)

# The adders with a MAJ-not reset (pin R) are not rung yet: arming needs A = B = CI = 0 while R is
# high, but R forces CO = 0, so the stage inverter holds every CI at 1 during the reset.
RING_ADDERS = tuple(a for a in FULL_ADDERS if a not in RESET_ADDERS)

DEFAULT_STAGES = 11


def module_name(adder, stages):
    return f"cc_ro_{adder[3:]}_{stages}"


def ring_verilog(adder, stages, allow_even=False):
    if stages < 3:
        raise ValueError(f"{adder}: a ring needs at least 3 stages, got {stages}")
    if stages % 2 == 0 and not allow_even:
        raise ValueError(f"{adder}: {stages} stages is even: the ring would latch, not oscillate")
    name = module_name(adder, stages)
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


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--adder", required=True, help=f"one of {', '.join(RING_ADDERS)}")
    ap.add_argument("--stages", type=int, default=DEFAULT_STAGES)
    ap.add_argument("--allow-even", action="store_true", help="for the damage check only")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if a.adder not in RING_ADDERS:
        sys.exit(f"gen_ring.py: {a.adder} is not a library full adder without reset ({', '.join(RING_ADDERS)})")
    try:
        text = ring_verilog(a.adder, a.stages, a.allow_even)
    except ValueError as e:
        sys.exit(f"gen_ring.py: {e}")
    Path(a.out).write_text(text)


if __name__ == "__main__":
    main()
