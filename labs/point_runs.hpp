// Every lab reference at many operating points (make corners, make sweep): the specs in
// tests/cases/lab*/, each reference extracted once (R+C) and reused by every session, one
// ngspice session per gate and model corner, one row per point with the energy figures and
// the functional verdict.
#pragma once
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "char/bench.hpp"
#include "char/metrics.hpp"
#include "labs/spec.hpp"

namespace wcl::labs {

struct LabGate {
  LabSpec spec;
  std::string netlist;  // the sorted R+C netlist the sessions read
  std::string error;    // why the spec could not be read or the reference not extracted
};

// Every cell-lab spec folder tests/cases/lab<N>_<gate>/spec.txt under repo, in name order, its reference cell
// extracted from magdir into work/<cell>/extract (at most `jobs` at once). A gate whose spec
// or extraction failed keeps its error and is still listed.
std::vector<LabGate> lab_gates(const std::string& repo, const std::string& magdir, const std::string& work, int jobs);

// Points of one gate in one model corner, run in one session. `label` is the corner's name
// in the tables (the paper's upper-case FF, SS, ... ); `corner` the kit's library section.
struct Session {
  const LabGate* gate = nullptr;
  std::string corner, label;
  std::vector<charz::BenchPoint> points;
  std::string workdir;
};

struct Row {
  std::string style, gate, corner;  // the spec's paper style, its cell, the corner's label
  charz::BenchPoint point;
  bool works = false;      // every cycle's rails on the right side mid-hold
  std::string functional;  // "PASS", or "FAIL: " and the cause (cycle, rail, level) or why the bench failed
  charz::EnergyStats stats{};  // over the transitions (cycle 0 starts from reset); zero when no energies
  bool reused = false;     // from an unchanged deck's finished log
  double seconds = 0;      // this point's share of its session's ngspice time
  // How far the rails that should be low stray in hold (cycle 0, from reset, left out): a
  // floating rail (ECRL, and SPGAL in the WCS-QuAL paper) is pushed by its coupling to the
  // rising one. +inf/-inf when there is no result.
  double low_min = std::numeric_limits<double>::infinity(), low_max = -std::numeric_limits<double>::infinity();
};

// Runs every session (at most `jobs` at once, the longest first), printing one progress line per
// session; rows in session order, then point order. Points already run by any tool are read
// from the folder $WCL_BENCH_POINTS when it is set (make sets it to BUILD/bench_points).
std::vector<Row> run_sessions(const std::vector<Session>& sessions, int jobs, const std::string& tool);

// The rails mid-hold against the spec's truth table: empty when every cycle is right, else
// "cycle K: RAIL at V V, wanted high|low" for the first wrong rail, each rail read by
// sampled_level (labs/functional.hpp) at the spec's sample_lo and sample_hi times bench.vdd.
std::string functional_failure(const LabSpec& spec, const charz::BenchSpec& bench, const charz::BenchResult& r);

// The tables' columns: style gate corner V temp_C MHz Emax_fJ Emin_fJ Eav_fJ NED_pct NSD_pct functional.
std::string tsv_header();
std::string tsv_line(const Row& r);

// $WCL_BENCH_POINTS as an absolute path, or "" when it is not set.
std::string point_store();

// Runs fn(0..n-1) on at most `jobs` threads.
void parallel_for(size_t n, int jobs, const std::function<void(size_t)>& fn);

// "%.4g"-style number text.
std::string fmt(double v, const char* format = "%.4g");

}  // namespace wcl::labs
