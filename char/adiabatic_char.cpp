#include "char/adiabatic_char.hpp"

#include <cmath>
#include <filesystem>
#include <cstdio>
#include <future>

#include "core/error.hpp"
#include "core/process.hpp"

namespace wcl::charz {
namespace {

// Setup/hold to 1 % of the period or better: bisection of T/2 stops at T/128 (0.78 ns at 10 MHz).
constexpr double kResolution = 1.0 / 100;

// How close a run is to the nominal one, criterion by criterion: every rail on the same side
// at mid-hold and inside its band (>= 90 % or <= 10 % of the supply), and every cycle's energy
// within 5 % - the gate still evaluates adiabatically, not merely to the right value. The
// closest rail and the closest energy are kept: negative margin means the run does not match.
struct Closeness {
  double rail_margin_v = 1e9, energy_margin_pts = 1e9;  // into (> 0) or out of (< 0) the window
  std::string rail_where, energy_where;
  bool matches() const { return rail_margin_v >= 0 && energy_margin_pts >= 0; }
};

Closeness closeness(const BenchResult& r, const BenchResult& nominal, const BenchSpec& s) {
  Closeness c;
  for (size_t k = 0; k < r.hold_v.size(); ++k) {
    for (const auto& [rail, v] : r.hold_v[k]) {
      const bool high = nominal.hold_v[k].at(rail) > s.vdd / 2;
      const double m = high ? v - s.rail_hi * s.vdd : s.rail_lo * s.vdd - v;
      if (m < c.rail_margin_v) c.rail_margin_v = m, c.rail_where = rail + " in cycle " + std::to_string(k);
    }
    // A sinusoidal clock's cycle energies are signed (a discharge returns charge to the clock)
    // and near 0 when the output stays: no relative window means anything there.
    if (s.clock == ClockShape::Sine) continue;
    const double off = 100 * std::fabs(r.energy_fj[k] - nominal.energy_fj[k]) / nominal.energy_fj[k];
    if (5 - off < c.energy_margin_pts) c.energy_margin_pts = 5 - off, c.energy_where = "cycle " + std::to_string(k);
  }
  return c;
}

std::string describe(const Closeness& c) {
  char b[200];
  std::snprintf(b, sizeof b, "%s %.0f mV %s its band, %s energy %.2f points %s the 5 %% window", c.rail_where.c_str(),
                std::fabs(c.rail_margin_v) * 1e3, c.rail_margin_v >= 0 ? "inside" : "outside", c.energy_where.c_str(),
                std::fabs(c.energy_margin_pts), c.energy_margin_pts >= 0 ? "inside" : "outside");
  if (c.energy_where.empty())  // a sinusoidal clock: the rails alone decide
    std::snprintf(b, sizeof b, "%s %.0f mV %s its band", c.rail_where.c_str(), std::fabs(c.rail_margin_v) * 1e3,
                  c.rail_margin_v >= 0 ? "inside" : "outside");
  return b;
}

// The nominal run is in band: every rail settled, one rail of each dual-rail pair high.
bool in_band(const BenchResult& r, const BenchSpec& s) {
  for (const auto& cycle : r.hold_v) {
    for (const auto& [rail, v] : cycle)
      if (v < s.rail_hi * s.vdd && v > s.rail_lo * s.vdd) return false;
    for (const DualRail& o : s.outputs)
      if (!o.f.empty() && (cycle.at(o.t) >= s.rail_hi * s.vdd) == (cycle.at(o.f) >= s.rail_hi * s.vdd)) return false;
  }
  return true;
}

// The furthest input shift toward `limit` (0 passes) that still matches the nominal run, by
// bisection of [0, limit] until the step is at most `resolution`. A shifted run that ngspice
// cannot finish does not match. *margins says how close the last passing and the first failing
// shift were to the matching criteria: how much the parasitics must move to flip one step.
double furthest_shift(const BenchSpec& base, const BenchResult& nominal, double limit, double resolution,
                      const std::string& dir, double* seconds, std::string* margins) {
  double ok = 0, bad = limit;
  std::string last_ok = "the unshifted run (no shift passed)", first_bad = "the search's bound (no shift failed)";
  int run = 0;
  while (std::fabs(bad - ok) > resolution) {
    BenchSpec s = base;
    s.input_shift_s = (ok + bad) / 2;
    const std::string run_dir = dir + "/" + std::to_string(run++);
    bool good = false;
    std::string why;
    try {
      const BenchResult r = run_bench(s, run_dir);
      *seconds += r.seconds;
      const Closeness c = closeness(r, nominal, s);
      good = c.matches();
      why = describe(c);
    } catch (const Error& e) {  // kept beside the run: which shifts ngspice could not finish
      std::filesystem::create_directories(run_dir);
      write_file_atomic(run_dir + "/failed.txt", std::string(e.what()) + "\n");
      why = "ngspice did not finish the run";
    }
    (good ? ok : bad) = s.input_shift_s;
    (good ? last_ok : first_bad) = why;
  }
  char step[64];
  std::snprintf(step, sizeof step, "%.3g ns", std::fabs(bad - ok) * 1e9);
  *margins = "step " + std::string(step) + "; last passing shift: " + last_ok + "; first failing: " + first_bad;
  return ok;
}

// The constraint search runs a short sequence - every input rising and falling together
// (0, 0, 1, 1, 0) - against its own nominal run: five cycles instead of 4^k + 1.
std::vector<std::vector<int>> search_sequence(size_t inputs) {
  std::vector<std::vector<int>> seq;
  for (int v : {0, 0, 1, 1, 0}) seq.push_back(std::vector<int>(inputs, v));
  return seq;
}

}  // namespace

AdiabaticChar characterize_adiabatic(BenchSpec base, const std::string& workdir) {
  base.sequence = all_transitions(int(base.inputs.size()));
  base.input_shift_s = 0;
  const double T = 1 / base.freq_hz;
  AdiabaticChar c;
  c.cell = base.subckt;
  c.corner = base.corner;
  c.vdd = base.vdd;
  c.temp_c = base.temp_c;
  c.freq_hz = base.freq_hz;
  c.load_f = base.load_f;
  c.clock = base.clock;
  const std::string dir = workdir + "/" + base.corner;
  std::filesystem::create_directories(dir);

  // The nominal run first; then the two constraint searches side by side.
  const BenchResult r = run_bench(base, dir + "/nominal");
  if (!in_band(r, base))  // rail_lo/rail_hi: see BenchSpec
    throw Error("characterization of " + c.cell + " (" + c.corner + "): the nominal run leaves the rails' bands");
  BenchSpec search = base;
  search.sequence = search_sequence(base.inputs.size());
  const BenchResult search_nominal = run_bench(search, dir + "/search_nominal");
  double setup_seconds = search_nominal.seconds, hold_seconds = 0;
  auto later = std::async(std::launch::async, [&] {
    return furthest_shift(search, search_nominal, T / 2, kResolution * T, dir + "/setup", &setup_seconds,
                          &c.setup_margins);
  });
  auto earlier = std::async(std::launch::async, [&] {
    return furthest_shift(search, search_nominal, -T / 2, kResolution * T, dir + "/hold", &hold_seconds,
                          &c.hold_margins);
  });
  const double late = later.get(), early = earlier.get();
  c.seconds = r.seconds + setup_seconds + hold_seconds;

  for (size_t k = 0; k < base.sequence.size(); ++k)
    for (const auto& [rail, v] : r.hold_v[k]) c.truth[base.sequence[k]][rail] = v > base.vdd / 2;
  std::vector<double> e(r.energy_fj.begin() + 1, r.energy_fj.end());  // cycle 0 starts from reset
  c.energy = energy_stats(e);
  std::map<std::string, int> n;
  for (const auto& cycle : r.timing)
    for (const auto& [rail, t] : cycle) {
      RailTiming& m = c.timing[rail];
      m.rise_delay += t.rise_delay, m.fall_delay += t.fall_delay;
      m.rise_transition += t.rise_transition, m.fall_transition += t.fall_transition;
      ++n[rail];
    }
  for (auto& [rail, m] : c.timing) {
    const double k = n[rail];
    m = {m.rise_delay / k, m.fall_delay / k, m.rise_transition / k, m.fall_transition / k};
  }
  // Nominal phases: the input's rising 50 % is T/8 into the cycle, its falling 50 % 5T/8, and
  // the clock's rising 50 % 3T/8. Setup: the latest arrival still in band; hold: the
  // earliest departure still in band, both against the clock's rising 50 %.
  if (base.clock == ClockShape::Sine) {
    // Sine: the inputs switch at the cycle's start (their 50 % after T/400) and hold one period;
    // the clock's rising 50 % is at T/2.
    c.setup_s = (T / 2) - (T / 400 + late);
    c.hold_s = (T + T / 400 + early) - (T / 2);
  } else {
    c.setup_s = (3 * T / 8) - (T / 8 + late);
    c.hold_s = (5 * T / 8 + early) - (3 * T / 8);
  }
  return c;
}

}  // namespace wcl::charz
