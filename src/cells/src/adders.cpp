// The full adders drawn from column plans (plan.h). Inputs A, B, CI; outputs S, CO.
#include "cells.h"
#include "plan.h"

#include <sstream>

namespace cc {
namespace {

// Swaps the rail and inner-node names of an NMOS row into its PMOS dual.
std::string dual(std::string s) {
  std::string out, w;
  std::istringstream in(s);
  while (in >> w) {
    if (w == "VSS") w = "VDD";
    else if (w.size() == 1 && w[0] >= 'p' && w[0] <= 'z') w += "p";  // inner nodes: one lower-case letter
    out += (out.empty() ? "" : " ") + w;
  }
  return out;
}

}  // namespace

// 28T mirror adder: carry stage COb = ~(A.B + CI.(A+B)), sum stage
// Sb = ~(A.B.CI + COb.(A+B+CI)), output inverters. The PMOS network mirrors the NMOS one, so both
// bands share one Euler path per stage:
//   carry + CO inverter: y B VSS A y CI COb B x A VSS COb CO
//   S inverter + sum:    S Sb VSS A v B u CI Sb COb z A VSS B z CI VSS
Cell make_fa_mirror(const Tech& t, const Template& tp, const std::string& name, Size s) {
  Plan p;
  p.lower = "y B VSS A y CI COb B x A VSS COb CO . S Sb VSS A v B u CI Sb COb z A VSS B z CI VSS";
  p.upper = dual(p.lower);
  p.wn = s.wn; p.wp = s.wp;
  p.nets = {{"COb"}, {"Sb"}, {"A", true}, {"B", true}, {"CI", true}, {"CO", true, PinDir::Output},
            {"S", true, PinDir::Output}, {"x"}, {"y"}, {"u"}, {"v"}, {"z"},
            {"xp"}, {"yp"}, {"up"}, {"vp"}, {"zp"}};
  return make_planned(t, tp, name, p);
}

// CPL adder with restoring inverters (the CPL cell of Two New Low-Power and High-Performance Full Adders,
// section II), dual rail, made to
// stand alone: input inverters give An, Bn, Cn; NMOS pass pairs form both rails of each function,
//   X = B ? An : A (A^B),   XN = B ? A : An,
//   Sb = CI ? X : XN (~S),  St = CI ? XN : X (S),
//   COb = X ? Cn : An (~CO), COt = X ? CI : A (CO),
// each pair restored by a cross-coupled feeble PMOS pair (the low rail's PMOS pulls the high rail
// to VDD, so no node stays a threshold below it); inverters give S = ~Sb and CO = ~COb. 28T.
Cell make_fa_cpl(const Tech& t, const Template& tp, const std::string& name, Size s, int feeble) {
  Plan p;
  const std::string f = ":" + std::to_string(feeble);
  auto F = [&](std::string x) {  // "@" marks a feeble device
    for (size_t i; (i = x.find('@')) != std::string::npos;) x.replace(i, 1, f);
    return x;
  };
  // Left to right: inverters B and A; X/XN muxes; COb mux under the X/XN keepers (shared gates);
  // COt mux under the COb/COt keepers; sum muxes under the Sb/St keepers; inverter C; output
  // inverters. Columns with an NMOS and a PMOS on different gates get a pad per band.
  p.lower = "Bn B VSS A An B X Bn A B XN Bn An XN COb X Cn . CI X COt XN A . X CI Sb Cn XN CI St Cn X . Cn CI VSS . "
            "S Sb VSS COb CO";
  p.upper = F("Bn B VDD A An . . . . . . . X XN@ VDD X@ XN . COb COt@ VDD COb@ COt . . . Sb St@ VDD Sb@ St . . . "
              "Cn CI VDD . S Sb VDD COb CO");
  p.wn = s.wn; p.wp = s.wp;
  p.nets = {{"X"}, {"XN"}, {"An"}, {"Cn"}, {"Sb"}, {"St"}, {"COb"}, {"COt"}, {"Bn"}, {"A", true}, {"B", true},
            {"CI", true}, {"S", true, PinDir::Output}, {"CO", true, PinDir::Output}};
  // 14 nets over 21 gate columns: straight wires (a turn costs 0.6 um of wire), joins inside the
  // strips and pads, and a larger rip-up budget (the defaults found no route).
  p.route.bend = 600;
  p.route.aligned = true;
  p.route.effort = 160;
  // Pin spots keep room for a block router's Via1: pin B's spot lay under another net's Metal2, and
  // OpenROAD found no access point on it.
  p.route.free_spots = {"B"};
  return make_planned(t, tp, name, p);
}

// The 10-transistor pass-transistor XOR-XOR adder of Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic,
// section 2: two inverters
// give An and Cn; three two-transistor muxes (PMOS passes on 0, NMOS on 1) form
//   H = B ? An : A,  S = H ? Cn : CI,  CO = H ? CI : A   (CO = ~H.A + H.CI).
// No output is restored.
Cell make_fa_pt10(const Tech& t, const Template& tp, const std::string& name, Size s) {
  Plan p;
  p.lower = "CO H CI . H B An A VSS CI Cn H S";
  p.upper = "CO H A B H . An A VDD CI Cn . S H CI";
  p.wn = s.wn; p.wp = s.wp;
  p.nets = {{"H"}, {"An"}, {"Cn"}, {"A", true}, {"B", true}, {"CI", true}, {"S", true, PinDir::Output},
            {"CO", true, PinDir::Output}};
  return make_planned(t, tp, name, p);
}

// The restoring variant of the 10T adder (28 transistors): the same three muxes on H, each a full
// transmission gate so that no node sits a threshold off a rail (single devices left H and the
// outputs 0.4 V short at tt and wrong at ss), H restored as Hn for the gates' other side, and the
// muxes passing complements into output inverters:
//   H = B ? An : Ar,  Sb = H ? Cr : Cn,  COb = H ? Cn : An,  S = ~Sb,  CO = ~COb,
// with Ar = ~An and Cr = ~Cn so that every input pin drives gates only: with CI into a transmission
// gate the cell ran 11% slower in a ring than its ideal-ramp Liberty arc (docs/reports/rings.md).
Cell make_fa_pt10r(const Tech& t, const Template& tp, const std::string& name, Size s) {
  Plan p;
  // Each transmission gate's two devices share a poly line: the NMOS and PMOS passing on the same
  // gate net sit in one column (their diffusions differ). The Ar and Cr inverters share a diffusion
  // with the mux they feed.
  p.lower = "Ar Bn H B An A VSS An Ar . Bn B VSS . An Hn COb H Cn . Cr H Sb Hn Cn CI VSS Cn Cr . VSS H Hn"
            " . S Sb VSS COb CO";
  p.upper = "An Bn H B Ar An VDD A An . Bn B VDD . Cn Hn COb H An . Cn H Sb Hn Cr Cn VDD CI Cn . VDD H Hn"
            " . S Sb VDD COb CO";
  p.wn = s.wn; p.wp = s.wp;
  p.nets = {{"H"}, {"Hn"}, {"An"}, {"Bn"}, {"Cn"}, {"Ar"}, {"Cr"}, {"Sb"}, {"COb"}, {"A", true}, {"B", true},
            {"CI", true}, {"S", true, PinDir::Output}, {"CO", true, PinDir::Output}};
  return make_planned(t, tp, name, p);
}

}  // namespace cc
