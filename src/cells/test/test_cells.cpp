#include <cstdlib>

#include "builder.h"
#include "library.h"
#include "router.h"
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

TEST(builder_gate_length) {
  Tech t = Tech::load(CC_TECH_FILE);
  Template p = Template::from(t);
  const int gl = t.rule("Gat.a");
  Builder b(t, p, "long_gate", 8);
  CHECK(b.pitch(0) == p.gd);
  CHECK(b.pitch(gl + 170) == p.gd + 85);
  const int xg = 4 * p.site;
  b.nfet(xg, 600, "G", gl + 170);  // the NMOS longer, the PMOS at minimum length
  b.pfet(xg, 800, "G");
  Cell c = b.finish();
  // Poly over the NMOS is gl + 170 wide, over the PMOS gl; both devices' Activ reaches the
  // diffusion columns pitch(gl + 170) either side.
  const Region* poly = c.find("GatPoly");
  const Region* act = c.find("Activ");
  CHECK(poly && act);
  CHECK(poly->bbox().x1 - poly->bbox().x0 == gl + 170);
  const int ext = b.pitch(gl + 170) + p.diff_w / 2;
  CHECK(act->bbox().x0 == xg - ext && act->bbox().x1 == xg + ext);
  Builder bad(t, p, "short_gate", 4);
  CHECK_THROWS(bad.nfet(p.site, 600, "G", gl - 10), "short_gate: gate length");
}

TEST(router_joins_a_net_and_keeps_spacing) {
  Tech t = Tech::load(CC_TECH_FILE);
  Template p = Template::from(t);
  Builder b(t, p, "route_cell", 10);
  b.m1("N", Box(500, 2000, 660, 2300));
  b.m1("N", Box(3500, 2000, 3660, 2300));
  b.m1("O", Box(2000, 1200, 2160, 3000));  // a wall of another net between the two pieces
  route_cell(b, {{"N", true}}, {});
  Cell c = b.finish();  // throws if the route came closer than M1.b to O
  Region m1 = *c.find("Metal1");
  CHECK(!(m1 & Region(Box(500, 2000, 3660, 2300))).empty());
  bool pin = false;
  for (auto& q : c.pins) pin |= q.name == "N";
  CHECK(pin);
}

// Routes a cell that cannot be routed, once plainly and once with CC_ROUTE_PARTIAL set (a
// debugging switch that once committed the last attempt's wires): both runs must throw the
// CellError naming the cell and the net, and leave the cell's shapes as they were (no wire, via
// or pin of a partial route drawn). `draw` puts the cell's pieces into a fresh builder.
static void check_unroutable(const std::string& cell, void (*draw)(Builder&), const std::vector<RouteNet>& nets,
                             const RouteOptions& o, const std::string& net) {
  Tech t = Tech::load(CC_TECH_FILE);
  Template p = Template::from(t);
  for (bool partial : {false, true}) {
    if (partial) setenv("CC_ROUTE_PARTIAL", "1", 1);  // the unit tests run single-threaded
    Builder b(t, p, cell, 10);
    draw(b);
    const auto m1 = b.m1_nets(), m2 = b.m2_nets();
    CHECK_THROWS(route_cell(b, nets, {}, o), cell + ": router found no path for net " + net);
    if (partial) unsetenv("CC_ROUTE_PARTIAL");
    CHECK(b.m1_nets() == m1);
    CHECK(b.m2_nets() == m2);
    CHECK(b.layer_of("Via1") == nullptr);
    for (auto& pin : b.finish().pins) CHECK(pin.use != PinUse::Signal);  // the rails' pins only
  }
}

TEST(router_names_the_net_it_cannot_route) {
  // N's first piece is shut in by a closed ring of net O on Metal1 and Metal2, with Metal2 over it
  // (no via inside): no path exists. P, outside the ring, can be routed: with the router's fixed
  // seed its last attempt routes P before N fails, so a commit of that attempt would draw P's wire
  // and pin (the router before this test did so under CC_ROUTE_PARTIAL).
  check_unroutable("boxed_cell", [](Builder& b) {
    b.m1("N", Box(2000, 2000, 2160, 2300));
    b.m1("N", Box(4000, 2000, 4160, 2300));
    for (auto l : {0, 1}) {
      auto add = [&](const Box& x) { l ? b.m2("O", x) : b.m1("O", x); };
      add(Box(1400, 1400, 2760, 1600)); add(Box(1400, 2700, 2760, 2900));
      add(Box(1400, 1400, 1600, 2900)); add(Box(2560, 1400, 2760, 2900));
    }
    b.m2("O", Box(1400, 1400, 2760, 2900));
    b.m1("P", Box(3000, 5000, 3160, 5300));
    b.m1("P", Box(4000, 5000, 4160, 5300));
  }, {{"N", true}, {"P", true}}, {}, "N");
}

TEST(router_with_no_budget_names_a_net) {
  // A rip-up budget of zero routes nothing, though a path exists: the error names the net still
  // waiting, never an empty name.
  RouteOptions o;
  o.effort = 0;
  check_unroutable("budget_cell", [](Builder& b) {
    b.m1("N", Box(500, 2000, 660, 2300));
    b.m1("N", Box(3500, 2000, 3660, 2300));
  }, {{"N", true}}, o, "N");
}
