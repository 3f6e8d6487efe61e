# Characterisation (Liberty) and extraction

## Characterisation
`make views` runs `char/characterise.py`: every library cell is extracted (Magic, between taps), then per
corner (typ mos_tt 1.20 V 25 C, slow mos_ss 1.08 V 125 C, fast mos_ff 1.32 V -40 C, the kit's Liberty
corners) its tables are measured on a 7 x 7 grid over the kit's own index (input slew 0.0186..2.5074 ns;
output load 0.001..0.3 pF for drive 1, x2 and x4 for drives 2 and 4), so a block never extrapolates.
`char/nldm.py` pays only for what the Liberty holds:
- One ngspice run per (cell, corner, load), ONE instance of the cell, ideal ramps in and a capacitor on
  each output; the seven slews are applied one after another in that run. Runs are separate processes,
  one thread each (`set num_threads=1`), each in its own folder, as many at once as cores (`--jobs`).
- The walk: at the smallest load, the Euler walk of the input cube (every single-input flip: the arcs,
  and the flips that toggle no output, for hidden power and input capacitance); at the other loads an
  Euler circuit of the arc flips alone (every `when` state of every arc, both ways), joined by the
  fewest connecting flips where needed. A lead-in flip puts the first walk in the same history as the
  later ones; a cell with a reset R is reset before each walk.
- The time step is left to ngspice's error control (`char/bench.py` `TRAN_OPTIONS`, the one place the
  tolerances live: reltol 3e-4, trtol 1 and chgtol 0.1 fC, since the defaults let an output edge inside a
  slow input ramp pass in one or two steps). Each state lasts its slew's ramp plus a settle time set by
  the load index; the stop time is the number of states times that. Crossings are read on a monotone
  cubic through the time points; a source corner ends every state, so the energy and charge integrals end
  on time points.
- Reduced: delay (50%), transition (20-80%), internal energy (supply energy less the load's CV^2 and
  the state's leakage from an operating point, half a full output cycle per edge as the kit's tables),
  hidden pin power, input capacitance; leakage per state is a DC operating point. The walk's outputs are
  compared with the Verilog model on the way; a wrong or unsettled output stops the run naming the cell.

Limits: every input's `max_transition` is its tables' largest slew (2.5074 ns) and every output's
`max_capacitance` its tables' largest load, at every corner (group `views` checks each Liberty so, with a
case just past and just inside each limit). As in the kit's own slow Liberty (its xor2_1 reaches 3.88 ns),
an output may take longer than 2.5074 ns at the largest load of the slow corner. `cc_majn_1` cannot drive
the kit's range (its inverter sits on a divider node that never reaches the rails): its loads are the
kit's x 0.08 (max_capacitance 0.024 pF), the largest range over which its transitions stay within
2.5074 ns at every corner (the run refuses it otherwise), and each run also measures it at 1.25 x that
load ([reports/char_limits.md](reports/char_limits.md)).
Its R pin has capacitance but no arc (reset timing: docs/reports/majn.md), and its leakage is taken with
R high. The same holds for an adder with a reset (`cc_fa_mxc_1`, `cc_fa_maj16_1`): what R high does to
each output is read from the Verilog model, so a CO function is `(!R)*(...)`, `cc_fa_mxc_1`'s S keeps its
function and `cc_fa_maj16_1`'s S under R high is the OR.NAND of the inputs. The LEF (written by the
generator) gives each pin its net's Metal1 and the Metal2 reached through the pin's own Via1 cuts; all
other metal and every Via1 cut are OBS, so a router lands beside them legally. `make views` skips the
run when a hash of its inputs is unchanged; `make views-update` copies regenerated views over the
committed ones after a deliberate change.

Accuracy (group `method`): the method of commit 1f3b297 (`tests/lib/old_nldm.py`: the 5 x 5 grid as 25
copies in one deck under `tran 5p`) and this one run side by side on `cc_inv_1` and `cc_fa_mirror_1` at
tt; every delay, transition, internal energy, hidden power and input capacitance on their shared points
must agree within 2%, and where one differs the new method's deck is rerun with a 1 ps ceiling on the
step, which must agree with the new value within 2%.

Speed: `python3 -m char.bench_speed` (a benchmark, not a test) pins one run to 2 cores and writes
[reports/char_speed.md](reports/char_speed.md): wall time, ngspice CPU seconds per cell and
corner, and the old method on the same two cells as a ratio. CI's own times per stage and test group are
in [reports/ci_time.md](reports/ci_time.md).

## Extraction
Magic 8.3.629 with the kit's magicrc (`extract all`, `ext2spice lvs`, `cthresh 0`): under a second a cell,
device geometry (w, l, as, ad, ps, pd) from the layout, coupling capacitance to every net, and no extra
install. Each cell is extracted as the generator places it between taps and flattened, so its NWell and
substrate are tied as in a row (`char/pex.py`). Known limit: klayout-pex notes that Magic older than
8.3.679 double-counts sidewall capacitance, so our parasitics err on the high (slow) side.
klayout-pex (Python 3.12 venv) is the alternative once characterisation needs the accuracy.
