#include "plan.h"

#include <algorithm>
#include <sstream>

namespace cc {
namespace {

std::vector<std::string> tokens(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> v;
  for (std::string w; in >> w;) v.push_back(w);
  return v;
}

struct Dev { std::string gate; int w = 0, l = 0; };  // l = 0: minimum length

Dev gate_of(const std::string& tok, int w) {
  if (tok == ".") return {};
  auto c = tok.find(':');
  if (c == std::string::npos) return {tok, w};
  auto c2 = tok.find(':', c + 1);
  if (c2 == std::string::npos) return {tok.substr(0, c), std::stoi(tok.substr(c + 1))};
  return {tok.substr(0, c), std::stoi(tok.substr(c + 1, c2 - c - 1)), std::stoi(tok.substr(c2 + 1))};
}

}  // namespace

std::vector<int> plan_columns(const Tech& t, const Template& tp, const Plan& p, int x0) {
  auto lo = tokens(p.lower), up = tokens(p.upper);
  const size_t n = std::max(lo.size(), up.size());
  lo.resize(n, "."); up.resize(n, ".");
  const int gl = t.rule("Gat.a");
  std::vector<int> xs;
  int x = x0;
  for (size_t i = 0; i < n; ++i) {
    if (i % 2 == 0) { xs.push_back(x); continue; }
    const int l = std::max({gl, gate_of(lo[i], 0).l, gate_of(up[i], 0).l});
    const int g = tp.gd + (l - gl) / 2;
    xs.push_back(x + g);
    x += 2 * g;
  }
  return xs;
}

int plan_right(const Tech& t, const Template& tp, const Plan& p, int x0) {
  return plan_columns(t, tp, p, x0).back() + tp.diff_w / 2 + (t.rule("Act.b") + 1) / 2;
}

Cell make_planned(const Tech& t, const Template& tp, const std::string& name, const Plan& p) {
  const int x0 = tp.diff_w / 2 + (t.rule("Act.b") + 1) / 2 + 15;  // Act.b/2 from the edge
  Builder b(t, tp, name, (plan_right(t, tp, p, x0) + tp.site - 1) / tp.site);
  route_cell(b, p.nets, draw_plan(b, p, x0), p.route);
  return b.finish();
}

std::vector<int> draw_plan(Builder& b, const Plan& p, int x0) {
  const Tech& t = b.tech();
  const Template& tp = b.tp();
  const std::string& name = b.name();
  auto lo = tokens(p.lower), up = tokens(p.upper);
  const size_t n = std::max(lo.size(), up.size());
  lo.resize(n, "."); up.resize(n, ".");
  if (n % 2 == 0) throw CellError(name + ": a plan row must start and end with a diffusion");
  const std::vector<int> xs = plan_columns(t, tp, p, x0);
  auto X = [&](size_t i) { return xs[i]; };
  std::vector<Dev> dn(n), dp(n);
  for (size_t i = 1; i < n; i += 2) {
    dn[i] = gate_of(lo[i], p.wn);
    dp[i] = gate_of(up[i], p.wp);
    if (!dn[i].gate.empty()) b.nfet(X(i), dn[i].w, dn[i].gate, dn[i].l);
    if (!dp[i].gate.empty()) b.pfet(X(i), dp[i].w, dp[i].gate, dp[i].l);
  }
  // Diffusion contacts span the narrower neighbour.
  for (size_t i = 0; i < n; i += 2) {
    for (int band = 0; band < 2; ++band) {
      const std::string& net = band ? up[i] : lo[i];
      if (net == ".") continue;
      auto& d = band ? dp : dn;
      int w = 0;
      for (size_t j : {i - 1, i + 1})
        if (j < n && !d[j].gate.empty()) w = w ? std::min(w, d[j].w) : d[j].w;
      if (!w) throw CellError(name + ": diffusion " + net + " at column " + std::to_string(i) + " has no device");
      if (band) b.pdiff(X(i), w, net); else b.ndiff(X(i), w, net);
    }
  }
  // Gates: one line and a lane pad where both bands share the net; otherwise a pad per band,
  // far enough from the lane that the two pads keep Gat.b.
  const int gl = t.rule("Gat.a"), pad = t.rule("Cnt.a") + 2 * t.rule("Cnt.d");
  const int split = (pad + t.rule("Gat.b") + 1) / 2 + tp.grid;
  for (size_t i = 1; i < n; i += 2) {
    const int x = X(i);
    const std::string &gn = dn[i].gate, &gp = dp[i].gate;
    if (!gn.empty() && gn == gp) {
      b.gate_line(x, gn);
      b.gate_pad({x, tp.lane_y}, gn, false);
      continue;
    }
    const bool both = !gn.empty() && !gp.empty();
    if (!gn.empty()) {
      int y = both ? tp.lane_y - split : tp.lane_y;
      b.poly(gn, Box(x - gl / 2, tp.n_lo + dn[i].w, x - gl / 2 + gl, y));
      b.gate_pad({x, y}, gn, false);
    }
    if (!gp.empty()) {
      int y = both ? tp.lane_y + split : tp.lane_y;
      b.poly(gp, Box(x - gl / 2, y, x - gl / 2 + gl, tp.p_hi - dp[i].w));
      b.gate_pad({x, y}, gp, false);
    }
  }
  return xs;
}

}  // namespace cc
