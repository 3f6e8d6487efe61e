#include "template.h"

#include <algorithm>
#include <cmath>

namespace cc {

int Template::snap_up(int v) const { return (v + grid - 1) / grid * grid; }

Template Template::from(const Tech& t) {
  Template p;
  p.grid = t.grid();
  p.site = t.param("site_width");
  p.track = t.param("track_pitch");
  p.height = int(std::lround(t.param_raw("row_tracks"))) * p.track;
  p.rail_w = t.param("rail_width");
  p.tie_h = t.param("tie_height");
  p.pad_w = t.param("pin_width");
  // Pad area must meet M1.d; height rounded up to the grid.
  p.pad_h = p.snap_up(int(std::ceil(t.rule_area("M1.d") / (p.pad_w * t.dbu() * t.dbu()) )));
  p.nw_lo = t.param("nwell_edge");
  // NWell reaches past the top edge far enough to enclose a tap's NWell tie (NW.e).
  p.nw_hi = p.height + p.snap_up(p.tie_h / 2 + t.rule("NW.e"));
  // pSD stops short of a tap's N+ tie (pSD.d1).
  p.psd_hi = p.height - p.tie_h / 2 - t.rule("pSD.d1");
  // NMOS: clear of a substrate tie and its pSD in this row or in the mirrored row below:
  // Act.b to the tie, pSD.d and pSD.j to its pSD (tie enclosed by pSD.c1), gate end cap Gat.c plus Gat.d.
  int tie_psd = p.tie_h / 2 + t.rule("pSD.c1");
  p.n_lo = std::max({p.tie_h / 2 + t.rule("Act.b"), tie_psd + t.rule("pSD.d"), tie_psd + t.rule("pSD.j"),
                     p.tie_h / 2 + t.rule("Gat.d") + t.rule("Gat.c")});
  // Gate-pad lane on the track at the NWell edge; source straps must clear the pad by M1.b.
  p.lane_y = p.nw_lo;
  int strap_gap = p.pad_h / 2 + t.rule("M1.b") + t.rule("M1.c1") - t.rule("Cnt.c");
  p.n_hi = std::min(p.lane_y - strap_gap, p.nw_lo - std::max({t.rule("NW.d"), t.rule("pSD.d"), t.rule("pSD.j")}));
  p.p_lo = std::max(p.lane_y + strap_gap, p.nw_lo + std::max({t.rule("NW.c"), t.rule("pSD.c"), t.rule("pSD.i")}));
  p.p_hi = std::min({p.psd_hi - std::max(t.rule("pSD.c"), t.rule("pSD.i")),
                     p.height - p.tie_h / 2 - t.rule("Act.b"),
                     p.height - p.tie_h / 2 - t.rule("Gat.d") - t.rule("Gat.c")});
  p.gd = t.rule("Cnt.a") / 2 + t.rule("Cnt.f") + t.rule("Gat.a") / 2;
  p.diff_w = t.rule("Cnt.a") + 2 * t.rule("Cnt.c");
  p.tap_sites = int(std::lround(t.param_raw("tap_width")));
  // Any diffusion lies within half a tap pitch of a tie: keep that under LU.a and LU.b with a margin.
  int lu = std::min(t.rule("LU.a"), t.rule("LU.b")) - t.param("tap_margin");
  p.tap_pitch = 2 * lu / p.site * p.site;
  return p;
}

}  // namespace cc
