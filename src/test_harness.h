// A minimal unit-test runner: TEST(name) registers a case; CHECK records failures.
#pragma once
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace cctest {
struct Case { std::string name; std::function<void()> fn; };
inline std::vector<Case>& cases() { static std::vector<Case> c; return c; }
inline int& failures() { static int f = 0; return f; }
struct Reg { Reg(const char* n, std::function<void()> f) { cases().push_back({n, f}); } };

// The run's own temporary folder (mkdtemp under $TMPDIR, else /tmp), made on first use and removed by
// main(): two runs at once never share a file, and nothing is left behind.
inline std::string& tmp_dir() { static std::string d; return d; }
inline std::string tmp(const std::string& name) {
  if (tmp_dir().empty()) {
    const char* base = std::getenv("TMPDIR");
    std::string templ = std::string(base && *base ? base : "/tmp") + "/cc-unit-XXXXXX";
    if (!mkdtemp(templ.data())) throw std::runtime_error("unit tests: cannot make a folder from " + templ);
    tmp_dir() = templ;
  }
  return tmp_dir() + "/" + name;
}
inline void remove_tmp() {
  if (!tmp_dir().empty()) std::filesystem::remove_all(tmp_dir());
}
}  // namespace cctest

#define TEST(name) \
  static void name(); \
  static cctest::Reg reg_##name(#name, name); \
  static void name()
#define CHECK(cond) \
  do { if (!(cond)) { ++cctest::failures(); \
    std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK failed: " #cond "\n"; } } while (0)
#define CHECK_THROWS(expr, text) \
  do { bool thrown = false; try { expr; } catch (const std::exception& e) { thrown = true; \
    if (std::string(e.what()).find(text) == std::string::npos) { ++cctest::failures(); \
      std::cerr << __FILE__ << ":" << __LINE__ << ": message lacks '" << text << "': " << e.what() << "\n"; } } \
    if (!thrown) { ++cctest::failures(); std::cerr << __FILE__ << ":" << __LINE__ << ": no exception: " #expr "\n"; } } while (0)
