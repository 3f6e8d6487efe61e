#include "builder.h"

#include <algorithm>

namespace cc {

Builder::Builder(const Tech& t, const Template& tp, const std::string& name, int sites, CellClass k)
    : t_(t), tp_(tp) {
  c_.name = name;
  c_.klass = k;
  int w = sites * tp.site;
  c_.boundary = {0, 0, w, tp.height};
  c_.on("prBoundary").add(c_.boundary);
  c_.on("NWell").add(Box(0, tp.nw_lo, w, tp.nw_hi));
  c_.on("pSD").add(Box(0, tp.nw_lo, w, tp.psd_hi));
  int r = tp.rail_w / 2;
  m1_["VSS"].add(Box(0, -r, w, r));
  m1_["VDD"].add(Box(0, tp.height - r, w, tp.height + r));
  Box vdd(0, tp.height - r, w, tp.height + r), vss(0, -r, w, r);
  c_.pins.push_back({"VDD", PinDir::Inout, PinUse::Power, "Metal1", {vdd}, vdd});
  c_.pins.push_back({"VSS", PinDir::Inout, PinUse::Ground, "Metal1", {vss}, vss});
}

void Builder::contacts(const Box& span, bool vertical) {
  int a = t_.rule("Cnt.a"), pitch = a + t_.rule("Cnt.b");
  int len = vertical ? span.height() : span.width();
  int n = len < a ? 0 : (len - a) / pitch + 1;
  int used = a + (n - 1) * pitch;
  int start = (vertical ? span.y0 : span.x0) + (len - used) / 2 / t_.grid() * t_.grid();
  for (int i = 0; i < n; ++i) {
    int s = start + i * pitch;
    c_.on("Cont").add(vertical ? Box(span.x0, s, span.x0 + a, s + a) : Box(s, span.y0, s + a, span.y0 + a));
  }
}

void Builder::stack(int x, int y0, int y1) {
  int a = t_.rule("Cnt.a"), enc = t_.rule("Cnt.c");
  Box span(x - a / 2, y0 + enc, x - a / 2 + a, y1 - enc);
  if (span.height() < a) throw CellError(c_.name + ": diffusion at x=" + std::to_string(x) + " too narrow for a contact");
  contacts(span, true);
}

int Builder::length(int l) const {
  const int gl = t_.rule("Gat.a");
  if (l == 0) return gl;
  if (l < gl || (l - gl) % (2 * t_.grid()) != 0)
    throw CellError(c_.name + ": gate length " + std::to_string(l) + " nm below Gat.a or off the grid");
  return l;
}

int Builder::pitch(int l) const { return tp_.gd + (length(l) - t_.rule("Gat.a")) / 2; }

void Builder::nfet(int xg, int w, const std::string& gate, int l) {
  const int gl = length(l), cap = t_.rule("Gat.c");
  channels_.push_back({xg, tp_.n_lo, tp_.n_lo + w, gl});
  if (tp_.n_lo + w > tp_.n_hi) throw CellError(c_.name + ": NMOS at x=" + std::to_string(xg) + " wider than the template allows");
  poly(gate, Box(xg - gl / 2, tp_.n_lo - cap, xg - gl / 2 + gl, tp_.n_lo + w + cap));
}

void Builder::pfet(int xg, int w, const std::string& gate, int l) {
  const int gl = length(l), cap = t_.rule("Gat.c");
  channels_.push_back({xg, tp_.p_hi - w, tp_.p_hi, gl});
  if (tp_.p_hi - w < tp_.p_lo) throw CellError(c_.name + ": PMOS at x=" + std::to_string(xg) + " wider than the template allows");
  poly(gate, Box(xg - gl / 2, tp_.p_hi - w - cap, xg - gl / 2 + gl, tp_.p_hi + cap));
}

void Builder::gate_line(int xg, const std::string& net) {
  int gl = t_.rule("Gat.a");
  poly(net, Box(xg - gl / 2, tp_.n_lo, xg - gl / 2 + gl, tp_.p_hi));
}

// Metal1 over a contact column: no side enclosure (M1.c = 0), end caps M1.c1.
static Box strip(const Tech& t, int x, int y0, int y1) {
  int a = t.rule("Cnt.a"), enc = t.rule("Cnt.c"), cap = t.rule("M1.c1");
  return Box(x - a / 2, y0 + enc - cap, x - a / 2 + a, y1 - enc + cap);
}

void Builder::ndiff(int x, int w, const std::string& net) {
  stack(x, tp_.n_lo, tp_.n_lo + w);
  Box s = strip(t_, x, tp_.n_lo, tp_.n_lo + w);
  if (net == "VSS") s.y0 = 0;
  m1(net, s);
}

void Builder::pdiff(int x, int w, const std::string& net) {
  stack(x, tp_.p_hi - w, tp_.p_hi);
  Box s = strip(t_, x, tp_.p_hi - w, tp_.p_hi);
  if (net == "VDD") s.y1 = tp_.height;
  m1(net, s);
}

void Builder::gate_pad(Point c, const std::string& net, bool wide_m1) {
  int a = t_.rule("Cnt.a"), enc = t_.rule("Cnt.d");
  poly(net, box_at(c, a + 2 * enc, a + 2 * enc));
  c_.on("Cont").add(box_at(c, a, a));
  int cap = t_.rule("M1.c1");
  m1(net, wide_m1 ? box_at(c, tp_.pad_w, tp_.pad_h) : box_at(c, a, a + 2 * cap));
}

void Builder::nwell_bottom(int y) {
  c_.layers["NWell"] = Region(Box(0, y, c_.boundary.x1, tp_.nw_hi));
}

void Builder::edge_contacts(int x0, int x1, int yc) {
  int a = t_.rule("Cnt.a");
  for (int x = (x0 + tp_.site - 1) / tp_.site * tp_.site; x <= x1; x += tp_.site)
    c_.on("Cont").add(box_at({x, yc}, a, a));
}

void Builder::poly(const std::string& net, const Box& b) { poly_[net].add(b); }
void Builder::m1(const std::string& net, const Box& b) { m1_[net].add(b); }
void Builder::m2(const std::string& net, const Box& b) { m2_[net].add(b); }

void Builder::m1v(const std::string& net, int x, int y0, int y1) {
  int w = t_.rule("M1.a");
  m1(net, Box(x - w / 2, std::min(y0, y1) - w / 2, x - w / 2 + w, std::max(y0, y1) + w / 2));
}

void Builder::m1h(const std::string& net, int y, int x0, int x1) {
  int w = t_.rule("M1.a");
  m1(net, Box(std::min(x0, x1) - w / 2, y - w / 2, std::max(x0, x1) + w / 2, y - w / 2 + w));
}

void Builder::m2v(const std::string& net, int x, int y0, int y1) {
  int w = t_.rule("M2.a");
  m2(net, Box(x - w / 2, std::min(y0, y1), x - w / 2 + w, std::max(y0, y1)));
}

void Builder::via1(const std::string& net, Point c) {
  int v = t_.rule("V1.a");
  c_.on("Via1").add(box_at(c, v, v));
  c_.vias[net].push_back(c);
  m1(net, box_at(c, v + 2 * t_.rule("V1.c"), v + 2 * t_.rule("V1.c1")));
  m2(net, box_at(c, std::max(t_.rule("M2.a"), v + 2 * t_.rule("M2.c")), v + 2 * t_.rule("M2.c1")));
}

void Builder::spot(const std::string& net, Point c) { m1(net, box_at(c, tp_.pad_w, tp_.pad_w)); }

void Builder::pin(const std::string& net, PinDir dir, const Box& shape) {
  auto it = m1_.find(net);
  if (it == m1_.end() || !(Region(shape) - it->second).empty())
    throw CellError(c_.name + ": pin " + net + " shape is not covered by the net's Metal1");
  c_.pins.push_back({net, dir, PinUse::Signal, "Metal1", {}, shape});
}

// Activ of each channel spans its gate and both contacted diffusions (pitch() of the column's
// longest gate from its centre). Where a wider device shares a diffusion with a narrower one, the
// wider one's extra Activ keeps Gat.d from the narrow gate.
void Builder::draw_channels() {
  auto half = [&](const Channel& c) {
    int l = c.l;
    for (const Channel& o : channels_)
      if (o.xg == c.xg) l = std::max(l, o.l);
    return pitch(l);
  };
  for (const Channel& c : channels_) {
    const int hc = half(c), ext = hc + tp_.diff_w / 2;
    Region act(Box(c.xg - ext, c.y0, c.xg + ext, c.y1));
    for (const Channel& o : channels_) {
      if (std::abs(o.xg - c.xg) != hc + half(o)) continue;
      bool same_side = (o.y0 == c.y0) || (o.y1 == c.y1);
      if (!same_side) continue;
      const int keep = o.l / 2 + t_.rule("Gat.d");
      // y span where c is wider than o (empty when it is not)
      int ey0 = o.y0 == c.y0 ? o.y1 : c.y0, ey1 = o.y0 == c.y0 ? c.y1 : o.y0;
      if (ey1 <= ey0) continue;
      act = act - (o.xg < c.xg ? Region(Box(c.xg - ext, ey0, o.xg + keep, ey1))
                               : Region(Box(o.xg - keep, ey0, c.xg + ext, ey1)));
    }
    c_.on("Activ").add(act);
  }
}

Cell Builder::finish() {
  draw_channels();
  // Distinct nets must not touch, and must keep M1.b / M2.b / Gat.b apart (Euclidean, as the
  // kit deck measures corners).
  auto check = [&](const std::map<std::string, Region>& nets, int space, const char* what) {
    for (auto a = nets.begin(); a != nets.end(); ++a)
      for (auto b = std::next(a); b != nets.end(); ++b)
        for (const Box& p : a->second.boxes())
          for (const Box& q : b->second.boxes()) {
            int64_t dx = std::max({0, q.x0 - p.x1, p.x0 - q.x1}), dy = std::max({0, q.y0 - p.y1, p.y0 - q.y1});
            if (dx * dx + dy * dy < int64_t(space) * space)
              throw CellError(c_.name + ": " + what + " of nets " + a->first + " and " + b->first +
                              " closer than " + std::to_string(space) + " nm between (" + std::to_string(p.x0) +
                              "," + std::to_string(p.y0) + ")-(" + std::to_string(p.x1) + "," +
                              std::to_string(p.y1) + ") and (" + std::to_string(q.x0) + "," +
                              std::to_string(q.y0) + ")-(" + std::to_string(q.x1) + "," + std::to_string(q.y1) + ")");
          }
  };
  // Close each net's gaps and notches narrower than the spacing rule (same-net space, M1.b etc.).
  auto close = [](std::map<std::string, Region>& nets, int space) {
    int d = (space + 1) / 2;
    for (auto& [net, r] : nets) r = r.sized(d).sized(-d);
  };
  close(m1_, t_.rule("M1.b"));
  close(m2_, t_.rule("M2.b"));
  close(poly_, t_.rule("Gat.b"));
  check(m1_, t_.rule("M1.b"), "Metal1");
  check(m2_, t_.rule("M2.b"), "Metal2");
  for (auto& [net, r] : m2_) c_.on("Metal2").add(r);
  check(poly_, t_.rule("Gat.b"), "GatPoly");
  for (auto& [net, r] : m1_) c_.on("Metal1").add(r);
  for (auto& [net, r] : poly_) c_.on("GatPoly").add(r);
  for (Pin& p : c_.pins) {
    if (p.use == PinUse::Signal) p.shapes = m1_[p.name].boxes();
    c_.on("Metal1.pin").add(p.access);
    c_.labels.push_back({"Metal1.text", p.name, p.access.center()});
  }
  return c_;
}

}  // namespace cc
