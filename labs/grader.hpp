// The lab grader: runs every check on a candidate layout, in order, and reports each verdict
// with its evidence and the area score. Labs 1 to 6 share it; a lab is its spec.
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include "char/metrics.hpp"
#include "labs/balance.hpp"
#include "labs/spec.hpp"
#include "labs/verdict.hpp"

namespace wcl::labs {

struct GradeOptions {
  int lab = 0;
  std::string gate;       // tests/cases/lab<N>_<gate>; empty when the lab has one gate
  std::string candidate;  // a .mag, a generator .cpp defining draw_candidate(wcl::Cell&), or "reference"
  std::string repo;       // source tree (checks/, cells/, tests/cases/)
  std::string build;      // build tree (libraries for generator candidates, grade reports)
  std::vector<std::string> corners = {"tt", "ss"};
  double freq_hz = 10e6, load_f = 10e-15;
  std::ostream* progress = nullptr;  // one line as each check starts and ends, so a long grade is not a silent wait
};

struct CornerResult {
  std::string corner;
  std::vector<std::string> transitions;  // "0->1" per measured cycle
  std::vector<double> energies_fj;
  charz::EnergyStats stats{};
  double ned_bound_pct = 0;
  int mismatches = -1;  // functional mismatches against the Verilog model; -1: not run
  double seconds = 0;
  std::string error;    // why the bench could not run, if it could not
};

struct GradeReport {
  int lab = 0;
  std::string title, candidate, cell, run_dir;  // cell: the graded cell (the file's stem when misnamed)
  std::string spec_cell;
  std::string repo;     // paths in the report are printed relative to this or to run_dir
  std::string picture;  // "candidate.png" in run_dir, or empty
  std::string picture_note;  // why there is no picture
  bool pass = false;
  std::vector<Verdict> checks;
  int width_sites = 0, reference_sites = 0;
  double area_score = 0;  // candidate width / reference width: 1.00 for the reference, lower wins; shown only on a pass
  std::vector<CornerResult> corners;
  double rail_cap_ff[2] = {0, 0};  // extracted capacitance on the first output pair's rails
  Balance balance;                 // per input state, from the extracted netlist (informative)
  std::string balance_error;       // why there is no balance table
  double seconds = 0;
};

// The candidate's file (a .mag) must be named as the spec's cell, <cell>.mag: Magic names a
// cell by its file, and the schematic, pins and reports name the spec's cell. A generator's
// cell is named by the grader. A misnamed candidate fails the "cell name" check at once and
// nothing else runs (exit 1 from the CLI: a check failed).
//
// Creates a new run folder build/grade/lab<N>/<run-id>/ (never reusing one), runs every
// check and writes report.md and report.json there. Throws wcl::Error only for a bad lab or
// options; a bad candidate is a failed check in the report.
GradeReport grade(const GradeOptions& opt);

std::string report_markdown(const GradeReport& r);
std::string report_json(const GradeReport& r);

}  // namespace wcl::labs
