// One-page datasheets, generated: every catalog cell's function, pins, size, picture and, for
// cells that switch, delay and energy per operation after extraction (10 MHz, 10 fF), set
// beside the kit's sky130_fd_sc_hd inv_1, nand2_1 or xor2_1 (the closest function), measured
// by the same bench on the kit cell's own Magic extraction from the kit GDS (read only).
//   datasheet --cells build/cells --work DIR --out DIR
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <future>
#include <iostream>
#include <map>
#include <sstream>

#include "cells/common/catalog.hpp"
#include "char/adiabatic_liberty.hpp"
#include "char/bench.hpp"
#include "char/ngspice_setup.hpp"
#include "char/extract.hpp"
#include "char/liberty.hpp"
#include "char/metrics.hpp"
#include "char/nldm.hpp"
#include "char/static_energy.hpp"
#include "char/svg_plot.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/process.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;
using namespace wcl;
using namespace wcl::charz;

namespace {

const std::string kRepo = WCL_SOURCE_DIR;
constexpr double kFreq = 10e6, kLoad = 10e-15, kVdd = 1.8;
// The kit cells a datasheet may compare with, with their SIZE from the kit's LEF (um^2).
struct KitCell {
  std::string name;
  std::vector<std::string> inputs;
  std::string output;
  double area;
};
const KitCell kInv{"sky130_fd_sc_hd__inv_1", {"A"}, "Y", 1.38 * 2.72};
const KitCell kNand2{"sky130_fd_sc_hd__nand2_1", {"A", "B"}, "Y", 1.38 * 2.72};
const KitCell kXor2{"sky130_fd_sc_hd__xor2_1", {"A", "B"}, "X", 3.22 * 2.72};

struct Row {  // one column of the comparison table
  std::string name;
  int sites = 0;
  double area = 0, delay_ns = NAN;
  std::vector<std::string> transitions;
  std::vector<double> energies;
  EnergyStats stats{};
  std::string note;
};

std::string f(double v, const char* fmt = "%.4g") {
  if (std::isnan(v)) return "-";
  char b[32];
  std::snprintf(b, sizeof b, fmt, v);
  return b;
}

std::string bits(const std::vector<int>& v) {
  std::string s;
  for (int b : v) s += char('0' + b);
  return s;
}

const std::vector<PgPin> kRails{{"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};

// Energy per transition of a static cell: every input transition at 10 MHz, 10 fF.
void static_energy(Row& r, const std::string& netlist, const std::string& subckt, const std::vector<std::string>& in,
                   const std::string& out, const std::string& work) {
  StaticBench b;
  b.netlist = netlist;
  b.subckt = subckt;
  b.inputs = in;
  b.output = out;
  b.supplies = {{"VPWR", kVdd}, {"VPB", kVdd}, {"VGND", 0}, {"VNB", 0}};
  b.sequence = all_transitions(int(in.size()));
  const StaticResult res = run_static_bench(b, work);
  for (size_t k = 1; k < b.sequence.size(); ++k) {
    r.transitions.push_back(bits(b.sequence[k - 1]) + "->" + bits(b.sequence[k]));
    r.energies.push_back(res.energy_fj[k]);
  }
  r.stats = energy_stats(r.energies);
}

// The mean of rise and fall at the middle table point; single-input cells only.
double middle_delay_ns(const CellPins& pins, const std::string& work) {
  if (pins.inputs.size() != 1) return NAN;
  const PointResult p = simulate_point(pins, nldm_corner("tt"), kit_grid(), {2, 2}, work);
  return (p.cell_rise + p.cell_fall) / 2;
}

Row kit_row(const KitCell& k, const std::string& work) {
  Row r;
  r.name = k.name + " (kit)";
  r.area = k.area;
  std::string mode;
  const std::string gds = charz::pdk_root("the kit comparison") + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds";
  const std::string net = extract_netlist(k.name, work, kRepo + "/checks/extract.tcl", work + "/extract", &mode, gds);
  static_energy(r, net, k.name, k.inputs, k.output, work + "/energy");
  r.delay_ns = middle_delay_ns(CellPins{k.name, net, k.inputs, {k.output}, kRails}, work + "/delay");
  r.note = "Magic " + mode + " extraction of the kit GDS" + (k.inputs.size() > 1 ? " (delay: single-input bench only)" : "");
  return r;
}

struct Sheet {
  const CellEntry* e;
  Row ours;
  std::string function, pins, extra;
  const KitCell* kit = nullptr;  // the kit cell to set beside, if the cell switches
};

Sheet make_sheet(const CellEntry& e, const std::string& cells, const std::string& work) {
  Sheet s{&e, {}, "", "", "", nullptr};
  Cell c(e.name);
  e.draw(c);
  s.ours.name = e.name + " (ours)";
  s.ours.sites = c.boundary().width() / tmpl::kSiteWidth;
  s.ours.area = c.boundary().width() * 1e-3 * c.boundary().height() * 1e-3;
  std::ostringstream pins;
  for (const Label& l : c.labels())
    if (l.is_port()) pins << "| " << l.text << " | " << dir_name(l.dir) << " | " << use_name(l.use) << " |\n";
  s.pins = pins.str();
  std::vector<std::string> ins, outs;
  for (const Label& l : c.labels()) {
    if (!l.is_port() || l.use == PinUse::Power || l.use == PinUse::Ground || l.use == PinUse::Clock) continue;
    (l.dir == PinDir::Input ? ins : outs).push_back(l.text);
  }
  const std::string lib_path = kRepo + "/cells/" + e.name + "/" + e.name + "__tt.lib";
  const std::string w = work + "/" + e.name;
  std::string mode;
  if (e.kind == CellKind::Adiabatic) {
    const std::string net = extract_netlist(e.name, cells + "/mag", kRepo + "/checks/extract.tcl", w + "/extract", &mode);
    const AdiabaticPinNames n = adiabatic_pin_names(c);
    BenchSpec b;
    b.netlist = net;
    b.subckt = e.name;
    for (const auto& [x, xb] : n.inputs) b.inputs.push_back({x, xb});
    for (const auto& [x, xb] : n.outputs) b.outputs.push_back({x, xb});
    b.pc = n.clock;
    b.discharge = n.discharge;
    b.dc = {{"VPWR", kVdd}, {"VPB", kVdd}, {"VGND", 0}, {"VNB", 0}};
    b.sequence = all_transitions(int(b.inputs.size()));
    b.temp_c = 25;  // the datasheet's corner: tt, 25 C, 1.8 V
    single_rail_drive(b);
    const bool single = b.clock == ClockShape::Sine;
    const BenchResult r = run_bench(b, w + "/bench");
    std::vector<std::vector<int>> ones;
    std::vector<std::string> in_names;
    for (const auto& [x, xb] : n.inputs) in_names.push_back(x);
    bool parity = true;
    for (size_t k = 1; k < b.sequence.size(); ++k) {
      s.ours.transitions.push_back(bits(b.sequence[k - 1]) + "->" + bits(b.sequence[k]));
      s.ours.energies.push_back(r.energy_fj[k]);
    }
    for (size_t k = 0; k < b.sequence.size(); ++k) {
      const bool one = r.hold_v[k].at(b.outputs[0].t) > kVdd / 2;
      if (one && std::find(ones.begin(), ones.end(), b.sequence[k]) == ones.end()) ones.push_back(b.sequence[k]);
      int odd = 0;
      for (int v : b.sequence[k]) odd ^= v;
      parity = parity && (one == bool(odd));
    }
    std::sort(ones.begin(), ones.end());
    s.ours.stats = energy_stats(s.ours.energies);
    double d = 0;
    int cnt = 0;
    for (const auto& cyc : r.timing)
      for (const auto& [rail, t] : cyc) d += t.rise_delay * 1e9, ++cnt;
    s.ours.delay_ns = cnt ? d / cnt : NAN;
    s.function = single ? "single-rail adiabatic gate (ADCL): " + b.outputs[0].t + " = " + sum_of_products(in_names, ones) +
                              ", on one sinusoidal power-clock " + n.clock + " (charged in its rise, discharged in its fall)"
                 : "dual-rail adiabatic gate: " + b.outputs[0].t + " = " + sum_of_products(in_names, ones) + ", " +
                 b.outputs[0].f + " its complement, while the power-clock " + n.clock + " holds" +
                 (n.discharge.empty() ? "" : "; " + n.discharge.front() + " discharges both rails in the idle phase");
    s.kit = in_names.size() == 1 ? &kInv : parity ? &kXor2 : &kNand2;
    s.ours.note = single ? "no delay on a sinusoidal clock (the output follows it), Magic " + mode + " extraction"
                         : "power-clock 50 % to the rail's 50 %, Magic " + mode + " extraction";
  } else if (e.kind == CellKind::Logic) {
    const std::string net = extract_netlist(e.name, cells + "/mag", kRepo + "/checks/extract.tcl", w + "/extract", &mode);
    static_energy(s.ours, net, e.name, ins, outs.at(0), w + "/energy");
    s.ours.delay_ns = middle_delay_ns(CellPins{e.name, net, ins, outs, kRails}, w + "/delay");
    s.function = e.name.find("inv") != std::string::npos ? "inverter, Y = !A" : "buffer, Y = A";
    s.kit = &kInv;
    s.ours.note = "Magic " + mode + " extraction";
  } else {
    s.function = e.kind == CellKind::Tie ? (e.name.find("tieh") != std::string::npos ? "tie-high: HI = 1" : "tie-low: LO = 0")
                 : e.kind == CellKind::Tap ? "well tap: ties the nwell to VPWR and the substrate to VGND"
                                           : "fill: rails and wells only";
  }
  if (fs::exists(lib_path)) {
    const lib::Group L = lib::parse_liberty(read_file(lib_path), lib_path);
    for (const lib::Group* cg : L.children("cell")) {
      if (const std::string* leak = cg->attr("cell_leakage_power")) s.extra += "Leakage (tt): " + *leak + " nW. ";
      for (const lib::Group* p : cg->children("pin"))
        if (const std::string* cap = p->attr("capacitance")) s.extra += "Input " + p->args.at(0) + ": " + *cap + " pF. ";
    }
    s.extra += "Liberty: `cells/" + e.name + "/" + e.name + "__{tt,ss}.lib`.";
  }
  return s;
}

std::string row_line(const Row& r) {
  return "| " + r.name + " | " + (r.sites ? std::to_string(r.sites) : "-") + " | " + f(r.area, "%.3f") + " | " +
         f(r.delay_ns) + " | " + f(r.stats.eav) + " | " + f(r.stats.emax) + " | " + f(r.stats.emin) + " | " +
         f(r.stats.ned_pct, "%.3g") + " | " + f(r.stats.nsd_pct, "%.3g") + " |\n";
}

std::string page(const Sheet& s, const std::map<std::string, Row>& kits, const std::string& out) {
  const CellEntry& e = *s.e;
  std::ostringstream o;
  o << "# " << e.name << "\n\n" << s.function << ".\n\n![layout](" << e.name << ".png)\n\n"
    << "Size: " << s.ours.sites << " sites (" << f(s.ours.sites * 0.48, "%.2f") << " x 3.33 um, " << f(s.ours.area, "%.3f")
    << " um2).\n\n| pin | direction | use |\n|---|---|---|\n" << s.pins << "\n" << s.extra << "\n";
  if (s.kit) {
    const Row& kit = kits.at(s.kit->name);
    o << "\n## Beside the kit\n\nEnergy per operation: energy drawn from the supplies (and the power-clock) per "
      << "cycle at 10 MHz with 10 fF on each output, for every input transition, after extraction; delay: "
      << (e.kind == CellKind::Adiabatic ? "ours from the power-clock's 50 % to the rising rail's 50 % (it follows the clock); "
                                        : "")
      << "single-input static cells at 0.1225 ns input transition and 9.52 fF load, the mean of rise and fall (tt, 25 C, 1.8 V).\n\n"
      << "| cell | sites | area (um2) | delay (ns) | Eav (fJ) | Emax (fJ) | Emin (fJ) | %NED | %NSD |\n"
      << "|---|---|---|---|---|---|---|---|---|\n"
      << row_line(s.ours) << row_line(kit) << "\nEnergy per transition (fJ):\n\n| transition | ours | kit |\n|---|---|---|\n";
    for (size_t k = 0; k < s.ours.energies.size(); ++k)
      o << "| " << s.ours.transitions[k] << " | " << f(s.ours.energies[k], "%.5g") << " | "
        << (k < kit.energies.size() ? f(kit.energies[k], "%.5g") : "-") << " |\n";
    std::vector<Bar> bars;
    for (size_t k = 0; k < s.ours.energies.size(); ++k) bars.push_back({s.ours.transitions[k], s.ours.energies[k]});
    // Below the lowest bar, also when it is negative (ADCL's discharges return energy).
    double lo = std::min(s.ours.stats.emin * 0.95, s.ours.stats.emin * 1.05);
    write_file_atomic(out + "/" + e.name + "_energy.svg",
                      svg_bar_chart(e.name + ": energy per cycle by input transition", bars, "fJ", lo));
    o << "\n![energy per transition](" << e.name << "_energy.svg)\n\nOurs: " << s.ours.note << "; kit: " << kit.note << ".\n";
  }
  return o.str();
}

}  // namespace

const cli::Usage kUsage{
    "datasheet", "usage: datasheet --cells build/cells --work DIR --out DIR",
    "Writes one datasheet per catalog cell (OUT/<cell>.md and .png) and OUT/index.md, each cell\n"
    "beside the kit's closest sky130_fd_sc_hd cell measured by the same bench.\n"
    "options:\n"
    "  --cells DIR   gen_cells output (required)\n"
    "  --work DIR    extraction and ngspice run folders (required)\n"
    "  --out DIR     where the datasheets go (required)\n"
    "  -h, --help    this text; nothing is written\n"
    "exit status:\n"
    "  0  every datasheet written\n"
    "  1  an extraction, simulation or write failed\n"
    "  2  bad usage\n"};

int main(int argc, char** argv) {
  std::string cells, work, out;
  cli::required_options(kUsage, argc, argv, {{"--cells", &cells}, {"--work", &work}, {"--out", &out}});
  try {
    fs::create_directories(out);
    std::map<std::string, std::future<Row>> kit_runs;
    for (const KitCell* k : {&kInv, &kNand2, &kXor2})
      kit_runs[k->name] = std::async(std::launch::async, [&, k] { return kit_row(*k, work + "/kit/" + k->name); });
    std::vector<std::future<Sheet>> sheets;
    for (const CellEntry& e : catalog())
      sheets.push_back(std::async(std::launch::async, [&, ep = &e] { return make_sheet(*ep, cells, work); }));
    std::map<std::string, Row> kits;
    for (auto& [name, f] : kit_runs) kits[name] = f.get();
    std::ostringstream index;
    index << "# Datasheets\n\n| cell | sites | delay (ns) | Eav (fJ) | %NED |\n|---|---|---|---|---|\n";
    for (auto& fs_ : sheets) {
      const Sheet s = fs_.get();
      const std::string name = s.e->name;
      run_logged("klayout -zz -r " + shell_quote(kRepo + "/checks/render_png.py") + " -rd gds=" +
                     shell_quote(fs::absolute(cells).string() + "/gds/" + name + ".gds") + " -rd png=" +
                     shell_quote(fs::absolute(out).string() + "/" + name + ".png") + " -rd width=600",
                 out, out + "/" + name + ".render.log");
      write_file_atomic(out + "/" + name + ".md", page(s, kits, out));
      const bool sw = !s.ours.energies.empty();
      index << "| [" << name << "](" << name << ".md) | " << s.ours.sites << " | " << f(s.ours.delay_ns) << " | "
            << (sw ? f(s.ours.stats.eav) : "-") << " | " << (sw ? f(s.ours.stats.ned_pct, "%.3g") : "-") << " |\n";
      std::cout << "datasheet: " << out << "/" << name << ".md" << std::endl;
    }
    for (const auto& [name, k] : kits)
      index << "| " << k.name << " | - | " << f(k.delay_ns) << " | " << f(k.stats.eav) << " | "
            << f(k.stats.ned_pct, "%.3g") << " |\n";
    write_file_atomic(out + "/index.md", index.str());
    std::cout << index.str();
  } catch (const Error& e) {
    std::cerr << "datasheet: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
