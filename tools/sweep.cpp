// make sweep: every lab reference after R+C extraction with the power-clock, inputs and
// supplies scaled from 1.8 V down to 0.5 V, at 10 MHz and 1 MHz, tt, 27 C, 10 fF per rail;
// 0.05 V steps between the lowest supply that works and the next one down that fails.
// Writes OUT/sweep.tsv, OUT/sweep.md (the lowest working supply per gate and rate, beside the
// WCS-QuAL paper's Table IV claim) and OUT/sweep.png (Eav and %NED against supply).
//   sweep --cells build/cells --work DIR --out DIR --jobs N
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "char/line_plot.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/process.hpp"
#include "labs/point_runs.hpp"

using namespace wcl;

namespace {

const std::string kRepo = WCL_SOURCE_DIR;
// Supplies in mV (whole numbers, so the fine steps land exactly) and rates in Hz.
const int kGridMv[] = {1800, 1500, 1200, 1000, 800, 700, 600, 500};
constexpr int kFineStepMv = 50;
const double kRates[] = {10e6, 1e6};

std::string mhz(double hz) { return labs::fmt(hz / 1e6, "%g"); }
int mv(double v) { return int(std::lround(v * 1000)); }

labs::Session session(const labs::LabGate& g, double rate, const std::vector<int>& mvs, const std::string& dir) {
  labs::Session s{&g, "tt", "TT", {}, dir};
  for (int m : mvs) s.points.push_back({m / 1000.0, rate, 27});
  return s;
}

// Per gate and rate: supply (mV) -> works. The lowest working supply is the lowest one with
// every swept supply above it working too; 0 when 1.8 V itself fails.
using Verdicts = std::map<int, bool>;
int lowest_working(const Verdicts& v) {
  int lowest = 0;
  for (auto it = v.rbegin(); it != v.rend() && it->second; ++it) lowest = it->first;
  return lowest;
}
// The first failing supply below the working range, or 0.
int first_failure(const Verdicts& v) {
  for (auto it = v.rbegin(); it != v.rend(); ++it)
    if (!it->second) return it->first;
  return 0;
}

std::string volts(int m) { return labs::fmt(m / 1000.0, "%g") + " V"; }

// The paper's Table IV claim per style (tests/cases/paper_table4.tsv): the lowest supply with
// values, and the highest marked FAIL below it.
std::map<std::string, std::string> paper_claims() {
  std::map<std::string, std::pair<int, int>> lo;  // style -> (lowest with values, highest FAIL)
  std::istringstream in(read_file(kRepo + "/tests/cases/paper_table4.tsv"));
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> t;
    std::istringstream ts(line);
    for (std::string w; std::getline(ts, w, '\t');) t.push_back(w);
    if (t.size() != 5) throw Error("tests/cases/paper_table4.tsv: a row without 5 fields: " + line);
    auto& [ok, fail] = lo.emplace(t[0], std::pair{99999, 0}).first->second;
    const int m = mv(std::atof(t[1].c_str()));
    if (t[2] == "FAIL") fail = std::max(fail, m);
    else ok = std::min(ok, m);
  }
  if (lo.empty()) throw Error("tests/cases/paper_table4.tsv has no rows");
  std::map<std::string, std::string> claims;
  for (const auto& [style, v] : lo)
    claims[style] = "works down to " + volts(v.first) + (v.second ? ", FAIL at " + volts(v.second) : " (lowest in the table)");
  return claims;
}

const char* const kColors[] = {"#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf",
                                "#7f7f7f", "#bcbd22", "#000000", "#aec7e8"};  // twelve gates before a colour repeats

std::string plot(const std::vector<labs::Row>& rows, const std::vector<std::string>& gate_order) {
  std::vector<charz::Panel> panels;
  for (double rate : kRates)
    for (int what = 0; what < 2; ++what) {
      charz::Panel p{(what ? "%NED at " : "Eav at ") + mhz(rate) + " MHz, tt, 27 C", "supply (V)",
                     what ? "%NED" : "Eav (fJ)", true, {}};
      for (size_t i = 0; i < gate_order.size(); ++i) {
        charz::Series s{"", kColors[i % std::size(kColors)], {}, {}};
        for (const labs::Row& r : rows) {
          if (r.gate != gate_order[i] || r.point.freq_hz != rate) continue;
          s.label = r.style + " " + r.gate;
          if (!(r.stats.emax > 0)) continue;
          const double y = what ? r.stats.ned_pct : r.stats.eav;
          (r.works ? s.points : s.crosses).emplace_back(r.point.vdd, y);
        }
        p.series.push_back(s);
      }
      panels.push_back(p);
    }
  return charz::svg_line_panels("Lab references against supply (power-clock, inputs and supplies scaled together)",
                                panels, 2);
}

}  // namespace

const cli::Usage kUsage{
    "sweep", "usage: sweep --cells build/cells --work DIR --out DIR --jobs N",
    "Runs every lab reference (tests/cases/lab*/) after R+C extraction with every supply scaled to\n"
    "1.8, 1.5, 1.2, 1.0, 0.8, 0.7, 0.6 and 0.5 V at 10 MHz and 1 MHz (tt, 27 C, 10 fF), then in 0.05 V\n"
    "steps between the lowest working supply and the first failing one: one ngspice session per gate\n"
    "and rate, an unchanged session reused from its log. Writes OUT/sweep.tsv, OUT/sweep.md (the\n"
    "lowest working supply per gate and rate) and OUT/sweep.png (through OUT/sweep.svg and ImageMagick).\n"
    "options:\n"
    "  --cells DIR   gen_cells output (required)\n"
    "  --work DIR    extraction and ngspice run folders (required)\n"
    "  --out DIR     where the files go (required)\n"
    "  --jobs N      sessions at once (required)\n"
    "  -h, --help    this text; nothing is written\n"
    "exit status:\n"
    "  0  every file written (rows that broke the truth table included, as FAIL)\n"
    "  1  a spec could not be read or its reference not extracted, the plot could not be made, or an error\n"
    "  2  bad usage\n"};

int main(int argc, char** argv) {
  std::string cells, work, out, jobs_text;
  cli::required_options(kUsage, argc, argv, {{"--cells", &cells}, {"--work", &work}, {"--out", &out}, {"--jobs", &jobs_text}});
  const int jobs = std::atoi(jobs_text.c_str());
  if (jobs < 1) cli::fail(kUsage, "--jobs needs a positive number, got '" + jobs_text + "'");
  try {
    const auto gates = labs::lab_gates(kRepo, cells + "/mag", work, jobs);
    std::vector<labs::Session> sessions;
    for (const labs::LabGate& g : gates)
      if (g.error.empty())
        for (double rate : kRates)
          sessions.push_back(session(g, rate, {std::begin(kGridMv), std::end(kGridMv)},
                                     work + "/" + g.spec.cell + "/tt_" + mhz(rate) + "MHz"));
    std::cout << "sweep: " << gates.size() << " lab references, " << sessions.size() << " sessions of "
              << std::size(kGridMv) << " supplies, " << jobs << " at once" << std::endl;
    std::vector<labs::Row> rows = labs::run_sessions(sessions, jobs, "sweep");

    // Finer steps where a gate stops working: every 50 mV between its lowest working supply
    // and the next swept one that fails.
    std::map<std::pair<std::string, double>, Verdicts> verdicts;
    for (const labs::Row& r : rows) verdicts[{r.gate, r.point.freq_hz}][mv(r.point.vdd)] = r.works;
    std::vector<labs::Session> fine;
    for (const labs::LabGate& g : gates)
      for (double rate : kRates) {
        const auto it = verdicts.find({g.spec.cell, rate});
        if (it == verdicts.end()) continue;
        const int ok = lowest_working(it->second), bad = first_failure(it->second);
        std::vector<int> mvs;
        for (int m = ok - kFineStepMv; ok && bad && m > bad; m -= kFineStepMv) mvs.push_back(m);
        if (!mvs.empty()) fine.push_back(session(g, rate, mvs, work + "/" + g.spec.cell + "/tt_" + mhz(rate) + "MHz_fine"));
      }
    if (!fine.empty()) {
      std::cout << "sweep: " << fine.size() << " sessions of finer steps" << std::endl;
      for (const labs::Row& r : labs::run_sessions(fine, jobs, "sweep")) {
        rows.push_back(r);
        verdicts[{r.gate, r.point.freq_hz}][mv(r.point.vdd)] = r.works;
      }
    }
    // Rows per gate (spec order), rate, supply from the top.
    std::vector<std::string> order;
    for (const labs::LabGate& g : gates) order.push_back(g.spec.cell);
    auto rank = [&](const std::string& cell) { return std::find(order.begin(), order.end(), cell) - order.begin(); };
    std::stable_sort(rows.begin(), rows.end(), [&](const labs::Row& a, const labs::Row& b) {
      if (a.gate != b.gate) return rank(a.gate) < rank(b.gate);
      if (a.point.freq_hz != b.point.freq_hz) return a.point.freq_hz > b.point.freq_hz;
      return a.point.vdd > b.point.vdd;
    });

    std::filesystem::create_directories(out);
    std::string tsv = labs::tsv_header();
    for (const labs::Row& r : rows) tsv += labs::tsv_line(r);
    write_file_atomic(out + "/sweep.tsv", tsv);
    write_file_atomic(out + "/sweep.svg", plot(rows, order));
    const std::string dir = std::filesystem::absolute(out).string();
    if (run_logged("magick sweep.svg sweep.png", dir, dir + "/sweep_png.log") != 0)
      throw Error("ImageMagick could not turn sweep.svg into sweep.png (log " + out + "/sweep_png.log)");

    const auto claims = paper_claims();
    std::ostringstream o;
    o << "# Lab references against supply, beside the WCS-QuAL paper's Table IV\n\n"
      << "Ours: each lab reference after R+C extraction, every input transition, tt, 27 C, 10 fF on each output "
         "rail; the power-clock, the input swing and the supplies scaled together from 1.8 V to 0.5 V (1.8, 1.5, "
         "1.2, 1.0, 0.8, 0.7, 0.6, 0.5 V), then every 0.05 V between the lowest supply that works and the next one "
         "down that fails. Works: every cycle's rails on the right side of 0.7 / 0.3 of the supply mid-hold. The "
         "lowest working supply is the lowest one with every supply above it working too. Paper: a GF(2^4) "
         "multiplier of each style, TSMC 180 nm, 10 MHz (Table IV, section V.B).\n\n"
      << "## Lowest working supply\n\n| style | gate | lowest working at 10 MHz | at 1 MHz | first failure below it "
         "(10 MHz / 1 MHz) | paper (multiplier, 10 MHz) |\n|---|---|---|---|---|---|\n";
    for (const labs::LabGate& g : gates) {
      if (!g.error.empty()) {
        o << "| " << g.spec.style << " | " << g.spec.cell << " | FAIL, not run: " << g.error << " | | | |\n";
        continue;
      }
      std::string low[2], fail[2];
      for (int i = 0; i < 2; ++i) {
        const Verdicts& v = verdicts[{g.spec.cell, kRates[i]}];
        const int ok = lowest_working(v), bad = first_failure(v);
        low[i] = !ok ? "none (fails at 1.8 V)" : ok == v.begin()->first ? volts(ok) + " (lowest swept)" : volts(ok);
        fail[i] = bad ? volts(bad) : "-";
      }
      const auto c = claims.find(g.spec.style);
      o << "| " << g.spec.style << " | " << g.spec.cell << " | " << low[0] << " | " << low[1] << " | " << fail[0]
        << " / " << fail[1] << " | " << (c == claims.end() ? "not in the paper" : c->second) << " |\n";
    }
    o << "\n![Eav and %NED against supply](sweep.png)\n\n## Every run\n\n"
      << "| style | gate | MHz | V | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | functional |\n"
         "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const labs::Row& r : rows) {
      o << "| " << r.style << " | " << r.gate << " | " << mhz(r.point.freq_hz) << " | " << labs::fmt(r.point.vdd, "%g")
        << " | ";
      if (r.stats.emax > 0)
        o << labs::fmt(r.stats.emax) << " | " << labs::fmt(r.stats.emin) << " | " << labs::fmt(r.stats.eav) << " | "
          << labs::fmt(r.stats.ned_pct, "%.3g") << " | " << labs::fmt(r.stats.nsd_pct, "%.3g") << " | ";
      else
        o << "- | - | - | - | - | ";
      o << r.functional << " |\n";
    }
    write_file_atomic(out + "/sweep.md", o.str());
    std::cout << o.str().substr(0, o.str().find("\n![")) << "\nsweep: wrote " << out
              << "/sweep.tsv, sweep.md and sweep.png" << std::endl;
    for (const labs::LabGate& g : gates)
      if (!g.error.empty()) {
        std::cerr << "sweep: " << g.spec.cell << ": " << g.error << "\n";
        return 1;
      }
  } catch (const Error& e) {
    std::cerr << "sweep: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
