#include "builder.h"
#include "library.h"
#include "template.h"
#include "test_harness.h"

using namespace cc;

TEST(template_numbers) {
  Tech t = Tech::load(CC_TECH_FILE);
  Template p = Template::from(t);
  CHECK(p.height == 7560);
  CHECK(p.height % p.track == 0);
  CHECK(p.n_lo < p.n_hi && p.p_lo < p.p_hi && p.n_hi < p.nw_lo && p.p_lo > p.nw_lo);
  CHECK(p.nw_hi - p.height >= p.tie_h / 2 + t.rule("NW.e"));
  CHECK(p.tap_pitch > 0 && p.tap_pitch / 2 <= t.rule("LU.a"));
}

TEST(every_cell_on_the_template) {
  Tech t = Tech::load(CC_TECH_FILE);
  Template p = Template::from(t);
  for (auto& n : cell_names()) {
    Cell c = build_cell(n, t);
    CHECK(c.name == n);
    CHECK(c.boundary.x0 == 0 && c.boundary.y0 == 0 && c.boundary.y1 == p.height);
    CHECK(c.boundary.x1 % p.site == 0);
    // Every signal pin's drawn shape holds a Via1 landing (V1.a + 2 V1.c) on a track crossing.
    int land = t.rule("V1.a") / 2 + t.rule("V1.c");
    for (auto& pin : c.pins) {
      if (pin.use != PinUse::Signal) continue;
      bool ok = false;
      for (int x = 0; x <= c.boundary.x1 && !ok; x += p.site)
        for (int y = 0; y <= p.height && !ok; y += p.track)
          ok = (Region(Box(x - land, y - land, x + land, y + land)) - Region(pin.access)).empty();
      CHECK(ok);
      if (!ok) std::cerr << n << " pin " << pin.name << " has no via spot on a track crossing\n";
    }
  }
}

TEST(unknown_cell_is_an_error) {
  Tech t = Tech::load(CC_TECH_FILE);
  CHECK_THROWS(build_cell("cc_nand9", t), "unknown cell 'cc_nand9'");
}

TEST(builder_refuses_nets_too_close) {
  Tech t = Tech::load(CC_TECH_FILE);
  Template p = Template::from(t);
  Builder b(t, p, "bad_cell", 4);
  b.m1("A", Box(400, 3000, 560, 3400));
  b.m1("B", Box(700, 3000, 860, 3400));  // 140 nm apart, M1.b is 180
  CHECK_THROWS(b.finish(), "bad_cell: Metal1 of nets A and B");
}
