// cinder-gen: builds the row cells from their C++ descriptions and writes GDS and LEF.
//   cinder-gen --tech tech/sg13g2.tech --out build/cells [--cell NAME ...] [--list | --list-drafts]
// Without --cell it builds the library and, for the checks only, the drafts: each between taps,
// in the abutment array and in checks/cc_drafts.gds, never in the library GDS or LEF.
// Output goes to OUT.partial and replaces OUT only when everything was written, so a failure
// never leaves a half-written library looking valid; on an error the old OUT is removed too.
#include <atomic>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <thread>

#include "gds.h"
#include "lef.h"
#include "library.h"
#include "template.h"

namespace fs = std::filesystem;
using namespace cc;

// Builds the named cells on every core (each cell is built from its own description and the shared,
// read-only technology; the routed adders take minutes each). The first error is rethrown.
static std::vector<Cell> build_all(const std::vector<std::string>& names, const Tech& tech) {
  std::vector<Cell> cells(names.size());
  std::vector<std::exception_ptr> errors(names.size());
  std::atomic<size_t> next{0};
  auto work = [&] {
    for (size_t i; (i = next++) < names.size();) {
      try {
        cells[i] = build_cell(names[i], tech);
      } catch (...) {
        errors[i] = std::current_exception();
      }
    }
  };
  size_t n = std::max(1u, std::min<unsigned>(std::thread::hardware_concurrency(), names.size()));
  std::vector<std::thread> pool;
  for (size_t k = 0; k < n; ++k) pool.emplace_back(work);
  for (auto& th : pool) th.join();
  for (auto& e : errors)
    if (e) std::rethrow_exception(e);
  return cells;
}

static int usage() {
  std::cerr << "usage: cinder-gen --tech FILE --out DIR [--cell NAME ...] | --list | --tech FILE --template\n";
  return 2;
}

// The derived template as a Markdown table (docs/template.md carries this table; a test compares).
static void print_template(const Tech& t) {
  Template p = Template::from(t);
  auto um = [&](int v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.3f", v * t.dbu());
    return std::string(b);
  };
  std::cout << "| template number | value (um) |\n|---|---|\n"
            << "| site width | " << um(p.site) << " |\n"
            << "| Metal1 track pitch | " << um(p.track) << " |\n"
            << "| row height (" << p.height / p.track << " tracks) | " << um(p.height) << " |\n"
            << "| Metal1 rail width (centred on the cell edge) | " << um(p.rail_w) << " |\n"
            << "| NWell lower edge | " << um(p.nw_lo) << " |\n"
            << "| NWell upper edge (past the top edge) | " << um(p.nw_hi) << " |\n"
            << "| pSD band | " << um(p.nw_lo) << " to " << um(p.psd_hi) << " |\n"
            << "| NMOS Activ band | " << um(p.n_lo) << " to " << um(p.n_hi) << " |\n"
            << "| PMOS Activ band | " << um(p.p_lo) << " to " << um(p.p_hi) << " |\n"
            << "| gate-pad lane (Metal1 track) | " << um(p.lane_y) << " |\n"
            << "| Metal1 pin/pad | " << um(p.pad_w) << " x " << um(p.pad_h) << " |\n"
            << "| contacted pitch, diffusion to gate | " << um(p.gd) << " |\n"
            << "| tap tie Activ height (centred on the edge) | " << um(p.tie_h) << " |\n"
            << "| tap cell width (" << p.tap_sites << " sites) | " << um(p.tap_sites * p.site) << " |\n"
            << "| largest tap-to-tap distance in a row | " << um(p.tap_pitch) << " |\n";
}

int main(int argc, char** argv) {
  std::string tech_path, out;
  std::vector<std::string> names;
  bool list = false, list_drafts = false, tmpl = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--tech" && i + 1 < argc) tech_path = argv[++i];
    else if (a == "--out" && i + 1 < argc) out = argv[++i];
    else if (a == "--cell" && i + 1 < argc) names.push_back(argv[++i]);
    else if (a == "--list") list = true;
    else if (a == "--list-drafts") list_drafts = true;
    else if (a == "--template") tmpl = true;
    else return usage();
  }
  if (list || list_drafts) {
    for (auto& n : list ? cell_names() : draft_names()) std::cout << n << "\n";
    return 0;
  }
  if (tmpl && !tech_path.empty()) {
    try {
      print_template(Tech::load(tech_path));
    } catch (const std::exception& e) {
      std::cerr << "cinder-gen: error: " << e.what() << "\n";
      return 1;
    }
    return 0;
  }
  if (tech_path.empty() || out.empty()) return usage();
  fs::path part = out + ".partial";
  try {
    Tech tech = Tech::load(tech_path);
    std::vector<std::string> draft_list;
    if (names.empty()) {
      names = cell_names();
      draft_list = draft_names();
    }
    std::vector<std::string> all_names = names;
    all_names.insert(all_names.end(), draft_list.begin(), draft_list.end());
    std::vector<Cell> built = build_all(all_names, tech);
    std::vector<Cell> cells(built.begin(), built.begin() + names.size());
    std::vector<Cell> drafts(built.begin() + names.size(), built.end());
    fs::remove_all(part);
    fs::create_directories(part / "gds");
    fs::create_directories(part / "checks");
    fs::create_directories(part / "nets");
    std::vector<Cell> checked = cells;  // everything that gets the physical checks
    checked.insert(checked.end(), drafts.begin(), drafts.end());
    for (const Cell& c : checked) {  // Via1 centres per net (um), read by the damage harness
      std::ofstream f(part / "nets" / (c.name + ".txt"));
      for (auto& [net, pts] : c.vias)
        for (const Point& p : pts) f << net << " " << p.x * tech.dbu() << " " << p.y * tech.dbu() << "\n";
    }
    for (const Cell& c : cells) write_gds((part / "gds" / (c.name + ".gds")).string(), {c}, tech);
    write_gds((part / "cc_cells.gds").string(), cells, tech);
    write_lef((part / "cc_cells.lef").string(), cells, tech);
    // Check assemblies: each tapless cell between two taps, and the abutment array.
    Cell tap = build_cell("cc_tap", tech), inv = build_cell("cc_inv_1", tech);
    if (!drafts.empty()) {  // the drafts' own GDS (the XOR check) and LEF (their sizes in the reports)
      write_gds((part / "checks" / "cc_drafts.gds").string(), drafts, tech);
      write_lef((part / "checks" / "cc_drafts.lef").string(), drafts, tech);
    }
    for (const Cell& c : checked) {
      std::vector<Cell> lib = {tap, inv};
      if (c.name != tap.name && c.name != inv.name) lib.push_back(c);
      lib.push_back(between_taps(c, tap, inv));
      write_gds((part / "checks" / (c.name + "_tapped.gds")).string(), lib, tech);
    }
    std::vector<Cell> all = checked;
    bool has_tap = false;
    for (auto& c : cells) has_tap |= c.name == tap.name;
    if (!has_tap) all.push_back(tap);
    all.push_back(abutment_array(all, tech));
    write_gds((part / "checks" / "cc_abutment_array.gds").string(), all, tech);
    fs::remove_all(out);
    fs::rename(part, out);
  } catch (const std::exception& e) {
    // The old output no longer matches the sources: remove it with the partial one.
    std::error_code ec;
    fs::remove_all(part, ec);
    fs::remove_all(out, ec);
    std::cerr << "cinder-gen: error: " << e.what() << "\n";
    return 1;
  }
  std::cout << "cinder-gen: wrote " << names.size() << " cells to " << out << "\n";
  return 0;
}
