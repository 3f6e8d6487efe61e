#include "router.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <deque>
#include <random>
#include <set>

namespace cc {
namespace {

enum Layer { M1 = 0, M2 = 1 };
struct Shape { int net; Box b; };

inline int64_t gap2(const Box& p, const Box& q) {
  int64_t dx = std::max(0, std::max(q.x0 - p.x1, p.x0 - q.x1)), dy = std::max(0, std::max(q.y0 - p.y1, p.y0 - q.y1));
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

// Priority queue of (distance, node) for the searches, smallest pair first: a binary heap holding
// each node once (a shorter distance moves its entry up), so that no outdated entries are popped.
// A pair is packed into one unsigned 128-bit key (distance high, node low), which orders as the
// pair does (neither is negative) and compares without branches; pop() moves the hole down to a
// leaf and the last key up from there (fewer comparisons than sifting it down from the top).
class Queue {
 public:
  bool empty() const { return h_.empty(); }
  void clear() {
    for (Key k : h_) pos_[node(k)] = -1;
    h_.clear();
  }
  // Enters node u at distance d, or lowers its distance to d.
  void push(int64_t d, int u) {
    if (size_t(u) >= pos_.size()) pos_.resize(u + 1, -1);
    const Key k = Key(d) << 64 | Key(unsigned(u));
    if (pos_[u] >= 0) {
      up(size_t(pos_[u]), k);
    } else {
      h_.push_back(k);
      up(h_.size() - 1, k);
    }
  }
  std::pair<int64_t, int> pop() {
    const Key top = h_[0], last = h_.back();
    pos_[node(top)] = -1;
    h_.pop_back();
    if (!h_.empty()) {
      const size_t n = h_.size();
      size_t i = 0;
      for (size_t c; (c = 2 * i + 1) < n; i = c) {
        if (c + 1 < n && h_[c + 1] < h_[c]) ++c;
        set(i, h_[c]);
      }
      up(i, last);
    }
    return {int64_t(top >> 64), node(top)};
  }

 private:
  using Key = unsigned __int128;
  static int node(Key k) { return int(uint64_t(k)); }
  void set(size_t i, Key k) {
    h_[i] = k;
    pos_[node(k)] = int(i);
  }
  void up(size_t i, Key k) {
    for (size_t p; i > 0 && h_[p = (i - 1) / 2] > k; i = p) set(i, h_[p]);
    set(i, k);
  }
  std::vector<Key> h_;
  std::vector<int> pos_;  // per node: its index in h_, or -1
};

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
    make_queries();
    make_steps();
    nodes_.resize(2 * xs_.size() * ys_.size());
    came_.assign(nodes_.size(), kVia);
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
    // No partial result is ever drawn: a cell with an unrouted net would pass for a finished one.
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
    for (Node& x : nodes_) x.hist = 0;
    size_t budget = size_t(effort_) * nets.size();
    while (!q.empty()) {
      if (budget-- == 0) {
        // Every queued net is unrouted (not yet routed, or ripped up): name the next one, so that
        // the error names a net even when no search failed (a budget of zero).
        *last = nets[q.front()].name;
        if (std::getenv("CC_ROUTE_DEBUG")) std::cerr << "rip-up budget spent, " << q.size() << " queued\n";
        return false;
      }
      const RouteNet& rn = nets[q.front()];
      q.pop_front();
      if (route(rn)) continue;
      *last = rn.name;
      const int net = id(rn.name);
      forget(net);  // no rebuild: the state is reset for routing alone, then rebuilt once below
      auto keep = paths_;
      auto keep_spots = spots_;
      reset();
      paths_.clear();
      spots_.clear();
      const bool alone = route(rn);
      std::vector<Step> ideal = paths_;
      paths_ = keep;
      spots_ = keep_spots;
      if (!alone) {
        rebuild();
        if (std::getenv("CC_ROUTE_DEBUG")) std::cerr << rn.name << " cannot route even alone\n";
        return false;
      }
      // A net found in the way once needs no further test.
      std::set<int> blockers;
      std::vector<Shapes> want;
      for (const Step& a : ideal) want.push_back(shapes(a));
      for (const Step& b : paths_) {
        if (b.net == net || blockers.count(b.net)) continue;
        const Shapes sb = shapes(b);
        for (const Shapes& sa : want)
          if (clash(sa, sb)) { blockers.insert(b.net); break; }
      }
      // Contested ground gets dearer for every net (negotiated congestion, as in PathFinder).
      for (const Step& a : ideal)
        for_step(a, [&](int u) { ++nodes_[u].hist; });
      for (int m : blockers) forget(m);
      rebuild();
      if (!route(rn)) return false;
      for (int m : blockers)
        for (size_t i = 0; i < nets.size(); ++i)
          if (nets[i].name == names_[m]) q.push_back(i);
    }
    return true;
  }
  // Shapes of a step: (layer, box) with layer 0 Metal1, 1 Metal2, 2 Via1.
  struct Shapes { int n; std::pair<int, Box> s[3]; };
  Shapes shapes(const Step& s) const {
    if (!s.via) return {1, {{s.layer, s.b}, {}, {}}};
    return {3, {{M1, landing(M1, s.at)}, {M2, landing(M2, s.at)}, {2, box_at(s.at, v_, v_)}}};
  }
  bool clash(const Shapes& sa, const Shapes& sb) const {
    for (int i = 0; i < sa.n; ++i)
      for (int j = 0; j < sb.n; ++j) {
        auto& [la, ba] = sa.s[i];
        auto& [lb, bb] = sb.s[j];
        if (la != lb) continue;
        int64_t s = la == 2 ? vs_ : s_[la];
        if (gap2(ba, bb) < s * s) return true;
      }
    return false;
  }
  // Puts steps into the routing state, shape by shape in order. A straight run of wire steps of one
  // net marks the query tables once, as one box (their union): a query is within spacing of the
  // run exactly when it is within spacing of one of its steps.
  void place(const Step* s, const Step* e) {
    int l = -1;
    Shape run{-1, {}};
    for (; s != e; ++s) {
      if (s->via) {
        put_via({s->net, box_at(s->at, v_, v_)});
        put(M1, {s->net, landing(M1, s->at)});
        put(M2, {s->net, landing(M2, s->at)});
        continue;
      }
      st_.m[s->layer].push_back({s->net, s->b});
      const Box& a = run.b;
      const Box& b = s->b;
      if (l == s->layer && run.net == s->net &&
          ((a.y0 == b.y0 && a.y1 == b.y1 && a.x0 <= b.x1 && b.x0 <= a.x1) ||
           (a.x0 == b.x0 && a.x1 == b.x1 && a.y0 <= b.y1 && b.y0 <= a.y1))) {
        run.b = Box(std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1));
      } else {
        if (l >= 0) mark(l, run);
        l = s->layer;
        run = {s->net, b};
      }
    }
    if (l >= 0) mark(l, run);
  }
  // Every shape enters the routing state through put() or place(), so that the query tables follow.
  void put(int l, const Shape& o) {
    st_.m[l].push_back(o);
    mark(l, o);
  }
  void mark(int l, const Shape& o) {
    for (Query& q : queries_)
      if (q.layer == l) near(q, o.b, s_[l], [&](int i) { int& h = q.held[i]; h = h == kFree || h == o.net ? o.net : kMixed; });
  }
  void put_via(const Shape& o) {
    st_.via.push_back(o);
    near(cuts_, o.b, vs_, [&](int i) { if (!(o.b == cuts_.box[i])) ++cuts_.held[i]; });
  }
  void rebuild() {
    reset();
    place(paths_.data(), paths_.data() + paths_.size());
  }
  // Removes a net's wires and pin from the paths; the routing state follows at the next rebuild().
  void forget(int net) {
    paths_.erase(std::remove_if(paths_.begin(), paths_.end(), [&](const Step& s) { return s.net == net; }), paths_.end());
    spots_.erase(names_[net]);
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
    for (Query& q : queries_) q.held = q.base;
    cuts_.held = cuts_.base;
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
  // The searches ask the same few questions at every grid node again and again: is the wire to a
  // neighbour, or a via here, clear of the other nets? Each such box (a query) keeps, as shapes are
  // put, the net of the shapes within spacing of it (kFree: none; kMixed: more than one net), so
  // that the answer is a lookup; legal() gives the same answer for the same box.
  static constexpr int kFree = std::numeric_limits<int>::min(), kMixed = kFree + 1;
  struct Query {
    int layer = 0;
    std::vector<Box> box;         // per grid position (ix, iy)
    std::vector<char> used;       // an edge query past the last row or column has no box
    std::vector<int> held, base;  // routing state: the net within spacing; base_ alone
    // A box lies within [xs[ix] - reach[0], xs[ix + far_x] + reach[1]] x [ys[iy] - reach[2],
    // ys[iy + far_y] + reach[3]]: an edge query reaches from its node to the next one.
    int far_x = 0, far_y = 0;
    int reach[4] = {0, 0, 0, 0};
  };
  int cell(int ix, int iy) const { return iy * int(xs_.size()) + ix; }
  // Calls f on the grid position of every used box of `q` closer than `s` to `b`.
  template <class F> void near(const Query& q, const Box& b, int s, F f) const {
    const int64_t s2 = int64_t(s) * s;
    auto x0 = std::lower_bound(xs_.begin(), xs_.end(), b.x0 - s - q.reach[1]) - xs_.begin() - q.far_x;
    auto x1 = std::upper_bound(xs_.begin(), xs_.end(), b.x1 + s + q.reach[0]) - xs_.begin();
    auto y0 = std::lower_bound(ys_.begin(), ys_.end(), b.y0 - s - q.reach[3]) - ys_.begin() - q.far_y;
    auto y1 = std::upper_bound(ys_.begin(), ys_.end(), b.y1 + s + q.reach[2]) - ys_.begin();
    x0 = std::max<decltype(x0)>(x0, 0);
    y0 = std::max<decltype(y0)>(y0, 0);
    for (auto iy = y0; iy < y1; ++iy)
      for (auto ix = x0; ix < x1; ++ix) {
        const int i = cell(int(ix), int(iy));
        if (q.used[i] && gap2(q.box[i], b) < s2) f(i);
      }
  }
  static bool clear(int held, int net) { return held == kFree || held == net; }
  enum { kRight, kUp, kLand };  // queries_[3 * layer + kind]
  void make_queries() {
    const int nx = int(xs_.size()), ny = int(ys_.size());
    for (int l : {M1, M2})
      for (int k : {kRight, kUp, kLand}) {
        Query q;
        q.layer = l;
        q.far_x = k == kRight;
        q.far_y = k == kUp;
        q.box.resize(nx * ny);
        q.used.assign(nx * ny, 0);
        for (int iy = 0; iy < ny; ++iy)
          for (int ix = 0; ix < nx; ++ix) {
            const Point p{xs_[ix], ys_[iy]};
            Box b;
            if (k == kRight && ix + 1 < nx) b = wire(l, p, {xs_[ix + 1], p.y});
            else if (k == kUp && iy + 1 < ny) b = wire(l, p, {p.x, ys_[iy + 1]});
            else if (k == kLand) b = landing(l, p);
            else continue;
            const int i = cell(ix, iy);
            q.box[i] = b;
            q.used[i] = 1;
            const int r[4] = {p.x - b.x0, b.x1 - xs_[ix + q.far_x], p.y - b.y0, b.y1 - ys_[iy + q.far_y]};
            for (int j = 0; j < 4; ++j) q.reach[j] = std::max(q.reach[j], r[j]);
          }
        q.held.assign(nx * ny, kFree);
        queries_.push_back(std::move(q));
      }
    cuts_.layer = 2;
    cuts_.box.resize(nx * ny);
    cuts_.used.assign(nx * ny, 1);
    for (int iy = 0; iy < ny; ++iy)
      for (int ix = 0; ix < nx; ++ix) cuts_.box[cell(ix, iy)] = box_at({xs_[ix], ys_[iy]}, v_, v_);
    for (int j = 0; j < 4; ++j) cuts_.reach[j] = v_;
    cuts_.held.assign(nx * ny, 0);  // here: how many other vias are closer than V1.b
    // The base state through put(), once; reset() copies it.
    State all = base_;
    base_ = {};
    st_ = {};
    for (int l : {M1, M2}) for (const Shape& o : all.m[l]) put(l, o);
    for (const Shape& o : all.via) put_via(o);
    base_ = st_;
    for (Query& q : queries_) q.base = q.held;
    cuts_.base = cuts_.held;
    reset();
  }
  // The fixed part of each step's cost (search() adds the bend and the congestion).
  void make_steps() {
    const int nx = int(xs_.size()), ny = int(ys_.size());
    steps_.resize(2 * nx * ny);
    for (int l : {M1, M2})
      for (int iy = 0; iy < ny; ++iy)
        for (int ix = 0; ix < nx; ++ix) {
          const Point p{xs_[ix], ys_[iy]};
          const int cost = l == M2 ? 2 : 1;
          Steps& st = steps_[node(ix, iy, l)];
          int k = 0;
          for (auto [dx, dy] : {std::pair<int, int>{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) {
            int& c = st.c[k++];
            c = -1;
            int jx = ix + dx, jy = iy + dy;
            if (jx < 0 || jy < 0 || jx >= nx || jy >= ny) continue;
            const Point r{xs_[jx], ys_[jy]};
            if (l == M1 && dy == 0 && rail_space_ && beside_rail(p.y)) continue;
            // Horizontal Metal1 beside the gate-pad lane would fence the pads in: it costs more.
            c = cost * (std::abs(r.x - p.x) + std::abs(r.y - p.y));
            if (l == M1 && dy == 0 && std::abs(p.y - tp_.lane_y) <= tp_.track) c *= 4;
          }
        }
  }
  // A via at grid position i: no other via closer than V1.b, both landings clear of other nets.
  bool via_ok(int net, int i) const {
    return cuts_.held[i] == 0 && clear(queries_[3 * M1 + kLand].held[i], net) &&
           clear(queries_[3 * M2 + kLand].held[i], net);
  }
  void add(const Step& s) {
    place(&s, &s + 1);
    paths_.push_back(s);
  }

  // Shortest path from `from` (nodes) to any node satisfying `goal`; the path's steps are added.
  template <class Goal> bool search(int net, const std::vector<int>& from, Goal goal, int* reached) {
    // The labels are kept between searches; only those the last one set are reset.
    auto& q = queue_;
    for (int v : touched_) { nodes_[v].dist = kFar; nodes_[v].prev = -1; came_[v] = kVia; }
    touched_.clear();
    q.clear();
    for (int f : from) { nodes_[f].dist = 0; q.push(0, f); touched_.push_back(f); }
    const int nx = int(xs_.size()), plane = nx * int(ys_.size());
    while (!q.empty()) {
      auto [d, u] = q.pop();
      if (goal(u) && d > 0) {
        *reached = u;
        std::vector<int> p;
        for (int v = u; v != -1; v = nodes_[v].prev) p.push_back(v);
        const size_t first = paths_.size();
        for (size_t i = 1; i < p.size(); ++i) {
          int a = p[i], c = p[i - 1];
          if (lay(a) != lay(c)) paths_.push_back({net, 0, {}, true, at(a)});
          else paths_.push_back({net, lay(a), wire(lay(a), at(a), at(c)), false, {}});
        }
        place(paths_.data() + first, paths_.data() + paths_.size());
        return true;
      }
      if (goal(u)) { *reached = u; return true; }  // a source already meets the goal
      const int l = u < plane ? M1 : M2, i = u - l * plane;
      // The legal steps from u: node, cost, how it is reached.
      int to[5];
      int64_t cost[5];
      char how[5];
      int m = 0;
      auto step = [&](int v, int64_t c, char h) { to[m] = v; cost[m] = c; how[m++] = h; };
      // A turn costs `bend_` (0: off): straight wires leave tracks free where a staircase fills
      // several. The previous step's direction stands in for the search state (a heuristic).
      const int64_t turn[2] = {came_[u] == kColumn ? bend_ : 0, came_[u] == kRow ? bend_ : 0};
      const Steps& st = steps_[u];
      const int* right = queries_[3 * l + kRight].held.data();
      const int* up = queries_[3 * l + kUp].held.data();
      // Right, left, up, down: the step's wire is the right (up) wire of this node or its neighbour.
      if (st.c[0] >= 0 && clear(right[i], net)) step(u + 1, st.c[0] + turn[0], kRow);
      if (st.c[1] >= 0 && clear(right[i - 1], net)) step(u - 1, st.c[1] + turn[0], kRow);
      if (st.c[2] >= 0 && clear(up[i], net)) step(u + nx, st.c[2] + turn[1], kColumn);
      if (st.c[3] >= 0 && clear(up[i - nx], net)) step(u - nx, st.c[3] + turn[1], kColumn);
      if (via_ok(net, i)) step(l == M1 ? u + plane : u - plane, 1000, kVia);
      for (int k = 0; k < m; ++k) {
        const int v = to[k];
        Node& t = nodes_[v];
        const int64_t c = cost[k] * (1 + t.hist) + 100 * t.hist;
        if (d + c < t.dist) {
          if (t.dist == kFar) touched_.push_back(v);
          t.dist = d + c;
          t.prev = u;
          came_[v] = how[k];
          q.push(d + c, v);
        }
      }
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
    std::vector<int> from;  // the tree's nodes, the searches' sources (in any order: all start at 0)
    auto join = [&](int u) { if (!tree[u]) { tree[u] = 1; from.push_back(u); } };
    std::vector<char> done(parts.size(), 0);
    auto grow = [&](size_t k) {
      done[k] = 1;
      for (const Box& x : parts[k])
        for_nodes(x, M1, M1, [&](int u) {
          if (!tree[u] && joins(x, at(u)) && legal(net, M1, wire(M1, at(u), at(u)))) join(u);
        });
    };
    grow(0);
    size_t before = paths_.size();
    for (;;) {
      bool all = std::all_of(done.begin(), done.end(), [](char c) { return c; });
      if (all) break;
      int reached = -1;
      // The open pieces' nodes, marked once per search rather than tested per node popped.
      std::vector<char> open(total, 0);
      for (size_t k = 0; k < parts.size(); ++k)
        if (!done[k])
          for (const Box& x : parts[k])
            for_nodes(x, M1, M1, [&](int u) { if (joins(x, at(u))) open[u] = 1; });
      auto goal = [&](int u) { return open[u] != 0; };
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
        for_step(paths_[i], join);
      before = paths_.size();
      for (size_t k = 0; k < parts.size(); ++k) if (!done[k] && in(reached, parts[k])) grow(k);
    }
    if (rn.pin) {
      auto spot_ok = [&](int u) {
        Point p = at(u);
        return lay(u) == M1 && p.x % tp_.site == 0 && p.y % tp_.track == 0 &&
               legal(net, M1, box_at(p, tp_.pad_w, tp_.pad_w)) &&
               (!free_spots_.count(rn.name) || via_ok(net, u % int(xs_.size() * ys_.size())));
      };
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
              if (legal(net, l, e)) { put(l, {net, e}); paths_.push_back({net, l, e, false, {}}); ok = true; break; }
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
  State base_, st_;
  mutable std::vector<std::vector<int>> bins_[2];
  mutable size_t indexed_[2] = {0, 0};
  // Per grid node, the cost of the wire to its neighbour to the right, left, up and down (before the
  // bend and the congestion cost), or -1: no neighbour, or a horizontal Metal1 wire beside a rail.
  struct Steps { int c[4]; };
  std::vector<Steps> steps_;
  std::vector<Query> queries_;  // per layer: wire to the right, wire up, via landing
  Query cuts_;                  // Via1 cuts
  std::vector<Step> paths_;
  // Per grid node: how often it was contested (kept between searches), and the last search's label:
  // distance, predecessor and (came_) how the predecessor reaches it: kVia, or a wire along its row
  // or column (for the bend cost). History and distance share an entry, as a step reads both.
  static constexpr int64_t kFar = std::numeric_limits<int64_t>::max();
  struct Node { int64_t dist = kFar; int prev = -1; int hist = 0; };
  enum : char { kVia, kRow, kColumn };
  std::vector<Node> nodes_;
  std::vector<char> came_;
  std::vector<int> touched_;  // the nodes whose labels the last search set
  Queue queue_;
  std::map<std::string, std::pair<Box, PinDir>> spots_;
};

}  // namespace

void route_cell(Builder& b, const std::vector<RouteNet>& nets, const std::vector<int>& xs, const RouteOptions& o) {
  Router r(b, xs, o);
  r.run(nets);
}

}  // namespace cc
