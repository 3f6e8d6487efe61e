// Cell descriptions (internal to the library): one function per cell family.
#pragma once
#include <string>

#include "builder.h"
#include "cell.h"
#include "template.h"
#include "tech.h"

namespace cc {

struct Size { int wn, wp; };
// MAJ-not sizes (nm): capacitor gate W x L, sense inverter widths, reset NMOS width, and the sense
// inverter's gate lengths (0: the technology's minimum, Gat.a).
struct MajnSize { int cap_w, cap_l, inv_wn, inv_wp, rst_w, inv_ln = 0, inv_lp = 0; };
// The MAJ-not's capacitor block (three capacitor islands in a P+ guard ring, the X bar over their
// gate pads), positions relative to the block's left edge; derived by majn_caps (majn.cpp).
struct MajnCaps {
  MajnSize z;
  int isl_y0, isl_y1, cap_y0, cap_y1, s_x, g_x, d_x, act_x1, tie_x0, tie_x1, isl_w, pad_y, poly_top;
  int ring_x0, ring_x1, ring_y0, ring_y1, isl0, pitch, well_lo, bar_y;
};
MajnCaps majn_caps(const Tech& t, const Template& tp, const MajnSize& z);
// Draws the block at x offset x0 (inputs named as given; pins on the input bars if `pins`).
void draw_majn_caps(Builder& b, const MajnCaps& g, int x0, const std::string (&inputs)[3], bool pins);
// The P+ tie along the cell's lower edge, the full width (the guard ring's bottom side).
void draw_edge_tie(Builder& b);

Cell make_inv(const Tech& t, const Template& tp, const std::string& name, int fingers, int wn, int wp);
Cell make_buf(const Tech& t, const Template& tp, const std::string& name, int fingers, Size in, Size out);
Cell make_xor(const Tech& t, const Template& tp, const std::string& name, bool xnor, Size s);
Cell make_maj3(const Tech& t, const Template& tp, const std::string& name, Size s);
Cell make_majn(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z);
Cell make_fa_mirror(const Tech& t, const Template& tp, const std::string& name, Size s);
Cell make_fa_cpl(const Tech& t, const Template& tp, const std::string& name, Size s, int feeble);
Cell make_fa_pt10(const Tech& t, const Template& tp, const std::string& name, Size s);
Cell make_fa_pt10r(const Tech& t, const Template& tp, const std::string& name, Size s);
Cell make_fa_mxc(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, Size s);
Cell make_fa_maj16(const Tech& t, const Template& tp, const std::string& name, const MajnSize& z, Size s);
Cell make_tie(const Tech& t, const Template& tp, const std::string& name, bool high, Size s);
Cell make_tap(const Tech& t, const Template& tp, const std::string& name);
Cell make_fill(const Tech& t, const Template& tp, const std::string& name, int sites);

}  // namespace cc
