// Cell descriptions (internal to the library): one function per cell family.
#pragma once
#include <string>

#include "builder.h"
#include "cell.h"
#include "template.h"
#include "tech.h"

namespace cc {

struct Size { int wn, wp; };
// MAJ-not sizes (nm): capacitor gate W x L, sense inverter, reset NMOS.
struct MajnSize { int cap_w, cap_l, inv_wn, inv_wp, rst_w; };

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
Cell make_tie(const Tech& t, const Template& tp, const std::string& name, bool high, Size s);
Cell make_tap(const Tech& t, const Template& tp, const std::string& name);
Cell make_fill(const Tech& t, const Template& tp, const std::string& name, int sites);

}  // namespace cc
