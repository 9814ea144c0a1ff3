// NLDM characterization of conventional (static CMOS) cells with ngspice on the extracted
// netlist: delay, transition, input capacitance, internal energy and leakage per corner.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/extract.hpp"
#include "char/liberty.hpp"

namespace wcl::charz {

struct Corner {
  std::string name;  // model section of combined/sky130.lib.spice, and the Liberty corner
  double temp_c, vdd;
};
const std::vector<Corner>& nldm_corners();          // tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V
const Corner& nldm_corner(const std::string& name);  // throws for an unknown corner

// Table indexes: input transition (ns, 20-80 %) x output load (pF).
struct Grid {
  std::vector<double> slew_ns, load_pf;
};
Grid kit_grid();  // 5 x 5 on the span of sky130_fd_sc_hd's drive-1 tables (see nldm.cpp)

struct PgPin {
  std::string name, type;  // primary_power | primary_ground | nwell | pwell
};

// A cell as the bench sees it: netlist, signal pins and rails (rails: *_power/nwell at vdd).
struct CellPins {
  std::string cell, netlist;
  std::vector<std::string> inputs, outputs;
  std::vector<PgPin> pg;
};

enum class TableKind { CellRise, CellFall, RiseTransition, FallTransition, RisePower, FallPower };
const char* table_name(TableKind t);               // the Liberty group name, e.g. "cell_rise"
TableKind table_kind(const std::string& name);     // throws for an unknown name

struct Point {
  int i = 0, j = 0;  // slew index, load index
};

// One table point of the single arc: all values per output edge (rise = output rising).
struct PointResult {
  double cell_rise = 0, cell_fall = 0, rise_transition = 0, fall_transition = 0;  // ns
  double rise_energy = 0, fall_energy = 0;  // pJ, supply energy minus 1/2 C_load V^2
  double cin_rise = 0, cin_fall = 0;        // pF, input charge / vdd on the input's rise, fall
};
double table_value(const PointResult& r, TableKind t);

struct StaticState {
  std::string when;                    // Liberty condition ("A", "!A"), "" with no inputs
  double leakage_nw = 0;               // from every source at vdd (rails and input)
  std::map<std::string, double> out_v;  // output pin -> settled volts
};

struct CellChar {
  std::string cell, corner;
  bool has_arc = false;
  bool inverting = false;
  std::vector<std::vector<PointResult>> points;  // [slew][load], when has_arc
  std::vector<StaticState> states;              // one per input state
  std::map<std::string, std::string> function;   // output pin -> "!A", "A", "1", "0"
  double seconds = 0;                             // ngspice wall time
};

// A single-input cell: all table points and both input states in one ngspice session in
// workdir. When it fails, points are re-simulated alone and the wcl::Error names cell, arc and
// table point.
CellChar characterize_cell(const CellPins& c, const Corner& k, const Grid& g, const std::string& workdir);

// Cells without timing (tie, tap, fill): leakage and output function, all in one session.
// A cell whose netlist holds only capacitors has no DC path: leakage 0, not simulated.
std::vector<CellChar> characterize_static(const std::vector<CellPins>& cells, const Corner& k,
                                          const std::string& workdir);

// One table point of the cell's arc, simulated alone (for --verify).
PointResult simulate_point(const CellPins& c, const Corner& k, const Grid& g, Point p, const std::string& workdir);

// The Liberty cell of a characterization; area in um^2.
lib::Cell liberty_cell(const CellChar& r, const CellPins& c, double area_um2, bool dont_use);


}  // namespace wcl::charz
