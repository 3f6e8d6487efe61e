// GDSII stream writer and reader (plain C++; boundaries, texts and unrotated/mirrored SREFs).
#pragma once
#include <string>
#include <vector>

#include "cell.h"
#include "tech.h"

namespace cc {

// Writes the cells (in the given order) as one library. Layer names map through the technology.
// Written to a temporary file and renamed, so a failed write leaves no file behind.
void write_gds(const std::string& path, const std::vector<Cell>& cells, const Tech& tech,
               const std::string& libname = "cinder_carry");

// Reads a library. Shapes whose GDS layer is not in the technology get the layer name "L/D".
std::vector<Cell> read_gds(const std::string& path, const Tech& tech);

}  // namespace cc
