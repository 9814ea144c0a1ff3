#include "cells/common/catalog.hpp"

#include <algorithm>

#include "core/error.hpp"

namespace wcl {

void draw_inv_1(Cell&);
void draw_buf_1(Cell&);
void draw_tieh_1(Cell&);
void draw_tiel_1(Cell&);
void draw_tap_1(Cell&);
void draw_fill_1(Cell&);
void draw_fill_2(Cell&);
void draw_fill_4(Cell&);
void draw_fill_8(Cell&);
void draw_wcs_buf_1(Cell&);
void draw_eespfal_and2_1(Cell&);
void draw_spgal_and2_1(Cell&);
void draw_wcs_and2_1(Cell&);
void draw_wcs_or2_1(Cell&);
void draw_wcs_xor2_1(Cell&);
void draw_ecrl_buf_1(Cell&);
void draw_2n2n2p_buf_1(Cell&);
void draw_adcl_nand2_1(Cell&);

const char* kind_name(CellKind k) {
  switch (k) {
    case CellKind::Logic: return "logic";
    case CellKind::Tie: return "tie";
    case CellKind::Tap: return "tap";
    case CellKind::Fill: return "fill";
    case CellKind::Adiabatic: return "adiabatic";
  }
  return "?";
}

const std::vector<CellEntry>& catalog() {
  static const std::vector<CellEntry> cells = {
      {"wcl__inv_1", CellKind::Logic, draw_inv_1},   {"wcl__buf_1", CellKind::Logic, draw_buf_1},
      {"wcl__tieh_1", CellKind::Tie, draw_tieh_1},   {"wcl__tiel_1", CellKind::Tie, draw_tiel_1},
      {"wcl__tap_1", CellKind::Tap, draw_tap_1},     {"wcl__fill_1", CellKind::Fill, draw_fill_1},
      {"wcl__fill_2", CellKind::Fill, draw_fill_2},  {"wcl__fill_4", CellKind::Fill, draw_fill_4},
      {"wcl__fill_8", CellKind::Fill, draw_fill_8},
      {"wcl__wcs_buf_1", CellKind::Adiabatic, draw_wcs_buf_1},
      {"wcl__eespfal_and2_1", CellKind::Adiabatic, draw_eespfal_and2_1},
      {"wcl__spgal_and2_1", CellKind::Adiabatic, draw_spgal_and2_1},
      {"wcl__wcs_and2_1", CellKind::Adiabatic, draw_wcs_and2_1},
      {"wcl__wcs_or2_1", CellKind::Adiabatic, draw_wcs_or2_1},
      {"wcl__wcs_xor2_1", CellKind::Adiabatic, draw_wcs_xor2_1},
      {"wcl__ecrl_buf_1", CellKind::Adiabatic, draw_ecrl_buf_1},
      {"wcl__2n2n2p_buf_1", CellKind::Adiabatic, draw_2n2n2p_buf_1},
      {"wcl__adcl_nand2_1", CellKind::Adiabatic, draw_adcl_nand2_1},
  };
  return cells;
}

std::string lef_class(const CellEntry& e) {
  switch (e.kind) {
    case CellKind::Tap: return "CORE WELLTAP";
    case CellKind::Fill: return "CORE SPACER";
    case CellKind::Tie: return e.name.find("tieh") != std::string::npos ? "CORE TIEHIGH" : "CORE TIELOW";
    default: return "CORE";
  }
}

AdiabaticPinNames adiabatic_pin_names(const Cell& c) {
  AdiabaticPinNames p;
  std::vector<std::string> ins, outs;
  for (const Label& l : c.labels()) {
    if (!l.is_port() || l.use == PinUse::Power || l.use == PinUse::Ground) continue;
    if (l.use == PinUse::Clock) p.clock = l.text;
    else if (l.text == kDischargePin) p.discharge.push_back(l.text);
    else (l.dir == PinDir::Output ? outs : ins).push_back(l.text);
  }
  // A cell with no complement pin at all is single-rail (ADCL): each pin pairs with "".
  bool dual = false;
  for (const auto* pins : {&ins, &outs})
    for (const std::string& x : *pins) dual = dual || (x.size() > 2 && x.compare(x.size() - 2, 2, "_B") == 0);
  auto pair_up = [&](const std::vector<std::string>& pins) {
    std::vector<std::pair<std::string, std::string>> out;
    for (const std::string& x : pins) {
      if (!dual) {
        out.push_back({x, ""});
        continue;
      }
      if (x.size() > 2 && x.compare(x.size() - 2, 2, "_B") == 0) continue;
      if (std::find(pins.begin(), pins.end(), x + "_B") == pins.end())
        throw Error("cell " + c.name() + ": rail " + x + " has no complement " + x + "_B");
      out.push_back({x, x + "_B"});
    }
    return out;
  };
  p.inputs = pair_up(ins);
  p.outputs = pair_up(outs);
  if (p.clock.empty()) throw Error("cell " + c.name() + ": no power-clock (clock-use) pin");
  return p;
}

const CellEntry& catalog_entry(const std::string& name) {
  for (const CellEntry& e : catalog())
    if (e.name == name) return e;
  throw Error("unknown cell '" + name + "'");
}

}  // namespace wcl
