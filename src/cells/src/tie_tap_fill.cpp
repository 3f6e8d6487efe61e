// Tie cells (two cross-coupled devices), the well/substrate tap, and fill.
#include <algorithm>

#include "cells.h"

namespace cc {

// Tie-high: P (VDD -> H, gate n) and N (VSS -> n, gate H); H high holds n low holds H high.
// Tie-low is the dual: N (VSS -> L, gate p) and P (VDD -> p, gate L).
// Layout: column c0 carries the output strip, c1 the internal node; the gate poly is split on the
// lane, each half reaching a pad under the column of the net that drives it.
Cell make_tie(const Tech& t, const Template& tp, const std::string& name, bool high, Size s) {
  int c0 = tp.site, c1 = c0 + 2 * tp.gd, xg = c0 + tp.gd;
  int sites = (c1 + tp.diff_w / 2 + t.rule("Act.b") / 2 + tp.site - 1) / tp.site;
  Builder b(t, tp, name, sites, high ? CellClass::TieHigh : CellClass::TieLow);
  const std::string out = high ? "H" : "L", node = high ? "n" : "p";
  const std::string gn = high ? out : node, gp = high ? node : out;  // N and P gate nets
  b.ndiff(c0, s.wn, high ? "VSS" : out);
  b.ndiff(c1, s.wn, high ? node : "VSS");
  b.pdiff(c0, s.wp, high ? out : "VDD");
  b.pdiff(c1, s.wp, high ? "VDD" : node);
  b.nfet(xg, s.wn, gn);
  b.pfet(xg, s.wp, gp);
  // Two pads, one track below and one above the lane; each gate half joins its pad by a bar.
  int pad = t.rule("Cnt.a") + 2 * t.rule("Cnt.d");
  int ylo = tp.lane_y - 2 * tp.track, yhi = tp.lane_y + 2 * tp.track;
  int gl = t.rule("Gat.a");
  int xn = high ? c0 : c1, xp = high ? c1 : c0;  // pad columns: under the net's own strip
  b.gate_pad({xn, ylo}, gn);
  b.gate_pad({xp, yhi}, gp);
  b.poly(gn, Box(std::min(xn, xg), ylo - pad / 2, std::max(xn, xg), ylo + pad / 2));
  b.poly(gn, Box(xg - gl / 2, tp.n_lo + s.wn, xg - gl / 2 + gl, ylo));
  b.poly(gp, Box(std::min(xp, xg), yhi - pad / 2, std::max(xp, xg), yhi + pad / 2));
  b.poly(gp, Box(xg - gl / 2, yhi, xg - gl / 2 + gl, tp.p_hi - s.wp));
  int a = t.rule("Cnt.a");
  // Output strip on c0 from its diffusion to the pad it drives; node strip on c1 likewise.
  if (high) {
    b.m1(out, Box(c0 - tp.pad_w / 2, ylo, c0 + tp.pad_w / 2, tp.p_hi - s.wp / 2));
    b.m1(node, Box(c1 - a / 2, tp.n_lo + s.wn / 2, c1 + a / 2, yhi));
    b.pin(out, PinDir::Output, Box(c0 - tp.pad_w / 2, ylo, c0 + tp.pad_w / 2, tp.p_hi - s.wp / 2));
  } else {
    b.m1(out, Box(c0 - tp.pad_w / 2, tp.n_lo + s.wn / 2, c0 + tp.pad_w / 2, yhi));
    b.m1(node, Box(c1 - a / 2, ylo, c1 + a / 2, tp.p_hi - s.wp / 2));
    b.pin(out, PinDir::Output, Box(c0 - tp.pad_w / 2, tp.n_lo + s.wn / 2, c0 + tp.pad_w / 2, yhi));
  }
  return b.finish();
}

// Tap: a substrate tie (P+ in pSD) under VSS and an NWell tie (N+) under VDD, each centred on the
// cell edge so that mirrored rows share it, contacted to the rail above it.
Cell make_tap(const Tech& t, const Template& tp, const std::string& name) {
  Builder b(t, tp, name, tp.tap_sites, CellClass::WellTap);
  // Ties kept NW.e inside the cell so a tap can end a row; abutting taps then keep Act.b too.
  int w = b.width(), inset = tp.snap_up(std::max(t.rule("Act.b") / 2, t.rule("NW.e")));
  int h = tp.tie_h / 2, enc = t.rule("Cnt.c"), a = t.rule("Cnt.a");
  Box sub(inset, -h, w - inset, h), nw(inset, tp.height - h, w - inset, tp.height + h);
  b.activ(sub);
  b.activ(nw);
  int e = t.rule("pSD.c1");
  b.layer("pSD", Box(0, -h - e, w, h + e));  // full width: abutting taps share it
  for (const Box& tie : {sub, nw}) b.edge_contacts(tie.x0 + enc + a / 2, tie.x1 - enc - a / 2, tie.center().y);
  return b.finish();
}

Cell make_fill(const Tech& t, const Template& tp, const std::string& name, int sites) {
  return Builder(t, tp, name, sites, CellClass::Spacer).finish();
}

}  // namespace cc
