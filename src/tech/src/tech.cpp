#include "tech.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace cc {

Tech Tech::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw TechError("technology file not found: " + path);
  Tech t;
  t.path_ = path;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ls(line);
    std::string kind, name;
    if (!(ls >> kind)) continue;
    auto bad = [&](const std::string& why) {
      return TechError(path + ":" + std::to_string(n) + ": " + why);
    };
    if (kind == "units") {
      std::string k;
      double v;
      while (ls >> k >> v) {
        if (k == "dbu") t.dbu_ = v;
        else if (k == "grid") t.grid_ = int(std::lround(v / t.dbu_));
        else throw bad("unknown unit '" + k + "'");
      }
    } else if (kind == "layer") {
      GdsLayer l;
      if (!(ls >> name >> l.layer >> l.datatype)) throw bad("layer needs: name gds datatype");
      t.layers_[name] = l;
    } else if (kind == "rule" || kind == "param") {
      double v;
      if (!(ls >> name >> v)) throw bad(kind + " needs: name value");
      (kind == "rule" ? t.rules_ : t.params_)[name] = v;
    } else if (kind == "corner") {
      continue;  // simulation corners: read by the benches (char/), not by the generator
    } else {
      throw bad("unknown entry '" + kind + "'");
    }
  }
  return t;
}

GdsLayer Tech::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw TechError("layer '" + name + "' missing from " + path_);
  return it->second;
}

double Tech::lookup(const std::map<std::string, double>& m, const std::string& kind,
                    const std::string& name) const {
  auto it = m.find(name);
  if (it == m.end()) throw TechError(kind + " '" + name + "' missing from " + path_);
  return it->second;
}

int Tech::to_dbu(double um) const { return int(std::lround(um / dbu_)); }
int Tech::rule(const std::string& name) const { return to_dbu(lookup(rules_, "rule", name)); }
double Tech::rule_area(const std::string& name) const { return lookup(rules_, "rule", name); }
int Tech::param(const std::string& name) const { return to_dbu(lookup(params_, "param", name)); }
double Tech::param_raw(const std::string& name) const { return lookup(params_, "param", name); }

}  // namespace cc
