#include "router.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <deque>
#include <queue>
#include <random>
#include <set>

namespace cc {
namespace {

enum Layer { M1 = 0, M2 = 1 };
struct Shape { int net; Box b; };

int64_t gap2(const Box& p, const Box& q) {
  int64_t dx = std::max({0, q.x0 - p.x1, p.x0 - q.x1}), dy = std::max({0, q.y0 - p.y1, p.y0 - q.y1});
  return dx * dx + dy * dy;
}
bool touches(const Box& p, const Box& q) { return p.x0 <= q.x1 && q.x0 <= p.x1 && p.y0 <= q.y1 && q.y0 <= p.y1; }

// Groups boxes into connected pieces (touching or overlapping).
std::vector<std::vector<Box>> pieces(const std::vector<Box>& boxes) {
  std::vector<int> up(boxes.size());
  for (size_t i = 0; i < up.size(); ++i) up[i] = int(i);
  std::function<int(int)> root = [&](int i) { return up[i] == i ? i : up[i] = root(up[i]); };
  for (size_t i = 0; i < boxes.size(); ++i)
    for (size_t j = i + 1; j < boxes.size(); ++j)
      if (touches(boxes[i], boxes[j])) up[root(int(i))] = root(int(j));
  std::map<int, std::vector<Box>> g;
  for (size_t i = 0; i < boxes.size(); ++i) g[root(int(i))].push_back(boxes[i]);
  std::vector<std::vector<Box>> out;
  for (auto& [r, v] : g) out.push_back(v);
  return out;
}

class Router {
 public:
  Router(Builder& b, const std::vector<int>& extra_xs, const RouteOptions& o)
      : b_(b), t_(b.tech()), tp_(b.tp()), bend_(o.bend), aligned_(o.aligned), effort_(o.effort), free_spots_(o.free_spots.begin(), o.free_spots.end()),
        rail_space_(o.rail_space) {
    w_[M1] = t_.rule("M1.a"); w_[M2] = t_.rule("M2.a");
    s_[M1] = t_.rule("M1.b"); s_[M2] = t_.rule("M2.b");
    v_ = t_.rule("V1.a"); vs_ = t_.rule("V1.b");
    land_[M1] = {v_ + 2 * t_.rule("V1.c"), v_ + 2 * t_.rule("V1.c1")};
    land_[M2] = {std::max(w_[M2], v_ + 2 * t_.rule("M2.c")), v_ + 2 * t_.rule("M2.c1")};
    for (auto* nets : {&b.m1_nets(), &b.m2_nets()})
      for (auto& [n, r] : *nets) id(n);
    for (auto& [n, r] : b.m1_nets()) for (const Box& x : r.boxes()) base_.m[M1].push_back({id(n), x});
    for (auto& [n, r] : b.m2_nets()) for (const Box& x : r.boxes()) base_.m[M2].push_back({id(n), x});
    // Pieces below M1.d (gate pads): a via that lands on one gets a Metal1 landing wide enough
    // to meet M1.d on its own.
    const double need = t_.rule_area("M1.d") / (t_.dbu() * t_.dbu());
    for (auto& [n, r] : b.m1_nets())
      for (auto& part : pieces(r.boxes())) {
        Region q;
        for (const Box& x : part) q.add(x);
        if (double(q.area()) < need) for (const Box& x : part) small_.push_back(x);
      }
    wide_w_ = std::max(land_[M1].first,
                       int(std::ceil(need / land_[M1].second / (2 * tp_.grid))) * 2 * tp_.grid);
    if (const Region* v = b.layer_of("Via1")) for (const Box& x : v->boxes()) base_.via.push_back({-1, x});
    int w = b.width();
    std::set<int> xs(extra_xs.begin(), extra_xs.end()), ys;
    for (int x = 0; x <= w; x += tp_.site) xs.insert(x);
    for (int y = tp_.track / 2; y < tp_.height; y += tp_.track / 2) ys.insert(y);
    for (auto& [n, r] : b.m1_nets())
      for (const Box& x : r.boxes()) { xs.insert(x.center().x); ys.insert(x.center().y); }
    for (int x : xs) if (x > 0 && x < w) xs_.push_back(x);
    for (int y : ys) if (y > 0 && y < tp_.height) ys_.push_back(y);
  }

  void run(std::vector<RouteNet> nets) {
    std::string last;
    // Rip-up and reroute from the given order; if that runs out of budget, again from shuffled
    // orders (fixed seed: the same cell always routes the same way).
    std::mt19937 rng(1);
    for (int attempt = 0; attempt < 12; ++attempt) {
      if (attempt) std::shuffle(nets.begin(), nets.end(), rng);
      if (rip_up_route(nets, &last)) { fix_area(); commit(); return; }
    }
    if (std::getenv("CC_ROUTE_PARTIAL")) {  // debugging: keep the last attempt's wires to look at
      std::cerr << b_.name() << ": partial routing, net " << last << " unrouted\n";
      commit();
      return;
    }
    throw CellError(b_.name() + ": router found no path for net " + last);
  }

 private:
  struct State { std::vector<Shape> m[2], via; };
  // reserve: a via's room kept clear at a pin spot (free_spots); held in the routing state, never drawn.
  struct Step { int net; int layer; Box b; bool via; Point at; bool reserve = false; };

  // Routes the nets in order. A net that finds no path is routed alone (only the pieces of other
  // nets in its way); the routed nets its path would touch are ripped up and queued again.
  bool rip_up_route(const std::vector<RouteNet>& nets, std::string* last) {
    reset();
    paths_.clear();
    spots_.clear();
    std::deque<size_t> q;
    for (size_t i = 0; i < nets.size(); ++i) q.push_back(i);
    hist_.assign(xs_.size() * ys_.size() * 2, 0);
    size_t budget = size_t(effort_) * nets.size();
    while (!q.empty()) {
      if (budget-- == 0) {
        if (std::getenv("CC_ROUTE_DEBUG")) std::cerr << "rip-up budget spent, " << q.size() << " queued\n";
        return false;
      }
      const RouteNet& rn = nets[q.front()];
      q.pop_front();
      if (route(rn)) continue;
      *last = rn.name;
      const int net = id(rn.name);
      drop(net);
      auto keep = paths_;
      auto keep_spots = spots_;
      reset();
      paths_.clear();
      spots_.clear();
      const bool alone = route(rn);
      std::vector<Step> ideal = paths_;
      paths_ = keep;
      spots_ = keep_spots;
      rebuild();
      if (!alone) {
        if (std::getenv("CC_ROUTE_DEBUG")) std::cerr << rn.name << " cannot route even alone\n";
        return false;
      }
      std::set<int> blockers;
      for (const Step& a : ideal)
        for (const Step& b : paths_)
          if (b.net != net && clash(a, b)) blockers.insert(b.net);
      // Contested ground gets dearer for every net (negotiated congestion, as in PathFinder).
      for (const Step& a : ideal)
        for_step(a, [&](int u) { ++hist_[u]; });
      for (int m : blockers) drop(m);
      if (!route(rn)) return false;
      for (int m : blockers)
        for (size_t i = 0; i < nets.size(); ++i)
          if (nets[i].name == names_[m]) q.push_back(i);
    }
    return true;
  }
  // Shapes of a step: (layer, box) with layer 0 Metal1, 1 Metal2, 2 Via1.
  std::vector<std::pair<int, Box>> shapes(const Step& s) const {
    if (!s.via) return {{s.layer, s.b}};
    return {{M1, landing(M1, s.at)}, {M2, landing(M2, s.at)}, {2, box_at(s.at, v_, v_)}};
  }
  bool clash(const Step& a, const Step& b) const {
    for (auto& [la, ba] : shapes(a))
      for (auto& [lb, bb] : shapes(b)) {
        if (la != lb) continue;
        int64_t s = la == 2 ? vs_ : s_[la];
        if (gap2(ba, bb) < s * s) return true;
      }
    return false;
  }
  void place(const Step& s) {
    if (s.via) {
      st_.via.push_back({s.net, box_at(s.at, v_, v_)});
      st_.m[M1].push_back({s.net, landing(M1, s.at)});
      st_.m[M2].push_back({s.net, landing(M2, s.at)});
    } else {
      st_.m[s.layer].push_back({s.net, s.b});
    }
  }
  void rebuild() {
    reset();
    for (const Step& s : paths_) place(s);
  }
  void drop(int net) {
    paths_.erase(std::remove_if(paths_.begin(), paths_.end(), [&](const Step& s) { return s.net == net; }), paths_.end());
    spots_.erase(names_[net]);
    rebuild();
  }

  int id(const std::string& n) {
    auto it = ids_.find(n);
    if (it != ids_.end()) return it->second;
    names_.push_back(n);
    return ids_[n] = int(names_.size()) - 1;
  }
  int node(int ix, int iy, int l) const { return (l * int(ys_.size()) + iy) * int(xs_.size()) + ix; }
  Point at(int n) const { return {xs_[n % xs_.size()], ys_[(n / xs_.size()) % ys_.size()]}; }
  int lay(int n) const { return n / int(xs_.size() * ys_.size()); }

  // The routing state changes only by appending shapes or by a reset to base_; a bucket index over
  // x (rebuilt after a reset, extended after appends) keeps the spacing checks local.
  void reset() {
    st_ = base_;
    for (auto& b : bins_) b.clear();
    indexed_[M1] = indexed_[M2] = 0;
  }
  static constexpr int kBin = 1000;
  int bin_of(int x) const { return std::max(0, x / kBin); }
  void index(int l) const {
    auto& bins = bins_[l];
    for (; indexed_[l] < st_.m[l].size(); ++indexed_[l]) {
      const Box& b = st_.m[l][indexed_[l]].b;
      int hi = bin_of(b.x1);
      if (int(bins.size()) <= hi) bins.resize(hi + 1);
      for (int k = bin_of(b.x0); k <= hi; ++k) bins[k].push_back(int(indexed_[l]));
    }
  }
  bool legal(int net, int l, const Box& x) const {
    index(l);
    int64_t s2 = int64_t(s_[l]) * s_[l];
    const auto& bins = bins_[l];
    int lo = bin_of(x.x0 - s_[l]), hi = std::min(int(bins.size()) - 1, bin_of(x.x1 + s_[l]));
    for (int k = lo; k <= hi; ++k)
      for (int i : bins[k]) {
        const Shape& o = st_.m[l][i];
        if (o.net != net && gap2(o.b, x) < s2) return false;
      }
    return true;
  }
  // A wire end at p joins a drawn piece x: p lies in x, and with `aligned_` the wire's end square
  // lies in x too, so that no wire overlaps a strip or pad by less than its width (a jog whose
  // corner-to-corner width is below M1.a).
  bool joins(const Box& x, Point p) const {
    if (!x.contains(p)) return false;
    if (!aligned_) return true;
    const int h = w_[M1] / 2;
    return p.x - h >= x.x0 && p.x + h <= x.x1 && p.y - h >= x.y0 && p.y + h <= x.y1;
  }
  // Calls f on every grid node a step covers (a via: its point on both layers).
  template <class F> void for_nodes(const Box& b, int l0, int l1, F f) const {
    auto x0 = std::lower_bound(xs_.begin(), xs_.end(), b.x0) - xs_.begin();
    auto x1 = std::upper_bound(xs_.begin(), xs_.end(), b.x1) - xs_.begin();
    auto y0 = std::lower_bound(ys_.begin(), ys_.end(), b.y0) - ys_.begin();
    auto y1 = std::upper_bound(ys_.begin(), ys_.end(), b.y1) - ys_.begin();
    for (int l = l0; l <= l1; ++l)
      for (auto iy = y0; iy < y1; ++iy)
        for (auto ix = x0; ix < x1; ++ix) f(node(int(ix), int(iy), l));
  }
  template <class F> void for_step(const Step& s, F f) const {
    if (s.via) for_nodes(Box(s.at.x, s.at.y, s.at.x, s.at.y), M1, M2, f);
    else for_nodes(s.b, s.layer, s.layer, f);
  }
  Box wire(int l, Point a, Point c) const {
    int h = w_[l] / 2;
    return Box(std::min(a.x, c.x) - h, std::min(a.y, c.y) - h, std::max(a.x, c.x) + h, std::max(a.y, c.y) + h);
  }
  Box landing(int l, Point c) const {
    Box b = box_at(c, land_[l].first, land_[l].second);
    if (l == M1)
      for (const Box& x : small_)
        if (x.contains(c)) return box_at(c, wide_w_, b.height());
    return b;
  }
  // A horizontal Metal1 wire on row y is closer to a rail than M1.e.
  bool beside_rail(int y) const {
    const int h = w_[M1] / 2, r = tp_.rail_w / 2, e = t_.rule("M1.e");
    return y - h - r < e || tp_.height - r - (y + h) < e;
  }
  bool via_ok(int net, Point c) const {
    Box cut = box_at(c, v_, v_);
    int64_t s2 = int64_t(vs_) * vs_;
    for (const Shape& o : st_.via)
      if (!(o.b == cut) && gap2(o.b, cut) < s2) return false;
    return legal(net, M1, landing(M1, c)) && legal(net, M2, landing(M2, c));
  }
  void add(const Step& s) {
    place(s);
    paths_.push_back(s);
  }

  // Shortest path from `from` (nodes) to any node satisfying `goal`; the path's steps are added.
  bool search(int net, const std::vector<int>& from, const std::function<bool(int)>& goal, int* reached) {
    const int n = int(xs_.size() * ys_.size() * 2);
    std::vector<int64_t> dist(n, std::numeric_limits<int64_t>::max());
    std::vector<int> prev(n, -1);
    using QE = std::pair<int64_t, int>;
    std::priority_queue<QE, std::vector<QE>, std::greater<QE>> q;
    for (int f : from) { dist[f] = 0; q.push({0, f}); }
    const int nx = int(xs_.size()), ny = int(ys_.size());
    while (!q.empty()) {
      auto [d, u] = q.top();
      q.pop();
      if (d != dist[u]) continue;
      if (goal(u) && d > 0) {
        *reached = u;
        std::vector<int> p;
        for (int v = u; v != -1; v = prev[v]) p.push_back(v);
        for (size_t i = 1; i < p.size(); ++i) {
          int a = p[i], c = p[i - 1];
          if (lay(a) != lay(c)) add({net, 0, {}, true, at(a)});
          else add({net, lay(a), wire(lay(a), at(a), at(c)), false, {}});
        }
        return true;
      }
      if (goal(u)) { *reached = u; return true; }  // a source already meets the goal
      int ix = u % nx, iy = (u / nx) % ny, l = lay(u);
      auto relax = [&](int v, int64_t c) {
        c = c * (1 + hist_[v]) + 100 * hist_[v];
        if (d + c < dist[v]) { dist[v] = d + c; prev[v] = u; q.push({dist[v], v}); }
      };
      Point p = at(u);
      const int64_t cost = l == M2 ? 2 : 1;
      for (auto [dx, dy] : {std::pair<int, int>{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) {
        int jx = ix + dx, jy = iy + dy;
        if (jx < 0 || jy < 0 || jx >= nx || jy >= ny) continue;
        int v = node(jx, jy, l);
        Point r = at(v);
        if (!legal(net, l, wire(l, p, r))) continue;
        if (l == M1 && dy == 0 && rail_space_ && beside_rail(p.y)) continue;
        // Horizontal Metal1 beside the gate-pad lane would fence the pads in: it costs more.
        int64_t c = cost * (std::abs(r.x - p.x) + std::abs(r.y - p.y));
        if (l == M1 && dy == 0 && std::abs(p.y - tp_.lane_y) <= tp_.track) c *= 4;
        // A turn costs `bend_` (0: off): straight wires leave tracks free where a staircase fills
        // several. The previous step's direction stands in for the search state (a heuristic).
        if (bend_ && prev[u] >= 0 && lay(prev[u]) == l && (at(prev[u]).y == p.y) != (dy == 0)) c += bend_;
        relax(v, c);
      }
      int v = node(ix, iy, 1 - l);
      if (via_ok(net, p)) relax(v, 1000);
    }
    return false;
  }

  bool route(const RouteNet& rn) {
    const int net = id(rn.name);
    std::vector<Box> own;
    for (const Shape& s : st_.m[M1]) if (s.net == net) own.push_back(s.b);
    auto parts = pieces(own);
    if (parts.empty()) throw CellError(b_.name() + ": net " + rn.name + " has nothing to route");
    auto in = [&](int u, const std::vector<Box>& part) {
      if (lay(u) != M1) return false;
      Point p = at(u);
      for (const Box& x : part) if (joins(x, p)) return true;
      return false;
    };
    const int total = int(xs_.size() * ys_.size() * 2);
    std::vector<char> tree(total, 0);
    std::vector<char> done(parts.size(), 0);
    auto grow = [&](size_t k) {
      done[k] = 1;
      for (const Box& x : parts[k])
        for_nodes(x, M1, M1, [&](int u) {
          if (!tree[u] && joins(x, at(u)) && legal(net, M1, wire(M1, at(u), at(u)))) tree[u] = 1;
        });
    };
    grow(0);
    size_t before = paths_.size();
    for (;;) {
      bool all = std::all_of(done.begin(), done.end(), [](char c) { return c; });
      if (all) break;
      std::vector<int> from;
      for (int u = 0; u < total; ++u) if (tree[u]) from.push_back(u);
      int reached = -1;
      auto goal = [&](int u) {
        for (size_t k = 0; k < parts.size(); ++k) if (!done[k] && in(u, parts[k])) return true;
        return false;
      };
      if (std::getenv("CC_ROUTE_DEBUG"))
        std::cerr << rn.name << ": " << parts.size() << " pieces, tree " << from.size() << "\n";
      if (from.empty() || !search(net, from, goal, &reached)) {
        if (std::getenv("CC_ROUTE_DEBUG"))
          for (size_t k = 0; k < parts.size(); ++k) {
            Box bb = parts[k][0];
            std::cerr << "  piece " << k << (done[k] ? " joined " : " open ") << bb.x0 << "," << bb.y0 << " "
                      << bb.x1 << "," << bb.y1 << "\n";
          }
        return false;
      }
      for (size_t i = before; i < paths_.size(); ++i)  // the new path joins the tree
        for_step(paths_[i], [&](int u) { tree[u] = 1; });
      before = paths_.size();
      for (size_t k = 0; k < parts.size(); ++k) if (!done[k] && in(reached, parts[k])) grow(k);
    }
    if (rn.pin) {
      auto spot_ok = [&](int u) {
        Point p = at(u);
        return lay(u) == M1 && p.x % tp_.site == 0 && p.y % tp_.track == 0 &&
               legal(net, M1, box_at(p, tp_.pad_w, tp_.pad_w)) && (!free_spots_.count(rn.name) || via_ok(net, p));
      };
      std::vector<int> from;
      for (int u = 0; u < total; ++u) if (tree[u]) from.push_back(u);
      int reached = -1;
      if (!search(net, from, spot_ok, &reached)) return false;
      Box spot = box_at(at(reached), tp_.pad_w, tp_.pad_w);
      add({net, M1, spot, false, {}});
      if (free_spots_.count(rn.name)) add({net, 0, {}, true, at(reached), true});
      spots_[rn.name] = {spot, rn.dir};
    }
    return true;
  }

  // Metal pieces below the minimum area (a short Metal2 jumper, a via landing on a pad) are
  // lengthened along their long side where the neighbours allow.
  void fix_area() {
    for (int l : {M1, M2}) {
      const double need = t_.rule_area(l == M1 ? "M1.d" : "M2.d") / (t_.dbu() * t_.dbu());
      std::map<int, std::vector<Box>> per;
      // Reserved landings (free_spots) are room kept clear, not metal to lengthen: one shape each.
      std::map<std::pair<int, std::pair<int, int>>, int> held;
      for (const Step& s : paths_)
        if (s.reserve) ++held[{s.net, {s.at.x, s.at.y}}];
      for (const Shape& s : st_.m[l]) {
        auto h = held.find({s.net, {s.b.center().x, s.b.center().y}});
        if (h != held.end() && h->second > 0 && s.b == landing(l, s.b.center())) { --h->second; continue; }
        per[s.net].push_back(s.b);
      }
      for (auto& [net, boxes] : per) {
        if (net < 0 || names_[net] == "VDD" || names_[net] == "VSS") continue;
        for (auto& part : pieces(boxes)) {
          Region r;
          for (const Box& x : part) r.add(x);
          if (double(r.area()) >= need) continue;
          // Lengthen the bounding box along y or x (both ends, then one end) until the added
          // strip alone makes up the shortfall.
          Box bb = r.bbox();
          bool ok = false;
          for (bool vert : {bb.height() >= bb.width(), bb.height() < bb.width()}) {
            int across = vert ? bb.width() : bb.height();
            int grow = int(std::ceil((need - double(r.area())) / across / tp_.grid)) * tp_.grid;
            for (int side : {0, 1, -1}) {
              Box e = bb;
              int g = side == 0 ? (grow / 2 + tp_.grid) / tp_.grid * tp_.grid : grow;
              if (vert) { if (side >= 0) e.y1 += g; if (side <= 0) e.y0 -= g; }
              else { if (side >= 0) e.x1 += g; if (side <= 0) e.x0 -= g; }
              if (legal(net, l, e)) { st_.m[l].push_back({net, e}); paths_.push_back({net, l, e, false, {}}); ok = true; break; }
            }
            if (ok) break;
          }
          if (!ok) throw CellError(b_.name() + ": net " + names_[net] + " has a piece on " +
                                   (l == M1 ? "Metal1" : "Metal2") + " below the minimum area at (" +
                                   std::to_string(r.bbox().x0) + "," + std::to_string(r.bbox().y0) + ")-(" +
                                   std::to_string(r.bbox().x1) + "," + std::to_string(r.bbox().y1) + ")");
        }
      }
    }
  }

  void commit() {
    for (const Step& s : paths_) {
      const std::string& n = names_[s.net];
      if (s.reserve) continue;
      if (s.via) { b_.via1(n, s.at); b_.m1(n, landing(M1, s.at)); }
      else if (s.layer == M1) b_.m1(n, s.b);
      else b_.m2(n, s.b);
    }
    for (auto& [n, sp] : spots_) b_.pin(n, sp.second, sp.first);
  }

  Builder& b_;
  const Tech& t_;
  const Template& tp_;
  int bend_ = 0;
  bool aligned_ = false;
  int effort_ = 40;
  std::set<std::string> free_spots_;
  bool rail_space_ = false;
  int w_[2], s_[2], v_, vs_;
  std::pair<int, int> land_[2];
  std::map<std::string, int> ids_;
  std::vector<std::string> names_;
  std::vector<int> xs_, ys_;
  std::vector<Box> small_;
  int wide_w_ = 0;  // Metal1 landing width that meets M1.d on a via over a gate pad
  std::vector<int> hist_;  // per grid node: how often it was contested
  State base_, st_;
  mutable std::vector<std::vector<int>> bins_[2];
  mutable size_t indexed_[2] = {0, 0};
  std::vector<Step> paths_;
  std::map<std::string, std::pair<Box, PinDir>> spots_;
};

}  // namespace

void route_cell(Builder& b, const std::vector<RouteNet>& nets, const std::vector<int>& xs, const RouteOptions& o) {
  Router r(b, xs, o);
  r.run(nets);
}

}  // namespace cc
