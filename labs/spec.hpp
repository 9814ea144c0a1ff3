// A lab's spec (tests/cases/lab<N>_*/spec.txt): the cell, its pins, dual-rail pairs, the
// power-clock and the truth table, with the hand-written schematic beside it.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/bench.hpp"

namespace wcl::labs {

struct RailPair {
  std::string t, f;  // true rail, complement rail; f empty for a single-rail pin (lab 6)
};

struct PinSpec {
  std::string name, direction, use;  // input/output/inout; signal/power/ground/clock
};

struct LabSpec {
  int lab = 0;
  std::string title, cell, dir;   // dir: the spec's folder
  std::string schematic;          // absolute path of the hand-written CDL
  std::string reference;          // the reference cell's folder, relative to the repo
  std::vector<RailPair> inputs, outputs;
  std::string power_clock;
  charz::ClockShape clock = charz::ClockShape::Trapezoid;  // "power_clock_shape sine" (lab 6)
  // Functional sampling ("sample_levels"): an output reads 0 at or below lo x vdd and 1 at or above
  // hi x vdd (sampled_level in labs/functional.hpp, the one rule of every verdict).
  double sample_lo = 0.3, sample_hi = 0.7;
  std::vector<std::string> extra_inputs;  // driven inputs outside the dual-rail pairs (e.g. a discharge)
  std::string paper_gate, paper_style;    // the row of the paper's Table I it compares with
  // The logic style in the corner and sweep tables ("style"; read_spec sets the paper row's when absent):
  // lab 5's families have no Table I row but still need their name there.
  std::string style;
  // A paper table of the supply current per input pattern (lab 6: tests/cases/paper_adcl_table1.tsv)
  // and the frequency it was measured at; the labs table sets the gate's own currents beside it.
  std::string paper_currents;  // absolute path, or empty
  double paper_currents_hz = 0;
  std::vector<double> table_mhz = {1, 10, 100};  // the labs table's frequencies ("table_mhz")
  std::vector<PinSpec> pins;
  // One row per input combination: input true-rail name -> value, output rail -> value.
  std::vector<std::map<std::string, int>> truth;
};

// Reads spec.txt in `dir`; throws wcl::Error naming the file and line on anything it cannot use.
LabSpec read_spec(const std::string& dir);
// The folder tests/cases/lab<N>_<gate> under `repo`. Without a gate the lab must have one
// folder; throws naming the choices otherwise.
std::string find_spec_dir(const std::string& repo, int lab, const std::string& gate = "");

// The lab bench for a spec's cell: its rails, power-clock, discharge inputs and supplies (at
// vdd or 0 by their use), every input transition; frequency, load and corner as BenchSpec's
// defaults until the caller sets them.
charz::BenchSpec lab_bench(const LabSpec& s, const std::string& netlist, const std::string& subckt, double vdd);

// Expected output rails for a given input vector (values in input-pair order).
std::map<std::string, int> expected_outputs(const LabSpec& s, const std::vector<int>& in);

}  // namespace wcl::labs
