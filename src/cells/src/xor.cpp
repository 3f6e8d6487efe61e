// XOR2 and XNOR2, static and restoring, ten devices each, no inverters:
//   XOR2  = AOI21(A, B, NOR2(A, B))   : Y = ~(A.B + ~(A+B))
//   XNOR2 = OAI21(A, B, NAND2(A, B))  : Y = ~((A+B) . ~(A.B))
// The two are duals: the XNOR2 is drawn from the same plan with the band roles swapped and every
// route mirrored about the gate-pad lane (the template is symmetric about it).
// Gate order B1 A1 | B2 A2 X (X = first-stage output); one diffusion break after A1.
#include <algorithm>

#include "cells.h"

namespace cc {

Cell make_xor(const Tech& t, const Template& tp, const std::string& name, bool xnor, Size s) {
  const int g = tp.gd, x0 = 300;  // x0: offset that puts the pin columns on site lines
  auto X = [&](int rel) { return x0 + rel; };
  // Columns (relative): diffusions d0 d1 d2 | d2b d3 d4 d5; gates between them.
  const int d0 = 0, gB1 = g, d1 = 2 * g, gA1 = 3 * g, d2 = 4 * g, d2b = 6 * g, gB2 = 7 * g, d3 = 8 * g,
            gA2 = 9 * g, d4 = 10 * g, gX = 11 * g, d5 = 12 * g, xY = d5 + 240;
  Builder b(t, tp, name, 8);
  // "first" band: the first stage is parallel (NOR pull-down / NAND pull-up); "second": series.
  // XOR: first = NMOS (lower), second = PMOS (upper). XNOR: the reverse.
  const bool first_lower = !xnor;
  const std::string r1 = first_lower ? "VSS" : "VDD", r2 = first_lower ? "VDD" : "VSS";
  auto fet = [&](bool lower, int xg, const std::string& gate) {
    if (lower) b.nfet(X(xg), s.wn, gate); else b.pfet(X(xg), s.wp, gate);
  };
  auto diff = [&](bool lower, int x, const std::string& net) {
    if (lower) b.ndiff(X(x), s.wn, net); else b.pdiff(X(x), s.wp, net);
  };
  const bool L1 = first_lower, L2 = !first_lower;  // band of the parallel / series networks
  // Parallel band: r1 B1 X A1 r1 | r1 B2 m A2 Y Xg r1   (m: no contact)
  diff(L1, d0, r1); diff(L1, d1, "X"); diff(L1, d2, r1); diff(L1, d2b, r1); diff(L1, d4, "Y"); diff(L1, d5, r1);
  // Series band:   r2 B1 q A1 X | s B2 r2 A2 s Xg Y      (q: no contact)
  diff(L2, d0, r2); diff(L2, d2, "X"); diff(L2, d2b, "S"); diff(L2, d3, r2); diff(L2, d4, "S"); diff(L2, d5, "Y");
  for (bool lower : {true, false}) {
    fet(lower, gB1, "B"); fet(lower, gA1, "A"); fet(lower, gB2, "B"); fet(lower, gA2, "A"); fet(lower, gX, "X");
  }
  for (auto [xg, net] : {std::pair<int, const char*>{gB1, "B"}, {gA1, "A"}, {gB2, "B"}, {gA2, "A"}, {gX, "X"}}) {
    b.gate_line(X(xg), net);
    b.gate_pad({X(xg), tp.lane_y}, net, false);
  }
  // Routing channels: `near` = between the lane and the series band's devices, `far` the other.
  const int k = tp.track, lane = tp.lane_y;
  const int sgn2 = L2 ? -1 : 1;  // direction from the lane into the series band's channel
  auto ch2 = [&](int i) { return lane + sgn2 * i * k; };   // channel on the series band's side
  auto ch1 = [&](int i) { return lane - sgn2 * i * k; };   // channel on the parallel band's side
  const int wn = s.wn, wp = s.wp;
  auto dev_edge = [&](bool lower) { return lower ? tp.n_lo + wn : tp.p_hi - wp; };  // edge facing the lane
  auto dev_mid = [&](bool lower) { return lower ? tp.n_lo + wn / 2 : tp.p_hi - wp / 2; };
  // B: stubs from the pads into the series-side channel, track 1.
  b.m1v("B", X(gB1), lane, ch2(1)); b.m1v("B", X(gB2), lane, ch2(1)); b.m1h("B", ch2(1), X(gB1), X(gB2));
  // X: parallel-band drain d1 via Metal2 to track 2 of the series side; series-band drain d2 and
  // the gate Xg join it there.
  b.via1("X", {X(d1), dev_mid(L1)});
  b.m2v("X", X(d1), dev_mid(L1), ch2(2));
  b.via1("X", {X(d1), ch2(2)});
  b.m1h("X", ch2(2), X(d1), X(gX));
  b.m1v("X", X(d2), dev_edge(L2), ch2(2));
  b.m1v("X", X(gX), lane, ch2(2));
  // S: the series band's inner node, d2b to d4, on track 3.
  b.m1v("S", X(d2b), dev_edge(L2), ch2(3)); b.m1v("S", X(d4), dev_edge(L2), ch2(3)); b.m1h("S", ch2(3), X(d2b), X(d4));
  // A: stubs into the parallel-side channel, track 1.
  b.m1v("A", X(gA1), lane, ch1(1)); b.m1v("A", X(gA2), lane, ch1(1)); b.m1h("A", ch1(1), X(gA1), X(gA2));
  // Y: parallel-band d4 up to track 2 of its channel, right past the last column, across the lane
  // to the series band's d5.
  b.m1v("Y", X(d4), dev_edge(L1), ch1(2)); b.m1h("Y", ch1(2), X(d4), X(xY));
  b.m1v("Y", X(xY), ch1(2), dev_mid(L2)); b.m1h("Y", dev_mid(L2), X(d5), X(xY));
  // Pin spots (via landings on track crossings).
  const int site = tp.site;
  auto grid = [&](int rel) { return (X(rel) + site / 2) / site * site; };
  Point pa{grid(4 * g + 120), ch1(1)}, pb{grid(4 * g + 120), ch2(1)}, py{grid(d5), ch1(2)};
  b.spot("A", pa); b.spot("B", pb); b.spot("Y", py);
  b.pin("A", PinDir::Input, box_at(pa, tp.pad_w, tp.pad_w));
  b.pin("B", PinDir::Input, box_at(pb, tp.pad_w, tp.pad_w));
  b.pin("Y", PinDir::Output, box_at(py, tp.pad_w, tp.pad_w));
  return b.finish();
}

}  // namespace cc
