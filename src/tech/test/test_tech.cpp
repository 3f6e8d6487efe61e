#include <cstdio>
#include <fstream>

#include "tech.h"
#include "test_harness.h"

using namespace cc;

TEST(tech_reads_rules_and_layers) {
  Tech t = Tech::load(CC_TECH_FILE);
  CHECK(t.rule("Act.a") == 150);
  CHECK(t.rule("M1.b") == 180);
  CHECK(t.layer("Metal1").layer == 8 && t.layer("Metal1.pin").datatype == 2);
  CHECK(t.grid() == 5);
  CHECK(t.rule_area("M1.d") > 0.089 && t.rule_area("M1.d") < 0.091);
}

TEST(tech_missing_names_are_errors) {
  Tech t = Tech::load(CC_TECH_FILE);
  CHECK_THROWS(t.rule("Foo.z"), "rule 'Foo.z' missing");
  CHECK_THROWS(t.layer("Metal9"), "layer 'Metal9' missing");
  CHECK_THROWS(Tech::load("/nonexistent/x.tech"), "not found: /nonexistent/x.tech");
}

TEST(tech_bad_line_names_file_and_line) {
  const std::string p = cctest::tmp("cc_bad.tech");
  { std::ofstream f(p); f << "layer Activ 1 0\nrule Act.a\n"; }
  CHECK_THROWS(Tech::load(p), "cc_bad.tech:2");
}
