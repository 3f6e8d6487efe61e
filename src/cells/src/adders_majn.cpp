// Full adders whose carry comes from the capacitive MAJ-not (cap_array.h). Inputs A, B, CI, reset
// R; outputs S, CO.
#include "cap_array.h"
#include "plan.h"

namespace cc {

// Design2 of 000_92d08f844684cc1e.txt: Sum from an XOR/XNOR pair of A, B and a transmission-gate
// mux, Cout from the 3-input MAJ-not of A, B, CI. Here:
//   XOR/XNOR: H = A ? ~B : B (a transmission gate passes B while A = 0; an inverter of B supplied
//             from A and An drives ~B while A = 1), Hn = ~H: both full swing;
//   Sum:      Sb = H ? CI : Cn (transmission gates on H/Hn), S = ~Sb;
//   Carry:    the capacitor array on A, B, CI onto X, the reset NMOS on R, COb = ~X (the MAJ-not's
//             low-switching inverter, z.inv_*), CO = ~COb.
// The logic is one column plan right of the guard ring; the reset drain and the X inverter come
// first so that X stays short.
Cell make_fa_mxc(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, Size s) {
  const CapArray g = cap_array(t, tp, name, z, std::max(s.wp, z.inv_wp));
  Plan p;
  const std::string rn = ":" + std::to_string(z.rst_w), xn = ":" + std::to_string(z.inv_wn),
                    xp = ":" + std::to_string(z.inv_wp);
  //          reset, X inv   | CO inv, A inv, XOR             | Sb mux          | CI, H inv        | S inv
  p.lower = "X R" + rn + " VSS X" + xn + " COb . CO COb VSS A An B H An B . . . CI H Sb Hn Cn . Cn CI VSS H Hn . S Sb VSS";
  p.upper = ". . VDD X" + xp + " COb . CO COb VDD A An . A B H A B . Cn H Sb Hn CI . Cn CI VDD H Hn . S Sb VDD";
  p.wn = s.wn; p.wp = s.wp;
  // X first (short, off the other nets); this order routes clean (others left a same-net corner
  // gap or a Metal2 neck that the kit deck flags).
  p.nets = {{"X"}, {"H"}, {"Sb"}, {"Hn"}, {"An"}, {"Cn"}, {"COb"}, {"A"}, {"B"}, {"CI"},
            {"R", true}, {"S", true, PinDir::Output}, {"CO", true, PinDir::Output}};
  Builder b(t, tp, name, (plan_right(t, tp, p, g.d0) + tp.site - 1) / tp.site);
  draw_cap_array(b, g, z, {"A", "B", "CI"});
  route_cell(b, p.nets, draw_plan(b, p, g.d0), p.route);
  return b.finish();
}

}  // namespace cc
