// LEF writer: our SITE and one MACRO per cell (pins with the layout's Metal1 shapes, OBS for the rest).
#pragma once
#include <string>
#include <vector>

#include "cell.h"
#include "tech.h"

namespace cc {

std::string lef_site_name();
// Writes (via a temporary file) the site and the macros of `cells`.
void write_lef(const std::string& path, const std::vector<Cell>& cells, const Tech& tech);

}  // namespace cc
