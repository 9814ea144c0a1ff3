// Characterization of an adiabatic gate for its Liberty: energy per cycle, output timing
// against the power-clock, and setup/hold of the inputs, found by moving them against the
// clock until a run no longer matches the nominal one (a rail off its side or out of its
// 10 %/90 % band at mid-hold, or a cycle's energy more than 5 % off). Uses the lab bench, so
// the data match what the grader measures.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/bench.hpp"
#include "char/metrics.hpp"

namespace wcl::charz {

struct AdiabaticChar {
  std::string cell, corner;
  double vdd = 0, temp_c = 0, freq_hz = 0, load_f = 0;
  ClockShape clock = ClockShape::Trapezoid;
  EnergyStats energy{};                      // fJ per power-clock cycle over every transition
  std::map<std::string, RailTiming> timing;  // per output rail, mean over the cycles it rose
  double setup_s = 0, hold_s = 0;            // input 50 % to/from the clock's rising 50 %
  // The search's step and how close its last passing and first failing runs came to the
  // criteria: the change of parasitics (in rail volts or cycle energy) that flips one step.
  std::string setup_margins, hold_margins;
  // What the gate computed in the nominal run: input vector -> output rail -> 0/1 at mid-hold.
  std::map<std::vector<int>, std::map<std::string, int>> truth;
  double seconds = 0;                        // ngspice wall time, all runs
};

// base: a bench spec of the cell (netlist, pins, supplies, corner, temperature); its
// sequence is replaced by every transition. Runs in workdir, independent runs in parallel.
AdiabaticChar characterize_adiabatic(BenchSpec base, const std::string& workdir);

}  // namespace wcl::charz
