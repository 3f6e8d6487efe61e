// The cinder-carry row template: every vertical and horizontal limit a cell obeys, derived once from
// the technology file (rules and params). docs/template.md explains each number.
#pragma once
#include "tech.h"

namespace cc {

struct Template {
  int grid = 5;      // manufacturing grid
  int site = 0;      // SITE width
  int track = 0;     // Metal1 track pitch
  int height = 0;    // row height
  int rail_w = 0;    // Metal1 rail width, centred on y = 0 and y = height
  int tie_h = 0;     // tap tie Activ height, centred on the cell edge
  int nw_lo = 0;     // NWell lower edge (also pSD band lower edge)
  int nw_hi = 0;     // NWell upper edge (beyond the top boundary, shared with the mirrored row)
  int psd_hi = 0;    // pSD band upper edge
  int n_lo = 0;      // lowest NMOS Activ edge
  int n_hi = 0;      // highest NMOS Activ edge (keeps the gate-pad lane free)
  int p_lo = 0;      // lowest PMOS Activ edge
  int p_hi = 0;      // highest PMOS Activ edge
  int lane_y = 0;    // centre of the gate-pad lane between N and P (a Metal1 track)
  int pad_w = 0;     // Metal1 pin/pad width
  int pad_h = 0;     // Metal1 pad height (meets M1.d with pad_w)
  int gd = 0;        // contacted pitch: diffusion contact centre to gate centre
  int diff_w = 0;    // Activ width of a contacted diffusion column
  int tap_sites = 0; // tap cell width in sites
  int tap_pitch = 0; // largest distance between tap cells in a row

  static Template from(const Tech& t);
  int snap_up(int v) const;  // to manufacturing grid
};

}  // namespace cc
