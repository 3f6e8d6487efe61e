// A cell as two rows of columns (the classic gate-matrix plan): each band is a string of tokens
// alternating diffusion, gate, diffusion, ... on a contacted pitch. The generator draws the devices
// and gate pads, and the router joins the nets.
//   diffusion token: a net name, or "." for an uncontacted shared diffusion
//   gate token:      a net name, "NET:W" for a device width W (nm) other than the band's,
//                    "NET:W:L" also for a gate length L (nm) above the minimum, "." for no device
//                    (two "." around it make a diffusion break). A column with a longer gate is
//                    wider (its diffusions Builder::pitch(L) from it); the others keep the pitch.
// A gate column with the same net in both bands is one poly line with its pad on the gate-pad lane;
// a column with a device in one band only, or different nets, gets a pad per band beside the lane.
#pragma once
#include <string>
#include <vector>

#include "router.h"

namespace cc {

struct Plan {
  std::string lower, upper;     // NMOS band, PMOS band
  int wn = 0, wp = 0;           // default device widths (nm)
  std::vector<RouteNet> nets;   // nets to route, in order of difficulty; pins flagged
  RouteOptions route;           // router settings (router.h)
};

Cell make_planned(const Tech& t, const Template& tp, const std::string& name, const Plan& p);
// For a plan inside a larger cell: the plan's right edge (Act.b/2 past its last diffusion) with
// column 0 at x0, and drawing its devices into b (column 0 at x0); returns the columns' x for the
// router. plan_columns: those x without drawing.
int plan_right(const Tech& t, const Template& tp, const Plan& p, int x0);
std::vector<int> plan_columns(const Tech& t, const Template& tp, const Plan& p, int x0);
std::vector<int> draw_plan(Builder& b, const Plan& p, int x0);

}  // namespace cc
