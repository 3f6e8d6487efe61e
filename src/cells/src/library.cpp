// The library's cell list with each cell's sizing, and the assemblies the checks need.
#include "library.h"

#include <map>

#include "cells.h"

namespace cc {
namespace {

using Maker = std::function<Cell(const Tech&, const Template&, const std::string&)>;

// Widths in nm. PMOS 1.5x NMOS: roughly equal rise and fall at 1.2 V for lv devices.
const std::vector<std::pair<std::string, Maker>>& makers() {
  static const std::vector<std::pair<std::string, Maker>> m = {
      {"cc_inv_1", [](auto& t, auto& p, auto& n) { return make_inv(t, p, n, 1, 640, 960); }},
      {"cc_inv_2", [](auto& t, auto& p, auto& n) { return make_inv(t, p, n, 2, 640, 960); }},
      {"cc_inv_4", [](auto& t, auto& p, auto& n) { return make_inv(t, p, n, 4, 640, 960); }},
      {"cc_buf_1", [](auto& t, auto& p, auto& n) { return make_buf(t, p, n, 1, {400, 600}, {640, 960}); }},
      {"cc_buf_2", [](auto& t, auto& p, auto& n) { return make_buf(t, p, n, 2, {500, 750}, {640, 960}); }},
      {"cc_buf_4", [](auto& t, auto& p, auto& n) { return make_buf(t, p, n, 4, {900, 1350}, {640, 960}); }},
      {"cc_xor2_1", [](auto& t, auto& p, auto& n) { return make_xor(t, p, n, false, {850, 1250}); }},
      {"cc_xnor2_1", [](auto& t, auto& p, auto& n) { return make_xor(t, p, n, true, {850, 1250}); }},
      {"cc_maj3_1", [](auto& t, auto& p, auto& n) { return make_maj3(t, p, n, {700, 1000}); }},
      {"cc_majn_1", [](auto& t, auto& p, auto& n) { return make_majn(t, p, n, {850, 1600, 600, 800, 300, 300}); }},
      {"cc_fa_mirror_1", [](auto& t, auto& p, auto& n) { return make_fa_mirror(t, p, n, {640, 960}); }},
      {"cc_fa_pt10r_1", [](auto& t, auto& p, auto& n) { return make_fa_pt10r(t, p, n, {640, 960}); }},
      {"cc_fa_cpl_1", [](auto& t, auto& p, auto& n) { return make_fa_cpl(t, p, n, {500, 800}, 300); }},
      {"cc_fa_mxc_1", [](auto& t, auto& p, auto& n) { return make_fa_mxc(t, p, n, {850, 1600, 600, 800, 300, 300}, {640, 960}); }},
      {"cc_fa_maj16_1", [](auto& t, auto& p, auto& n) { return make_fa_maj16(t, p, n, {850, 1600, 600, 800, 300, 300}, {640, 960}); }},
      {"cc_tiehi", [](auto& t, auto& p, auto& n) { return make_tie(t, p, n, true, {500, 500}); }},
      {"cc_tielo", [](auto& t, auto& p, auto& n) { return make_tie(t, p, n, false, {500, 500}); }},
      {"cc_tap", [](auto& t, auto& p, auto& n) { return make_tap(t, p, n); }},
      {"cc_fill_1", [](auto& t, auto& p, auto& n) { return make_fill(t, p, n, 1); }},
      {"cc_fill_2", [](auto& t, auto& p, auto& n) { return make_fill(t, p, n, 2); }},
      {"cc_fill_4", [](auto& t, auto& p, auto& n) { return make_fill(t, p, n, 4); }},
      {"cc_fill_8", [](auto& t, auto& p, auto& n) { return make_fill(t, p, n, 8); }},
  };
  return m;
}

// Drawn, but not in the library (nor in cell_names()): built by name (`cinder-gen --cell`) for the
// draft studies in char/drafts.py, which state why each one is out.
const std::vector<std::pair<std::string, Maker>>& drafts() {
  static const std::vector<std::pair<std::string, Maker>> m = {
      {"cc_fa_pt10_1", [](auto& t, auto& p, auto& n) { return make_fa_pt10(t, p, n, {640, 960}); }},
  };
  return m;
}

}  // namespace

std::vector<std::string> cell_names() {
  std::vector<std::string> v;
  for (auto& [n, f] : makers()) v.push_back(n);
  return v;
}

std::vector<std::string> draft_names() {
  std::vector<std::string> v;
  for (auto& [n, f] : drafts()) v.push_back(n);
  return v;
}

Cell build_cell(const std::string& name, const Tech& tech) {
  Template tp = Template::from(tech);
  for (auto& [n, f] : makers())
    if (n == name) return f(tech, tp, n);
  for (auto& [n, f] : drafts())
    if (n == name) return f(tech, tp, n);
  throw CellError("unknown cell '" + name + "' (known: cc_inv_1 ... cc_fill_8; see `cinder-gen --list`)");
}

static const Cell& find(const std::vector<Cell>& cells, const std::string& name) {
  for (const Cell& c : cells)
    if (c.name == name) return c;
  throw CellError("cell '" + name + "' not built");
}

Cell abutment_array(const std::vector<Cell>& cells, const Tech& tech) {
  Template tp = Template::from(tech);
  const Cell& tap = find(cells, "cc_tap");
  Cell top;
  top.name = "cc_abutment_array";
  top.klass = CellClass::Block;
  int y = 0, wmax = 0;
  for (size_t r = 0; r < cells.size(); ++r) {
    // Row r: cell r beside every cell (and itself), both sides: r,0,r,1,r,2,...
    std::vector<const Cell*> seq;
    for (const Cell& c : cells) { seq.push_back(&cells[r]); seq.push_back(&c); }
    seq.push_back(&cells[r]);
    bool mx = r % 2 == 1, my = (r / 2) % 2 == 1;
    Orient o = mx ? (my ? Orient::R180 : Orient::MX) : (my ? Orient::MY : Orient::R0);
    int x = 0, since_tap = 0;
    auto place = [&](const Cell& c) {
      int w = c.boundary.x1;
      int dx = my ? x + w : x, dy = mx ? y + tp.height : y;
      top.instances.push_back({c.name, {o, {dx, dy}}});
      x += w;
    };
    place(tap);
    for (const Cell* c : seq) {
      if (since_tap + c->boundary.x1 > tp.tap_pitch - tap.boundary.x1) { place(tap); since_tap = 0; }
      place(*c);
      since_tap += c->boundary.x1;
    }
    place(tap);
    wmax = std::max(wmax, x);
    y += tp.height;
  }
  top.boundary = {0, 0, wmax, y};
  return top;
}

Cell between_taps(const Cell& cell, const Cell& tap, const Cell& context) {
  // A cell without devices (tap, fill) has nothing for LVS to compare on its own: it is checked
  // beside an inverter whose wells it must not short and (for the tap) must tie.
  bool has_devices = cell.find("GatPoly") && !cell.find("GatPoly")->empty();
  Cell top;
  top.name = cell.name + "_tapped";
  top.klass = CellClass::Block;
  std::vector<const Cell*> row = {&tap};
  if (!has_devices) row.push_back(&context);
  row.push_back(&cell);
  row.push_back(&tap);
  int x = 0;
  for (const Cell* c : row) {
    top.instances.push_back({c->name, {Orient::R0, {x, 0}}});
    x += c->boundary.x1;
  }
  top.boundary = {0, 0, x, cell.boundary.y1};
  return top;
}

}  // namespace cc
