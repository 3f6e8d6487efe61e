// MAJ-not: three sg13_lv_pmos MOS capacitors from A, B, C onto the summing node X (gate on X;
// source, drain and NWell on the input), a reset NMOS (X to VSS while R is high) and a sense
// inverter X -> Y. Each capacitor sits in its own NWell island (the island is its input net),
// islands NW.b1 apart in the lower band, all inside one P+ guard ring tied to VSS along the bottom
// edge. X gathers the gate pads above the capacitors and runs over the ring to the inverter.
// The capacitor block (islands, ring, X bar) is drawn by draw_majn_caps, which the majority full
// adder reuses.
#include <algorithm>
#include <cmath>

#include "cells.h"

namespace cc {

MajnCaps majn_caps(const Tech& t, const Template& tp, const MajnSize& z) {
  MajnCaps g;
  g.z = z;
  const int a = t.rule("Cnt.a"), cc = t.rule("Cnt.c"), cf = t.rule("Cnt.f"), act_b = t.rule("Act.b");
  const int nwc = t.rule("NW.c"), nwe = t.rule("NW.e"), nwf = t.rule("NW.f"), nwb1 = t.rule("NW.b1");
  const int psd_c1 = t.rule("pSD.c1");
  const int tie = tp.tie_h, half = tie / 2, k = tp.track;
  // Island geometry (relative to the island's left edge xi).
  const int psd_i = t.rule("pSD.i"), psd_b = t.rule("pSD.b");
  // Capacitor Activ: NW.c inside its island, and its pSD (pSD.i around the gate) pSD.b from the ring's.
  // Islands at least NW.b1/2 above the edge, so that a MAJ-not in the mirrored row below keeps NW.b1.
  g.isl_y0 = std::max(half + nwf, (nwb1 + 1) / 2);
  g.cap_y0 = std::max(g.isl_y0 + nwc, half + psd_c1 + psd_b + psd_i), g.cap_y1 = g.cap_y0 + z.cap_w;
  g.isl_y1 = g.cap_y1 + nwc;                                             // NWell island
  g.s_x = nwc + a / 2 + cc;                                              // source contact column
  g.g_x = g.s_x + a / 2 + cf + z.cap_l / 2;                              // gate centre
  g.d_x = g.g_x + z.cap_l / 2 + cf + a / 2;                              // drain contact column
  g.act_x1 = g.d_x + a / 2 + cc;
  g.tie_x0 = g.act_x1 + act_b, g.tie_x1 = g.tie_x0 + tie;                // N+ well tie
  g.isl_w = g.tie_x1 + nwe;
  g.pad_y = g.cap_y1 + std::max(t.rule("Cnt.e") + a / 2,                 // X pad: Cnt.e from Activ,
                                t.rule("M1.b") + t.rule("M1.c1") - cc + tp.pad_w / 2);  // M1.b from the input strips
  g.poly_top = g.pad_y + a / 2 + t.rule("Cnt.d");
  g.ring_y0 = std::max({g.isl_y1 + nwf, g.poly_top + t.rule("Gat.d"), g.cap_y1 + psd_i + psd_b + psd_c1});
  g.ring_y1 = g.ring_y0 + tie;
  // The cell's NWell band is raised to NW.b1 above the islands; a neighbour's band still starts at
  // the template edge, so the first island keeps NW.b1 from that band's corner at (0, nw_lo).
  g.well_lo = std::max(tp.nw_lo, g.isl_y1 + nwb1);
  const double dy = std::max(0, tp.nw_lo - g.isl_y1);
  const int clear_x = dy >= nwb1 ? 0 : tp.snap_up(int(std::ceil(std::sqrt(double(nwb1) * nwb1 - dy * dy))));
  g.ring_x0 = std::max(2 * psd_c1 + act_b, clear_x - nwf - tie);  // outer ring side
  g.isl0 = std::max(g.ring_x0 + tie + nwf, clear_x);
  g.pitch = g.isl_w + nwb1;
  g.ring_x1 = g.isl0 + 2 * g.pitch + g.isl_w + nwf;                 // right ring side
  g.bar_y = ((g.cap_y0 + g.cap_y1) / 2 + k / 2) / k * k;            // input bar on the track through the contacts
  return g;
}

void draw_majn_caps(Builder& b, const MajnCaps& g, int x0, const std::string (&inputs)[3], bool pins) {
  const Tech& t = b.tech();
  const Template& tp = b.tp();
  const int a = t.rule("Cnt.a"), cc = t.rule("Cnt.c"), psd_c1 = t.rule("pSD.c1"), psd_c = t.rule("pSD.c");
  const int psd_i = t.rule("pSD.i"), gat_c = t.rule("Gat.c"), nwc = t.rule("NW.c"), nwb1 = t.rule("NW.b1");
  const int tie = tp.tie_h, half = tie / 2;
  // Guard ring sides and top (the bottom side is the cell's edge tie).
  Region ring;
  ring.add(Box(x0 + g.ring_x0, -half, x0 + g.ring_x0 + tie, g.ring_y1));
  ring.add(Box(x0 + g.ring_x1, -half, x0 + g.ring_x1 + tie, g.ring_y1));
  ring.add(Box(x0 + g.ring_x0, g.ring_y0, x0 + g.ring_x1 + tie, g.ring_y1));
  for (int i = 1; i < 3; ++i) {  // ring sides between islands
    int x = x0 + g.isl0 + i * g.pitch - nwb1 / 2 - tie / 2;
    ring.add(Box(x, -half, x + tie, g.ring_y1));
  }
  for (const Box& r : ring.boxes()) b.activ(r);
  for (const Box& r : ring.sized(psd_c1).boxes()) b.layer("pSD", r);

  for (int i = 0; i < 3; ++i) {
    const std::string& in = inputs[i];
    const int xi = x0 + g.isl0 + i * g.pitch;
    b.layer("NWell", Box(xi, g.isl_y0, xi + g.isl_w, g.isl_y1));
    b.activ(Box(xi + nwc, g.cap_y0, xi + g.act_x1, g.cap_y1));
    b.layer("pSD", Box(xi + nwc - psd_c, g.cap_y0 - psd_i, xi + g.act_x1 + psd_c, g.cap_y1 + psd_i));
    b.activ(Box(xi + g.tie_x0, g.cap_y0, xi + g.tie_x1, g.cap_y1));
    b.poly("X", Box(xi + g.g_x - g.z.cap_l / 2, g.cap_y0 - gat_c, xi + g.g_x + g.z.cap_l / 2, g.poly_top));
    b.gate_pad({xi + g.g_x, g.pad_y}, "X", false);
    for (int x : {g.s_x, g.d_x, (g.tie_x0 + g.tie_x1) / 2}) {
      b.contacts(Box(xi + x - a / 2, g.cap_y0 + cc, xi + x + a / 2, g.cap_y1 - cc), true);
      b.m1v(in, xi + x, g.cap_y0 + cc - t.rule("M1.c1") + a / 2, g.cap_y1 - cc + t.rule("M1.c1") - a / 2);
    }
    b.m1(in, Box(xi + g.s_x - a / 2, g.bar_y - tp.pad_w / 2, xi + (g.tie_x0 + g.tie_x1) / 2 + a / 2, g.bar_y + tp.pad_w / 2));
    if (pins) {
      Point spot{(xi + g.g_x) / tp.site * tp.site, g.bar_y};
      b.pin(in, PinDir::Input, box_at(spot, tp.pad_w, tp.pad_w));
    }
  }
  b.m1h("X", g.pad_y, x0 + g.isl0 + g.g_x, x0 + g.isl0 + 2 * g.pitch + g.g_x);  // bar over the pads
}

void draw_edge_tie(Builder& b) {
  const Tech& t = b.tech();
  const int half = b.tp().tie_h / 2, psd_c1 = t.rule("pSD.c1"), w = b.width();
  const int a = t.rule("Cnt.a"), cc = t.rule("Cnt.c");
  b.activ(Box(0, -half, w, half));  // the full width, merging with facing taps and rings
  // pSD.c1 past the cell's sides too: a neighbour without an edge tie leaves the tie's end enclosed.
  b.layer("pSD", Box(-psd_c1, -half - psd_c1, w + psd_c1, half + psd_c1));
  b.edge_contacts(cc + a / 2, w - cc - a / 2, 0);
}

Cell make_majn(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z) {
  const int a = t.rule("Cnt.a"), nwc = t.rule("NW.c"), act_b = t.rule("Act.b"), psd_c1 = t.rule("pSD.c1");
  const int tie = tp.tie_h, k = tp.track, lane = tp.lane_y;
  const MajnCaps g = majn_caps(t, tp, z);
  if (g.well_lo > tp.p_hi - z.inv_wp - nwc)
    throw CellError(name + ": capacitor islands leave no NWell for the inverter's PMOS");
  // Sense inverter and reset device right of the ring: d0 = X (reset drain), gR, d1 = VSS, gX, d2 = Y.
  const int d0 = g.ring_x1 + tie + psd_c1 + t.rule("pSD.d") + tp.diff_w / 2 + 20;
  const int gR = d0 + tp.gd, d1 = gR + tp.gd, gX = d1 + tp.gd, d2 = gX + tp.gd;
  const int right = d2 + tp.diff_w / 2 + act_b / 2;
  const int sites = (right + tp.site - 1) / tp.site + 1;
  Builder b(t, tp, name, sites);
  b.nwell_bottom(g.well_lo);
  draw_edge_tie(b);
  const std::string inputs[3] = {"A", "B", "C"};
  draw_majn_caps(b, g, 0, inputs, true);
  // X: from the bar over the pads up over the ring's top side on its right, to the inverter gate
  // and reset drain.
  const int xv = g.ring_x1 + tie / 2, xy = 6 * k;
  b.m1h("X", g.pad_y, g.isl0 + g.g_x, xv);
  b.m1v("X", xv, g.pad_y, xy);
  b.m1h("X", xy, xv, gX);
  // Reset NMOS and inverter.
  b.nfet(gR, z.rst_w, "R");
  b.nfet(gX, z.inv_wn, "X");
  b.pfet(gX, z.inv_wp, "X");
  b.ndiff(d0, z.rst_w, "X");
  b.ndiff(d1, std::min(z.rst_w, z.inv_wn), "VSS");
  b.ndiff(d2, z.inv_wn, "Y");
  b.pdiff(d1, z.inv_wp, "VDD");
  b.pdiff(d2, z.inv_wp, "Y");
  b.gate_line(gX, "X");
  b.gate_pad({gX, xy}, "X", false);
  b.m1v("X", d0, tp.n_lo + z.rst_w / 2, xy);
  // R: gate to a pad on the lane; pin beside it.
  b.poly("R", Box(gR - t.rule("Gat.a") / 2, tp.n_lo + z.rst_w, gR + t.rule("Gat.a") / 2, lane));
  b.gate_pad({gR, lane}, "R", false);
  int rx = gR / tp.site * tp.site;
  int vw = t.rule("V1.a") / 2 + t.rule("V1.c"), vh = t.rule("V1.a") / 2 + t.rule("V1.c1");
  Box raccess(rx - vw, lane - vh, rx + vw, lane + vh);
  // Joined to the gate pad, and long enough for M1.d.
  int rlen = tp.snap_up(int(std::ceil(t.rule_area("M1.d") / (raccess.height() * t.dbu() * t.dbu()))));
  int rx1 = std::max(raccess.x1, gR + a / 2);
  b.m1("R", Box(std::min(raccess.x0, rx1 - rlen), raccess.y0, rx1, raccess.y1));
  b.pin("R", PinDir::Input, raccess);
  // Y: drains joined on Metal2; pin on the upper channel's track 1.
  const int nmid = tp.n_lo + z.inv_wn / 2, pmid = tp.p_hi - z.inv_wp / 2;
  b.via1("Y", {d2, nmid});
  b.m1v("Y", d2, nmid, tp.n_lo + z.inv_wn + tp.pad_w);  // M1.d: a one-contact drain is too small alone
  b.via1("Y", {d2, pmid});
  b.m2v("Y", d2, nmid, pmid);
  const int yt = lane + k;
  b.m1v("Y", d2, tp.p_hi - z.inv_wp, yt);
  Point py{(d2 + tp.site / 2) / tp.site * tp.site, yt};
  b.spot("Y", py);
  b.m1h("Y", yt, d2, py.x);
  b.pin("Y", PinDir::Output, box_at(py, tp.pad_w, tp.pad_w));
  return b.finish();
}

}  // namespace cc
