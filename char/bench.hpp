// ngspice bench for adiabatic (dual-rail, power-clocked) cells: deck, run, energies.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace wcl::charz {

struct DualRail {
  std::string t, f;  // true-rail pin, complement-rail pin; f empty: a single-rail pin (ADCL)
};

// The power-clock's shape. Trapezoid: the four-phase clock of the dual-rail labs (idle,
// evaluate, hold, recover, a quarter each) with inputs shaped like the stage a quarter
// earlier; outputs sampled at 5T/8 (mid-hold). Sine: one sinusoidal clock, as the ADCL paper
// drives its gates (shared/references/001_014efb493b043e12.txt, section III), with
// CMOS-compatible rectangular inputs. Each cycle starts with the clock at vdd/2 falling, where
// the inputs switch: a falling output follows the clock down to its trough (T/4), a rising one
// follows it up to its peak (3T/4); outputs are sampled at 7T/8, after the peak.
enum class ClockShape { Trapezoid, Sine };

struct BenchSpec {
  std::string netlist;  // SPICE file holding the cell's .subckt (extracted or hand-written)
  std::string subckt;   // its name
  std::vector<DualRail> inputs, outputs;
  std::string pc;                       // the power-clock pin
  ClockShape clock = ClockShape::Trapezoid;
  // Characterization's bands (char/adiabatic_char.hpp): a rail is settled low below rail_lo x vdd
  // and high above rail_hi x vdd. ADCL swings only Vp - 2 Vd: its cells use lab 6's 40/60 %.
  double rail_lo = 0.1, rail_hi = 0.9;
  // Discharge inputs (EE-SPFAL, SPGAL): high during the idle phase only, ramps of T/16; their
  // energy counts with the clock's and the supplies'.
  std::vector<std::string> discharge;
  std::map<std::string, double> dc;     // other pins -> DC volts (VPWR 1.8, VGND 0, ...)
  std::vector<std::vector<int>> sequence;  // per cycle: one 0/1 true-rail value per input pair
  double freq_hz = 10e6, vdd = 1.8, load_f = 10e-15;  // load on EACH output rail to ground
  std::string corner = "tt";  // tt, ss, ff, sf, fs
  double temp_c = 27;
  std::map<std::string, double> extra_cap_f;  // optional extra capacitance pin -> farad
  double max_step_s = 0;  // transient max step; 0 picks T/4000 (see bench.cpp)
  double input_shift_s = 0;  // inputs this much later (+) or earlier (-) than the standard phase
  // Measure the rails' crossings for timing (Liberty). Off: energy and hold values only - at
  // 100 MHz the last cycle's recovery outlasts the run, and a summary of energies needs none.
  bool timing = true;
  // Measure the power-clock's current per cycle (peak and mean of its magnitude), as the ADCL
  // paper's Table I reports it per input pattern. Off: the deck is as before.
  bool pc_current = false;
};

// The deck text (also written by run_bench to <workdir>/<subckt>.cir). Checks the spec
// against the .subckt line of s.netlist and binds ports by name.
std::string make_deck(const BenchSpec& s, const std::string& workdir);

// Timing of one output rail in one cycle, measured when the rail evaluates high: from the
// power-clock's 50 % crossing to the rail's (rise in evaluate, fall in recover), and the
// rail's transitions as twice its 50-80 % time (a recovered rail stops near |Vtp|, so it
// does not always cross 20 %). Seconds.
struct RailTiming {
  double rise_delay = 0, fall_delay = 0, rise_transition = 0, fall_transition = 0;
};

struct BenchResult {
  std::vector<double> energy_fj;                      // one per cycle of s.sequence, cycle 0 included
  std::vector<std::map<std::string, double>> hold_v;  // per cycle: output rail pin -> volts mid-hold
  // per cycle: output rail pin -> the lowest and highest volts over the hold phase (a floating
  // low rail shows here what its mid-hold sample may miss)
  std::vector<std::map<std::string, std::pair<double, double>>> hold_span_v;
  std::vector<std::map<std::string, RailTiming>> timing;  // per cycle: rails that were high in hold
  std::vector<double> pc_peak_ua, pc_mean_ua;          // per cycle, with pc_current: |I(PC)| peak and mean, uA
  double seconds = 0;                                 // ngspice wall time
};

// The library's single-rail family (ADCL) runs on one sinusoidal power-clock, with the bands
// of lab 6's spec: sets clock, rail_lo and rail_hi when every output is single-rail.
void single_rail_drive(BenchSpec& s);

// One ngspice session in workdir (created if needed) covering the whole sequence.
BenchResult run_bench(const BenchSpec& s, const std::string& workdir);

// One operating point of a session: every supply, the power-clock and the input swing at vdd
// (a spec's DC pins scaled in proportion), the power-clock rate and the temperature.
struct BenchPoint {
  double vdd = 1.8, freq_hz = 10e6, temp_c = 27;
};

struct PointRun {
  BenchResult result;
  std::string error;    // why this point has no result (its run or a measurement failed)
  bool reused = false;  // taken from the finished log of an identical deck, not simulated again
};

// Many points of one spec in one ngspice session in workdir: the model corner (a library
// section) is loaded once and each point changes the sources (alter) and temperature (option
// temp) before its transient run. Each point's numbers equal run_bench's at that point. When
// workdir holds the same deck (same netlist text) with a finished log, nothing is run.
// Throws when the session cannot run at all; a failing point only fills its error.
// With a `store` folder, every point that finishes is written there under a name made of its
// deck's text and its netlist's text, and a point found there is read back instead of run:
// the labs table, make corners and make sweep share their common points (tt, 1.8 V, 27 C).
std::vector<PointRun> run_bench_points(const BenchSpec& s, const std::vector<BenchPoint>& points,
                                       const std::string& workdir, const std::string& store = "");

// Per-cycle input vectors visiting every ordered pair of input symbols once, starting from
// all zeros: an Euler circuit on the 2^k symbols, length 4^k + 1. Input 0 is the most
// significant bit of the symbol.
std::vector<std::vector<int>> all_transitions(int n_inputs);

}  // namespace wcl::charz
