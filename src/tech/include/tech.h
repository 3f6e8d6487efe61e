// The technology as data: layer numbers, rule values and template parameters, read from one file
// (tech/sg13g2.tech). Values are returned in database units; a missing name is an error naming it.
#pragma once
#include <map>
#include <stdexcept>
#include <string>

namespace cc {

struct GdsLayer {
  int layer = 0, datatype = 0;
};

class TechError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

class Tech {
 public:
  static Tech load(const std::string& path);
  const std::string& path() const { return path_; }
  double dbu() const { return dbu_; }          // um per database unit
  int grid() const { return grid_; }           // manufacturing grid in dbu
  GdsLayer layer(const std::string& name) const;
  bool has_layer(const std::string& name) const { return layers_.count(name) != 0; }
  int rule(const std::string& name) const;      // dbu (um2 rules: use rule_area)
  double rule_area(const std::string& name) const;  // um2 as written
  int param(const std::string& name) const;     // dbu
  double param_raw(const std::string& name) const;
  int to_dbu(double um) const;
  const std::map<std::string, GdsLayer>& layers() const { return layers_; }

 private:
  double lookup(const std::map<std::string, double>& m, const std::string& kind,
                const std::string& name) const;
  std::string path_;
  double dbu_ = 0.001;
  int grid_ = 5;
  std::map<std::string, GdsLayer> layers_;
  std::map<std::string, double> rules_, params_;
};

}  // namespace cc
