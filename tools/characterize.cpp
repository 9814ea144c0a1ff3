// Liberty characterization of every cell (NLDM tables for the conventional cells, the lab
// bench's data for the adiabatic ones), a re-simulation check, and a comparison of two
// Liberty files.
//   characterize --cells DIR --work DIR --corner tt|ss|ff [--corner ..] [--cell NAME ..] --out DIR
//                [--cell-dirs] [--merged FILE] [--jobs N]
//       writes <out>/<cell>__<corner>.lib (one library per cell; with --cell-dirs in
//       <out>/<cell>/, as committed under cells/) and, with --merged, one library of every
//       cell of the corner (only with a single --corner).
//   characterize --verify LIB --cells DIR --work DIR [--seed N] [--cell NAME] [--arc TABLE]
//                [--point I,J]
//       re-simulates one table point (random unless given, seed 1 unless --seed names another);
//       exit 0 within 10 %, 1 beyond,
//       2 on errors.
//   characterize --specify LIB --verilog FILE [--check]
//       writes the specify block of FILE from the Liberty cell in LIB (timing middle points);
//       with --check only compares: exit 1 when FILE's block differs.
//   characterize --compare COMMITTED REGENERATED [--rel R]
//       exit 0 when equal within R (default 1e-6) plus the printing rounding, 1 otherwise.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <random>
#include <sstream>
#include <thread>

#include "cells/common/catalog.hpp"
#include "char/adiabatic_liberty.hpp"
#include "char/liberty.hpp"
#include "char/nldm.hpp"
#include "char/specify.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/process.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;
using namespace wcl;
using namespace wcl::charz;

namespace {

constexpr double kVerifyTolerance = 0.10;  // relative: --verify passes a table value within 10 % of a fresh run
// --verify's random choice repeats run to run unless --seed names another seed.
constexpr unsigned long kDefaultSeed = 1;

struct Options {
  std::string cells, work, out, merged, verify, arc, point, specify, verilog;
  unsigned long seed = kDefaultSeed;
  bool check = false;
  bool cell_dirs = false;  // <out>/<cell>/<cell>__<corner>.lib, as committed under cells/
  std::vector<std::string> corners, names, compare;
  double rel = 1e-6;
  int jobs = 0;
};

const cli::Usage kUsage{
    "characterize",
    "usage: characterize --cells DIR --work DIR --corner tt|ss|ff [--corner ..] [--cell NAME ..] --out DIR\n"
    "                    [--cell-dirs] [--merged FILE] [--jobs N]\n"
    "       characterize --verify LIB --cells DIR --work DIR [--seed N] [--cell NAME] [--arc TABLE] [--point I,J]\n"
    "       characterize --specify LIB --verilog FILE [--check]\n"
    "       characterize --compare COMMITTED REGENERATED [--rel R]",
    "Liberty characterization of the catalog cells on Magic's extraction with ngspice.\n"
    "characterization (the default mode):\n"
    "  --cells DIR       gen_cells output (required)\n"
    "  --work DIR        extraction and ngspice run folders (required)\n"
    "  --corner K        tt, ss or ff (required, repeatable)\n"
    "  --cell NAME       only this cell (repeatable; default every characterized cell)\n"
    "  --out DIR         writes DIR/<cell>__<corner>.lib (required)\n"
    "  --cell-dirs       ... as DIR/<cell>/<cell>__<corner>.lib, as committed under cells/\n"
    "  --merged FILE     also one library of every cell (a single --corner only)\n"
    "  --jobs N          ngspice sessions side by side (default: the cores, at most 8)\n"
    "--verify LIB: re-simulates one table point of LIB (random unless given, from a fixed seed)\n"
    "  --cells DIR, --work DIR (required), --seed N (default 1), --cell NAME, --arc TABLE, --point I,J\n"
    "--specify LIB --verilog FILE: writes FILE's specify block from LIB's cell\n"
    "  --check           only compare: FILE's block must already match\n"
    "--compare COMMITTED REGENERATED: two Liberty files equal within --rel R (default 1e-6)\n"
    "  -h, --help        this text; nothing is run or written\n"
    "exit status:\n"
    "  0  written; --verify within 10 %; --specify --check matches; --compare equal\n"
    "  1  --verify beyond 10 %; --specify --check differs; --compare finds differences\n"
    "  2  bad usage, or an error (a failed extraction or ngspice session, an unreadable file)\n"};

[[noreturn]] void usage(const std::string& why) { cli::fail(kUsage, why); }

// Bad usage naming every required option the mode was not given.
void require(const std::string& mode, std::initializer_list<std::pair<const char*, bool>> given) {
  std::string missing;
  for (const auto& [name, ok] : given)
    if (!ok) missing += (missing.empty() ? "" : ", ") + std::string(name);
  if (!missing.empty()) usage(mode + ": missing " + missing);
}

Options parse(int argc, char** argv) {
  Options o;
  cli::Args args(kUsage, argc, argv);
  while (args.next()) {
    const std::string& a = args.arg();
    auto val = [&] { return args.value(); };
    auto number = [&](auto convert) {
      const std::string v = val();
      try {
        size_t end = 0;
        const auto x = convert(v, &end);
        if (end == v.size()) return x;
      } catch (const std::exception&) {
      }
      args.fail("option " + a + ": '" + v + "' is not a number");
    };
    if (a == "--cells") o.cells = val();
    else if (a == "--work") o.work = val();
    else if (a == "--out") o.out = val();
    else if (a == "--merged") o.merged = val();
    else if (a == "--corner") o.corners.push_back(val());
    else if (a == "--cell") o.names.push_back(val());
    else if (a == "--jobs") o.jobs = number([](const std::string& v, size_t* e) { return std::stoi(v, e); });
    else if (a == "--cell-dirs") o.cell_dirs = true;
    else if (a == "--verify") o.verify = val();
    else if (a == "--seed") o.seed = number([](const std::string& v, size_t* e) { return std::stoul(v, e); });
    else if (a == "--arc") o.arc = val();
    else if (a == "--point") o.point = val();
    else if (a == "--rel") o.rel = number([](const std::string& v, size_t* e) { return std::stod(v, e); });
    else if (a == "--specify") o.specify = val();
    else if (a == "--verilog") o.verilog = val();
    else if (a == "--check") o.check = true;
    else if (a == "--compare") {
      o.compare.push_back(val());
      o.compare.push_back(val());
    } else args.unknown();
  }
  return o;
}

bool conventional(CellKind k) { return k == CellKind::Logic || k == CellKind::Tie || k == CellKind::Tap || k == CellKind::Fill; }
bool characterized(CellKind k) { return conventional(k) || k == CellKind::Adiabatic; }

// Width of each cell in the manifest gen_cells wrote beside the layouts.
std::map<std::string, long> manifest_widths(const std::string& cells_dir) {
  const std::string path = cells_dir + "/manifest.tsv";
  std::istringstream in(read_file(path));
  std::map<std::string, long> w;
  std::string line;
  if (!std::getline(in, line)) throw Error("cannot read " + path + " (run gen_cells first)");
  while (std::getline(in, line)) {
    std::istringstream t(line);
    std::string top, kind, sites;
    long width;
    if (t >> top >> kind >> sites >> width) w[top] = width;
  }
  return w;
}

struct Target {
  CellPins pins;
  double area_um2 = 0;
  bool dont_use = false;
  bool adiabatic = false;
  AdiabaticPins rails;  // adiabatic cells: dual-rail pairs (X, X_B) and the power-clock
};

// Pins and area from the cell's own generator; the layout on disk must have its width.
Target target(const std::string& name, const std::map<std::string, long>& widths) {
  const CellEntry& e = catalog_entry(name);
  if (!characterized(e.kind)) throw Error("cell " + name + " is " + kind_name(e.kind) + ", which has no characterization");
  Cell c(name);
  e.draw(c);
  auto it = widths.find(name);
  if (it == widths.end()) throw Error("cell " + name + " is not in the layouts' manifest");
  if (it->second != c.boundary().width())
    throw Error("cell " + name + ": layout is " + std::to_string(it->second) + " nm wide, the generator draws " +
                std::to_string(c.boundary().width()) + " nm (regenerate the layouts)");
  Target t;
  t.pins.cell = name;
  t.area_um2 = c.boundary().width() * 1e-3 * c.boundary().height() * 1e-3;
  // Tap and fill cells are placed by the flow, never picked by synthesis.
  t.dont_use = e.kind == CellKind::Tap || e.kind == CellKind::Fill;
  for (const Label& l : c.labels()) {
    if (!l.is_port()) continue;
    if (l.use == PinUse::Clock) {
      continue;  // the power-clock: see adiabatic_pin_names below
    } else if (l.use == PinUse::Power || l.use == PinUse::Ground) {
      const std::string type = l.layer == Layer::NwellDrawing ? "nwell"
                               : (l.layer == Layer::PwellLabel || l.layer == Layer::PwellPin) ? "pwell"
                               : l.use == PinUse::Power ? "primary_power" : "primary_ground";
      t.pins.pg.push_back({l.text, type});
    } else if (l.dir == PinDir::Input) {
      t.pins.inputs.push_back(l.text);
    } else if (l.dir == PinDir::Output) {
      t.pins.outputs.push_back(l.text);
    } else {
      throw Error("cell " + name + ": inout signal pin " + l.text + " has no characterization");
    }
  }
  // Liberty order: power, ground, then the wells.
  auto rank = [](const PgPin& p) {
    return p.type == "primary_power" ? 0 : p.type == "primary_ground" ? 1 : p.type == "nwell" ? 2 : 3;
  };
  std::stable_sort(t.pins.pg.begin(), t.pins.pg.end(), [&](const PgPin& a, const PgPin& b) { return rank(a) < rank(b); });
  if (e.kind == CellKind::Adiabatic) {
    t.adiabatic = true;
    const AdiabaticPinNames n = adiabatic_pin_names(c);
    for (const auto& [x, xb] : n.inputs) t.rails.inputs.push_back({x, xb});
    for (const auto& [x, xb] : n.outputs) t.rails.outputs.push_back({x, xb});
    t.rails.discharge = n.discharge;
    t.rails.pc = n.clock;
    for (const PgPin& g : t.pins.pg) t.rails.pg.push_back({g.name, g.type});
  }
  return t;
}

std::string extraction_script() { return std::string(WCL_SOURCE_DIR) + "/checks/extract.tcl"; }

std::string oc_name(const Corner& k) {
  char b[64];
  const int mv = int(std::lround(k.vdd * 100));
  // The kit's names: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (n for a temperature below zero).
  const int t = int(std::lround(k.temp_c));
  if (t < 0) std::snprintf(b, sizeof b, "%s_n%dC_%dv%02d", k.name.c_str(), -t, mv / 100, mv % 100);
  else std::snprintf(b, sizeof b, "%s_%03dC_%dv%02d", k.name.c_str(), t, mv / 100, mv % 100);
  return b;
}

lib::Library library(const std::string& name, const Corner& k, const Grid& g) {
  lib::Library l;
  l.name = name;
  l.operating_conditions = oc_name(k);
  l.voltage = k.vdd;
  l.temperature = k.temp_c;
  l.index_1 = g.slew_ns;
  l.index_2 = g.load_pf;
  l.notes = {
      "Characterized by tools/characterize.cpp (char/nldm.cpp) with ngspice on Magic's extraction",
      "of our own layouts; models: sky130A combined/sky130.lib.spice section " + k.name + ", " +
          lib::fmt_num(k.temp_c) + " C, " + lib::fmt_num(k.vdd) + " V.",
      "Delays 50 % input to 50 % output; transitions 20-80 % of the supply, not scaled",
      "(slew_derate_from_library 1); the input transition index is the 20-80 % time of a linear ramp.",
      "Internal power (pJ per output edge): energy from VPWR and VPB over the edge's 20 ns window",
      "minus 1/2 C_load V^2; the window's leakage (< 1e-4 pJ) is not subtracted.",
      "Input capacitance: input charge / V over one edge at the middle table point (Miller included).",
      "Leakage (nW) per input state at the DC operating point, from every source at the supply",
      "(rails and input), gmin 1e-18 S, a current below abstol (1e-15 A) read as 0;",
      "cell_leakage_power is the mean over the states. A cell whose",
      "extracted netlist holds only capacitors (tap, fill) has no DC path: leakage 0, not simulated.",
      "Numbers: 6 significant digits (%.6g).",
  };
  return l;
}

// The lab bench for an adiabatic cell at a library corner: its supply and temperature,
// 10 MHz and 10 fF per rail as in the labs.
BenchSpec adiabatic_bench(const Target& t, const Corner& k) {
  BenchSpec b;
  b.netlist = t.pins.netlist;
  b.subckt = t.pins.cell;
  b.inputs = t.rails.inputs;
  b.outputs = t.rails.outputs;
  b.pc = t.rails.pc;
  b.discharge = t.rails.discharge;
  for (const PgPin& g : t.pins.pg) b.dc[g.name] = (g.type == "primary_power" || g.type == "nwell") ? k.vdd : 0.0;
  b.vdd = k.vdd;
  b.corner = k.name;
  b.temp_c = k.temp_c;
  single_rail_drive(b);
  return b;
}

// ---- characterization run ----

int run_characterize(const Options& o) {
  require("characterization", {{"--cells", !o.cells.empty()}, {"--work", !o.work.empty()},
                                {"--corner", !o.corners.empty()}, {"--out", !o.out.empty()}});
  if (!o.merged.empty() && o.corners.size() != 1) usage("--merged needs exactly one --corner");
  std::vector<Corner> corners;
  for (const std::string& c : o.corners) corners.push_back(nldm_corner(c));
  std::vector<std::string> names = o.names;
  if (names.empty())
    for (const CellEntry& e : catalog())
      if (characterized(e.kind)) names.push_back(e.name);
  const auto widths = manifest_widths(o.cells);
  std::vector<Target> targets;
  for (const std::string& n : names) targets.push_back(target(n, widths));
  const Grid g = kit_grid();
  const auto t_start = std::chrono::steady_clock::now();
  auto since = [&] { return std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count(); };

  std::map<std::string, AdiabaticChar> adiabatic_data;  // cell/corner -> its characterization
  std::mutex mu;
  auto say = [&](const std::string& s) {
    std::lock_guard<std::mutex> lock(mu);
    std::cout << s << std::endl;
  };
  // Extraction, one Magic per cell side by side, each in a folder of its own.
  std::map<std::string, std::string> modes;
  {
    std::vector<std::string> mode(targets.size()), error(targets.size());
    std::vector<std::thread> ext;
    for (size_t i = 0; i < targets.size(); ++i)
      ext.emplace_back([&, i] {
        Target& t = targets[i];
        try {
          t.pins.netlist = extract_netlist(t.pins.cell, o.cells + "/mag", extraction_script(),
                                           o.work + "/extract/" + t.pins.cell, &mode[i]);
        } catch (const Error& e) {
          error[i] = e.what();
        }
      });
    for (std::thread& t : ext) t.join();
    for (size_t i = 0; i < targets.size(); ++i) {
      if (!error[i].empty()) throw Error(error[i]);
      modes[targets[i].pins.cell] = mode[i];
      say("characterize: extracted " + targets[i].pins.cell + " (" + (mode[i] == "rcx" ? "R+C, extresist" : "C only") + ")");
    }
  }

  // Sessions, several at a time: one per timing cell and corner, one per corner for all
  // cells without timing; the long timing decks first.
  struct Job {
    std::vector<const Target*> t;  // one timing cell, or every static cell
    Corner k;
    std::vector<lib::Cell> cells;
    std::string error;
  };
  std::vector<Job> jobs;
  for (const Corner& k : corners)
    for (const Target& t : targets)
      if (t.adiabatic) jobs.push_back({{&t}, k, {}, ""});
  for (const Corner& k : corners)
    for (const Target& t : targets)
      if (!t.adiabatic && !t.pins.inputs.empty()) jobs.push_back({{&t}, k, {}, ""});
  for (const Corner& k : corners) {
    Job j{{}, k, {}, ""};
    for (const Target& t : targets)
      if (!t.adiabatic && t.pins.inputs.empty()) j.t.push_back(&t);
    if (!j.t.empty()) jobs.push_back(j);
  }
  const unsigned n_threads =
      o.jobs > 0 ? unsigned(o.jobs) : std::max(1u, std::min(8u, std::thread::hardware_concurrency()));
  size_t next = 0;
  std::vector<std::thread> pool;
  for (unsigned w = 0; w < std::min<size_t>(n_threads, jobs.size()); ++w)
    pool.emplace_back([&] {
      for (;;) {
        size_t i;
        {
          std::lock_guard<std::mutex> lock(mu);
          if (next >= jobs.size()) return;
          i = next++;
        }
        Job& j = jobs[i];
        std::string names;
        for (const Target* t : j.t) names += (names.empty() ? "" : " ") + t->pins.cell;
        try {
          std::vector<CellChar> r;
          if (j.t.front()->adiabatic) {
            const Target& t = *j.t.front();
            const AdiabaticChar a = characterize_adiabatic(adiabatic_bench(t, j.k), o.work + "/" + j.k.name + "/" + names);
            j.cells.push_back(adiabatic_liberty_cell(a, t.rails, t.area_um2));
            {
              std::lock_guard<std::mutex> lock(mu);
              adiabatic_data[t.pins.cell + "/" + j.k.name] = a;
            }
            char b[64];
            std::snprintf(b, sizeof b, " %s: %.1f s (ngspice), %.1f s since start", j.k.name.c_str(), a.seconds, since());
            say("characterize: " + names + b);
            continue;
          }
          if (j.t.size() == 1 && !j.t.front()->pins.inputs.empty()) {
            r.push_back(characterize_cell(j.t.front()->pins, j.k, g, o.work + "/" + j.k.name + "/" + names));
          } else {
            std::vector<CellPins> pins;
            for (const Target* t : j.t) pins.push_back(t->pins);
            r = characterize_static(pins, j.k, o.work + "/" + j.k.name + "/static");
          }
          for (size_t n = 0; n < r.size(); ++n)
            j.cells.push_back(liberty_cell(r[n], j.t[n]->pins, j.t[n]->area_um2, j.t[n]->dont_use));
          char b[64];
          double secs = 0;
          for (const CellChar& x : r) secs = std::max(secs, x.seconds);
          std::snprintf(b, sizeof b, " %s: %.1f s (ngspice), %.1f s since start", j.k.name.c_str(), secs, since());
          say("characterize: " + names + b);
        } catch (const Error& e) {
          j.error = e.what();
          say("characterize: " + names + " " + j.k.name + " FAILED: " + j.error);
        }
      }
    });
  for (std::thread& t : pool) t.join();
  int failed = 0;
  for (const Job& j : jobs) failed += !j.error.empty();
  if (failed) throw Error(std::to_string(failed) + " ngspice session(s) failed (see above)");

  fs::create_directories(o.out);
  for (const Corner& k : corners) {
    lib::Library merged = library("wcl_" + oc_name(k), k, g);
    // Catalog order in every output, whatever order the sessions finished in.
    for (const Target& t : targets)
      for (const Job& j : jobs)
        for (const lib::Cell& c : j.cells) {
          if (j.k.name != k.name || c.name != t.pins.cell) continue;
          lib::Library one = library(c.name + "__" + oc_name(k), k, g);
          if (t.adiabatic) one.notes = adiabatic_notes(adiabatic_data.at(c.name + "/" + k.name));
          one.notes.push_back("Extraction: " + std::string(modes[c.name] == "rcx" ? "R+C (Magic extresist)" : "C only") + ".");
          one.cells.push_back(c);
          const std::string dir = o.cell_dirs ? o.out + "/" + c.name : o.out;
          fs::create_directories(dir);
          const std::string path = dir + "/" + c.name + "__" + k.name + ".lib";
          write_file_atomic(path, lib::write_liberty(one));
          say("characterize: wrote " + path);
          merged.cells.push_back(c);
        }
    if (!o.merged.empty()) {
      if (fs::path(o.merged).has_parent_path()) fs::create_directories(fs::path(o.merged).parent_path());
      write_file_atomic(o.merged, lib::write_liberty(merged));
      say("characterize: wrote " + o.merged);
    }
  }
  char b[96];
  std::snprintf(b, sizeof b, "characterize: %zu cell(s) x %zu corner(s) in %.1f s", targets.size(), corners.size(), since());
  say(b);
  return 0;
}

// ---- verify ----

lib::Group read_library(const std::string& path) {
  if (!fs::is_regular_file(path)) throw Error("cannot read Liberty file " + path);
  return lib::parse_liberty(read_file(path), path);
}

const lib::Group* single(const lib::Group& g, const std::string& type, const std::string& where) {
  const auto v = g.children(type);
  if (v.size() != 1) throw Error(where + ": expected one " + type + " group, found " + std::to_string(v.size()));
  return v.front();
}

double number_attr(const lib::Group& g, const std::string& name, const std::string& where) {
  const std::string* v = g.attr(name);
  if (!v) throw Error(where + ": no " + name);
  const auto x = lib::parse_numbers({*v}, where + " " + name);
  if (x.size() != 1) throw Error(where + ": " + name + " is not one number");
  return x.front();
}

struct Arc {
  const lib::Group* cell;
  const lib::Group* pin;
  const lib::Group* timing;
};

int report_verify(const std::string& what, double tab, double sim, const std::string& mode) {
  const double rel = std::fabs(sim - tab) / std::max(std::fabs(sim), 1e-30);
  char b[256];
  std::snprintf(b, sizeof b, "verify: table %s, simulated %s, relative difference %.4f %% (limit %.0f %%, %s extraction)",
                lib::fmt_num(tab).c_str(), lib::fmt_num(sim).c_str(), rel * 100, kVerifyTolerance * 100, mode.c_str());
  std::cout << b << "\n";
  if (rel <= kVerifyTolerance) {
    std::cout << "verify: PASS\n";
    return 0;
  }
  std::cout << "verify: FAIL: " << what << " table " << lib::fmt_num(tab) << " vs simulated " << lib::fmt_num(sim) << "\n";
  return 1;
}

double scalar_value(const lib::Group& g, const std::string& where) {
  const std::vector<std::string>* v = g.complex_attr("values");
  if (!v) throw Error(where + ": no values");
  const std::vector<double> n = lib::parse_numbers(*v, where);
  if (n.size() != 1) throw Error(where + ": not a scalar table");
  return n[0];
}

// An adiabatic cell: one of its output edges or its energy per cycle, picked at random,
// against a fresh nominal run of the lab bench (setup/hold need a search of ~15 runs and are
// left to the regeneration check).
int verify_adiabatic(const Options& o, const lib::Group& cell, const Corner& corner, std::mt19937_64& rng) {
  const std::string name = cell.args.at(0);
  struct Item {
    std::string pin, table, where;
    double value;
  };
  std::vector<Item> items;
  for (const lib::Group* p : cell.children("pin")) {
    const std::string pin = p->args.at(0);
    for (const lib::Group* ip : p->children("internal_power"))
      for (const lib::Group* rp : ip->children("rise_power"))
        items.push_back({pin, "rise_power", name + "/" + pin + " energy per cycle", scalar_value(*rp, name)});
    for (const lib::Group* tm : p->children("timing"))
      for (const char* t : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        for (const lib::Group* tg : tm->children(t))
          items.push_back({pin, t, name + "/" + pin + " " + t, scalar_value(*tg, name)});
  }
  if (items.empty()) throw Error(name + ": no arc or energy to verify");
  const Item& it = items[size_t(std::uniform_int_distribution<unsigned long>(0, items.size() - 1)(rng))];
  std::cout << "verify: " << name << " " << corner.name << " " << it.where << std::endl;
  Target tgt = target(name, manifest_widths(o.cells));
  std::string mode;
  tgt.pins.netlist = extract_netlist(name, o.cells + "/mag", extraction_script(), o.work + "/extract/" + name, &mode);
  BenchSpec b = adiabatic_bench(tgt, corner);
  b.sequence = all_transitions(int(b.inputs.size()));
  const BenchResult r = run_bench(b, o.work + "/verify_" + corner.name + "_" + name);
  double sim = 0;
  if (it.table == "rise_power") {
    for (size_t k = 1; k < r.energy_fj.size(); ++k) sim += r.energy_fj[k] * 1e-3;
    sim /= double(r.energy_fj.size() - 1);
  } else {
    int n = 0;
    for (const auto& cycle : r.timing)
      if (auto t = cycle.find(it.pin); t != cycle.end()) {
        const RailTiming& x = t->second;
        sim += 1e9 * (it.table == "cell_rise" ? x.rise_delay : it.table == "cell_fall" ? x.fall_delay
                      : it.table == "rise_transition" ? x.rise_transition : x.fall_transition);
        ++n;
      }
    if (!n) throw Error(it.where + ": the rail never evaluated high in the run");
    sim /= n;
  }
  return report_verify(it.where, it.value, sim, mode);
}

// The generator of --verify's choice, its seed printed so a run can be repeated.
std::mt19937_64 seeded(const Options& o) {
  std::cout << "verify: seed " << o.seed << (o.seed == kDefaultSeed ? " (the default;" : " (") << " repeat with --seed "
            << o.seed << ")\n";
  return std::mt19937_64(o.seed);
}

int run_verify(const Options& o) {
  require("--verify", {{"--cells", !o.cells.empty()}, {"--work", !o.work.empty()}});
  const lib::Group L = read_library(o.verify);
  if (L.type != "library") throw Error(o.verify + ": not a library");
  // The corner is the one whose voltage and temperature the library states.
  const double v = number_attr(L, "nom_voltage", o.verify), t = number_attr(L, "nom_temperature", o.verify);
  const Corner* corner = nullptr;
  for (const Corner& k : nldm_corners())
    if (std::fabs(k.vdd - v) < 1e-9 && std::fabs(k.temp_c - t) < 1e-9) corner = &k;
  if (!corner) throw Error(o.verify + ": no known corner at " + lib::fmt_num(v) + " V, " + lib::fmt_num(t) + " C");
  for (const lib::Group* c : L.children("cell"))
    for (const lib::Group* p : c->children("pin"))
      if (const std::string* clk = p->attr("clock"); clk && *clk == "true") {
        std::mt19937_64 rng = seeded(o);
        return verify_adiabatic(o, *c, *corner, rng);
      }

  std::vector<Arc> arcs;
  for (const lib::Group* c : L.children("cell"))
    for (const lib::Group* p : c->children("pin"))
      for (const lib::Group* tm : p->children("timing"))
        if (o.names.empty() || std::find(o.names.begin(), o.names.end(), c->args.at(0)) != o.names.end())
          arcs.push_back({c, p, tm});
  if (arcs.empty()) throw Error(o.verify + ": no timing arc" + (o.names.empty() ? "" : " in the named cell"));

  std::mt19937_64 rng = seeded(o);
  auto pick = [&](size_t n) { return size_t(std::uniform_int_distribution<unsigned long>(0, n - 1)(rng)); };
  const Arc arc = arcs[pick(arcs.size())];
  // Random choice among the timing tables; --arc may also name a power table.
  static const std::vector<std::string> kTiming{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  const std::string table = o.arc.empty() ? kTiming[pick(kTiming.size())] : o.arc;
  const TableKind kind = table_kind(table);
  const std::string cell = arc.cell->args.at(0), out = arc.pin->args.at(0);
  const std::string* related = arc.timing->attr("related_pin");
  if (!related) throw Error(o.verify + ": cell " + cell + " timing of " + out + " has no related_pin");
  const std::string where = o.verify + ": cell " + cell + ", arc " + *related + "->" + out + " " + table;
  const lib::Group* tg = nullptr;
  if (kind == TableKind::RisePower || kind == TableKind::FallPower) {
    for (const lib::Group* ip : arc.pin->children("internal_power"))
      if (const std::string* r = ip->attr("related_pin"); r && *r == *related) tg = single(*ip, table, where);
  } else {
    tg = single(*arc.timing, table, where);
  }
  if (!tg) throw Error(where + ": no such table");
  auto list = [&](const char* name) {
    const std::vector<std::string>* a = tg->complex_attr(name);
    if (!a) throw Error(where + ": no " + name);
    return lib::parse_numbers(*a, where + " " + name);
  };
  Grid g;
  g.slew_ns = list("index_1");
  g.load_pf = list("index_2");
  const std::vector<double> values = list("values");
  if (values.size() != g.slew_ns.size() * g.load_pf.size()) throw Error(where + ": values do not fill the table");
  charz::Point p{int(pick(g.slew_ns.size())), int(pick(g.load_pf.size()))};
  if (!o.point.empty() && std::sscanf(o.point.c_str(), "%d,%d", &p.i, &p.j) != 2) usage("--point wants I,J");
  if (p.i < 0 || p.j < 0 || p.i >= int(g.slew_ns.size()) || p.j >= int(g.load_pf.size()))
    throw Error(where + ": point " + o.point + " is outside the table");
  const double tab = values[p.i * g.load_pf.size() + p.j];
  std::cout << "verify: " << cell << " " << corner->name << " arc " << *related << "->" << out << " " << table << " point ("
            << p.i << "," << p.j << "): input transition " << lib::fmt_num(g.slew_ns[p.i]) << " ns, load "
            << lib::fmt_num(g.load_pf[p.j]) << " pF" << std::endl;

  Target tgt = target(cell, manifest_widths(o.cells));
  std::string mode;
  tgt.pins.netlist = extract_netlist(cell, o.cells + "/mag", extraction_script(), o.work + "/extract/" + cell, &mode);
  if (tgt.pins.inputs.size() != 1 || tgt.pins.inputs.front() != *related || tgt.pins.outputs.size() != 1 ||
      tgt.pins.outputs.front() != out)
    throw Error(where + ": the layout's pins do not carry this arc");
  const PointResult r = simulate_point(tgt.pins, *corner, g, p, o.work + "/verify_" + corner->name + "_" + cell);
  return report_verify(cell + " " + table + " (" + std::to_string(p.i) + "," + std::to_string(p.j) + ")", tab,
                       table_value(r, kind), mode);
}

int run_specify(const Options& o) {
  require("--specify", {{"--verilog", !o.verilog.empty()}});
  const lib::Group L = read_library(o.specify);
  const auto cells = L.children("cell");
  if (cells.size() != 1) throw Error(o.specify + ": expected one cell for --specify");
  const std::string old = read_file(o.verilog);
  if (old.empty()) throw Error("cannot read " + o.verilog);
  const std::string fresh = with_specify(old, specify_lines(*cells.front()), o.verilog);
  if (o.check) {
    const bool same = fresh == old;
    std::cout << "specify: " << o.verilog << (same ? " matches " : " DIFFERS from ") << o.specify << "\n";
    return same ? 0 : 1;
  }
  if (fresh != old) write_file_atomic(o.verilog, fresh);
  std::cout << "specify: wrote " << o.verilog << "\n";
  return 0;
}

int run_compare(const Options& o) {
  const lib::Group a = read_library(o.compare[0]), b = read_library(o.compare[1]);
  const auto diff = lib::compare_liberty(a, b, o.rel);
  for (const std::string& d : diff) std::cout << "compare: " << d << "\n";
  std::cout << "compare: " << o.compare[0] << " vs " << o.compare[1] << ": "
            << (diff.empty() ? "equal" : std::to_string(diff.size()) + " difference(s)") << " (rel " << o.rel
            << " + 1 unit in the 6th significant digit)\n";
  return diff.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const Options o = parse(argc, argv);
    if (!o.compare.empty()) return run_compare(o);
    if (!o.specify.empty()) return run_specify(o);
    if (!o.verify.empty()) return run_verify(o);
    return run_characterize(o);
  } catch (const std::exception& e) {
    std::cerr << "characterize: error: " << e.what() << "\n";
    return 2;
  }
}
