// A cell: named layers of geometry, labels, pins and placed instances of other cells.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom.h"

namespace cc {

struct Label {
  std::string layer;  // a technology layer name, e.g. "Metal1.text"
  std::string text;
  Point at;
};

enum class PinDir { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

struct Pin {
  std::string name;
  PinDir dir = PinDir::Input;
  PinUse use = PinUse::Signal;
  std::string layer;  // drawing layer the pin shapes lie on, e.g. "Metal1"
  std::vector<Box> shapes;  // LEF port geometry: all of the net's shapes on `layer`
  Box access;               // the drawn pin shape (Metal1.pin), a via spot on a track crossing
};

struct Instance {
  std::string cell;
  Transform trans;
};

// LEF class of a cell; decides how placers treat it.
enum class CellClass { Core, TieHigh, TieLow, Spacer, WellTap, Block };

struct Cell {
  std::string name;
  Box boundary;  // the placement box (prBoundary)
  CellClass klass = CellClass::Core;
  std::map<std::string, Region> layers;
  std::vector<Label> labels;
  std::vector<Pin> pins;
  std::vector<Instance> instances;
  // Via1 centres per net (for the damage harness: cutting a named inner node).
  std::map<std::string, std::vector<Point>> vias;

  Region& on(const std::string& layer) { return layers[layer]; }
  const Region* find(const std::string& layer) const {
    auto it = layers.find(layer);
    return it == layers.end() ? nullptr : &it->second;
  }
};

}  // namespace cc
