#include <cstdio>
#include <fstream>
#include <sstream>

#include "gds.h"
#include "lef.h"
#include "test_harness.h"

using namespace cc;

static Cell sample() {
  Cell c;
  c.name = "t_cell";
  c.boundary = {0, 0, 960, 7560};
  c.on("Metal1").add(Box(0, -240, 960, 240)).add(Box(100, 300, 260, 2000));
  c.on("Activ").add(Box(-5, 10, 405, 610));
  c.labels.push_back({"Metal1.text", "A", {180, 1000}});
  c.pins.push_back({"A", PinDir::Input, PinUse::Signal, "Metal1", {Box(100, 300, 260, 2000)}, Box(100, 300, 260, 2000)});
  return c;
}

TEST(gds_round_trip) {
  Tech t = Tech::load(CC_TECH_FILE);
  Cell c = sample();
  Cell top;
  top.name = "t_top";
  top.instances = {{"t_cell", {Orient::MX, {0, 7560}}}, {"t_cell", {Orient::MY, {960, 0}}},
                   {"t_cell", {Orient::R180, {1920, 100}}}, {"t_cell", {Orient::R0, {-480, 0}}}};
  write_gds(cctest::tmp("cc_rt.gds"), {c, top}, t);
  auto back = read_gds(cctest::tmp("cc_rt.gds"), t);
  CHECK(back.size() == 2);
  CHECK(back[0].name == "t_cell");
  CHECK((back[0].layers["Metal1"] ^ c.layers["Metal1"]).empty());
  CHECK((back[0].layers["Activ"] ^ c.layers["Activ"]).empty());
  CHECK((back[0].labels.size() == 1 && back[0].labels[0].text == "A" && back[0].labels[0].at == Point{180, 1000}));
  CHECK(back[1].instances.size() == 4);
  for (size_t i = 0; i < 4 && i < back[1].instances.size(); ++i) {
    CHECK(back[1].instances[i].trans.orient == top.instances[i].trans.orient);
    CHECK(back[1].instances[i].trans.disp == top.instances[i].trans.disp);
  }
}

TEST(gds_unknown_layer_is_an_error) {
  Tech t = Tech::load(CC_TECH_FILE);
  Cell c = sample();
  c.on("Metal9").add(Box(0, 0, 10, 10));
  CHECK_THROWS(write_gds(cctest::tmp("cc_bad.gds"), {c}, t), "Metal9");
  std::ifstream f(cctest::tmp("cc_bad.gds"));
  CHECK(!f.good());  // nothing half-written left under the final name
}

TEST(lef_has_site_size_pins_obs) {
  Tech t = Tech::load(CC_TECH_FILE);
  Cell c = sample();
  write_lef(cctest::tmp("cc_t.lef"), {c}, t);
  std::ifstream f(cctest::tmp("cc_t.lef"));
  std::stringstream s;
  s << f.rdbuf();
  std::string l = s.str();
  CHECK(l.find("SITE cc_site") != std::string::npos);
  CHECK(l.find("SIZE 0.96 BY 7.56 ;") != std::string::npos);
  CHECK(l.find("PIN A") != std::string::npos);
  CHECK(l.find("RECT 0.1 0.3 0.26 2 ;") != std::string::npos);
  CHECK(l.find("OBS") != std::string::npos);          // the rail is not a pin here
  CHECK(l.find("RECT 0 -0.24 0.96 0.24 ;") != std::string::npos);
}
