// Inverters and buffers. Gates run vertically through N (bottom) and P (top) rows; the input pad,
// the gate-joining poly bar and the output bar share the pad lane between the rows.
#include "cells.h"

namespace cc {

// Inverter with `fingers` gates: diffusion columns alternate rail (even) and Y (odd).
// Column 1 sits on a site line so Y has a via spot on a Metal2 track; A sits one site left of it.
Cell make_inv(const Tech& t, const Template& tp, const std::string& name, int fingers, int wn, int wp) {
  int pitch = 2 * tp.gd;
  int x1 = 2 * tp.site, x0 = x1 - pitch;
  int last = x0 + fingers * pitch;
  int sites = (last + tp.diff_w / 2 + t.rule("Act.b") / 2 + tp.site - 1) / tp.site;
  Builder b(t, tp, name, sites);
  int a = t.rule("Cnt.a");
  for (int i = 0; i <= fingers; ++i) {
    int x = x0 + i * pitch;
    b.ndiff(x, wn, i % 2 ? "Y" : "VSS");
    b.pdiff(x, wp, i % 2 ? "Y" : "VDD");
    if (i % 2) b.m1("Y", Box(x - a / 2, tp.n_lo, x + a / 2, tp.p_hi));  // drains joined across the lane
  }
  for (int i = 0; i < fingers; ++i) {
    int xg = x0 + tp.gd + i * pitch;
    b.nfet(xg, wn, "A");
    b.pfet(xg, wp, "A");
    b.gate_line(xg, "A");
  }
  int pad = t.rule("Cnt.a") + 2 * t.rule("Cnt.d");
  int ax = x1 - tp.site;
  b.gate_pad({ax, tp.lane_y}, "A");
  b.poly("A", Box(ax, tp.lane_y - pad / 2, x0 + tp.gd + (fingers - 1) * pitch, tp.lane_y + pad / 2));
  // Y: strips joined by a bar on the lane (pad height, so it holds via spots on the lane track).
  int ylast = x0 + (fingers % 2 ? fingers : fingers - 1) * pitch;
  Box ybar(x1 - a / 2, tp.lane_y - tp.pad_h / 2, ylast + a / 2, tp.lane_y + tp.pad_h / 2);
  b.m1("Y", ybar);
  b.m1("Y", Box(x1 - tp.pad_w / 2, tp.n_lo, x1 + tp.pad_w / 2, tp.p_hi));
  b.pin("A", PinDir::Input, box_at({ax, tp.lane_y}, tp.pad_w, tp.pad_h));
  b.pin("Y", PinDir::Output, Box(x1 - tp.pad_w / 2, tp.n_lo, x1 + tp.pad_w / 2, tp.p_hi));
  return b.finish();
}

// Buffer: a one-finger input inverter driving an output inverter of `fingers` gates.
// Columns: c0 = internal node X, c1 = rails shared by both stages, then the output inverter.
Cell make_buf(const Tech& t, const Template& tp, const std::string& name, int fingers, Size in, Size out) {
  int pitch = 2 * tp.gd;
  int c2 = 4 * tp.site, c1 = c2 - pitch, c0 = c1 - pitch;
  int last = c1 + fingers * pitch;
  int sites = (last + tp.diff_w / 2 + t.rule("Act.b") / 2 + tp.site - 1) / tp.site;
  Builder b(t, tp, name, sites);
  b.ndiff(c0, in.wn, "X");
  b.pdiff(c0, in.wp, "X");
  b.nfet(c0 + tp.gd, in.wn, "A");
  b.pfet(c0 + tp.gd, in.wp, "A");
  b.gate_line(c0 + tp.gd, "A");
  int a = t.rule("Cnt.a");
  for (int i = 0; i <= fingers; ++i) {
    int x = c1 + i * pitch;
    // The column shared by both stages is contacted over the narrower device only.
    int wn = i == 0 ? std::min(in.wn, out.wn) : out.wn, wp = i == 0 ? std::min(in.wp, out.wp) : out.wp;
    b.ndiff(x, wn, i % 2 ? "Y" : "VSS");
    b.pdiff(x, wp, i % 2 ? "Y" : "VDD");
    if (i % 2) b.m1("Y", Box(x - a / 2, tp.n_lo, x + a / 2, tp.p_hi));
  }
  for (int i = 0; i < fingers; ++i) {
    b.nfet(c1 + tp.gd + i * pitch, out.wn, "X");
    b.pfet(c1 + tp.gd + i * pitch, out.wp, "X");
    b.gate_line(c1 + tp.gd + i * pitch, "X");
  }
  int pad = t.rule("Cnt.a") + 2 * t.rule("Cnt.d");
  // Input A: pad one site plus left of c0, poly bar under c0 to the first gate.
  int ax = (c0 - tp.pad_w / 2 - t.rule("M1.b") - a / 2) / tp.site * tp.site;
  b.gate_pad({ax, tp.lane_y}, "A");
  b.poly("A", Box(ax, tp.lane_y - pad / 2, c0 + tp.gd, tp.lane_y + pad / 2));
  // X: strip at c0 and a bar to the output gates' pad, which stays Gat.b clear of gate A.
  int gx = c1 + tp.gd;
  int xpad = c0 + tp.gd + t.rule("Gat.a") / 2 + t.rule("Gat.b") + pad / 2;
  b.gate_pad({xpad, tp.lane_y}, "X", false);
  b.poly("X", Box(xpad, tp.lane_y - pad / 2, gx + (fingers - 1) * pitch, tp.lane_y + pad / 2));
  b.m1("X", Box(c0 - a / 2, tp.n_lo, c0 + a / 2, tp.p_hi));
  b.m1("X", Box(c0 - a / 2, tp.lane_y - a / 2, xpad + a / 2, tp.lane_y + a / 2));
  // Y: as in the inverter.
  int ylast = c1 + (fingers % 2 ? fingers : fingers - 1) * pitch;
  b.m1("Y", Box(c2 - a / 2, tp.lane_y - tp.pad_h / 2, ylast + a / 2, tp.lane_y + tp.pad_h / 2));
  // The wide pin strip stays over the PMOS drains, clear of the X pad on the lane.
  Box ypin(c2 - tp.pad_w / 2, tp.p_hi - out.wp, c2 + tp.pad_w / 2, tp.p_hi);
  b.m1("Y", ypin);
  b.pin("A", PinDir::Input, box_at({ax, tp.lane_y}, tp.pad_w, tp.pad_h));
  b.pin("Y", PinDir::Output, ypin);
  return b.finish();
}

}  // namespace cc
