// DRC findings in the candidate's own coordinates. Both DRCs run on tap | candidate | tap,
// where the candidate sits one tap width to the right; a learner looks for an error in the
// cell they drew, so every position is moved back by that offset and printed in um.
#pragma once
#include <string>

#include "core/geom.hpp"

namespace wcl::labs {

// nm -> "1.235" (um, trailing zeros dropped).
std::string um(Coord nm);

// Magic's "MAGIC_DRC <cell> <n>" and "  WHY <rule> (<n>) first at x0 y0 x1 y1 (5 nm units)"
// lines, each box moved left by dx nm: "met2.1 ... (2): first at (2.05, 1.5)-(2.14, 1.55) um".
std::string magic_drc_evidence(const std::string& out, Coord dx);

// Items of a KLayout report database, one line per rule with its first item. Items reported
// in `ctx_cell` are moved left by dx nm; items in the candidate `cell` are already in its
// coordinates; items in any other cell (a tap) say so.
std::string klayout_drc_evidence(const std::string& lyrdb, const std::string& ctx_cell, const std::string& cell, Coord dx);

}  // namespace wcl::labs
