"""The SPICE test bed: each cell's inputs driven through kit buffers and each output loaded with a
kit buffer (the reference test bed of Two New Low-Power and High-Performance Full Adders, section IV). One ngspice session per corner holds
every cell's bench; each applies every input-to-input transition, samples the outputs at the end of
each state, and compares with the Verilog model. Cells without logic get DC tests."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "lib"))
from verdict import NoVerdict  # noqa: E402  (one module object, as tests/lib/kit.py imports it)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
KIT_SPICE = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Bench settings: the one place these numbers live.
PERIOD_NS = 2.0        # time each input state is held
EDGE_PS = 100          # source edges (the kit buffers then shape them)
SAMPLE_NS = 0.1        # samples taken this long before the next state
DRIVER = "sg13g2_buf_1"  # kit cell driving every input (pins X A VDD VSS)
LOAD = "sg13g2_buf_1"    # kit cell loading every output
SWING = 0.10           # restoring outputs reach within 10% of the rails
TIE_LOAD_UA = 10.0     # current drawn against a tie cell's output
RAIL_LEAK_UA = 1.0     # most a tap/fill assembly may draw from VDD at DC
# Every transient of the project that leaves the step to ngspice's error control uses these
# tolerances (the one place they live). ngspice's defaults (trtol 7, chgtol 10 fC) let an output edge
# inside a slow input ramp pass in one or two steps; trtol 1, chgtol 0.1 fC and reltol 3e-4 keep the
# characterisation within 2% of a run with a 1 ps ceiling on the step (group `method`; at 5e-4 an
# inverter's internal energy came out 2.3% off it).
TRAN_OPTIONS = ".option reltol=3e-4 trtol=1 chgtol=1e-16"


@dataclass
class Bench:
    cell: str
    netlist: Path
    ports: list          # subckt port order
    inputs: list
    outputs: list
    states: list = field(default_factory=list)
    expected: list = field(default_factory=list)  # per state {output: 0/1}


def _env():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")


# A hang guard, not a limit: far above any run's expected time (the longest, a ring, takes a few
# minutes on one core). Runs are bounded by their step and edge counts, never by the clock.
HANG_S = 3600


def _execute(deck, work, what):
    """Runs ngspice on `deck` in `work` (its own folder: one per concurrent run), one thread.
    Returns (exit code, CPU seconds ngspice used); its output is in work/ngspice.log."""
    if shutil.which("ngspice") is None:
        raise NoVerdict(f"{what}: ngspice not on PATH")
    if not SPICEINIT.is_file():
        raise NoVerdict(f"{what}: kit .spiceinit missing: {SPICEINIT}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit, and one thread per run: runs go in parallel as separate processes.
    (work / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (work / "bench.sp").write_text(deck)
    log = work / "ngspice.log"
    with open(log, "w") as f:
        p = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=work, env=_env(), stdout=f, stderr=subprocess.STDOUT)
        t0 = time.monotonic()
        while True:  # wait4 (not Popen.wait) so that the child's own CPU time is read
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - t0 > HANG_S:
                p.kill()
                os.wait4(p.pid, 0)
                p.returncode = -9
                raise NoVerdict(f"{what}: ngspice still running after {HANG_S} s, killed (hang guard; {log})")
            time.sleep(0.02)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


def run_timed(deck, work, what="ngspice run"):
    """Runs ngspice (see _execute); returns its CPU seconds, or raises naming `what` if it failed."""
    rc, cpu = _execute(deck, work, what)
    if rc != 0:
        log = Path(work) / "ngspice.log"
        raise NoVerdict(f"{what}: ngspice failed (exit {rc}) in {work}: {log.read_text(errors='replace')[-600:]}")
    return cpu


# A value line as ngspice prints a measurement ("name = value", maybe more after) or a `print` of
# one vector ("v(out) = value").
VALUE_LINE = re.compile(r"^([\w()#.\[\]]+)\s+=\s+(\S+)", re.M)


def _run(deck, work, what="ngspice run", expect=()):
    """Runs ngspice and returns the values it printed ({name: float}, names in lower case).
    Any non-zero exit is an error naming `what` and the folder: ngspice exits 0 when a measurement
    of the .control block fails (a WHEN that never crosses prints an error and goes on), and
    non-zero only when the deck itself could not be read or run (a missing subckt or include), so a
    damaged circuit still reaches its verdict and a broken deck reaches none. A value that does not
    parse as a finite number is an error too; so is a missing name of `expect`."""
    rc, _ = _execute(deck, work, what)
    log = Path(work) / "ngspice.log"
    out = log.read_text(errors="replace")
    if rc != 0:
        raise NoVerdict(f"{what}: ngspice failed (exit {rc}) in {work}: {out[-600:]}")
    vals = {}
    for m in VALUE_LINE.finditer(out):
        try:
            v = float(m.group(2))
        except ValueError:
            raise NoVerdict(f"{what}: unparsed value line {m.group(0)!r} in {log}") from None
        if not math.isfinite(v):
            raise NoVerdict(f"{what}: {m.group(1)} = {m.group(2)} (not a finite number) in {log}")
        vals[m.group(1).lower()] = v
    lacking = [n for n in expect if n.lower() not in vals]
    if lacking:
        raise NoVerdict(f"{what}: ngspice printed no value for {lacking[:8]}"
                        f"{f' and {len(lacking) - 8} more' if len(lacking) > 8 else ''} ({log})")
    return vals


def _header(corner, includes, kit_cells=True, supplies=True):
    """Models of the corner, the kit's cell netlists (for the buffers of the test bed), the includes,
    the temperature, and the supplies vdd and vss."""
    inc = "\n".join(f".include {Path(p).resolve()}" for p in ([KIT_SPICE] if kit_cells else []) + list(includes))
    return (f"* cinder-carry bench, corner {corner['name']}\n.lib cornerMOSlv.lib {corner['lib']}\n"
            f"{inc}\n.temp {corner['temp']}\n.option noinit\n" +
            (f"Vdd vdd 0 {corner['vdd']}\nVss vss 0 0\n" if supplies else ""))


def _node(k, pin):
    return {"VDD": "vdd", "VSS": "vss"}.get(pin, f"c{k}_{pin.lower()}")


def logic(benches, corner, work):
    """Runs every bench in one session. Returns {cell: result}: mismatches [(state index, state,
    output, model's value, volts at the cell, volts after the load)], levels {output: worst
    levels}, no_crossing [text: an output the model changes, or an input that flips, whose 50%
    crossing never came], full_swing, delay_max and cell_delay_max (seconds; None when a crossing
    never came: no figure), power_avg, transitions, ok (no mismatch and no crossing missing).
    A sample or the supply charge missing, a value that does not parse or a failed ngspice run
    raises NoVerdict: the bench could not decide."""
    vdd = corner["vdd"]
    period, edge = PERIOD_NS * 1e-9, EDGE_PS * 1e-12
    lines, meas = [], []
    tstop = max(len(b.states) for b in benches) * period
    for k, b in enumerate(benches):
        for i, p in enumerate(b.inputs):
            pwl = []
            for j, s in enumerate(b.states):
                v = vdd * ((s >> i) & 1)
                t = j * period
                pwl += [f"{t + (edge if j else 0):.4g}", f"{v:.4g}"]
                if j + 1 < len(b.states):
                    pwl += [f"{(j + 1) * period:.4g}", f"{v:.4g}"]
            lines.append(f"V{k}_{p} {_node(k, p)}_src 0 PWL({' '.join(pwl)})")
            lines.append(f"Xd{k}_{p} {_node(k, p)} {_node(k, p)}_src vdd vss {DRIVER}")
        # The cell's own supply, so that its power is measured apart from drivers and loads.
        lines.append(f"Vdd{k} vdd{k} 0 {vdd}")
        lines.append(f"X{k} {' '.join(f'vdd{k}' if p == 'VDD' else _node(k, p) for p in b.ports)} {b.cell}")
        t_end = len(b.states) * period
        meas.append(f"meas tran q{k} INTEG i(Vdd{k}) FROM={period:.5g} TO={t_end:.5g}")
        for j in range(1, len(b.states)):
            for i, p in enumerate(b.inputs):
                if (b.states[j] ^ b.states[j - 1]) >> i & 1:
                    meas.append(f"meas tran i{k}_{i}_{j} WHEN v({_node(k, p)})={vdd / 2:.4g} TD={j * period:.5g} CROSS=1")
        for o in b.outputs:
            lines.append(f"Xl{k}_{o} {_node(k, o)}_l {_node(k, o)} vdd vss {LOAD}")
            for j in range(len(b.states)):
                t = (j + 1) * period - SAMPLE_NS * 1e-9
                meas.append(f"meas tran s{k}_{o.lower()}_{j} FIND v({_node(k, o)}) AT={t:.5g}")
                meas.append(f"meas tran l{k}_{o.lower()}_{j} FIND v({_node(k, o)}_l) AT={t:.5g}")
                # Delay: first 50% crossing of the output after the state's source edge.
                if j and b.expected and b.expected[j][o] != b.expected[j - 1][o]:
                    meas.append(f"meas tran t{k}_{o.lower()}_{j} WHEN v({_node(k, o)})={vdd / 2:.4g} "
                                f"TD={j * period:.5g} CROSS=1")
    # rshunt: 1 TOhm from every node to ground (1.2 pA at VDD, a 4 ms time constant on 4 fF, far
    # beyond the bench): a metal piece cut off from every device (a damaged layout) gets a DC path, and
    # the run shows what the circuit does instead of stopping on a singular matrix. Logic bench only:
    # the characterisation decks (nldm, resim) that measure leakage keep the plain header.
    deck = (_header(corner, sorted({str(b.netlist) for b in benches})) + ".option rshunt=1e12\n" +
            "\n".join(lines) +
            f"\n{TRAN_OPTIONS}\n.control\nset noaskquit\ntran {EDGE_PS / 10:g}p {tstop:.5g} 0 {period:.5g}\n" + "\n".join(meas) + "\n.endc\n.end\n")
    cells = ", ".join(b.cell for b in benches)
    vals = _run(deck, work, what=f"logic bench of {cells} at {corner['name']}")
    log = Path(work) / "ngspice.log"
    results = {}
    for k, b in enumerate(benches):
        where = f"{b.cell} at {corner['name']} ({log})"
        if len(b.expected) != len(b.states):
            raise NoVerdict(f"logic bench of {where}: {len(b.expected)} expected outputs for {len(b.states)} states")
        # Every sample and the supply charge must be there: each is a FIND at a fixed time or an
        # integral over the run, so one that is missing means the transient stopped short, and the
        # run has no verdict. A 50% crossing that is missing is a fact about the circuit instead (an
        # output that never switched), and is reported below.
        need = [f"q{k}"] + [f"{x}{k}_{o.lower()}_{j}" for o in b.outputs for j in range(len(b.expected))
                            for x in "sl"]
        lacking = [n for n in need if n not in vals]
        if lacking:
            raise NoVerdict(f"logic bench of {where}: {len(lacking)} of its {len(need)} samples missing, "
                            f"first {lacking[:4]}: the run did not reach its end")
        res = {"mismatches": [], "levels": {}, "no_crossing": []}
        for o in b.outputs:
            hi, lo, hil, lol = [], [], [], []
            for j, exp in enumerate(b.expected):
                s = vals[f"s{k}_{o.lower()}_{j}"]
                l = vals[f"l{k}_{o.lower()}_{j}"]
                want = exp[o]
                got = 1 if l > vdd / 2 else 0
                if want not in (0, 1) or got != want or (s > vdd / 2) != bool(want):
                    res["mismatches"].append((j, b.states[j], o, want, round(s, 3), round(l, 3)))
                (hi if want == 1 else lo).append(s)
                (hil if want == 1 else lol).append(l)
            res["levels"][o] = {"high_min": min(hi) if hi else None, "low_max": max(lo) if lo else None,
                                "high_min_load": min(hil) if hil else None, "low_max_load": max(lol) if lol else None}
        res["full_swing"] = all(v["high_min"] is not None and v["low_max"] is not None and
                                v["high_min"] >= (1 - SWING) * vdd and v["low_max"] <= SWING * vdd
                                for v in res["levels"].values())
        # The 50% crossings of each transition: every output the model changes, and every input
        # that flips. One that never came is a wrong transition (ok is False), and the worst delays
        # below are then no figure (None): a maximum over the crossings that came would understate it.
        t_out, t_in = {}, {}
        for j in range(1, len(b.states)):
            step = f"transition {j} ({b.states[j - 1]:b} -> {b.states[j]:b})"
            for o in b.outputs:
                if b.expected[j][o] != b.expected[j - 1][o]:
                    t = vals.get(f"t{k}_{o.lower()}_{j}")
                    if t is None:
                        res["no_crossing"].append(f"output {o} never crossed 50% after {step}")
                    t_out[(o, j)] = t
            for i, p in enumerate(b.inputs):
                if (b.states[j] ^ b.states[j - 1]) >> i & 1:
                    t = vals.get(f"i{k}_{i}_{j}")
                    if t is None:
                        res["no_crossing"].append(f"input {p} never crossed 50% after {step}")
                    t_in[(i, j)] = t
        res["delay_max"] = res["cell_delay_max"] = None
        if not res["no_crossing"]:
            # Worst delay from a source edge's midpoint to the output at 50% (includes the kit driver).
            delays = [t - (j * period + edge / 2) for (o, j), t in t_out.items()]
            res["delay_max"] = max(delays) if delays else None
            # From the first input of the cell crossing 50% to the last output crossing 50% (the
            # issue's worst delay: input to the later of the outputs), worst over the transitions.
            cell_d = []
            for j in range(1, len(b.states)):
                tin = [t for (i, jj), t in t_in.items() if jj == j]
                tout = [t for (o, jj), t in t_out.items() if jj == j]
                if tin and tout:
                    cell_d.append(max(tout) - min(tin))
            res["cell_delay_max"] = max(cell_d) if cell_d else None
        res["power_avg"] = -vals[f"q{k}"] * vdd / ((len(b.states) - 1) * period)
        res["transitions"] = len(b.states) - 1
        res["ok"] = not res["mismatches"] and not res["no_crossing"]
        results[b.cell] = res
    return results


def tie_dc(cell, netlist, ports, out_pin, high, corner, work):
    """Tie output level while TIE_LOAD_UA is drawn towards the opposite rail, plus a kit buffer input."""
    vdd = corner["vdd"]
    nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, "out") for p in ports)
    i = TIE_LOAD_UA * 1e-6
    src = f"Iload out 0 {i}" if high else f"Iload vdd out {i}"  # current leaving / entering the output
    deck = (_header(corner, [netlist]) + f"X0 {nodes} {cell}\nXl outl out vdd vss {LOAD}\n{src}\n"
            ".control\nop\nprint v(out)\n.endc\n.end\n")
    v = _run(deck, work, what=f"tie level of {cell} at {corner['name']}", expect=["v(out)"])["v(out)"]
    ok = v >= (1 - SWING) * vdd if high else v <= SWING * vdd
    return {"ok": ok, "level": v, "load_ua": TIE_LOAD_UA}


def rails_dc(cell, netlist, ports, corner, work):
    """A device-less cell beside an inverter (input low): the supply current must be leakage only."""
    nodes = " ".join({"VDD": "vdd", "VSS": "vss"}.get(p, f"n_{p.lower()}") for p in ports)
    deck = (_header(corner, [netlist]) + f"X0 {nodes} {cell}\nVa n_a 0 0\n"
            ".control\nop\nprint i(Vdd)\n.endc\n.end\n")
    i = abs(_run(deck, work, what=f"supply current of {cell} at {corner['name']}", expect=["i(vdd)"])["i(vdd)"])
    return {"ok": i < RAIL_LEAK_UA * 1e-6, "supply_ua": i * 1e6, "limit_ua": RAIL_LEAK_UA}
