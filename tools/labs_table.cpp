// The labs' summary table: every lab's reference gate after extraction, at 1, 10 and 100 MHz
// (or the frequencies its spec names) and at tt and ss (10 fF per rail, 1.8 V), beside the paper's Table I row for the same gate
// and style. A run whose hold-phase outputs break the spec's truth table is written FAIL with
// the cycle and rail that broke it, never left out, and the tool then exits 1 naming it. A spec with a paper table of supply
// currents (lab 6, the ADCL paper's Table I) also gets its gate's power-clock current per input
// pattern at that table's frequency, tt, beside the paper's columns.
//   labs_table --cells build/cells --work DIR --out build/labs.md
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <future>
#include <iostream>
#include <limits>
#include <sstream>
#include <thread>

#include "cells/common/catalog.hpp"
#include "char/bench.hpp"
#include "char/extract.hpp"
#include "char/metrics.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/process.hpp"
#include "labs/point_runs.hpp"
#include "labs/spec.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;
using namespace wcl;

namespace {

const std::string kRepo = WCL_SOURCE_DIR;
constexpr double kVdd = 1.8;
const char* const kCorners[] = {"tt", "ss"};

struct Run {
  double freq = 0;
  std::string corner, fail;  // fail: why the outputs broke the truth table
  charz::EnergyStats stats{};
  // the rails that should be low, over every hold phase (V)
  double low_min = std::numeric_limits<double>::infinity(), low_max = -std::numeric_limits<double>::infinity();
};

struct Gate {
  labs::LabSpec spec;
  int sites = 0;
  std::string netlist, error;
  std::vector<Run> runs;
  Run currents_run;  // at spec.paper_currents_hz, tt, when the spec names a current table
  std::map<std::string, std::pair<double, double>> currents;  // pattern "AB" -> (peak, mean |I(PC)|) uA
};

std::string f(double v, const char* fmt = "%.4g") {
  char b[32];
  std::snprintf(b, sizeof b, fmt, v);
  return b;
}

// One run with the power-clock's current per input pattern (the cycle's inputs): the largest
// peak and the mean of the cycles' means over every cycle after the first.
Run bench(const Gate& g, double freq, const std::string& corner, const std::string& work,
          std::map<std::string, std::pair<double, double>>* currents) {
  Run r{freq, corner, "", {}};
  charz::BenchSpec b = labs::lab_bench(g.spec, g.netlist, g.spec.cell, kVdd);
  b.freq_hz = freq;
  b.corner = corner;
  b.timing = false;  // energies and hold values are all the table shows
  b.pc_current = true;
  try {
    const charz::BenchResult res = charz::run_bench(b, work);
    {
      std::map<std::string, int> n;
      for (size_t k = 1; k < b.sequence.size(); ++k) {
        std::string pattern;
        for (int v : b.sequence[k]) pattern += char('0' + v);
        auto& [peak, mean] = (*currents)[pattern];
        peak = std::max(peak, res.pc_peak_ua[k]);
        mean += res.pc_mean_ua[k];
        ++n[pattern];
      }
      for (auto& [pattern, c] : *currents) c.second /= n[pattern];
    }
    r.fail = labs::functional_failure(g.spec, b, res);  // the grader's sampling rule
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
    "Runs every lab reference after extraction at 1, 10 and 100 MHz (or its spec's table_mhz), tt and ss,\n"
    "and writes the table beside the paper's Table I to FILE.md (a run that breaks the truth table is a\n"
    "FAIL row); a spec naming paper_currents also gets its power-clock current per input pattern.\n"
    "options:\n"
    "  --cells DIR   gen_cells output (required)\n"
    "  --work DIR    extraction and ngspice run folders (required)\n"
    "  --out FILE    the Markdown table (required)\n"
    "  -h, --help    this text; nothing is written\n"
    "exit status:\n"
    "  0  the table was written and no row FAILs\n"
    "  1  the table was written with FAIL rows (each named on stderr: a truth-table break, a failed bench,\n"
    "     a spec that could not be read or a gate not extracted), or an error\n"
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
    // One ngspice session per gate and corner covers the three rates (the models load once;
    // each point's numbers are those of a run of its own).
    std::vector<labs::LabGate> benched;
    benched.reserve(gates.size());
    std::vector<labs::Session> sessions;
    std::vector<Gate*> owner;
    for (Gate& g : gates)
      if (g.error.empty()) {
        benched.push_back({g.spec, g.netlist, ""});
        for (const char* k : kCorners) {
          labs::Session s{&benched.back(), k, k, {}, work + "/" + g.spec.cell + "/" + k};
          for (double mhz : g.spec.table_mhz) s.points.push_back({kVdd, mhz * 1e6, 27});
          sessions.push_back(s);
          owner.push_back(&g);
        }
      }
    std::vector<std::pair<Gate*, std::future<Run>>> current_runs;
    for (Gate& g : gates)
      if (g.error.empty() && !g.spec.paper_currents.empty())
        current_runs.emplace_back(&g, std::async(std::launch::async, [&g, work] {
                                    return bench(g, g.spec.paper_currents_hz, "tt",
                                                 work + "/" + g.spec.cell + "/tt_currents", &g.currents);
                                  }));
    const auto rows = labs::run_sessions(sessions, int(std::max(1u, std::thread::hardware_concurrency())), "labs_table");
    for (auto& [g, r] : current_runs) g->currents_run = r.get();
    for (size_t s = 0, i = 0; s < sessions.size(); ++s)
      for (size_t p = 0; p < sessions[s].points.size(); ++p, ++i) {
        const labs::Row& r = rows.at(i);
        // Row.functional is "PASS" or "FAIL: " and the cause; the table writes the cause.
        owner[s]->runs.push_back(
            {r.point.freq_hz, sessions[s].corner, r.works ? "" : r.functional.substr(6), r.stats, r.low_min, r.low_max});
      }

    const auto paper = paper_rows();
    std::ostringstream o;
    o << "# Lab gates after extraction beside the paper's Table I\n\n"
      << "Ours: R+C extraction of each lab's reference, every input transition in one ngspice session, 10 fF on each "
         "output rail, 1.8 V, tt and ss (27 C), energy per power-clock cycle from the clock, supplies and any "
         "discharge input. Paper: the WCS-QuAL paper's Table I, its process (section V), minimum devices, 10 fF (gates it has no row for are left "
         "blank). Low rail in hold: the lowest and highest any rail that should be low reaches over the hold phases "
         "(cycle 0, from reset, left out). A run whose hold-phase outputs break the truth table is FAIL with the "
         "cause (a rail reads high at or above 0.7 VDD and low at or below 0.3 VDD, or the spec's own levels).\n\n"
      << "| lab | gate | sites | MHz | corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | paper Emax | paper Emin | "
         "paper Eav | paper %NED | paper %NSD | low rail in hold (V) |\n"
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Gate& g : gates) {
      if (!g.error.empty()) {
        o << "| " << g.spec.lab << " | " << g.spec.title << " | " << g.sites << " | - | - | FAIL: " << g.error
          << " | | | | | | | | | | |\n";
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
            << p->second[8] << " | ";
        else
          o << " | | | | | ";
        o << (r.fail.empty() ? f(r.low_min, "%.3f") + " .. " + f(r.low_max, "%.3f") : "") << " |\n";
      }
    }
    for (const Gate& g : gates) {
      if (!g.error.empty() || g.spec.paper_currents.empty()) continue;
      const Run& r = g.currents_run;
      const std::string mhz = f(g.spec.paper_currents_hz / 1e6, "%g");
      o << "\n## Lab " << g.spec.lab << ", " << g.spec.title << ", beside the supply currents of "
        << fs::path(g.spec.paper_currents).filename().string() << "\n\n"
        << "Ours: the lab bench after extraction at " << mhz << " MHz (the paper's rate), tt, 27 C, 1.8 V, 10 fF, "
        << "every input transition; per input pattern (the cycle's inputs) the largest peak of |I(PC)| over its "
        << "cycles and the mean over its cycles of |I(PC)| averaged over the cycle; the Avg. row is the mean of "
        << "the patterns. Paper: peak supply current per input pattern, 0.18 um, its own devices and load.\n\n";
      if (!r.fail.empty()) {
        o << "FAIL: " << r.fail << "\n";
        continue;
      }
      o << "Energy per cycle at " << mhz << " MHz: Emax " << f(r.stats.emax) << " fJ, Emin " << f(r.stats.emin)
        << " fJ, Eav " << f(r.stats.eav) << " fJ, %NED " << f(r.stats.ned_pct, "%.3g") << ", %NSD "
        << f(r.stats.nsd_pct, "%.3g") << ".\n\n";
      std::vector<std::vector<std::string>> paper;
      std::istringstream in(read_file(g.spec.paper_currents));
      std::string head;
      for (std::string line; std::getline(in, line);) {
        if (line.rfind("# pattern", 0) == 0) head = line.substr(2);
        if (line.empty() || line[0] == '#') continue;
        std::vector<std::string> t;
        std::istringstream ts(line);
        for (std::string w; std::getline(ts, w, '\t');) t.push_back(w);
        paper.push_back(t);
      }
      std::vector<std::string> cols;
      {
        std::istringstream ts(head);
        for (std::string w; std::getline(ts, w, '\t');) cols.push_back(w);
      }
      o << "| pattern | ours peak (uA) | ours mean (uA) |";
      for (size_t i = 1; i < cols.size(); ++i) o << " paper " << cols[i].substr(0, cols[i].rfind("_uA")) << " (uA) |";
      o << "\n|---|---|---|";
      for (size_t i = 1; i < cols.size(); ++i) o << "---|";
      o << "\n";
      double peak_sum = 0, mean_sum = 0;
      for (const auto& row : paper) {
        const bool avg = row[0] == "Avg.";
        const auto it = g.currents.find(row[0]);
        double peak = 0, mean = 0;
        if (avg) {
          peak = peak_sum / g.currents.size(), mean = mean_sum / g.currents.size();
        } else if (it != g.currents.end()) {
          peak = it->second.first, mean = it->second.second;
          peak_sum += peak, mean_sum += mean;
        }
        o << "| " << row[0] << " | " << f(peak) << " | " << f(mean) << " |";
        for (size_t i = 1; i < row.size(); ++i) o << " " << row[i] << " |";
        o << "\n";
      }
    }
    write_file_atomic(out, o.str());
    std::cout << o.str() << "labs_table: wrote " << out << "\n";
    // The table is written whole either way; a FAIL row in it is this run's failure.
    std::vector<std::string> failed;
    for (const Gate& g : gates) {
      const std::string who = "lab " + std::to_string(g.spec.lab) + " " + g.spec.title;
      if (!g.error.empty()) failed.push_back(who + ": " + g.error);
      for (const Run& r : g.runs)
        if (!r.fail.empty()) failed.push_back(who + " " + f(r.freq / 1e6, "%g") + " MHz " + r.corner + ": " + r.fail);
      if (!g.spec.paper_currents.empty() && !g.currents_run.fail.empty())
        failed.push_back(who + " supply currents " + f(g.spec.paper_currents_hz / 1e6, "%g") + " MHz tt: " +
                         g.currents_run.fail);
    }
    if (!failed.empty()) {
      std::cerr << "labs_table: " << failed.size() << " FAIL row(s) in " << out << ":\n";
      for (const std::string& l : failed) std::cerr << "  FAIL " << l << "\n";
      return 1;
    }
  } catch (const Error& e) {
    std::cerr << "labs_table: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
