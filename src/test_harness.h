// A minimal unit-test runner: TEST(name) registers a case; CHECK records failures.
#pragma once
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace cctest {
struct Case { std::string name; std::function<void()> fn; };
inline std::vector<Case>& cases() { static std::vector<Case> c; return c; }
inline int& failures() { static int f = 0; return f; }
struct Reg { Reg(const char* n, std::function<void()> f) { cases().push_back({n, f}); } };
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
