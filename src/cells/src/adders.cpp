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

}  // namespace cc
