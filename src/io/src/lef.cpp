#include "lef.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace cc {

std::string lef_site_name() { return "cc_site"; }

namespace {

std::string um(const Tech& t, int v) {
  std::ostringstream s;
  double x = v * t.dbu();
  s << std::fixed << std::setprecision(3) << x;
  std::string r = s.str();
  while (r.back() == '0') r.pop_back();
  if (r.back() == '.') r.pop_back();
  return r == "-0" ? "0" : r;
}

std::string rect(const Tech& t, const Box& b) {
  return "RECT " + um(t, b.x0) + " " + um(t, b.y0) + " " + um(t, b.x1) + " " + um(t, b.y1) + " ;";
}

const char* klass(CellClass k) {
  switch (k) {
    case CellClass::Spacer: return "CORE SPACER";
    case CellClass::WellTap: return "CORE WELLTAP";
    case CellClass::Block: return "BLOCK";
    default: return "CORE";  // tie cells are plain CORE, as the kit's
  }
}

const char* dir(PinDir d) {
  return d == PinDir::Input ? "INPUT" : d == PinDir::Output ? "OUTPUT" : "INOUT";
}

const char* use(PinUse u) { return u == PinUse::Power ? "POWER" : u == PinUse::Ground ? "GROUND" : "SIGNAL"; }

}  // namespace

void write_lef(const std::string& path, const std::vector<Cell>& cells, const Tech& t) {
  if (cells.empty()) throw std::runtime_error("write_lef: no cells for " + path);
  std::ostringstream o;
  int site = t.param("site_width"), h = cells.front().boundary.y1;
  o << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  o << "SITE " << lef_site_name() << "\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE " << um(t, site) << " BY "
    << um(t, h) << " ;\nEND " << lef_site_name() << "\n\n";
  for (const Cell& c : cells) {
    o << "MACRO " << c.name << "\n  CLASS " << klass(c.klass) << " ;\n  ORIGIN 0 0 ;\n  FOREIGN " << c.name
      << " 0 0 ;\n  SIZE " << um(t, c.boundary.x1) << " BY " << um(t, c.boundary.y1)
      << " ;\n  SYMMETRY X Y ;\n  SITE " << lef_site_name() << " ;\n";
    Region pins;
    for (const Pin& p : c.pins) {
      o << "  PIN " << p.name << "\n    DIRECTION " << dir(p.dir) << " ;\n    USE " << use(p.use) << " ;\n";
      if (p.use != PinUse::Signal) o << "    SHAPE ABUTMENT ;\n";
      o << "    PORT\n      LAYER " << p.layer << " ;\n";
      for (const Box& b : p.shapes) {
        o << "        " << rect(t, b) << "\n";
        pins.add(b);
      }
      o << "    END\n  END " << p.name << "\n";
    }
    const Region* m1 = c.find("Metal1");
    const Region* m2 = c.find("Metal2");
    Region obs1 = m1 ? *m1 - pins : Region(), obs2 = m2 ? *m2 : Region();
    if (!obs1.empty() || !obs2.empty()) {
      o << "  OBS\n";
      for (auto& [name, obs] : {std::pair<const char*, Region&>{"Metal1", obs1}, {"Metal2", obs2}}) {
        if (obs.empty()) continue;
        o << "    LAYER " << name << " ;\n";
        for (const Box& b : obs.boxes()) o << "      " << rect(t, b) << "\n";
      }
      o << "  END\n";
    }
    o << "END " << c.name << "\n\n";
  }
  o << "END LIBRARY\n";
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    if (!(f << o.str())) throw std::runtime_error("cannot write " + tmp);
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) throw std::runtime_error("cannot rename " + tmp);
}

}  // namespace cc
