// make corners: every lab reference after R+C extraction at the five corners of the WCS-QuAL
// paper's Table III (FF 1.98 V 100 C, SS 1.62 V 0 C, SF 1.62 V 100 C, FS 1.98 V 0 C, TT 1.8 V
// 27 C; section V.A), 10 MHz, 10 fF per rail: OUT/corners.tsv and OUT/corners.md beside the
// paper's rows (tests/cases/paper_table3.tsv).
//   corners --cells build/cells --work DIR --out DIR --jobs N
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/process.hpp"
#include "labs/point_runs.hpp"

using namespace wcl;

namespace {

const std::string kRepo = WCL_SOURCE_DIR;

struct Corner {
  const char* label;    // the paper's name
  const char* section;  // the kit's model library section
  double vdd, temp_c;
};
const Corner kCorners[] = {{"FF", "ff", 1.98, 100}, {"SS", "ss", 1.62, 0}, {"SF", "sf", 1.62, 100},
                           {"FS", "fs", 1.98, 0},   {"TT", "tt", 1.8, 27}};
constexpr double kFreq = 10e6;

// tests/cases/paper_table3.tsv: "style corner" -> Eav, %NED, %NSD (or FAIL).
std::map<std::string, std::vector<std::string>> paper_rows() {
  std::map<std::string, std::vector<std::string>> rows;
  std::istringstream in(read_file(kRepo + "/tests/cases/paper_table3.tsv"));
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> t;
    std::istringstream ts(line);
    for (std::string w; std::getline(ts, w, '\t');) t.push_back(w);
    if (t.size() != 7) throw Error("tests/cases/paper_table3.tsv: a row without 7 fields: " + line);
    rows[t[0] + " " + t[1]] = {t[4], t[5], t[6]};
  }
  if (rows.empty()) throw Error("tests/cases/paper_table3.tsv has no rows");
  return rows;
}

std::string page(const std::vector<labs::Row>& rows, const std::vector<labs::LabGate>& gates) {
  const auto paper = paper_rows();
  std::ostringstream o;
  o << "# Lab references at the corners of the WCS-QuAL paper's Table III\n\n"
    << "Ours: each lab reference after R+C extraction, every input transition, 10 MHz, 10 fF on each output rail, "
       "the power-clock, inputs and supplies at the corner's voltage, the kit's model section of the same name "
       "(sky130 `ff`, `ss`, `sf`, `fs`, `tt`). A row is PASS when every cycle's rails are on the right side of 0.7 / "
       "0.3 V<sub>DD</sub> mid-hold; a FAIL names the first wrong cycle, rail and level. Paper: a GF(2^4) bit-parallel "
       "multiplier of each style (not one gate), TSMC 180 nm, 10 random inputs (Table III, section V.A); its "
       "energies are the multiplier's and compare with ours only in trend.\n\n"
    << "| style | gate | corner | V | C | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | functional | paper Eav "
       "(fJ) | paper %NED | paper %NSD |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const labs::Row& r : rows) {
    const auto p = paper.find(r.style + " " + r.corner);
    o << "| " << r.style << " | " << r.gate << " | " << r.corner << " | " << labs::fmt(r.point.vdd, "%g") << " | "
      << labs::fmt(r.point.temp_c, "%g") << " | ";
    if (r.stats.emax > 0)
      o << labs::fmt(r.stats.emax) << " | " << labs::fmt(r.stats.emin) << " | " << labs::fmt(r.stats.eav) << " | "
        << labs::fmt(r.stats.ned_pct, "%.3g") << " | " << labs::fmt(r.stats.nsd_pct, "%.3g") << " | ";
    else
      o << "- | - | - | - | - | ";
    o << r.functional << " | ";
    if (p != paper.end()) o << p->second[0] << " | " << p->second[1] << " | " << p->second[2] << " |\n";
    else o << " | | |\n";
  }
  for (const labs::LabGate& g : gates)
    if (!g.error.empty()) o << "\n" << g.spec.cell << ": FAIL, not run: " << g.error << "\n";
  // The paper's verdicts per style beside ours.
  o << "\n## Functional at every corner, per style\n\n| style | ours: gates PASS at all five corners | paper "
       "(multiplier) |\n|---|---|---|\n";
  std::map<std::string, std::pair<int, int>> per_style;  // style -> (gates, gates passing everywhere)
  std::map<std::string, bool> gate_ok;
  for (const labs::Row& r : rows) gate_ok.emplace(r.style + "\t" + r.gate, true).first->second &= r.works;
  for (const auto& [k, ok] : gate_ok) {
    auto& c = per_style[k.substr(0, k.find('\t'))];
    c.first++, c.second += ok;
  }
  for (const auto& [style, c] : per_style) {
    std::string verdict;
    for (const Corner& k : kCorners) {
      const auto p = paper.find(style + " " + k.label);
      if (p != paper.end() && p->second[0] == "FAIL") verdict += (verdict.empty() ? "FAIL at " : ", ") + std::string(k.label);
    }
    o << "| " << style << " | " << c.second << " of " << c.first << " | "
      << (paper.count(style + " TT") ? (verdict.empty() ? "PASS at all five" : verdict) : "not in the paper") << " |\n";
  }
  return o.str();
}

}  // namespace

const cli::Usage kUsage{
    "corners", "usage: corners --cells build/cells --work DIR --out DIR --jobs N",
    "Runs every lab reference (tests/cases/lab*/) after R+C extraction at the five corners of the\n"
    "WCS-QuAL paper's Table III, 10 MHz, 10 fF: one ngspice session per gate and corner, an unchanged\n"
    "session reused from its log. Writes OUT/corners.tsv and OUT/corners.md (FAIL rows included).\n"
    "options:\n"
    "  --cells DIR   gen_cells output (required)\n"
    "  --work DIR    extraction and ngspice run folders (required)\n"
    "  --out DIR     where corners.tsv and corners.md go (required)\n"
    "  --jobs N      sessions at once (required)\n"
    "  -h, --help    this text; nothing is written\n"
    "exit status:\n"
    "  0  both files written (rows that broke the truth table included, as FAIL)\n"
    "  1  a spec could not be read or its reference not extracted (listed in the page), or an error\n"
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
        for (const Corner& k : kCorners)
          sessions.push_back({&g, k.section, k.label, {{k.vdd, kFreq, k.temp_c}}, work + "/" + g.spec.cell + "/" + k.section});
    std::cout << "corners: " << gates.size() << " lab references, " << sessions.size() << " sessions, " << jobs
              << " at once" << std::endl;
    const auto rows = labs::run_sessions(sessions, jobs, "corners");
    std::filesystem::create_directories(out);
    std::string tsv = labs::tsv_header();
    for (const labs::Row& r : rows) tsv += labs::tsv_line(r);
    write_file_atomic(out + "/corners.tsv", tsv);
    write_file_atomic(out + "/corners.md", page(rows, gates));
    std::cout << tsv << "corners: wrote " << out << "/corners.tsv and corners.md" << std::endl;
    for (const labs::LabGate& g : gates)
      if (!g.error.empty()) {
        std::cerr << "corners: " << g.spec.cell << ": " << g.error << "\n";
        return 1;
      }
  } catch (const Error& e) {
    std::cerr << "corners: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
