// Template invariants of a candidate layout, judged from its .mag and its extracted devices.
#pragma once
#include <string>

#include "core/mag_reader.hpp"
#include "labs/spec.hpp"
#include "labs/verdict.hpp"

namespace wcl::labs {

// Height, whole sites, a flat cell, exactly the spec's pins, signal pins holding an mcon at a
// li1 track intersection, the power-clock pin on its track, and only standard-cell device
// types (which Magic marks with areaid.sc 81/4).
Verdict check_template(const MagCell& m, const LabSpec& s);

// Every signal and clock pin takes the kit's li1-to-met1 via somewhere on its li1 with met1
// spacing to the cell's other nets: else a router stops with DRT-0073 and the cell cannot be
// used in a block, however clean it is alone.
Verdict check_pin_access(const MagCell& m, const LabSpec& s);

// Device models and sizes in an extracted netlist: only sky130_fd_pr__nfet_01v8 and
// pfet_01v8, W >= 0.42 um, L >= 0.15 um.
Verdict check_devices(const std::string& netlist_path);

int width_sites(const MagCell& m);

}  // namespace wcl::labs
