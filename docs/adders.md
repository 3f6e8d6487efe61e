# The full adders: how each is built, and what was measured on the way

The library holds five full adders; a sixth, the bare 10T adder, is drawn and checked but kept out of the
library views. Transistor counts, sites and areas against the kit-cell full adder are in
[reports/adders.md](reports/adders.md) (written by `make test`). The papers are in `../shared/references/`
(see INDEX.md there) and are cited here by title and section.

## The five library adders
- `cc_fa_mirror_1`: the 28-transistor static CMOS mirror adder (carry stage COb = ~(A.B + CI.(A+B)),
  sum stage Sb = ~(A.B.CI + COb.(A+B+CI)), output inverters; `src/cells/src/adders.cpp`).
- `cc_fa_pt10r_1`: the mux structure of the 10-transistor pass-transistor adder (Design of Low Power
  Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 2: H = A xor B, S and CO muxed on H)
  built with transmission gates and restoring output inverters, with A and CI buffered so that every input
  drives gates only (28 transistors).
- `cc_fa_cpl_1`: the CPL adder with restoring inverters (Two New Low-Power and High-Performance Full
  Adders, section II) in dual rail: NMOS pass pairs give X = A xor B and XN, Sb and St, COb and COt, each
  pair restored to VDD by a cross-coupled 0.3 um PMOS pair, and inverters give S and CO (28 transistors).
- `cc_fa_mxc_1`: Design2 of Two New Low-Power and High-Performance Full Adders, section III (XOR/XNOR +
  transmission-gate mux, carry from the MAJ-not).
- `cc_fa_maj16_1`: the majority-based adder of A Low Power Area Efficient Design for 1-bit Full Adder
  Cell, section II.A.

### `cc_fa_mxc_1`
`cc_fa_mxc_1` (pins A B CI R CO S): A, B and CI each go through two inverters (An/Ar, Bn/Br, Cn/Cr),
so every input pin drives gates only; a full-swing XOR H = Ar ? Bn : Br through transmission gates
and its inverter Hn; a transmission-gate mux Sb = H ? Cr : Cn and an inverter for S; CO from the
MAJ-not of Ar, Br, Cr drawn as `cc_majn_1` (same capacitors, guard ring, reset NMOS and sense
inverter) and an inverter (29 transistors and 3 MOS capacitors, 57 sites). It keeps the MAJ-not's
reset protocol (R high while A = B = CI = 0 arms it; its Verilog model says so). Levels of its
MAJ-not carry: [reports/majn_cc_fa_mxc_1.md](reports/majn_cc_fa_mxc_1.md). An earlier
version drove the capacitors from the CI pin directly: in its ring, driven by a real cell, CI->CO
was 17% slower than the ideal-ramp Liberty arc (ring 11.6% over its prediction), hence the buffers.

### `cc_fa_maj16_1`
`cc_fa_maj16_1` (pins A B CI R CO S): CO from the capacitive majority, drawn with the MAJ-not's own
capacitor block (three `sg13_lv_pmos` MOS capacitors onto X in their NWell islands and P+ guard ring,
the reset NMOS on R, the sense inverter, same sizes as `cc_majn_1`: NMOS 0.6 x 0.30 um, PMOS
0.8 x 0.13 um) giving COb, and an inverter for CO;
S from a 2:1 mux between CO and COb whose select is OR(A,B,CI) AND NAND(A,B,CI) as the paper
describes (Sb = sel ? CO : COb through two transmission gates, then an inverter: S and CO are both
restoring). The paper forms OR and NAND as capacitive majorities with threshold-shifted inverters; our
measured X levels (docs/reports/majn.md: 0 V and 0.40 V for no and one input high at ss) leave no
room for a 1.2 V lv inverter switching between them, so OR and NAND are static CMOS gates (NOR3 plus
inverter, NAND3, NAND2, inverter). That makes 31 transistors and the 3 capacitors (34 devices in the
CDL), not 16. It keeps cc_majn_1's reset protocol (R high while A = B = CI = 0 arms it; its Verilog
model says so) and X's hold time (docs/reports/majn.md). Whether S needs its own restoring stage was
measured (with the earlier 0.6 x 0.13 / 0.5 x 0.13 um sense inverter, not yet re-measured with the
present one): probing X and COb on the extracted cell in the logic bench (all 56 transitions after a
reset), X settles at -0.03/0.47/0.67/0.85 V (tt) and -0.02/0.41/0.59/0.77 V (ss 1.08 V 125 C) for
0/1/2/3 inputs high, and COb, the sense inverter's output on that divider, swings 0.025..1.166 V at tt
but only 0.166..1.028 V at ss (its low 15% of VDD off the rail, a 2-high X at 0.59 V leaving the
inverter's PMOS on). A mux passing COb straight to S would fail the bench's 10%-of-rail rule at ss,
so the mux forms Sb and an inverter restores S (CO is already an inverter's output).
Levels of its MAJ-not carry: [reports/majn_cc_fa_maj16_1.md](reports/majn_cc_fa_maj16_1.md).

### `cc_fa_cpl_1`
`cc_fa_cpl_1` (pins A B CI CO S): measured in the runs of this branch, DRC 0, LVS match, every
transition right at tt and ss (56/56, outputs rail to rail after extraction), its ring 7.672 ns simulated
against 7.134 ns predicted from the typ Liberty (ratio 1.075), and in the 4-bit multiplier block (2
instances) DRC 0, LVS match and 256/256 vectors. An earlier single-rail draft (feeble PMOS from the
outputs) was 55/56 at ss. OpenROAD first found no access point on its pin B (another net's Metal2 ran
over the pin's Via1 spot); the in-cell router keeps that spot clear for this cell only
(`RouteOptions::free_spots`). Its route is the longest of any cell's; `cinder-gen` builds the cells on
every core (`make cells`: 25 s on 2 cores in the run of docs/reports/ci_time.md). The committed views/
(LEF, Liberty) hold it; the die has its ring and two array copies, and the die report
([docs/reports/die.md](reports/die.md)) is from `make die`, `die-drc`, `die-density` and `die-lvs` run
on that die: DRC 0 outside the kit's recommended rules, density 0, core LVS match, whole-die LVS the
kit pad cells' mismatch (UNMET.md, die-lvs).

## The draft: `cc_fa_pt10_1`
Drawn but not in the library views (`make drafts` measures it: DRC, LVS, every transition at tt and ss:
[reports/drafts.md](reports/drafts.md); see src/cells/src/library.cpp `drafts()`):
- `cc_fa_pt10_1`, the bare 10T adder: its pass devices leave H and the outputs a threshold off the
  rails, and some transitions are wrong at tt, so it has no Liberty or LEF; the library holds its
  restoring variant `cc_fa_pt10r_1`. `make cells` still builds it for the physical checks of
  `make test`: kit DRC between taps and in the abutment array beside every cell, LVS against its
  CDL written from the circuit, the XOR against kit cells, and its XOR node H cut caught by LVS.

## What the rings taught
One ring oscillator per library full adder (group `ring`, [checks.md](checks.md); the flow in
flow/README.md; report [reports/rings.md](reports/rings.md)). The rings once moved
two adders to the drafts and shaped three: the `cc_fa_mxc_1` ring ran 11.6% slower than its Liberty
predicts while its CI drove the MAJ-not capacitor (slower from a real driver than from the ideal
ramp of the NLDM characterisation; now every input is buffered); the `cc_fa_cpl_1` and `cc_fa_mxc_1`
rings did not route (OpenROAD found no access point on pin B, another net's Metal2 over the pin's
spot: the in-cell router now keeps the spots of those cells' pins clear, `RouteOptions::free_spots`,
and for `cc_fa_mxc_1` also keeps horizontal Metal1 M1.e away from the rails,
`RouteOptions::rail_space`, as a wire beside the VSS rail appeared once the spots were kept); the
`cc_fa_pt10r_1` ring ran 11.2% slow while its CI fed a transmission gate, which A and CI buffers fixed.
