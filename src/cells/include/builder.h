// Drawing helpers for row cells: rails and wells from the template, transistors as gate columns,
// contact stacks, gate pads and pins. Metal1 and GatPoly are kept per net so that the builder can
// refuse a cell whose nets touch or sit closer than the spacing rules (the message names the cell).
#pragma once
#include <map>
#include <vector>
#include <string>

#include "cell.h"
#include "template.h"
#include "tech.h"

namespace cc {

class CellError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

class Builder {
 public:
  Builder(const Tech& t, const Template& tp, const std::string& name, int sites,
          CellClass k = CellClass::Core);

  const Template& tp() const { return tp_; }
  const Tech& tech() const { return t_; }
  int width() const { return c_.boundary.x1; }

  // NMOS channel under gate centre xg, width w, bottom-aligned at n_lo; PMOS top-aligned at p_hi.
  // Draws Activ over the gate and both contacted diffusions, and the gate's poly over that Activ.
  // l: gate length (nm), 0 for the technology's minimum (Gat.a). A column whose longest gate is
  // longer than Gat.a has its diffusions pitch(l) from the gate centre (Cnt.f kept); the caller
  // places them there, and both devices of the column get Activ out to them.
  void nfet(int xg, int w, const std::string& gate, int l = 0);
  void pfet(int xg, int w, const std::string& gate, int l = 0);
  // Contacted pitch (diffusion contact centre to gate centre) for a gate of length l (0: Gat.a).
  int pitch(int l) const;
  // One poly line through both rows: the NMOS and PMOS at xg share the gate.
  void gate_line(int xg, const std::string& net);
  // Contact stack on an NMOS/PMOS diffusion column at x spanning device width w. A rail net
  // (VSS/VDD) is strapped to its rail; any other net gets a Metal1 strip over the contacts.
  void ndiff(int x, int w, const std::string& net);
  void pdiff(int x, int w, const std::string& net);
  // Gate poly contact with its Metal1 pad, centred at c; poly joined to the gate net.
  void gate_pad(Point c, const std::string& net, bool wide_m1 = true);
  void poly(const std::string& net, const Box& b);
  void m1(const std::string& net, const Box& b);
  void m2(const std::string& net, const Box& b);
  // Metal1 wires of minimum width: vertical at x from y0 to y1, horizontal at y from x0 to x1.
  void m1v(const std::string& net, int x, int y0, int y1);
  void m1h(const std::string& net, int y, int x0, int x1);
  // Metal2 vertical of minimum width.
  void m2v(const std::string& net, int x, int y0, int y1);
  // Via1 at c with Metal1 and Metal2 landings (end caps along y).
  void via1(const std::string& net, Point c);
  // A Metal1 square that holds a Via1 landing, for a pin's access point.
  void spot(const std::string& net, Point c);
  void pin(const std::string& net, PinDir dir, const Box& shape);
  void activ(const Box& b) { c_.on("Activ").add(b); }
  void layer(const std::string& l, const Box& b) { c_.on(l).add(b); }
  void contacts(const Box& span, bool vertical);  // a row/column of Cont centred in span

  // Raises the NWell band's lower edge across the whole cell (a cell with other-net wells below).
  void nwell_bottom(int y);
  // Contacts along a tie that straddles the cell's lower or upper edge, on site lines only, so that
  // ties of facing cells in mirrored rows overlap exactly or not at all.
  void edge_contacts(int x0, int x1, int yc);
  // Shapes drawn so far, per net, for the router (terminals and obstacles).
  const std::map<std::string, Region>& m1_nets() const { return m1_; }
  const std::map<std::string, Region>& m2_nets() const { return m2_; }
  const Region* layer_of(const std::string& l) const { return c_.find(l); }
  const std::string& name() const { return c_.name; }
  // Checks net separation and returns the finished cell.
  Cell finish();

 private:
  void stack(int x, int y0, int y1);  // a contact column in the Activ span [y0, y1]
  void draw_channels();
  struct Channel { int xg, y0, y1, l; };  // a transistor: gate centre, Activ span, gate length
  int length(int l) const;  // l, or Gat.a for 0; refuses lengths below Gat.a or off the grid
  std::vector<Channel> channels_;
  const Tech& t_;
  Template tp_;
  Cell c_;
  std::map<std::string, Region> m1_, m2_, poly_;
};

}  // namespace cc
