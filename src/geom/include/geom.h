// Small value types of the layout database: points, boxes, transforms and regions (sets of area).
// Coordinates are integers in database units (1 nm = kit dbu 0.001 um).
#pragma once
#include <boost/polygon/polygon.hpp>
#include <cstdint>
#include <string>
#include <vector>

namespace cc {

using Coord = int;

struct Point {
  Coord x = 0, y = 0;
  bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

struct Box {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Box() = default;
  Box(Coord a, Coord b, Coord c, Coord d);  // normalises corner order
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  int64_t area() const { return int64_t(width()) * height(); }
  Point center() const { return {(x0 + x1) / 2, (y0 + y1) / 2}; }
  bool contains(Point p) const { return p.x >= x0 && p.x <= x1 && p.y >= y0 && p.y <= y1; }
  Box moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
  Box enlarged(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  bool operator==(const Box& o) const {
    return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
  }
};

// Box centred on a point.
Box box_at(Point c, Coord w, Coord h);

// The eight GDS orientations reduce to four for Manhattan cells: R0, MX (mirror about x axis),
// MY (mirror about y axis), R180. Applied as mirror/rotate, then displacement.
enum class Orient { R0, MX, MY, R180 };

struct Transform {
  Orient orient = Orient::R0;
  Point disp;
  Point apply(Point p) const;
  Box apply(const Box& b) const;
};

// A region is a set of area on one layer: booleans and sizing return merged results.
class Region {
 public:
  Region() = default;
  explicit Region(const Box& b) { add(b); }
  Region& add(const Box& b);
  Region& add(const Region& r);
  Region operator|(const Region& o) const;
  Region operator&(const Region& o) const;
  Region operator-(const Region& o) const;
  Region operator^(const Region& o) const;
  // Grow (d > 0) or shrink (d < 0) every edge by d.
  Region sized(Coord d) const { return sized(d, d); }
  Region sized(Coord dx, Coord dy) const;  // per-direction; both of one sign
  Region transformed(const Transform& t) const;
  bool empty() const;
  int64_t area() const;
  // Maximal horizontal slabs covering the region, sorted (y, x): a canonical form.
  std::vector<Box> boxes() const;
  Box bbox() const;
  bool operator==(const Region& o) const { return boxes() == o.boxes(); }

 private:
  using Set = boost::polygon::polygon_90_set_data<Coord>;
  Set set_{boost::polygon::HORIZONTAL};
};

}  // namespace cc
