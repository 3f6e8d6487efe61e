// In-cell router: joins the pieces of each net (diffusion straps, gate pads) with Metal1, Metal2
// and Via1 on a grid of the cell's device columns, site lines and half tracks, keeping every rule
// of the technology file against the other nets (Euclidean spacing, as the kit deck measures).
// Nets are routed one by one (shortest path from the growing tree to the next piece); a net that
// finds no path is moved to the front and all nets are routed again.
#pragma once
#include <string>
#include <vector>

#include "builder.h"

namespace cc {

struct RouteNet {
  std::string name;
  bool pin = false;  // an I/O net: also gets a pin spot (a Via1 landing on a site line x track)
  PinDir dir = PinDir::Input;
};

// Router settings; the defaults are those every cell was first routed with (changing them moves
// wires, so a cell opts in).
struct RouteOptions {
  int bend = 0;          // cost of a turn, in nm of wire (0: none; a staircase then costs as an L)
  bool aligned = false;  // a wire joins a strip or pad only where its end square lies inside it
  int effort = 40;       // rip-up budget per net and attempt
  // Pins whose spot keeps a Via1's room (cut, Metal1 and Metal2 landings) clear of every other net, so
  // that a block router can drop a via there (no other net's Metal2 over the spot).
  std::vector<std::string> free_spots;
  // No horizontal Metal1 closer to a rail than M1.e (the rails are wider than 0.3 um, so a run
  // beside one longer than 1 um needs that space); checked per step, so even short runs keep it.
  bool rail_space = false;
};

// Routes `nets` in `b`; `xs` are extra grid x positions (the device columns). Throws CellError
// naming the cell and the net when a net cannot be routed.
void route_cell(Builder& b, const std::vector<RouteNet>& nets, const std::vector<int>& xs,
                const RouteOptions& o = {});

}  // namespace cc
