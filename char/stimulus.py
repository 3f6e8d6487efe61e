"""Input sequences that apply every input-to-input transition once, and the expected outputs from
the cell's Verilog model (simulated with Icarus), never from a second truth table written beside it."""
import shutil
import subprocess
from pathlib import Path


def all_transitions(n):
    """States (ints, bit i = input i) of a walk that takes every ordered pair of distinct states
    exactly once: an Euler circuit of the complete directed graph on 2**n states (Hierholzer)."""
    m = 1 << n
    walk = _euler({s: [t for t in range(m) if t != s] for s in range(m)})
    assert len(walk) == m * (m - 1) + 1
    return walk


def _euler(todo):
    """Hierholzer: an Euler circuit from state 0 through every edge of {state: [next states]}
    (consumed; edges are taken from the end of each list)."""
    return _euler_from(todo, 0)


def _euler_from(todo, start):
    """As _euler, from `start`."""
    stack, walk = [start], []
    while stack:
        s = stack[-1]
        if todo[s]:
            stack.append(todo[s].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def verilog_expect(cell, model_v, inputs, outputs, states, work):
    """Simulates the Verilog model over the states; returns a list (one per state) of
    {output: 0/1/'x'} sampled after each state settles."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog not on PATH (needed for the Verilog model)")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tb_{cell}.v"
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs]
    lines += [f"  {cell} dut({conns});", "  initial begin"]
    for s in states:
        for i, p in enumerate(inputs):
            lines.append(f"    {p} = {(s >> i) & 1};")
        lines.append("    #10 $display(\"%b\", {" + ", ".join(outputs) + "});")
    lines += ["    $finish;", "  end", "endmodule"]
    tb.write_text("\n".join(lines) + "\n")
    vvp = work / f"tb_{cell}.vvp"
    r = subprocess.run(["iverilog", "-o", str(vvp), str(tb), str(model_v)], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"{cell}: Verilog model {model_v} does not compile: {r.stderr.strip()[:400]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    rows = [l.strip() for l in r.stdout.splitlines() if l.strip() and set(l.strip()) <= set("01xz")]
    if len(rows) != len(states):
        raise RuntimeError(f"{cell}: Verilog simulation gave {len(rows)} samples for {len(states)} states")
    out = []
    for row in rows:
        out.append({p: (int(b) if b in "01" else "x") for p, b in zip(outputs, row)})
    return out


def flip_walk(n):
    """States of a walk that makes every single-input flip (every state, every input, both ways)
    exactly once: an Euler circuit of the directed n-cube, n * 2**n flips. These are the
    transitions a timing arc is measured on."""
    if n == 0:
        return [0]
    walk = _euler({s: [s ^ (1 << i) for i in reversed(range(n))] for s in range(1 << n)})
    assert len(walk) == n * (1 << n) + 1
    return walk
