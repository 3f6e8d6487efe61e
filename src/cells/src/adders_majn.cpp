// Full adders whose carry comes from the capacitive MAJ-not (cap_array.h). Inputs A, B, CI, reset
// R; outputs S, CO.
#include "cap_array.h"
#include "plan.h"

namespace cc {

// Design2 of Two New Low-Power and High-Performance Full Adders, section III: Sum from an XOR/XNOR of A, B and a transmission-gate
// mux, Cout from the 3-input MAJ-not of A, B, CI. Every input pin drives the gates of one inverter
// only (as a library cell's inputs do: no pin drives a capacitor or a pass device's diffusion,
// which a real driver sees as a larger and slower load than the ideal ramp of the Liberty arcs):
//   buffers:  An = ~A, Ar = ~An; Bn = ~B, Br = ~Bn; Cn = ~CI, Cr = ~Cn;
//   XOR:      H = Ar ? Bn : Br (transmission gates on Ar/An), Hn = ~H: both full swing;
//   Sum:      Sb = H ? Cr : Cn (transmission gates on H/Hn), S = ~Sb;
//   Carry:    the capacitor array on Ar, Br, Cr onto X, the reset NMOS on R, COb = ~X (the
//             MAJ-not's low-switching inverter, z.inv_*), CO = ~COb.
// The logic is one column plan right of the guard ring; the reset drain and the X inverter come
// first so that X stays short.
Cell make_fa_mxc(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, Size s) {
  const CapArray g = cap_array(t, tp, name, z, std::max(s.wp, z.inv_wp));
  Plan p;
  // The sense inverter keeps cc_majn_1's widths and gate lengths (plan token NET:W[:L]).
  auto len = [](int l) { return l ? ":" + std::to_string(l) : std::string(); };
  const std::string rn = ":" + std::to_string(z.rst_w), xn = ":" + std::to_string(z.inv_wn) + len(z.inv_ln),
                    xp = ":" + std::to_string(z.inv_wp) + len(z.inv_lp);
  //          reset, X inv | CO inv | An, Ar inv | Bn, Br inv | Cn, Cr inv, H inv | XOR mux | Sum mux | S inv
  p.lower = "X R" + rn + " VSS X" + xn + " COb . CO COb VSS A An . Ar An VSS B Bn . Br Bn VSS CI Cn"
            " . Cr Cn VSS H Hn . Bn Ar H An Br . Cr H Sb Hn Cn . S Sb VSS";
  p.upper = ". . VDD X" + xp + " COb . CO COb VDD A An . Ar An VDD B Bn . Br Bn VDD CI Cn"
            " . Cr Cn VDD H Hn . Br Ar H An Bn . Cn H Sb Hn Cr . S Sb VDD";
  p.wn = s.wn; p.wp = s.wp;
  // X first (short, off the other nets).
  p.nets = {{"X"}, {"H"}, {"Sb"}, {"Hn"}, {"An"}, {"Bn"}, {"Cn"}, {"Ar"}, {"Br"}, {"Cr"}, {"COb"},
            {"A", true}, {"B", true}, {"CI", true},
            {"R", true}, {"S", true, PinDir::Output}, {"CO", true, PinDir::Output}};
  // Wires join strips and pads only with their whole end square (no corner-to-corner M1 jog
  // below M1.a); with this, the order above and a larger rip-up budget the cell routes clean.
  p.route.aligned = true;
  p.route.effort = 160;  // with the longer sense-inverter gate the default budget found no path for Bn
  // Pin spots keep room for a block router's Via1 (OpenROAD found no access point on pin B while
  // another net's Metal2 ran over its spot).
  p.route.free_spots = {"A", "B", "CI", "R", "S", "CO"};
  p.route.rail_space = true;  // with the spots kept free a wire ran 4 um beside the VSS rail (M1.e)
  Builder b(t, tp, name, (plan_right(t, tp, p, g.d0) + tp.site - 1) / tp.site);
  // The capacitors hang on the buffered Ar, Br, Cr (no pins there); X rises over the ring's right
  // side as in cc_majn_1.
  draw_cap_array(b, g, z, {"Ar", "Br", "Cr"}, false);
  b.m1h("X", g.pad_y, g.isl0 + g.g_x, g.xv);
  b.m1v("X", g.xv, g.pad_y, g.xy);
  route_cell(b, p.nets, draw_plan(b, p, g.d0), p.route);
  return b.finish();
}

}  // namespace cc
