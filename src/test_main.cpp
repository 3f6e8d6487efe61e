#include "test_harness.h"

int main() {
  int passed = 0, failed = 0;
  for (auto& c : cctest::cases()) {
    int before = cctest::failures();
    try { c.fn(); } catch (const std::exception& e) {
      ++cctest::failures();
      std::cerr << c.name << ": unexpected exception: " << e.what() << "\n";
    }
    if (cctest::failures() == before) ++passed; else { ++failed; std::cerr << "FAIL " << c.name << "\n"; }
  }
  cctest::remove_tmp();
  std::cout << passed << " passed, " << failed << " failed\n";
  return failed ? 1 : 0;
}
