#!/usr/bin/env python3
"""Deck generator + runner for majnot 'well on X' variant (schematic level).
usage: gen.py seq  CORNER W [Wn Wp]            -> 56-transition sweep
       gen.py hold CORNER W STATE TSTOP [Wn Wp] -> static hold after reset
"""
import sys, os, subprocess, re
HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "..", "..", "build", "majnot_wellx")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
HANG_S = 3600  # a hang guard only, far above a run's expected time (runs end on their step counts)
CORN = {"tt": (1.20, 25), "ss": (1.08, 125), "ff": (1.32, -40)}
# well island assumption
WELL_L, WELL_W = float(os.environ.get("WELL_L", 5.0)), float(os.environ.get("WELL_W", 1.5))  # um, NWell island = node X
RST_W, RST_L = 0.3, 0.13       # reset NMOS
TH = 2e-9; TR = 50e-12; T0 = 3e-9   # hold per state, input edge, first input edge

def euler():
    adj = {u: [v for v in range(8) if v != u] for u in range(8)}
    st, path = [0], []
    while st:
        u = st[-1]
        if adj[u]: st.append(adj[u].pop(0))
        else: path.append(st.pop())
    return path[::-1]          # 57 states, starts and ends at 0

def maj(s): return 1 if bin(s).count("1") >= 2 else 0

def pwl(bits_times, vdd):
    pts = ["0 0"]
    prev = 0
    for t, b in bits_times:
        if b != prev:
            pts.append(f"{t:.4e} {prev*vdd}"); pts.append(f"{t+TR:.4e} {b*vdd}")
            prev = b
    return " ".join(pts)

def deck(corner, W, Wn, Wp, states, tstop, meas, tag):
    Wp, Lp = (float(x) for x in Wp.split(':')) if ':' in Wp else (float(Wp), 0.13)
    vdd, temp = CORN[corner]
    L = W
    src = []
    for i, n in enumerate("abc"):
        bt = [(T0 + k*TH, (s >> (2-i)) & 1) for k, s in enumerate(states)]
        src.append(f"V{n} {n}i 0 PWL({pwl(bt, vdd)})")
    ad = RST_W*0.34; pd = 2*(RST_W+0.34)
    return f"""* majnot wellx {tag}
.lib cornerMOSlv.lib mos_{corner}
.lib cornerDIO.lib dio_{corner}
.include sg13g2_stdcell.spice
.temp {temp}
.param vdd={vdd}
VDD vdd 0 {vdd}
VR r 0 PWL(0 {vdd} 2n {vdd} {2e-9+TR:.4e} 0)
{chr(10).join(src)}
XBA a ai vdd 0 sg13g2_buf_1
XBB b bi vdd 0 sg13g2_buf_1
XBC c ci vdd 0 sg13g2_buf_1
* MOS caps: gate on input, S=D=B on X
XCA x a x x sg13_lv_pmos w={W}u l={L}u
XCB x b x x sg13_lv_pmos w={W}u l={L}u
XCC x c x x sg13_lv_pmos w={W}u l={L}u
* NWell island (=X) to p-substrate junction, kit ddnwpsub model, {WELL_L}u x {WELL_W}u
{"*" if os.environ.get("NODIODE") else ""}XDW x 0 ddnwpsub l={WELL_L}u w={WELL_W}u
* reset
XMR x r 0 0 sg13_lv_nmos w={RST_W}u l={RST_L}u ad={ad:.3f}p as={ad:.3f}p pd={pd:.2f}u ps={pd:.2f}u
* sense inverter
XMN y x 0 0 sg13_lv_nmos w={Wn}u l=0.13u ad={Wn*0.34:.3f}p as={Wn*0.34:.3f}p pd={2*(Wn+0.34):.2f}u ps={2*(Wn+0.34):.2f}u
XMP y x vdd vdd sg13_lv_pmos w={Wp}u l={Lp}u ad={Wp*0.34:.3f}p as={Wp*0.34:.3f}p pd={2*(Wp+0.34):.2f}u ps={2*(Wp+0.34):.2f}u
XBL yl y vdd 0 sg13g2_buf_1
.options reltol=1e-4 abstol=1e-15 gmin=1e-15
{tstop}
{chr(10).join(meas)}
.end
"""

def run(deckname, text, expect=()):
    """Runs the deck in its own folder with the kit's .spiceinit and one thread; returns the
    measurements ({name: float}) and the log. A non-zero exit, a value that is not a finite number
    or a measurement of `expect` missing stops the run naming the deck."""
    d = os.path.join(OUT, deckname)
    os.makedirs(d, exist_ok=True)
    init = open(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")).read()
    open(os.path.join(d, ".spiceinit"), "w").write(init + "\nset num_threads=1\n")
    deck = os.path.join(d, "deck.sp")
    open(deck, "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    try:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True,
                           timeout=HANG_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"{deck}: ngspice still running after {HANG_S} s, stopped (hang guard)")
    log = r.stdout + r.stderr
    open(os.path.join(d, "log.txt"), "w").write(log)
    if r.returncode != 0:
        sys.exit(f"{deck}: ngspice failed (exit {r.returncode}), see {d}/log.txt")
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", r.stdout, re.M):
        try:
            v = float(m.group(2))
        except ValueError:
            sys.exit(f"{deck}: unparsed value line {m.group(0)!r} in {d}/log.txt")
        if v != v or v in (float("inf"), float("-inf")):
            sys.exit(f"{deck}: {m.group(1)} = {m.group(2)} is not a finite number ({d}/log.txt)")
        vals[m.group(1).lower()] = v
    lacking = [n for n in expect if n not in vals]
    if lacking:
        sys.exit(f"{deck}: no value for {lacking[:6]} ({len(lacking)} missing; {d}/log.txt)")
    return vals, log

def main():
    mode, corner, W = sys.argv[1], sys.argv[2], float(sys.argv[3])
    vdd, _ = CORN[corner]
    if mode == "seq":
        Wn, Wp = (float(sys.argv[4]), sys.argv[5]) if len(sys.argv) > 5 else (1.2, '0.45')
        st = euler()
        meas = []
        for k, s in enumerate(st):
            te = T0 + (k+1)*TH - 20e-12; tm = T0 + k*TH + 1.0e-9
            meas += [f".meas tran x{k} find v(x) at={te:.4e}", f".meas tran y{k} find v(y) at={te:.4e}",
                     f".meas tran ym{k} find v(y) at={tm:.4e}"]
        meas.append(f".meas tran xrst find v(x) at=2.9n")
        tstop = f".tran 5p {T0+len(st)*TH:.4e}"
        tag = ("nodio_" if os.environ.get("NODIODE") else f"well{WELL_L}x{WELL_W}_") + f"seq_{corner}_W{W}_n{Wn}_p{Wp}"
        need = [f"{x}{k}" for k in range(len(st)) for x in ("x", "y", "ym")] + ["xrst"]
        vals, log = run(tag, deck(corner, W, Wn, Wp, st, tstop, meas, tag), expect=need)
        lv = {s: [] for s in range(8)}; bad = 0; margin = 1e9
        for k, s in enumerate(st):
            lv[s].append(vals[f"x{k}"])
            exp = (1-maj(s))*vdd
            for key in (f"y{k}", f"ym{k}"):
                ok = abs(vals[key]-exp) < vdd/2
                if not ok and k > 0: bad += 1
        print(f"{tag} xrst={vals['xrst']*1e3:.1f}mV wrongY={bad}/{2*(len(st)-1)}")
        for s in range(8):
            print(f"  state {s:03b} maj={maj(s)} X min/max = {min(lv[s])*1e3:7.1f} {max(lv[s])*1e3:7.1f} mV (n={len(lv[s])})")
        # X band margins
        lo = max(max(lv[s]) for s in range(8) if not maj(s)); hi = min(min(lv[s]) for s in range(8) if maj(s))
        print(f"  max X(maj=0)={lo*1e3:.1f}mV  min X(maj=1)={hi*1e3:.1f}mV  gap={1e3*(hi-lo):.1f}mV")
    else:
        s = int(sys.argv[4], 2); tstop = float(sys.argv[5])
        Wn, Wp = (float(sys.argv[6]), sys.argv[7]) if len(sys.argv) > 7 else (1.2, '0.45')
        exp = 1 - maj(s)
        meas = [f".meas tran x0 find v(x) at=4.9n", f".meas tran y0 find v(y) at=4.9n",
                f".meas tran tfail when v(y)={vdd/2} {'fall' if exp else 'rise'}=1 td=5n",
                f".meas tran xend find v(x) at={tstop:.4e}"]
        tps = [t for t in (1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3) if t < tstop]
        meas += [f".meas tran xt{i} find v(x) at={t+T0:.4e}" for i, t in enumerate(tps)]
        tag = ("nodio_" if os.environ.get("NODIODE") else f"well{WELL_L}x{WELL_W}_") + f"hold_{corner}_W{W}_s{s:03b}_n{Wn}_p{Wp}"
        # tfail is absent when Y never fails before the end: a finding, decided because xend (at the
        # end of the run) is there
        need = ["x0", "y0", "xend"] + [f"xt{i}" for i in range(len(tps))]
        vals, log = run(tag, deck(corner, W, Wn, Wp, [s], f".tran 10p {tstop:.4e} 0 {tstop/2000:.3e}", meas, tag),
                        expect=need)
        tf = vals.get("tfail")
        print(f"{tag} X@5ns={vals['x0']*1e3:.1f}mV Y0={vals['y0']:.3f} Xend={vals['xend']*1e3:.1f}mV "
              f"fail_at={'%.4g s' % (tf-T0) if tf else '>%.3g s' % tstop} wrong_at_start={abs(vals['y0']-exp*vdd)>vdd/2} "
              + " ".join(f"X(+{t:.0e})={vals['xt%d' % i]*1e3:.1f}mV" for i, t in enumerate(tps)))
if __name__ == "__main__":
    main()
