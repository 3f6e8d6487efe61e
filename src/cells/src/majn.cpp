// MAJ-not: the capacitor array of cap_array.h (A, B, C onto the summing node X), a reset NMOS
// (X to VSS while R is high) and a sense inverter X -> Y right of the guard ring.
#include <algorithm>
#include <cmath>

#include "cap_array.h"

namespace cc {

Cell make_majn(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z) {
  const int a = t.rule("Cnt.a"), act_b = t.rule("Act.b");
  const int k = tp.track, lane = tp.lane_y;
  const CapArray g = cap_array(t, tp, name, z, z.inv_wp);
  // Sense inverter and reset device right of the ring: d0 = X (reset drain), gR, d1 = VSS, gX, d2 = Y.
  const int d0 = g.d0;
  // The inverter's column is as wide as its longer gate needs (Builder::pitch, Cnt.f kept).
  const int lx = std::max(t.rule("Gat.a"), std::max(z.inv_ln, z.inv_lp));
  const int px = tp.gd + (lx - t.rule("Gat.a")) / 2;
  const int gR = d0 + tp.gd, d1 = gR + tp.gd, gX = d1 + px, d2 = gX + px;
  const int right = d2 + tp.diff_w / 2 + act_b / 2;
  const int sites = (right + tp.site - 1) / tp.site + 1;
  Builder b(t, tp, name, sites);
  if (b.pitch(lx) != px) throw CellError(name + ": sense inverter column off Builder::pitch");
  draw_cap_array(b, g, z, {"A", "B", "C"});
  const int xy = g.xy;
  b.m1h("X", xy, g.xv, gX);
  // Reset NMOS and inverter.
  b.nfet(gR, z.rst_w, "R");
  b.nfet(gX, z.inv_wn, "X", z.inv_ln);
  b.pfet(gX, z.inv_wp, "X", z.inv_lp);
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
