#include "geom.h"

#include <algorithm>

namespace cc {
namespace bp = boost::polygon;
using bp::operators::operator|;
using bp::operators::operator&;
using bp::operators::operator-;
using bp::operators::operator^;

Box::Box(Coord a, Coord b, Coord c, Coord d)
    : x0(std::min(a, c)), y0(std::min(b, d)), x1(std::max(a, c)), y1(std::max(b, d)) {}

Box box_at(Point c, Coord w, Coord h) { return {c.x - w / 2, c.y - h / 2, c.x - w / 2 + w, c.y - h / 2 + h}; }

Point Transform::apply(Point p) const {
  switch (orient) {
    case Orient::MX: p.y = -p.y; break;
    case Orient::MY: p.x = -p.x; break;
    case Orient::R180: p.x = -p.x; p.y = -p.y; break;
    case Orient::R0: break;
  }
  return {p.x + disp.x, p.y + disp.y};
}

Box Transform::apply(const Box& b) const {
  Point a = apply(Point{b.x0, b.y0}), c = apply(Point{b.x1, b.y1});
  return {a.x, a.y, c.x, c.y};
}

static bp::rectangle_data<Coord> rect(const Box& b) { return {b.x0, b.y0, b.x1, b.y1}; }

Region& Region::add(const Box& b) {
  if (!b.empty()) set_.insert(rect(b));
  return *this;
}

Region& Region::add(const Region& r) {
  set_.insert(r.set_);
  return *this;
}

Region Region::operator|(const Region& o) const { Region r; r.set_ = set_ | o.set_; return r; }
Region Region::operator&(const Region& o) const { Region r; r.set_ = set_ & o.set_; return r; }
Region Region::operator-(const Region& o) const { Region r; r.set_ = set_ - o.set_; return r; }
Region Region::operator^(const Region& o) const { Region r; r.set_ = set_ ^ o.set_; return r; }

Region Region::sized(Coord dx, Coord dy) const {
  Region r = *this;
  r.set_.clean();
  if (dx > 0 || dy > 0) r.set_.bloat(std::max(dx, 0), std::max(dx, 0), std::max(dy, 0), std::max(dy, 0));
  if (dx < 0 || dy < 0) r.set_.shrink(std::max(-dx, 0), std::max(-dx, 0), std::max(-dy, 0), std::max(-dy, 0));
  return r;
}

Region Region::transformed(const Transform& t) const {
  Region r;
  for (const Box& b : boxes()) r.add(t.apply(b));
  return r;
}

bool Region::empty() const { Set s = set_; s.clean(); return s.empty(); }

int64_t Region::area() const {
  int64_t a = 0;
  for (const Box& b : boxes()) a += b.area();
  return a;
}

std::vector<Box> Region::boxes() const {
  std::vector<bp::rectangle_data<Coord>> rs;
  set_.get_rectangles(rs);
  std::vector<Box> out;
  out.reserve(rs.size());
  for (const auto& r : rs) out.emplace_back(bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r));
  std::sort(out.begin(), out.end(), [](const Box& a, const Box& b) {
    return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
  });
  return out;
}

Box Region::bbox() const {
  auto bs = boxes();
  if (bs.empty()) return {};
  Box r = bs.front();
  for (const Box& b : bs) r = {std::min(r.x0, b.x0), std::min(r.y0, b.y0), std::max(r.x1, b.x1), std::max(r.y1, b.y1)};
  return r;
}

}  // namespace cc
