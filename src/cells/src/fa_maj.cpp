// The 16T majority-based full adder of A Low Power Area Efficient Design for 1-bit Full Adder Cell, section II.A,
// re-sized for 1.2 V lv devices:
// CO from the capacitive majority (the MAJ-not's capacitor block and reset NMOS, its sense inverter
// giving COb, one more inverter for CO); S through a 2:1 mux between CO and COb whose select is
// the OR and NAND of the inputs ANDed, as the paper describes:
//   sel = OR(A, B, CI) . NAND(A, B, CI)   (1 when one or two inputs are high)
//   S   = sel ? COb : CO
// The paper draws OR and NAND as capacitive majorities with threshold-shifted inverters; our X
// levels (docs/reports/majn.md: 0 and 0.40 V for 0 and 1 high at ss) leave no room for an
// inverter switching between them, so OR and NAND are static CMOS gates on the inputs. The mux is
// two transmission gates forming Sb (= ~S) from CO and COb, and an inverter restores S.
#include <algorithm>

#include "cap_array.h"
#include "cells.h"
#include "plan.h"

namespace cc {

Cell make_fa_maj16(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, Size s) {
  const CapArray g = cap_array(t, tp, name, z, std::max(z.inv_wp, s.wp));
  // The sense inverter keeps cc_majn_1's widths and gate lengths (plan token NET:W[:L]).
  auto len = [](int l) { return l ? ":" + std::to_string(l) : std::string(); };
  const std::string rn = "R:" + std::to_string(z.rst_w), xn = "X:" + std::to_string(z.inv_wn) + len(z.inv_ln),
                    xp = "X:" + std::to_string(z.inv_wp) + len(z.inv_lp);
  Plan p;
  // reset, sense inverter | CO inverter | NOR3 -> N, inverter -> O (= OR) | NAND3 -> D,
  // NAND2(D, O) -> Z (= ~sel) | inverter -> L (= sel) | TG mux -> Sb | S inverter.
  p.lower = "X " + rn + " VSS " + xn + " COb . CO COb VSS . N A VSS B N CI VSS N O . D A . B . CI VSS D . O Z"
            " . L Z VSS . CO L Sb Z COb . S Sb VSS";
  p.upper = ". . VDD " + xp + " COb . CO COb VDD . N A . B . CI VDD N O . D A VDD B D CI VDD D Z O VDD"
            " . L Z VDD . COb L Sb Z CO . S Sb VDD";
  p.wn = s.wn; p.wp = s.wp;
  p.nets = {{"X"}, {"COb"}, {"Sb"}, {"N"}, {"D"}, {"O"}, {"Z"}, {"L"},
            {"A", true}, {"B", true}, {"CI", true}, {"R"}, {"CO", true, PinDir::Output},
            {"S", true, PinDir::Output}};
  // Wires join strips and pads only with their whole end square (no corner-to-corner Metal1 jog
  // below M1.a: with the longer sense-inverter gate the default routing made one).
  p.route.aligned = true;
  // The plan starts right of the guard ring, as the MAJ-not's reset device does.
  const int x0 = g.d0;
  Builder b(t, tp, name, (plan_right(t, tp, p, x0) + tp.site - 1) / tp.site);
  draw_cap_array(b, g, z, {"A", "B", "CI"}, false);
  const std::vector<int> xs = draw_plan(b, p, x0);
  // R's pin on the lane beside its gate pad, with its own Via1 and Metal2 drawn before routing so
  // that no other net's Metal2 runs over it (a block router must reach it from above).
  // One Metal1 rectangle over the gate pad and the Via1's landing, so that the router's grid,
  // which takes shape centres, stays on the manufacturing grid.
  const int gR = x0 + tp.gd, v = t.rule("V1.a");
  const Point rp{gR / tp.site * tp.site, tp.lane_y};
  const int ex = std::max(v / 2 + t.rule("V1.c"), tp.pad_w / 2), ey = v / 2 + t.rule("V1.c1");
  const int rx0 = std::min(rp.x - ex, gR - t.rule("Cnt.a") / 2);
  const int rx1 = std::max(rp.x + ex, gR + t.rule("Cnt.a") / 2), even = 2 * tp.grid;
  b.m1("R", Box(rx0, rp.y - ey, rx0 + (rx1 - rx0 + even - 1) / even * even, rp.y + ey));
  b.via1("R", rp);
  b.pin("R", PinDir::Input, box_at(rp, tp.pad_w, tp.pad_w));
  route_cell(b, p.nets, xs, p.route);
  return b.finish();
}

}  // namespace cc
