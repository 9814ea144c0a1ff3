#include "lab5_mutants.hpp"

#include "lab1_mutants.hpp"

#include "cells/common/latch_buf.hpp"
#include "core/error.hpp"

namespace wcl::damage {

std::string load_outb_latch_buf(Cell& c) {
  using namespace latch_buf;
  if (c.boundary().width() != kWidth) throw Error("cell " + c.name() + ": not a " + std::to_string(kSites) + "-site lab-5 BUF");
  // Three sites, about 2 fF, where lab 1 takes four (2.5 fF): on the ECRL cell the four-site drain
  // made Magic's extresist put -14 fF on one of OUT_B's sub-nodes and ngspice then crept on
  // femtosecond steps at 6 ns for minutes. Three sites still leave -1.6 fF there (extresist splits
  // the widened drain so), but the bench runs in seconds at both corners.
  return load_edge_drain(c, col_x(kOutbEdge), 3);
}

std::string remove_n5_latch_buf(Cell& c) {
  using namespace latch_buf;
  return remove_nfet(c, "N5", col_x(kOutEdge), col_x(kGndLeft), gate_x(kOutEdge));
}

}  // namespace wcl::damage
