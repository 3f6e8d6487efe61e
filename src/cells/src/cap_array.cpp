#include "cap_array.h"

#include <algorithm>
#include <cmath>

namespace cc {

CapArray cap_array(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, int max_wp) {
  CapArray g{};
  const int a = t.rule("Cnt.a"), cc = t.rule("Cnt.c"), cf = t.rule("Cnt.f"), act_b = t.rule("Act.b");
  const int nwc = t.rule("NW.c"), nwe = t.rule("NW.e"), nwf = t.rule("NW.f"), nwb1 = t.rule("NW.b1");
  const int psd_c1 = t.rule("pSD.c1"), psd_i = t.rule("pSD.i"), psd_b = t.rule("pSD.b");
  const int tie = tp.tie_h;
  g.half = tie / 2;
  // Capacitor Activ: NW.c inside its island, and its pSD (pSD.i around the gate) pSD.b from the ring's.
  // Islands at least NW.b1/2 above the edge, so that a MAJ-not in the mirrored row below keeps NW.b1.
  g.isl_y0 = std::max(g.half + nwf, (nwb1 + 1) / 2);
  g.cap_y0 = std::max(g.isl_y0 + nwc, g.half + psd_c1 + psd_b + psd_i);
  g.cap_y1 = g.cap_y0 + z.cap_w;
  g.isl_y1 = g.cap_y1 + nwc;                                              // NWell island
  g.s_x = nwc + a / 2 + cc;                                               // source contact column
  g.g_x = g.s_x + a / 2 + cf + z.cap_l / 2;                               // gate centre
  g.d_x = g.g_x + z.cap_l / 2 + cf + a / 2;                               // drain contact column
  g.act_x1 = g.d_x + a / 2 + cc;
  g.tie_x0 = g.act_x1 + act_b;                                            // N+ well tie
  g.tie_x1 = g.tie_x0 + tie;
  g.isl_w = g.tie_x1 + nwe;
  g.pad_y = g.cap_y1 + std::max(t.rule("Cnt.e") + a / 2,                  // X pad: Cnt.e from Activ,
                                t.rule("M1.b") + t.rule("M1.c1") - cc + tp.pad_w / 2);  // M1.b from the input strips
  g.poly_top = g.pad_y + a / 2 + t.rule("Cnt.d");
  const int ring_y0 = std::max({g.isl_y1 + nwf, g.poly_top + t.rule("Gat.d"), g.cap_y1 + psd_i + psd_b + psd_c1});
  g.ring_y1 = ring_y0 + tie;
  // The cell's NWell band is raised to NW.b1 above the islands; a neighbour's band still starts at
  // the template edge, so the first island keeps NW.b1 from that band's corner at (0, nw_lo).
  g.well_lo = std::max(tp.nw_lo, g.isl_y1 + nwb1);
  if (g.well_lo > tp.p_hi - max_wp - nwc)
    throw CellError(name + ": capacitor islands leave no NWell for the PMOS");
  const double dy = std::max(0, tp.nw_lo - g.isl_y1);
  const int clear_x = dy >= nwb1 ? 0 : tp.snap_up(int(std::ceil(std::sqrt(double(nwb1) * nwb1 - dy * dy))));
  g.ring_x0 = std::max(2 * psd_c1 + act_b, clear_x - nwf - tie);        // outer ring side
  g.isl0 = std::max(g.ring_x0 + tie + nwf, clear_x);
  g.pitch = g.isl_w + nwb1;
  g.ring_x1 = g.isl0 + 2 * g.pitch + g.isl_w + nwf;                       // right ring side
  g.d0 = g.ring_x1 + tie + psd_c1 + t.rule("pSD.d") + tp.diff_w / 2 + 20;
  g.xv = g.ring_x1 + tie / 2;
  g.xy = 6 * tp.track;
  return g;
}

void draw_cap_array(Builder& b, const CapArray& g, const MajnSize& z, const std::array<std::string, 3>& inputs,
                    bool pins) {
  const Tech& t = b.tech();
  const Template& tp = b.tp();
  const int a = t.rule("Cnt.a"), cc = t.rule("Cnt.c"), psd_c1 = t.rule("pSD.c1"), psd_c = t.rule("pSD.c");
  const int psd_i = t.rule("pSD.i"), nwc = t.rule("NW.c"), nwb1 = t.rule("NW.b1");
  const int tie = tp.tie_h, half = g.half, k = tp.track, w = b.width();
  b.nwell_bottom(g.well_lo);

  // Guard ring: bottom side on the cell edge under VSS (contacted to the rail), sides and top bare.
  Region ring;
  ring.add(Box(0, -half, w, half));  // bottom side: the full width, merging with facing taps and rings
  ring.add(Box(g.ring_x0, -half, g.ring_x0 + tie, g.ring_y1));
  ring.add(Box(g.ring_x1, -half, g.ring_x1 + tie, g.ring_y1));
  ring.add(Box(g.ring_x0, g.ring_y1 - tie, g.ring_x1 + tie, g.ring_y1));
  for (int i = 1; i < 3; ++i) {  // ring sides between islands
    int x = g.isl0 + i * g.pitch - nwb1 / 2 - tie / 2;
    ring.add(Box(x, -half, x + tie, g.ring_y1));
  }
  for (const Box& r : ring.boxes()) b.activ(r);
  for (const Box& r : ring.sized(psd_c1).boxes()) b.layer("pSD", r);
  b.layer("pSD", Box(0, -half - psd_c1, w, half + psd_c1));  // full width, as a tap's: neighbours' pSD merges
  b.edge_contacts(cc + a / 2, w - cc - a / 2, 0);

  const int bar_y = ((g.cap_y0 + g.cap_y1) / 2 + k / 2) / k * k;  // input bar on the track through the contacts
  for (int i = 0; i < 3; ++i) {
    const std::string& in = inputs[i];
    const int xi = g.isl0 + i * g.pitch;
    b.layer("NWell", Box(xi, g.isl_y0, xi + g.isl_w, g.isl_y1));
    b.activ(Box(xi + nwc, g.cap_y0, xi + g.act_x1, g.cap_y1));
    b.layer("pSD", Box(xi + nwc - psd_c, g.cap_y0 - psd_i, xi + g.act_x1 + psd_c, g.cap_y1 + psd_i));
    b.activ(Box(xi + g.tie_x0, g.cap_y0, xi + g.tie_x1, g.cap_y1));
    b.poly("X", Box(xi + g.g_x - z.cap_l / 2, g.cap_y0 - t.rule("Gat.c"), xi + g.g_x + z.cap_l / 2, g.poly_top));
    b.gate_pad({xi + g.g_x, g.pad_y}, "X", false);
    for (int x : {g.s_x, g.d_x, (g.tie_x0 + g.tie_x1) / 2}) {
      b.contacts(Box(xi + x - a / 2, g.cap_y0 + cc, xi + x + a / 2, g.cap_y1 - cc), true);
      b.m1v(in, xi + x, g.cap_y0 + cc - t.rule("M1.c1") + a / 2, g.cap_y1 - cc + t.rule("M1.c1") - a / 2);
    }
    b.m1(in, Box(xi + g.s_x - a / 2, bar_y - tp.pad_w / 2, xi + (g.tie_x0 + g.tie_x1) / 2 + a / 2, bar_y + tp.pad_w / 2));
    if (!pins) continue;
    Point spot{(xi + g.g_x) / tp.site * tp.site, bar_y};
    b.pin(in, PinDir::Input, box_at(spot, tp.pad_w, tp.pad_w));
  }
  // X: bar over the pads, then (standalone) up over the ring's top side on its right.
  if (!pins) {
    b.m1h("X", g.pad_y, g.isl0 + g.g_x, g.isl0 + 2 * g.pitch + g.g_x);
    return;
  }
  b.m1h("X", g.pad_y, g.isl0 + g.g_x, g.xv);
  b.m1v("X", g.xv, g.pad_y, g.xy);
}

}  // namespace cc
