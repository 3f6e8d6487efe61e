#!/usr/bin/env python3
"""Writes the test die's netlist (flow/die/cc_die.v), its pad order (flow/die/cc_die_pads.tcl) and its
gate-level testbench (flow/die/tb_cc_die.v), all committed; `--check` only compares them with what
the script would write (exit 1 naming a stale file).

    python3 flow/die/gen_die.py [--check]

The die:
- one ring oscillator per library full adder (modules from flow/ring/gen_ring.py, 11 stages), each
  enabled by its own input pad en_<adder>; its OUT goes through cc_buf_1 into a ripple divider of
  DIV_BITS kit flip-flops (sg13g2_dfrbp_1, D = Q_N, each clocked by the previous Q: /2^DIV_BITS) and
  the last Q to the output pad ro_<adder>;
- a scan chain of kit flip-flops (sg13g2_dfrbp_1, each D through sg13g2_mux2_1: S = se picks the
  chain) si -> c -> b -> a -> cap[0] .. cap[2*M-1] -> so. With se = 0 the flops c, b, a count (a 3-bit
  counter: c' = ~c, b' = b ^ c, a' = a ^ (b & c); at a 5 ns clock c has a 10 ns period, b 20 ns, a
  40 ns: the exhaustive pattern of Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic,
  section 3, Table 2) and the capture flops take the outputs
  (S, CO) of an array of our adders, COPIES of each library full adder type, all on (a, b, c);
  with se = 1 the chain shifts from si to so;
- every flop reset by rst_n; sg13g2_io pads: inputs sg13g2_IOPadIn, outputs sg13g2_IOPadOut4mA, core
  and IO power pads, named sg13g2_IOPad_* (place_bondpad finds them by that prefix).
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "ring"))
sys.path.insert(0, str(HERE.parent / "block"))
import gen_ring  # noqa: E402
from gen_ring import RING_ADDERS as FULL_ADDERS  # noqa: E402  (adders without a reset pin, see gen_ring)

TOP = "cc_die"
NETLIST = HERE / "cc_die.v"
PADS = HERE / "cc_die_pads.tcl"
TESTBENCH = HERE / "tb_cc_die.v"
STAGES = gen_ring.DEFAULT_STAGES
DIV_BITS = 8          # ring divider: OUT / 256 at the pad
COPIES = 2            # adders of each type in the scanned array
FF = "sg13g2_dfrbp_1"
MUX = "sg13g2_mux2_1"


def short(adder):
    return adder[3:]          # cc_fa_mirror_1 -> fa_mirror_1


def signal_pads():
    ins = ["clk", "rst_n", "se", "si"] + [f"en_{short(a)}" for a in FULL_ADDERS]
    outs = ["so"] + [f"ro_{short(a)}" for a in FULL_ADDERS]
    return ins, outs


def pad_list():
    """[(instance, master, port or None)] in ring order: south, east, north, west (counter-clockwise),
    each side the same count; power pads spread between the signals, spare slots core power."""
    ins, outs = signal_pads()
    sig = [(f"sg13g2_IOPad_{p}", "sg13g2_IOPadIn", p) for p in ins] + \
          [(f"sg13g2_IOPad_{p}", "sg13g2_IOPadOut4mA", p) for p in outs]
    power = [("sg13g2_IOPad_vdd0", "sg13g2_IOPadVdd", None), ("sg13g2_IOPad_vss0", "sg13g2_IOPadVss", None),
             ("sg13g2_IOPad_iovdd0", "sg13g2_IOPadIOVdd", None), ("sg13g2_IOPad_iovss0", "sg13g2_IOPadIOVss", None)]
    per_side = -(-(len(sig) + len(power)) // 4)
    k = 1
    while len(sig) + len(power) < 4 * per_side:     # spare slots: more core supply pads
        power += [(f"sg13g2_IOPad_vdd{k}", "sg13g2_IOPadVdd", None), (f"sg13g2_IOPad_vss{k}", "sg13g2_IOPadVss", None)]
        k += 1
    power = power[:4 * per_side - len(sig)]
    # one power pad per side first, then the signals
    sides = [[] for _ in range(4)]
    for i, p in enumerate(power[:4]):
        sides[i].append(p)
    rest = sig + power[4:]
    i = 0
    for s in range(4):
        while len(sides[s]) < per_side:
            sides[s].append(rest[i])
            i += 1
    # put each side's power pad in the middle of the side
    for s in sides:
        p = s.pop(0)
        s.insert(len(s) // 2, p)
    return sides


def verilog():
    ins, outs = signal_pads()
    L = [f"// {TOP}: the cinder-carry test die (written by flow/die/gen_die.py; do not edit).",
         f"// Rings: one {STAGES}-stage ring per library full adder, divided by 2^{DIV_BITS} to a pad.",
         f"// Scan: si -> c -> b -> a -> cap[0..{2 * COPIES * len(FULL_ADDERS) - 1}] -> so; se = 0 counts (a, b, c) and captures.",
         "`timescale 1ns/1ps", ""]
    L.append(f"module {TOP} (" + ", ".join(ins + outs) + ");")
    L += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    L += ["", "  // ---- pads"]
    for p in ins:
        L.append(f"  wire {p}_c;")
        L.append(f"  sg13g2_IOPadIn sg13g2_IOPad_{p} (.pad({p}), .p2c({p}_c));")
    ncap = 2 * COPIES * len(FULL_ADDERS)
    drivers = {"so": f"cap[{ncap - 1}]"}
    drivers.update({f"ro_{short(a)}": f"ro_{short(a)}_q[{DIV_BITS - 1}]" for a in FULL_ADDERS})
    L.append(f"  wire [{ncap - 1}:0] cap;")
    for a in FULL_ADDERS:
        L.append(f"  wire [{DIV_BITS - 1}:0] ro_{short(a)}_q, ro_{short(a)}_qn;")
    for p in outs:
        L.append(f"  sg13g2_IOPadOut4mA sg13g2_IOPad_{p} (.pad({p}), .c2p({drivers[p]}));")
    for side in pad_list():
        for inst, master, port in side:
            if port is None:
                L.append(f"  (* keep *) {master} {inst} ();")
    L += ["", "  // ---- ring oscillators and dividers"]
    for a in FULL_ADDERS:
        s = short(a)
        L += [f"  wire ro_{s}_osc, ro_{s}_buf;",
              f"  {gen_ring.module_name(a, STAGES)} u_ro_{s} (.EN(en_{s}_c), .OUT(ro_{s}_osc));",
              f"  cc_buf_1 u_ro_{s}_buf (.A(ro_{s}_osc), .Y(ro_{s}_buf));"]
        for k in range(DIV_BITS):
            clk = f"ro_{s}_buf" if k == 0 else f"ro_{s}_q[{k - 1}]"
            L.append(f"  {FF} u_ro_{s}_div{k} (.CLK({clk}), .D(ro_{s}_qn[{k}]), .RESET_B(rst_n_c), "
                     f".Q(ro_{s}_q[{k}]), .Q_N(ro_{s}_qn[{k}]));")
    L += ["", "  // ---- scan chain, 3-bit counter and adder array"]
    L += ["  wire a, b, c, a_n, b_n, c_n, bc, b_next, a_next;",
          f"  wire [{ncap - 1}:0] cap_d, res;",
          "  wire c_d, b_d, a_d;"]
    L += [f"  sg13g2_xor2_1 u_cnt_bx (.A(b), .B(c), .X(b_next));",
          f"  sg13g2_and2_1 u_cnt_bc (.A(b), .B(c), .X(bc));",
          f"  sg13g2_xor2_1 u_cnt_ax (.A(a), .B(bc), .X(a_next));"]
    chain = [("c", "c_n", "si_c", "c_d"), ("b", "b_next", "c", "b_d"), ("a", "a_next", "b", "a_d")]
    prev = "a"
    for j in range(ncap):
        chain.append((f"cap[{j}]", f"res[{j}]", prev, f"cap_d[{j}]"))
        prev = f"cap[{j}]"
    for q, func, scan, d in chain:
        name = q.replace("[", "").replace("]", "")
        qn = f"{q}_n" if q in ("a", "b", "c") else ""
        L.append(f"  {MUX} u_mux_{name} (.A0({func}), .A1({scan}), .S(se_c), .X({d}));")
        L.append(f"  {FF} u_ff_{name} (.CLK(clk_c), .D({d}), .RESET_B(rst_n_c), .Q({q}), .Q_N({qn}));")
    j = 0
    for a in FULL_ADDERS:
        for k in range(COPIES):
            L.append(f"  {a} u_arr_{short(a)}_{k} (.A(a), .B(b), .CI(c), .S(res[{j}]), .CO(res[{j + 1}]));")
            j += 2
    L += ["endmodule", ""]
    for a in FULL_ADDERS:
        L.append(gen_ring.ring_verilog(a, STAGES))
    return "\n".join(L)


def pads_tcl():
    names = ["IO_SOUTH", "IO_EAST", "IO_NORTH", "IO_WEST"]
    L = ["# Pad order of the test die (written by flow/die/gen_die.py; do not edit): ICeWall rows,",
         "# south and north left to right, east and west bottom to top."]
    for n, side in zip(names, pad_list()):
        L.append(f"set pads({n}) {{{' '.join(i for i, _, _ in side)}}}")
    return "\n".join(L) + "\n"


def testbench():
    ins, outs = signal_pads()
    ncap = 2 * COPIES * len(FULL_ADDERS)
    n_chain = 3 + ncap
    # the adder types in capture order, for messages
    kinds = [short(a) for a in FULL_ADDERS for _ in range(COPIES)]
    L = ["// Gate-level testbench of the test die (written by flow/die/gen_die.py; do not edit).",
         "// 1. scan: for every (a, b, c): shift it in (se = 1), one capture clock (se = 0), shift out and",
         "//    compare every adder's S and CO and the counter's next state;",
         "// 2. counter mode: se = 0 at a 5 ns clock; a, b, c (read at the adders' pins) must toggle with",
         "//    periods 40, 20, 10 ns and run through all 8 states; the last capture is shifted out and checked;",
         "// 3. rings: with en = 0 the ring rests (OUT high) and the pad holds; with en = 1 and the ring's",
         f"//    output forced to a 2 ns clock (zero-delay models cannot oscillate), the pad toggles every",
         f"//    2^{DIV_BITS} input periods.",
         "// The ring's last inverter, forced: its hierarchical name in the generated netlist, or with",
         "// -DFLAT in the netlist OpenROAD writes (hierarchy flattened into escaped names).",
         "`timescale 1ns/1ps"]
    for a in FULL_ADDERS:
        s = short(a)
        L += ["`ifdef FLAT",
              f"`define RING_{s.upper()}_LAST dut.\\u_ro_{s}/u_inv{STAGES - 1} .Y",
              "`else",
              f"`define RING_{s.upper()}_LAST dut.u_ro_{s}.u_inv{STAGES - 1}.Y",
              "`endif"]
    L += ["module tb_cc_die;",
         "  reg clk = 0, rst_n = 0, se = 0, si = 0;"]
    for a in FULL_ADDERS:
        L.append(f"  reg en_{short(a)} = 0;")
    L.append("  wire " + ", ".join(outs) + ";")
    ports = ", ".join(f".{p}({p})" for p in ins + outs)
    L += [f"  {TOP} dut ({ports});",
          "  integer errors = 0, v, i, k, n;",
          f"  reg [{n_chain - 1}:0] out;",
          "  always #2.5 clk = ~clk;   // 5 ns clock",
          "",
          "  // the chain in shift order: out[0] is the bit that left first (the last flop, cap[last])",
          "  task shift(input [2:0] abc);",
          "    begin",
          "      se = 1;",
          f"      for (i = 0; i < {n_chain}; i = i + 1) begin",
          "        // after the last shift, c holds the bit sent first: send a, b, c last (c first of them)",
          f"        si = (i == {n_chain - 3}) ? abc[2] : (i == {n_chain - 2}) ? abc[1] : (i == {n_chain - 1}) ? abc[0] : 1'b0;",
          "        out[i] = so;",
          "        @(posedge clk); #1;",
          "      end",
          "    end",
          "  endtask",
          "",
          "  task check_capture(input [2:0] abc, input [2:0] next, input [255:0] what);",
          "    reg s, co; reg [2:0] cnt;",
          "    begin",
          "      s = abc[2] ^ abc[1] ^ abc[0];",
          "      co = (abc[2] & abc[1]) | (abc[0] & (abc[2] | abc[1]));",
          f"      for (k = 0; k < {ncap // 2}; k = k + 1) begin",
          "        // cap[2k] = S, cap[2k+1] = CO; cap[j] leaves after (last - j) shifts",
          f"        if (out[{ncap - 1} - 2*k] !== s || out[{ncap - 1} - (2*k+1)] !== co) begin",
          f"          $display(\"TB FAIL %0s: a b c = %b: adder %0d S %b CO %b, expected %b %b\", what, abc, k,",
          f"                   out[{ncap - 1} - 2*k], out[{ncap - 1} - (2*k+1)], s, co);",
          "          errors = errors + 1;",
          "        end",
          "      end",
          f"      cnt = {{out[{ncap}], out[{ncap + 1}], out[{ncap + 2}]}};   // a, b, c",
          "      if (cnt !== next) begin",
          "        $display(\"TB FAIL %0s: counter after %b is %b, expected %b\", what, abc, cnt, next);",
          "        errors = errors + 1;",
          "      end",
          "    end",
          "  endtask",
          "",
          "  // counter-mode edge times, read at the first adder's pins",
          "  real ta[0:31], tb_[0:31], tc[0:31];",
          "  integer na = 0, nb = 0, nc = 0, counting = 0;",
          f"  wire pa = dut.u_arr_{kinds[0]}_0.A, pb = dut.u_arr_{kinds[0]}_0.B, pc = dut.u_arr_{kinds[0]}_0.CI;",
          "  always @(pa) if (counting && na < 32) begin ta[na] = $realtime; na = na + 1; end",
          "  always @(pb) if (counting && nb < 32) begin tb_[nb] = $realtime; nb = nb + 1; end",
          "  always @(pc) if (counting && nc < 32) begin tc[nc] = $realtime; nc = nc + 1; end",
          "  reg [7:0] seen;",
          "  always @(posedge clk) if (counting) seen[{pa, pb, pc}] = 1'b1;",
          "",
          "  task check_period(input [255:0] what, input integer n, input real t0, input real t1, input real want);",
          "    begin",
          "      if (n < 4 || (t1 - t0) != want / 2.0) begin",
          "        $display(\"TB FAIL counter: %0s half period %0.3f ns (%0d edges), expected %0.3f\", what, t1 - t0, n, want / 2.0);",
          "        errors = errors + 1;",
          "      end else $display(\"TB INFO counter: %0s period %0.1f ns over %0d edges\", what, 2.0 * (t1 - t0), n);",
          "    end",
          "  endtask",
          ""]
    # ring checks
    L += ["  real t_first, t_last; integer edges;",
          "  reg ring_clk = 0, forcing = 0;",
          "  always #1 if (forcing) ring_clk = ~ring_clk;   // 2 ns period"]
    for a in FULL_ADDERS:
        s = short(a)
        L += [f"  integer ro_{s}_edges = 0; real ro_{s}_t0 = 0, ro_{s}_t1 = 0;",
              f"  always @(ro_{s}) begin if (ro_{s}_edges == 0) ro_{s}_t0 = $realtime; ro_{s}_t1 = $realtime; "
              f"ro_{s}_edges = ro_{s}_edges + 1; end"]
    L += ["",
          "  initial begin",
          "    #12 rst_n = 1; #3;",
          "    @(posedge clk); #1;",
          "    // 1. scan every vector",
          "    for (v = 0; v < 8; v = v + 1) begin",
          "      shift(v[2:0]);",
          "      se = 0; @(posedge clk); #1;         // capture the adders, count once",
          "      shift(3'b000);",
          "      check_capture(v[2:0], v[2:0] + 3'd1, \"scan\");",
          "    end",
          "    $display(\"TB INFO scan: 8 vectors shifted in, captured and shifted out\");",
          "    // 2. counter mode",
          "    shift(3'b000);",
          "    se = 0; seen = 0; counting = 1;",
          "    repeat (20) @(posedge clk);",
          "    #1 counting = 0;",
          "    check_period(\"a\", na, ta[1], ta[2], 40.0);",
          "    check_period(\"b\", nb, tb_[1], tb_[2], 20.0);",
          "    check_period(\"c\", nc, tc[1], tc[2], 10.0);",
          "    if (seen !== 8'hff) begin $display(\"TB FAIL counter: states seen %b\", seen); errors = errors + 1; end",
          "    n = {pa, pb, pc};",
          "    @(posedge clk); #1;   // one more count+capture: capture holds the adders on state n",
          "    shift(3'b000);",
          "    check_capture(n[2:0], n[2:0] + 3'd1, \"counter mode\");",
          "    // 3. rings"]
    for a in FULL_ADDERS:
        s = short(a)
        L += [f"    // {a}: at rest",
              f"    en_{s} = 0; #20;",
              f"    if (dut.u_ro_{s}_buf.A !== 1'b1) begin",
              f"      $display(\"TB FAIL ring {s}: disabled ring output %b, expected 1\", dut.u_ro_{s}_buf.A); errors = errors + 1; end",
              f"    ro_{s}_edges = 0; #200;",
              f"    if (ro_{s}_edges != 0) begin $display(\"TB FAIL ring {s}: pad moved while disabled\"); errors = errors + 1; end",
              f"    // enabled, ring output forced to a 2 ns clock",
              f"    en_{s} = 1; forcing = 1; force `RING_{s.upper()}_LAST = ring_clk;",
              f"    #({4 * 2 ** DIV_BITS * 2} + 1);",
              f"    en_{s} = 0; #1 forcing = 0; release `RING_{s.upper()}_LAST; #20;",
              f"    if (ro_{s}_edges < 3 || (ro_{s}_t1 - ro_{s}_t0) / (ro_{s}_edges - 1) != {2 ** DIV_BITS}.0) begin",
              f"      $display(\"TB FAIL ring {s}: %0d pad edges, %0.1f ns apart, expected {2 ** DIV_BITS} ns\", ro_{s}_edges,",
              f"               (ro_{s}_t1 - ro_{s}_t0) / (ro_{s}_edges > 1 ? ro_{s}_edges - 1 : 1)); errors = errors + 1;",
              f"    end else $display(\"TB INFO ring {s}: pad toggles every %0.1f ns (input 2 ns period: / 2^{DIV_BITS})\",",
              f"                      (ro_{s}_t1 - ro_{s}_t0) / (ro_{s}_edges - 1));"]
    L += ["    if (errors == 0) $display(\"TB PASS scan 8 vectors, counter 40/20/10 ns, rings / 2^%0d\", " + str(DIV_BITS) + ");",
          "    else $display(\"TB FAIL %0d errors\", errors);",
          "    $finish;",
          "  end",
          "endmodule", ""]
    return "\n".join(L)


def outputs():
    return {NETLIST: verilog(), PADS: pads_tcl(), TESTBENCH: testbench()}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare only; exit 1 if a file is stale")
    a = ap.parse_args()
    stale = []
    for path, text in outputs().items():
        if a.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
    if stale:
        sys.exit(f"gen_die.py: {', '.join(stale)} differ from the generator; run python3 flow/die/gen_die.py")


if __name__ == "__main__":
    main()
