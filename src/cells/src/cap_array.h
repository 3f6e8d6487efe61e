// The MAJ-not's capacitor array: three sg13_lv_pmos MOS capacitors from three inputs onto the
// summing node X (gate on X; source, drain and NWell on the input), each in its own NWell island,
// islands NW.b1 apart in the lower band, all inside one P+ guard ring tied to VSS along the bottom
// edge. X gathers the gate pads above the capacitors and rises over the ring's right side.
// Shared by cc_majn_1 (majn.cpp) and the adders that take their carry from it (adders_majn.cpp).
#pragma once
#include <array>
#include <string>

#include "cells.h"

namespace cc {

struct CapArray {
  int well_lo;   // the cell's NWell band must start here (NW.b1 above the islands)
  int d0;        // x of the first device column right of the ring (the reset drain)
  int xv, xy;    // X riser: x over the ring's right side, up to y = xy
  // internal geometry
  int half, isl_y0, isl_y1, cap_y0, cap_y1, s_x, g_x, d_x, act_x1, tie_x0, tie_x1, isl_w, pad_y, poly_top;
  int ring_x0, ring_x1, ring_y1, isl0, pitch;
};

// Geometry only (throws CellError when the islands leave no NWell for a PMOS of width max_wp).
CapArray cap_array(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, int max_wp);
// Draws the ring (its bottom side spans the whole cell), the islands with the inputs' Metal1 bars,
// and X's bar over the gate pads. Raises the cell's NWell band to g.well_lo. With `pins`, also
// the inputs' pins and X's riser over the ring (a cell whose router joins X and the inputs itself,
// as the majority adder's, passes false).
void draw_cap_array(Builder& b, const CapArray& g, const MajnSize& z, const std::array<std::string, 3>& inputs,
                    bool pins = true);

}  // namespace cc
