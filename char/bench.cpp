#include "char/bench.hpp"
#include "char/ngspice_setup.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>


#include "char/ngspice_log.hpp"
#include "char/subckt_ports.hpp"
#include "core/error.hpp"
#include "core/process.hpp"

namespace fs = std::filesystem;

namespace wcl::charz {

namespace {

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.12g", v);
  return b;
}

std::string node(const std::string& pin) { return "n_" + lower(pin); }

// Sources whose energy is charged to the cell: the power-clock first, then each DC pin.
struct Source {
  std::string name, pin;
};
std::vector<Source> energy_sources(const BenchSpec& s) {
  std::vector<Source> v{{"vpc", s.pc}};
  int i = 0;
  for (const auto& [pin, volts] : s.dc) v.push_back({"vdc" + std::to_string(i++), pin});
  for (size_t k = 0; k < s.discharge.size(); ++k) v.push_back({"vdis" + std::to_string(k), s.discharge[k]});
  return v;
}

std::vector<std::string> output_rails(const BenchSpec& s) {
  std::vector<std::string> v;
  for (const DualRail& o : s.outputs) {
    v.push_back(o.t);
    if (!o.f.empty()) v.push_back(o.f);
  }
  return v;
}

std::string t_name(const char* what, size_t rail, size_t cycle) {
  return std::string(what) + "_" + std::to_string(rail) + "_" + std::to_string(cycle);
}

std::string e_name(size_t src, size_t cycle) { return "e_" + std::to_string(src) + "_" + std::to_string(cycle); }
std::string h_name(size_t rail, size_t cycle) { return "h_" + std::to_string(rail) + "_" + std::to_string(cycle); }
// The highest and lowest a rail goes over the whole hold phase ("hi"/"lo").
std::string x_name(const char* which, size_t rail, size_t cycle) {
  return std::string(which) + "_" + std::to_string(rail) + "_" + std::to_string(cycle);
}

void check_spec(const BenchSpec& s) {
  const std::string cell = "bench of " + s.subckt;
  if (s.subckt.empty()) throw Error("bench: no subckt name given");
  if (s.inputs.empty() || s.outputs.empty()) throw Error(cell + ": needs at least one input and one output pair");
  if (s.pc.empty()) throw Error(cell + ": no power-clock pin given");
  if (!(s.freq_hz > 0) || !(s.vdd > 0) || !(s.load_f >= 0) || !std::isfinite(s.freq_hz))
    throw Error(cell + ": frequency and vdd must be positive, load non-negative");
  if (s.max_step_s < 0) throw Error(cell + ": negative max step");
  static const std::set<std::string> corners{"tt", "ss", "ff", "sf", "fs"};
  if (!corners.count(s.corner)) throw Error(cell + ": unknown corner '" + s.corner + "' (tt, ss, ff, sf, fs)");
  if (s.sequence.empty()) throw Error(cell + ": empty input sequence");
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    if (s.sequence[k].size() != s.inputs.size())
      throw Error(cell + ": cycle " + std::to_string(k) + " has " + std::to_string(s.sequence[k].size()) +
                  " input values for " + std::to_string(s.inputs.size()) + " input pairs");
    for (int v : s.sequence[k])
      if (v != 0 && v != 1) throw Error(cell + ": cycle " + std::to_string(k) + " has input value " + std::to_string(v));
  }
}

// Every pin the spec names, once, and every subckt port named by the spec.
void check_binding(const BenchSpec& s, const std::vector<std::string>& ports) {
  const std::string cell = "bench of " + s.subckt + " (" + s.netlist + ")";
  std::set<std::string> port_set, driven;
  for (const auto& p : ports) port_set.insert(lower(p));
  auto use = [&](const std::string& pin, const char* role) {
    if (pin.empty()) throw Error(cell + ": empty pin name for " + role);
    if (!port_set.count(lower(pin)))
      throw Error(cell + ": " + role + " pin " + pin + " is not a port of .subckt " + s.subckt);
    if (!driven.insert(lower(pin)).second) throw Error(cell + ": pin " + pin + " is named twice in the spec");
  };
  for (const DualRail& i : s.inputs) {
    use(i.t, "input");
    if (!i.f.empty()) use(i.f, "input");
  }
  for (const DualRail& o : s.outputs) {
    use(o.t, "output");
    if (!o.f.empty()) use(o.f, "output");
  }
  use(s.pc, "power-clock");
  for (const std::string& d : s.discharge) use(d, "discharge");
  for (const auto& [pin, v] : s.dc) use(pin, "dc");
  for (const auto& [pin, c] : s.extra_cap_f) {
    if (!(c >= 0)) throw Error(cell + ": extra capacitance on " + pin + " is negative");
    if (!port_set.count(lower(pin)))
      throw Error(cell + ": extra-capacitance pin " + pin + " is not a port of .subckt " + s.subckt);
    driven.insert(lower(pin));  // a capacitor alone is a load, so the port is bound
  }
  for (const auto& p : ports)
    if (!driven.count(lower(p)))
      throw Error(cell + ": port " + p + " of .subckt " + s.subckt + " is neither driven nor loaded by the spec");
}

// PWL points (t, v); consecutive cycles share their end points.
using Pwl = std::vector<std::pair<double, double>>;

// As deck text: one "+ t v" continuation line per point.
std::string pwl_text(const Pwl& p) {
  std::ostringstream o;
  for (const auto& [t, v] : p) o << "\n+ " << num(t) << " " << num(v);
  return o.str();
}

// As an ngspice vector for `alter @src[pwl] = [ ... ]` in a .control block.
std::string pwl_vector(const Pwl& p) {
  std::ostringstream o;
  o << "[";
  for (const auto& [t, v] : p) o << " " << num(t) << " " << num(v);
  o << " ]";
  return o.str();
}

// SIN parameters as deck text, in the order ngspice takes them.
std::string sine_text(const std::vector<double>& p) {
  std::string t;
  for (double x : p) t += (t.empty() ? "" : " ") + num(x);
  return t;
}

// A discharge input: high through the idle phase, with T/16 ramps inside it.
Pwl discharge_pwl(const BenchSpec& s, double T) {
  Pwl o;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T;
    if (k == 0) o.emplace_back(0, 0);
    o.emplace_back(t0 + T / 16, s.vdd);
    o.emplace_back(t0 + 3 * T / 16, s.vdd);
    o.emplace_back(t0 + T / 4, 0);
    o.emplace_back(t0 + T, 0);
  }
  return o;
}

Pwl pc_pwl(const BenchSpec& s, double T) {
  Pwl o;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T;
    if (k == 0) o.emplace_back(0, 0);
    o.emplace_back(t0 + T / 4, 0);          // idle
    o.emplace_back(t0 + T / 2, s.vdd);      // evaluate
    o.emplace_back(t0 + 3 * T / 4, s.vdd);  // hold
    o.emplace_back(t0 + T, 0);              // recover
  }
  return o;
}

// A rail shaped like the output of the stage one quarter earlier: up in our idle, high in
// evaluate, down in hold, low in recover; it pulses in cycle k when its value is `when`.
Pwl rail_pwl(const BenchSpec& s, double T, size_t input, int when) {
  Pwl o;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T + s.input_shift_s, hi = s.sequence[k][input] == when ? s.vdd : 0;
    if (k == 0) o.emplace_back(std::min(0.0, t0), 0);
    if (k == 0 && t0 > 0) o.emplace_back(t0, 0);
    o.emplace_back(t0 + T / 4, hi);
    o.emplace_back(t0 + T / 2, hi);
    o.emplace_back(t0 + 3 * T / 4, 0);
    o.emplace_back(t0 + T, 0);
  }
  return o;
}

// A rectangular (CMOS-compatible) input for the sinusoidal clock: it takes cycle k's value
// with an edge of T/200 from the cycle's start, plus the input shift.
Pwl rect_pwl(const BenchSpec& s, double T, size_t input, int when) {
  Pwl o;
  const double edge = T / 200;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T + s.input_shift_s, hi = s.sequence[k][input] == when ? s.vdd : 0;
    if (k == 0) o.emplace_back(std::min(0.0, t0), hi);
    if (k > 0) o.emplace_back(t0, s.sequence[k - 1][input] == when ? s.vdd : 0);
    o.emplace_back(t0 + edge, hi);
  }
  return o;
}

// The sine power-clock's SIN parameters: phase 180 degrees, so vdd/2 falling at t = 0, trough
// at T/4, peak at 3T/4.
std::vector<double> pc_sine(const BenchSpec& s) { return {s.vdd / 2, s.vdd / 2, s.freq_hz, 0, 0, 180}; }

// When the outputs are sampled in each cycle: mid-hold, or after the sine's peak.
double sample_time(const BenchSpec& s, double T) { return s.clock == ClockShape::Sine ? 7 * T / 8 : 5 * T / 8; }

Pwl input_pwl(const BenchSpec& s, double T, size_t input, int when) {
  return s.clock == ClockShape::Sine ? rect_pwl(s, T, input, when) : rail_pwl(s, T, input, when);
}

// Every driven source of the deck with its waveform: name, node, DC volts or PWL points.
struct Drive {
  std::string name, node;
  bool dc = false;
  double volts = 0;
  Pwl pwl;
  std::vector<double> sine;  // SIN parameters instead of the PWL, when not empty
};
std::vector<Drive> drives(const BenchSpec& s) {
  const double T = 1 / s.freq_hz;
  std::vector<Drive> v{s.clock == ClockShape::Sine ? Drive{"vpc", node(s.pc), false, 0, {}, pc_sine(s)}
                                                    : Drive{"vpc", node(s.pc), false, 0, pc_pwl(s, T), {}}};
  const auto sources = energy_sources(s);
  for (size_t i = 1; i < sources.size(); ++i)
    if (s.dc.count(sources[i].pin))
      v.push_back({sources[i].name, node(sources[i].pin), true, s.dc.at(sources[i].pin), {}, {}});
    else
      v.push_back({sources[i].name, node(sources[i].pin), false, 0, discharge_pwl(s, T), {}});
  for (size_t i = 0; i < s.inputs.size(); ++i) {
    v.push_back({"vin" + std::to_string(i) + "t", node(s.inputs[i].t), false, 0, input_pwl(s, T, i, 1), {}});
    if (!s.inputs[i].f.empty())
      v.push_back({"vin" + std::to_string(i) + "f", node(s.inputs[i].f), false, 0, input_pwl(s, T, i, 0), {}});
  }
  return v;
}

// The measurements of one run: per cycle the energy of each source and the rails mid-hold,
// and with s.timing the crossings. `keyword` is ".meas tran " in a deck or "meas tran " in a
// .control block; `prefix` keeps the names of several runs in one log apart.
std::string measure_lines(const BenchSpec& s, const std::string& keyword, const std::string& prefix) {
  const double T = 1 / s.freq_hz;
  const auto sources = energy_sources(s);
  const auto rails = output_rails(s);
  std::ostringstream d;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    for (size_t i = 0; i < sources.size(); ++i)
      d << keyword << prefix << e_name(i, k) << " integ v(pw" << i << ") from=" << num(k * T)
        << " to=" << num((k + 1) * T) << "\n";
    if (s.pc_current)
      for (const char* m : {"max", "avg"})
        d << keyword << prefix << "i" << m << "_" << k << " " << m << " v(ipc) from=" << num(k * T)
          << " to=" << num((k + 1) * T) << "\n";
    const double at = sample_time(s, T);
    for (size_t r = 0; r < rails.size(); ++r)
      d << keyword << prefix << h_name(r, k) << " find v(" << node(rails[r]) << ") at=" << num(k * T + at) << "\n";
    // The rails' range over the quarter around the sample: the hold phase of the trapezoid.
    for (size_t r = 0; r < rails.size(); ++r)
      for (const char* which : {"hi", "lo"})
        d << keyword << prefix << x_name(which, r, k) << " " << (which[0] == 'h' ? "max" : "min") << " v("
          << node(rails[r]) << ") from=" << num(k * T + at - T / 8) << " to=" << num(k * T + at + T / 8) << "\n";
    if (!s.timing) continue;
    // Crossings for the timing of whichever rail evaluates high; the others fail harmlessly.
    // A sine's rails rise from its trough (T/4) and fall from the cycle's start, where the
    // clock crosses vdd/2 falling; they are timed up to the top of the sampling band.
    const std::string pc = "v(" + node(s.pc) + ")";
    const bool sine = s.clock == ClockShape::Sine;
    const double up = k * T + (sine ? T / 4 : 0), down = sine ? std::max(0.0, k * T - T / 8) : k * T + T / 2;
    const double hi = sine ? s.rail_hi : 0.8;
    d << keyword << prefix << t_name("pcr", 0, k) << " when " << pc << "=" << num(s.vdd / 2) << " rise=1 td=" << num(up)
      << "\n";
    d << keyword << prefix << t_name("pcf", 0, k) << " when " << pc << "=" << num(s.vdd / 2) << " fall=1 td=" << num(down)
      << "\n";
    for (size_t r = 0; r < rails.size(); ++r) {
      const std::string v = "v(" + node(rails[r]) + ")";
      const struct { const char* name; double frac; const char* dir; double td; } cross[] = {
          {"r50", 0.5, "rise", up}, {"r80", hi, "rise", up},
          {"f50", 0.5, "fall", down}, {"f80", hi, "fall", down}};
      for (const auto& x : cross)
        d << keyword << prefix << t_name(x.name, r, k) << " when " << v << "=" << num(x.frac * s.vdd) << " " << x.dir
          << "=1 td=" << num(x.td) << "\n";
    }
  }
  return d.str();
}

// The circuit of a deck: header, sources, the cell, its loads and the power nodes.
// With `klu`, ngspice's KLU solver: 7-17 % less CPU for the same energies (about 1e-7 fJ apart).
// Single runs keep the default solver: the committed Liberty's setup searches end at runs so
// close to breakdown that the solver decides whether ngspice finishes them (a lab-4 gate's
// setup moved by one 0.78 ns step under KLU).
std::string circuit(const BenchSpec& s, const std::vector<std::string>& ports, const std::string& title, bool klu) {
  const std::string netlist = fs::absolute(s.netlist).string();
  std::ostringstream d;
  d << title;
  d << model_section(s.corner, "the bench");
  d << ".include " << netlist << "\n";
  d << ".temp " << num(s.temp_c) << "\n";
  d << ".option reltol=1e-5 abstol=1e-14 vntol=1e-7\n" << (klu ? ".options klu\n" : "") << "\n";

  for (const Drive& v : drives(s))
    d << v.name << " " << v.node << " 0 "
      << (v.dc ? "DC " + num(v.volts) : !v.sine.empty() ? "SIN(" + sine_text(v.sine) + ")" : "PWL(" + pwl_text(v.pwl) + ")")
      << "\n";
  d << "\nxdut";
  for (const auto& p : ports) d << " " << node(p);
  d << " " << s.subckt << "\n";
  const auto rails = output_rails(s);
  for (size_t i = 0; i < rails.size(); ++i) d << "cload" << i << " " << node(rails[i]) << " 0 " << num(s.load_f) << "\n";
  int x = 0;
  for (const auto& [pin, c] : s.extra_cap_f)
    if (c > 0) d << "cextra" << x++ << " " << node(pin) << " 0 " << num(c) << "\n";

  // The power each source delivers, as a node of its own: ngspice allows at most 99 par()
  // expressions in .meas lines, and a two-input gate with a discharge input needs more.
  const auto sources = energy_sources(s);
  for (size_t i = 0; i < sources.size(); ++i)
    d << "bpw" << i << " pw" << i << " 0 V=-v(" << node(sources[i].pin) << ")*i(" << sources[i].name << ")\n";
  if (s.pc_current) d << "bipc ipc 0 V=abs(i(vpc))\n";  // a node of its own, as the powers above
  return d.str();
}

std::string save_line(const BenchSpec& s) {
  std::ostringstream d;
  d << ".save";
  for (size_t i = 0; i < energy_sources(s).size(); ++i)
    d << " v(pw" << i << ") v(" << node(energy_sources(s)[i].pin) << ")";
  for (const auto& r : output_rails(s)) d << " v(" << node(r) << ")";
  if (s.pc_current) d << " v(ipc)";
  d << "\n";
  return d.str();
}

// Max step T/4000: on the lab-1 buffer at 10 MHz the per-cycle energy moves by 0.0013 fJ
// from T/2000 to T/4000 and by 0.0006 fJ from T/4000 to T/8000 (first order, the same in
// every cycle), far below the ~0.01 fJ between transitions. reltol 1e-5 changed nothing
// there (same 6 printed digits as 1e-4) but costs only ~15 % and guards stiffer cells.
// The run goes a little past the last cycle so its "to=" never falls outside the data.
std::string tran_args(const BenchSpec& s) {
  const double T = 1 / s.freq_hz, tmax = s.max_step_s > 0 ? s.max_step_s : T / 4000;
  return num(tmax) + " " + num(s.sequence.size() * T + T / 100) + " 0 " + num(tmax);
}

}  // namespace

std::string make_deck(const BenchSpec& s, const std::string& workdir) {
  check_spec(s);
  const std::vector<std::string> ports = subckt_ports(s.netlist, s.subckt);
  check_binding(s, ports);
  std::ostringstream d;
  d << circuit(s, ports,
               "* adiabatic bench of " + s.subckt + ": " + s.corner + ", " + num(s.temp_c) + " C, " + num(s.freq_hz) +
                   " Hz, " + std::to_string(s.sequence.size()) + " cycles; run in " + workdir + "\n",
               false);
  d << "\n.tran " << tran_args(s) << "\n";
  d << save_line(s);
  d << measure_lines(s, ".meas tran ", "");
  d << ".end\n";
  return d.str();
}

namespace {

std::string describe_status(int status) {
  return status == -1 ? "could not start or was killed" : "exit status " + std::to_string(status);
}

std::string first_problem(const NgspiceLog& log, const fs::path& path) {
  if (log.problems.empty()) return "no error line in " + path.string();
  return "ngspice says \"" + log.problems.front() + "\" (log " + path.string() + ")";
}

// A sinusoidal clock's rail changes only with its value: it rises in a cycle after one where it
// was low, and falls at the start of the next cycle where it is low again. Each rise after
// cycle 0 is paired with that fall into one RailTiming, kept in the rising cycle; a rise that
// never falls again is not timed. Both edges are timed between 50 % and rail_hi (the top of
// the band every settled rail passes) and scaled to a 20-80 % equivalent of the same slope.
template <class Get>
void sine_timing(const BenchSpec& s, const std::vector<std::string>& rails, Get get, BenchResult* r) {
  const double scale = 0.6 / (s.rail_hi - 0.5);
  const size_t n = r->hold_v.size();
  auto high = [&](size_t k, const std::string& rail) { return r->hold_v[k].at(rail) > s.vdd / 2; };
  for (size_t j = 0; j < rails.size(); ++j)
    for (size_t k = 1; k < n; ++k) {
      if (!high(k, rails[j]) || high(k - 1, rails[j])) continue;
      size_t f = k + 1;
      while (f < n && high(f, rails[j])) ++f;
      if (f == n) continue;
      auto t = [&](const char* what, size_t c) {
        return get(t_name(what, j, c), c, std::string(what) + " crossing of " + rails[j]);
      };
      const double pcr = get(t_name("pcr", 0, k), k, "power-clock rise"), pcf = get(t_name("pcf", 0, f), f, "power-clock fall");
      r->timing[k][rails[j]] = {t("r50", k) - pcr, t("f50", f) - pcf, scale * (t("r80", k) - t("r50", k)),
                                scale * (t("f50", f) - t("f80", f))};
    }
}

// The results of one run from the log, its measurements named with `prefix`.
BenchResult collect(const BenchSpec& s, const NgspiceLog& log, const fs::path& log_path, const std::string& prefix,
                    const std::string& cell, double seconds) {
  BenchResult r;
  r.seconds = seconds;
  const auto sources = energy_sources(s);
  const auto rails = output_rails(s);
  auto get = [&](const std::string& bare, size_t k, const std::string& what) {
    const std::string name = prefix + bare;
    auto it = log.meas.find(name);
    if (it == log.meas.end())
      throw Error(cell + ": cycle " + std::to_string(k) + ": measurement " + name + " (" + what + ") is missing, " +
                  first_problem(log, log_path));
    return it->second;
  };
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    double e = 0;
    for (size_t i = 0; i < sources.size(); ++i) e += get(e_name(i, k), k, "energy from " + sources[i].pin);
    r.energy_fj.push_back(e * 1e15);
    std::map<std::string, double> hold;
    for (size_t j = 0; j < rails.size(); ++j) hold[rails[j]] = get(h_name(j, k), k, "hold voltage of " + rails[j]);
    r.hold_v.push_back(hold);
    std::map<std::string, std::pair<double, double>> span;
    for (size_t j = 0; j < rails.size(); ++j)
      span[rails[j]] = {get(x_name("lo", j, k), k, "lowest hold voltage of " + rails[j]),
                        get(x_name("hi", j, k), k, "highest hold voltage of " + rails[j])};
    r.hold_span_v.push_back(span);
    if (s.pc_current) {
      r.pc_peak_ua.push_back(1e6 * get("imax_" + std::to_string(k), k, "peak power-clock current"));
      r.pc_mean_ua.push_back(1e6 * get("iavg_" + std::to_string(k), k, "mean power-clock current"));
    }
    std::map<std::string, RailTiming> timing;
    for (size_t j = 0; j < rails.size(); ++j) {
      if (s.clock == ClockShape::Sine) continue;  // after the loop: its edges lie in different cycles
      if (!s.timing || hold[rails[j]] < s.vdd / 2) continue;
      auto t = [&](const char* what) { return get(t_name(what, j, k), k, std::string(what) + " crossing of " + rails[j]); };
      const double pcr = get(t_name("pcr", 0, k), k, "power-clock rise"), pcf = get(t_name("pcf", 0, k), k, "power-clock fall");
      // A recovered rail stops near |Vtp|, and one that stays high starts its next
      // evaluation from there, so both edges are timed between 50 % and 80 % and doubled to
      // a 20-80 % equivalent of the same slope.
      timing[rails[j]] = {t("r50") - pcr, t("f50") - pcf, 2 * (t("r80") - t("r50")), 2 * (t("f50") - t("f80"))};
    }
    r.timing.push_back(timing);
  }
  if (s.clock == ClockShape::Sine && s.timing) sine_timing(s, rails, get, &r);
  return r;
}

// The spec at a point: every supply at the point's vdd in proportion (a ground stays 0), its
// rate and temperature.
BenchSpec at_point(const BenchSpec& base, const BenchPoint& p) {
  BenchSpec s = base;
  if (!(p.vdd > 0) || !(p.freq_hz > 0)) throw Error("bench of " + base.subckt + ": a point needs positive vdd and rate");
  for (auto& [pin, volts] : s.dc) volts = volts * p.vdd / base.vdd;
  s.vdd = p.vdd;
  s.freq_hz = p.freq_hz;
  s.temp_c = p.temp_c;
  return s;
}

// FNV-1a, 64 bits, in hex: the same text gives the same name on every machine.
std::string hash_text(const std::string& text) {
  uint64_t h = 1469598103934665603ull;
  for (unsigned char c : text) h = (h ^ c) * 1099511628211ull;
  char b[20];
  std::snprintf(b, sizeof b, "%016llx", static_cast<unsigned long long>(h));
  return b;
}

const char* const kSessionDone = "wcl_session_done";

}  // namespace

BenchResult run_bench(const BenchSpec& s, const std::string& workdir) {
  const fs::path dir = fs::absolute(workdir);
  fs::create_directories(dir);
  const std::string deck = make_deck(s, dir.string());
  const fs::path deck_path = dir / (s.subckt + ".cir"), log_path = dir / (s.subckt + ".log");
  {
    std::ofstream out(deck_path);
    out << deck;
    if (!out) throw Error("bench of " + s.subckt + ": cannot write " + deck_path.string());
  }
  write_spiceinit(dir.string());

  const std::string cmd = "ngspice -b " + shell_quote(deck_path.filename().string());
  const auto t0 = std::chrono::steady_clock::now();
  const int status = run_logged(cmd, dir.string(), log_path.string());
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  const NgspiceLog log = read_ngspice_log(read_file(log_path.string()));
  const std::string cell = "bench of " + s.subckt + " (" + s.corner + ")";
  if (status != 0)
    throw Error(cell + ": ngspice failed (" + describe_status(status) + "), " + first_problem(log, log_path));

  return collect(s, log, log_path, "", cell, seconds);
}

namespace {

// A point's name in the store: the text of its own run's deck (the netlist by its text's hash,
// not its path) solved as a session solves it. Same name, same numbers.
std::string point_key(const BenchSpec& s, const std::string& netlist_hash) {
  std::istringstream in(make_deck(s, ""));
  std::string text = "session solver klu; netlist text " + netlist_hash + "\n";
  for (std::string line; std::getline(in, line);)
    if (line.rfind(".include ", 0) != 0 && line.rfind("* adiabatic bench of", 0) != 0) text += line + "\n";
  return hash_text(text);
}

}  // namespace

std::vector<PointRun> run_bench_points(const BenchSpec& base, const std::vector<BenchPoint>& points,
                                       const std::string& workdir, const std::string& store) {
  if (points.empty()) throw Error("bench of " + base.subckt + ": no points to run");
  check_spec(base);
  const std::vector<std::string> ports = subckt_ports(base.netlist, base.subckt);
  check_binding(base, ports);
  std::vector<BenchSpec> specs;
  for (const BenchPoint& p : points) {
    specs.push_back(at_point(base, p));
    check_spec(specs.back());
  }
  auto where = [&](const BenchSpec& s) {
    return "bench of " + s.subckt + " (" + s.corner + ", " + num(s.vdd) + " V, " + num(s.freq_hz) + " Hz, " +
           num(s.temp_c) + " C)";
  };
  // Points another session already ran (the store) are read back; the rest run here.
  const std::string netlist_hash = hash_text(read_file(base.netlist));
  std::vector<PointRun> out(specs.size());
  std::vector<std::string> keys(specs.size());
  std::vector<size_t> todo;
  for (size_t i = 0; i < specs.size(); ++i) {
    if (!store.empty()) {
      keys[i] = point_key(specs[i], netlist_hash);
      const std::string path = store + "/" + keys[i] + ".meas", text = read_file(path);
      if (!text.empty()) try {
          out[i].result = collect(specs[i], read_ngspice_log(text), path, "", where(specs[i]), 0);
          out[i].reused = true;
          continue;
        } catch (const Error&) {  // an entry without every measurement: run the point again
        }
    }
    todo.push_back(i);
  }
  if (todo.empty()) return out;

  const fs::path dir = fs::absolute(workdir);
  fs::create_directories(dir);
  // The netlist's text is part of the deck (as a hash), so an unchanged deck means unchanged
  // inputs and its finished log can be reused instead of simulated again.
  std::ostringstream d;
  d << circuit(specs[todo[0]], ports,
               "* adiabatic bench session of " + base.subckt + ": " + base.corner + ", " + std::to_string(todo.size()) +
                   " points of " + std::to_string(base.sequence.size()) + " cycles; netlist text fnv1a " + netlist_hash +
                   "\n",
               true);
  d << save_line(base);
  d << "\n.control\n";
  for (size_t k = 0; k < todo.size(); ++k) {
    const BenchSpec& s = specs[todo[k]];
    d << "* point " << k << ": " << num(s.vdd) << " V, " << num(s.freq_hz) << " Hz, " << num(s.temp_c) << " C\n";
    for (const Drive& v : drives(s))
      d << "alter "
        << (v.dc ? v.name + " dc = " + num(v.volts)
                 : !v.sine.empty() ? "@" + v.name + "[sin] = [ " + sine_text(v.sine) + " ]"
                                   : "@" + v.name + "[pwl] = " + pwl_vector(v.pwl))
        << "\n";
    d << "option temp=" << num(s.temp_c) << "\n";
    d << "tran " << tran_args(s) << "\n";
    d << measure_lines(s, "meas tran ", "p" + std::to_string(k) + "_");
    d << "destroy all\n";
  }
  d << "echo " << kSessionDone << "\n.endc\n.end\n";
  const std::string deck = d.str();

  const fs::path deck_path = dir / (base.subckt + ".cir"), log_path = dir / (base.subckt + ".log");
  const bool reuse = read_file(deck_path.string()) == deck &&
                     read_file(log_path.string()).find(kSessionDone) != std::string::npos;
  double seconds = 0;
  int status = 0;
  if (!reuse) {
    fs::remove(log_path);  // a log left by an earlier deck must not stand in for this one
    write_file_atomic(deck_path.string(), deck);
    write_spiceinit(dir.string());
    const auto t0 = std::chrono::steady_clock::now();
    status = run_logged("ngspice -b " + shell_quote(deck_path.filename().string()), dir.string(), log_path.string());
    seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  }
  const std::string text = read_file(log_path.string());
  const NgspiceLog log = read_ngspice_log(text);
  if (status != 0 || text.find(kSessionDone) == std::string::npos)
    throw Error("bench session of " + base.subckt + " (" + base.corner + "): ngspice failed (" + describe_status(status) +
                "), " + first_problem(log, log_path));
  for (size_t k = 0; k < todo.size(); ++k) {
    const size_t i = todo[k];
    const std::string prefix = "p" + std::to_string(k) + "_";
    PointRun& pr = out[i];
    pr.reused = reuse;
    try {
      pr.result = collect(specs[i], log, log_path, prefix, where(specs[i]), seconds / double(todo.size()));
    } catch (const Error& e) {
      pr.error = e.what();
      continue;
    }
    if (store.empty()) continue;
    std::string entry;  // this point's measurements under their own names, every digit read
    for (const auto& [name, value] : log.meas)
      if (name.rfind(prefix, 0) == 0) {
        char b[48];
        std::snprintf(b, sizeof b, "%.17g", value);
        entry += name.substr(prefix.size()) + " = " + b + "\n";
      }
    fs::create_directories(store);
    write_file_atomic(store + "/" + keys[i] + ".meas", entry);
  }
  return out;
}

void single_rail_drive(BenchSpec& s) {
  for (const DualRail& o : s.outputs)
    if (!o.f.empty()) return;
  s.clock = ClockShape::Sine;
  s.rail_lo = 0.4, s.rail_hi = 0.6;
}

}  // namespace wcl::charz
