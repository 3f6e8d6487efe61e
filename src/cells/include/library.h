// The cell library: every row cell by name, each built from its C++ description.
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "cell.h"
#include "tech.h"

namespace cc {

// Names of all row cells, in library order.
std::vector<std::string> cell_names();
// Names of the cells drawn but kept out of the library (no LEF, Liberty or library GDS); they
// still go through the physical checks (between taps, the abutment array, LVS, XOR).
std::vector<std::string> draft_names();
// Builds one cell; throws CellError("unknown cell ...") for a name not in the library.
Cell build_cell(const std::string& name, const Tech& tech);
// The abutment array: every cell beside every other cell, taps within the tap pitch,
// alternate rows mirrored, some rows flipped left-right. Returns the top cell (instances only).
Cell abutment_array(const std::vector<Cell>& cells, const Tech& tech);
// A cell placed between two tap cells (for checking tapless cells alone); a cell without devices
// gets `context` (an inverter) beside it, so that LVS has devices whose wells it must not disturb.
Cell between_taps(const Cell& cell, const Cell& tap, const Cell& context);

}  // namespace cc
