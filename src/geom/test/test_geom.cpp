#include "geom.h"
#include "test_harness.h"

using namespace cc;

TEST(box_normalises_corners) {
  Box b(10, 20, 0, 5);
  CHECK(b.x0 == 0 && b.y0 == 5 && b.x1 == 10 && b.y1 == 20);
  CHECK(b.area() == 150);
}

TEST(region_union_merges_overlap) {
  Region r;
  r.add(Box(0, 0, 10, 10)).add(Box(5, 0, 15, 10));
  CHECK(r.area() == 150);
  CHECK(r.bbox() == Box(0, 0, 15, 10));
}

TEST(region_booleans) {
  Region a(Box(0, 0, 10, 10)), b(Box(5, 5, 15, 15));
  CHECK((a & b).area() == 25);
  CHECK((a - b).area() == 75);
  CHECK((a ^ b).area() == 150);
  CHECK((a | b).area() == 175);
  CHECK((a - a).empty());
}

TEST(region_sizing) {
  Region a(Box(0, 0, 10, 10));
  CHECK(a.sized(5).bbox() == Box(-5, -5, 15, 15));
  CHECK(a.sized(-5).empty());
  CHECK(a.sized(2, 0).bbox() == Box(-2, 0, 12, 10));
  // Two boxes 4 apart merge when grown by 2 each: the spacing test the builder uses.
  Region gap = Region(Box(0, 0, 10, 10)).add(Box(14, 0, 20, 10));
  CHECK(gap.boxes().size() == 2);
  CHECK(gap.sized(2).boxes().size() == 1);
}

TEST(transforms) {
  Box b(1, 2, 3, 4);
  CHECK((Transform{Orient::MX, {0, 0}}.apply(b) == Box(1, -4, 3, -2)));
  CHECK((Transform{Orient::MY, {10, 0}}.apply(b) == Box(7, 2, 9, 4)));
  CHECK((Transform{Orient::R180, {0, 0}}.apply(b) == Box(-3, -4, -1, -2)));
  CHECK((Transform{Orient::R0, {5, 5}}.apply(b) == Box(6, 7, 8, 9)));
}
