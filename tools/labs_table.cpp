// The labs' summary table: every lab's reference gate after extraction, at 1, 10 and 100 MHz
// and at tt and ss (10 fF per rail, 1.8 V), beside the paper's Table I row for the same gate
// and style. A run whose hold-phase outputs break the spec's truth table is written FAIL with
// the cycle and rail that broke it, never left out.
//   labs_table --cells build/cells --work DIR --out build/labs.md
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <future>
#include <iostream>
#include <sstream>

#include "cells/common/catalog.hpp"
#include "char/bench.hpp"
#include "char/extract.hpp"
#include "char/metrics.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/process.hpp"
#include "labs/spec.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;
using namespace wcl;

namespace {

const std::string kRepo = WCL_SOURCE_DIR;
constexpr double kVdd = 1.8;
const double kFreqs[] = {1e6, 10e6, 100e6};
const char* const kCorners[] = {"tt", "ss"};

struct Run {
  double freq = 0;
  std::string corner, fail;  // fail: why the outputs broke the truth table
  charz::EnergyStats stats{};
};

struct Gate {
  labs::LabSpec spec;
  int sites = 0;
  std::string netlist, error;
  std::vector<Run> runs;
};

std::string f(double v, const char* fmt = "%.4g") {
  char b[32];
  std::snprintf(b, sizeof b, fmt, v);
  return b;
}

Run bench(const Gate& g, double freq, const std::string& corner, const std::string& work) {
  Run r{freq, corner, "", {}};
  charz::BenchSpec b = labs::lab_bench(g.spec, g.netlist, g.spec.cell, kVdd);
  b.freq_hz = freq;
  b.corner = corner;
  b.timing = false;  // energies and hold values are all the table shows
  try {
    const charz::BenchResult res = charz::run_bench(b, work);
    for (size_t k = 0; k < b.sequence.size() && r.fail.empty(); ++k)
      for (const auto& [rail, want] : labs::expected_outputs(g.spec, b.sequence[k])) {
        const double v = res.hold_v[k].at(rail);
        if (want ? v < 0.7 * kVdd : v > 0.3 * kVdd) {
          r.fail = "cycle " + std::to_string(k) + ": " + rail + " at " + f(v, "%.2f") + " V, wanted " +
                   (want ? "high" : "low");
          break;
        }
      }
    r.stats = charz::energy_stats(std::vector<double>(res.energy_fj.begin() + 1, res.energy_fj.end()));
  } catch (const Error& e) {
    r.fail = std::string("bench failed: ") + e.what();
  }
  return r;
}

// Table I rows: "gate style MHz" -> the line's fields.
std::map<std::string, std::vector<std::string>> paper_rows() {
  std::map<std::string, std::vector<std::string>> rows;
  std::istringstream in(read_file(kRepo + "/tests/cases/paper_table1.tsv"));
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> t;
    std::istringstream ts(line);
    for (std::string w; std::getline(ts, w, '\t');) t.push_back(w);
    if (t.size() == 9) rows[t[0] + " " + t[1] + " " + t[2]] = t;
  }
  return rows;
}

}  // namespace

const cli::Usage kUsage{
    "labs_table", "usage: labs_table --cells build/cells --work DIR --out FILE.md",
    "Runs every lab reference after extraction at 1, 10 and 100 MHz, tt and ss, and writes the\n"
    "table beside the paper's Table I to FILE.md (a run that breaks the truth table is a FAIL row).\n"
    "options:\n"
    "  --cells DIR   gen_cells output (required)\n"
    "  --work DIR    extraction and ngspice run folders (required)\n"
    "  --out FILE    the Markdown table (required)\n"
    "  -h, --help    this text; nothing is written\n"
    "exit status:\n"
    "  0  the table was written (FAIL rows from truth-table breaks included)\n"
    "  1  a lab spec could not be read or its gate not extracted (row written as FAIL), or an error\n"
    "  2  bad usage\n"};

int main(int argc, char** argv) {
  std::string cells, work, out;
  cli::required_options(kUsage, argc, argv, {{"--cells", &cells}, {"--work", &work}, {"--out", &out}});
  try {
    std::vector<Gate> gates;
    std::vector<std::string> dirs;
    for (const auto& e : fs::directory_iterator(kRepo + "/tests/cases"))
      if (e.is_directory() && e.path().filename().string().rfind("lab", 0) == 0 && fs::exists(e.path() / "spec.txt"))
        dirs.push_back(e.path().string());  // layout labs; the netlist lab 7 has no cell to tabulate
    std::sort(dirs.begin(), dirs.end());
    for (const std::string& d : dirs) {
      Gate g;
      try {
        g.spec = labs::read_spec(d);
        Cell c(g.spec.cell);
        catalog_entry(g.spec.cell).draw(c);
        g.sites = c.boundary().width() / tmpl::kSiteWidth;
      } catch (const Error& e) {
        g.error = e.what();
        if (g.spec.title.empty()) g.spec.title = fs::path(d).filename().string();
      }
      gates.push_back(g);
    }
    // Extraction, then every run, side by side.
    std::vector<std::future<void>> jobs;
    for (Gate& g : gates)
      if (g.error.empty()) jobs.push_back(std::async(std::launch::async, [&] {
        std::string mode;
        try {
          g.netlist = charz::extract_netlist(g.spec.cell, cells + "/mag", kRepo + "/checks/extract.tcl",
                                             work + "/" + g.spec.cell + "/extract", &mode);
        } catch (const Error& e) {
          g.error = e.what();
        }
      }));
    for (auto& j : jobs) j.get();
    std::vector<std::pair<Gate*, std::future<Run>>> runs;
    for (Gate& g : gates)
      if (g.error.empty())
        for (double fr : kFreqs)
          for (const char* k : kCorners)
            runs.emplace_back(&g, std::async(std::launch::async, [&g, fr, k, work] {
                                return bench(g, fr, k, work + "/" + g.spec.cell + "/" + k + "_" + f(fr / 1e6, "%g") + "MHz");
                              }));
    for (auto& [g, r] : runs) {
      g->runs.push_back(r.get());
      std::cout << "labs_table: " << g->spec.cell << " " << g->runs.back().corner << " " << f(g->runs.back().freq / 1e6, "%g")
                << " MHz" << (g->runs.back().fail.empty() ? "" : " FAIL") << std::endl;
    }

    const auto paper = paper_rows();
    std::ostringstream o;
    o << "# Lab gates after extraction beside the paper's Table I\n\n"
      << "Ours: R+C extraction of each lab's reference, every input transition in one ngspice session, 10 fF on each "
         "output rail, 1.8 V, tt and ss (27 C), energy per power-clock cycle from the clock, supplies and any "
         "discharge input. Paper: TSMC 180 nm, minimum devices, 10 fF (Table I). A run whose hold-phase outputs "
         "break the truth table is FAIL with the cause.\n\n"
      << "| lab | gate | sites | MHz | corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | paper Emax | paper Emin | "
         "paper Eav | paper %NED | paper %NSD |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Gate& g : gates) {
      if (!g.error.empty()) {
        o << "| " << g.spec.lab << " | " << g.spec.title << " | " << g.sites << " | - | - | FAIL: " << g.error
          << " | | | | | | | | | |\n";
        continue;
      }
      std::vector<Run> sorted = g.runs;
      std::sort(sorted.begin(), sorted.end(), [](const Run& a, const Run& b) {
        return a.freq != b.freq ? a.freq < b.freq : a.corner > b.corner;
      });
      for (const Run& r : sorted) {
        const std::string mhz = f(r.freq / 1e6, "%g");
        const auto p = paper.find(g.spec.paper_gate + " " + g.spec.paper_style + " " + mhz);
        o << "| " << g.spec.lab << " | " << g.spec.title << " | " << g.sites << " | " << mhz << " | " << r.corner << " | ";
        if (!r.fail.empty()) o << "FAIL: " << r.fail << " | | | | | ";
        else
          o << f(r.stats.emax) << " | " << f(r.stats.emin) << " | " << f(r.stats.eav) << " | " << f(r.stats.ned_pct, "%.3g")
            << " | " << f(r.stats.nsd_pct, "%.3g") << " | ";
        if (p != paper.end() && r.corner == std::string("tt"))
          o << p->second[3] << " | " << p->second[4] << " | " << p->second[5] << " | " << p->second[7] << " | "
            << p->second[8] << " |\n";
        else
          o << " | | | | |\n";
      }
    }
    write_file_atomic(out, o.str());
    std::cout << o.str() << "labs_table: wrote " << out << "\n";
    for (const Gate& g : gates)
      if (!g.error.empty()) return 1;
  } catch (const Error& e) {
    std::cerr << "labs_table: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
