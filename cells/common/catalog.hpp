// Every cell the project draws, with its generator. Tools iterate this list; nothing else
// needs to know which cells exist.
#pragma once
#include <string>
#include <vector>

#include "core/cell.hpp"

namespace wcl {

enum class CellKind { Logic, Tie, Tap, Fill, Adiabatic };
const char* kind_name(CellKind k);

struct CellEntry {
  std::string name;
  CellKind kind;
  void (*draw)(Cell&);
};

const std::vector<CellEntry>& catalog();
// The LEF CLASS of a catalog cell: CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH/TIELOW.
std::string lef_class(const CellEntry& e);
const CellEntry& catalog_entry(const std::string& name);  // throws for an unknown cell

// The signal pins of an adiabatic cell by the library's conventions: each rail X with its
// complement X_B, the discharge input DIS, and the clock-use pin (the power-clock). A cell
// without any X_B pin is single-rail (ADCL): its pins pair with an empty complement.
struct AdiabaticPinNames {
  std::vector<std::pair<std::string, std::string>> inputs, outputs;  // (true, complement or "")
  std::vector<std::string> discharge;
  std::string clock;
};
constexpr const char* kDischargePin = "DIS";
// Throws wcl::Error naming the cell for a rail without its complement or a missing clock.
AdiabaticPinNames adiabatic_pin_names(const Cell& c);

}  // namespace wcl
