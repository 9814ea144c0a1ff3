#include "lab6_mutants.hpp"

#include "cells/common/adiabatic.hpp"
#include "cells/wcl__adcl_nand2_1/plan.hpp"
#include "core/error.hpp"
#include "tech/rules.hpp"

namespace wcl::damage {
namespace {

void check_reference(const Cell& c) {
  if (c.boundary().width() != adcl::kSites * tmpl::kSiteWidth)
    throw Error("cell " + c.name() + ": not the " + std::to_string(adcl::kSites) + "-site ADCL NAND2");
}

}  // namespace

std::string swap_a_y_adcl(Cell& c) {
  check_reference(c);
  int swapped = 0;
  for (Label& l : c.labels()) {
    if (l.text == "A") l.text = "Y", ++swapped;
    else if (l.text == "Y") l.text = "A", ++swapped;
  }
  if (swapped != 2) throw Error("cell " + c.name() + ": expected one A and one Y label");
  return "pin labels A and Y exchanged";
}

std::string remove_nb_adcl(Cell& c) {
  using namespace adiabatic;
  check_reference(c);
  // Keep poly.7's diffusion past A's gate on node x, and NS's contact enclosure.
  const Coord half = rule::kFetMinL / 2, gb = adcl::gate_x(adcl::kGB);
  const Coord x0 = adcl::gate_x(adcl::kGA) + half + rule::kDiffBeyondGate, x1 = adcl::col_x(adcl::kNs) - kDiffPastContact;
  c.remove(Layer::DiffDrawing, Region(Box{x0, kNdiff0, x1, kNdiff1}));
  // B's stripe stays from one poly-to-diffusion space above the strip up to its pad.
  c.remove(Layer::PolyDrawing, Region(Box{gb - half, 0, gb + half, kNdiff1 + rule::kPolyToDiff}));
  return "NB removed: diffusion cut " + um(x0) + ".." + um(x1) + " um, B's gate pulled back";
}

std::string remove_last_d2_adcl(Cell& c) {
  using namespace adiabatic;
  check_reference(c);
  // Gate 6 lies between PC's column 6 and NS's end column 7. The cut leaves column 7's contact on
  // an island of its own (difftap.3: 270 nm from column 6's diffusion) and the diffusion past
  // gate 5 that poly.7 asks.
  const Coord half = rule::kFetMinL / 2, g = adcl::gate_x(adcl::kGates - 1);
  const Coord x0 = adcl::col_x(adcl::kPcEnd) + kDiffPastContact, x1 = adcl::col_x(adcl::kNsEnd) - kDiffPastContact;
  c.remove(Layer::DiffDrawing, Region(Box{x0, kNdiff0, x1, kNdiff1}));
  c.remove(Layer::PolyDrawing, Region(Box{g - half, 0, g + half, kNdiff1 + rule::kPolyToDiff}));
  return "D2's fourth nfet removed: diffusion cut " + um(x0) + ".." + um(x1) + " um, its gate pulled back";
}

}  // namespace wcl::damage
