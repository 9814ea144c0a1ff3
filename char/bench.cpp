#include "char/bench.hpp"
#include "char/ngspice_setup.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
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

// PWL points "t v" for one cycle; consecutive cycles share their end points.
void pwl_point(std::ostringstream& o, double t, double v) { o << "\n+ " << num(t) << " " << num(v); }

// A discharge input: high through the idle phase, with T/16 ramps inside it.
std::string discharge_pwl(const BenchSpec& s, double T) {
  std::ostringstream o;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T;
    if (k == 0) pwl_point(o, 0, 0);
    pwl_point(o, t0 + T / 16, s.vdd);
    pwl_point(o, t0 + 3 * T / 16, s.vdd);
    pwl_point(o, t0 + T / 4, 0);
    pwl_point(o, t0 + T, 0);
  }
  return o.str();
}

std::string pc_pwl(const BenchSpec& s, double T) {
  std::ostringstream o;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T;
    if (k == 0) pwl_point(o, 0, 0);
    pwl_point(o, t0 + T / 4, 0);         // idle
    pwl_point(o, t0 + T / 2, s.vdd);     // evaluate
    pwl_point(o, t0 + 3 * T / 4, s.vdd); // hold
    pwl_point(o, t0 + T, 0);             // recover
  }
  return o.str();
}

// A rail shaped like the output of the stage one quarter earlier: up in our idle, high in
// evaluate, down in hold, low in recover; it pulses in cycle k when its value is `when`.
std::string rail_pwl(const BenchSpec& s, double T, size_t input, int when) {
  std::ostringstream o;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T + s.input_shift_s, hi = s.sequence[k][input] == when ? s.vdd : 0;
    if (k == 0) pwl_point(o, std::min(0.0, t0), 0);
    if (k == 0 && t0 > 0) pwl_point(o, t0, 0);
    pwl_point(o, t0 + T / 4, hi);
    pwl_point(o, t0 + T / 2, hi);
    pwl_point(o, t0 + 3 * T / 4, 0);
    pwl_point(o, t0 + T, 0);
  }
  return o.str();
}

// A rectangular (CMOS-compatible) input for the sinusoidal clock: it takes cycle k's value
// with an edge of T/200 from the cycle's start, plus the input shift.
std::string rect_pwl(const BenchSpec& s, double T, size_t input, int when) {
  std::ostringstream o;
  const double edge = T / 200;
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const double t0 = k * T + s.input_shift_s, hi = s.sequence[k][input] == when ? s.vdd : 0;
    if (k == 0) pwl_point(o, std::min(0.0, t0), hi);
    if (k > 0) pwl_point(o, t0, s.sequence[k - 1][input] == when ? s.vdd : 0);
    pwl_point(o, t0 + edge, hi);
  }
  return o.str();
}

// The power-clock source's waveform.
std::string pc_source(const BenchSpec& s, double T) {
  if (s.clock == ClockShape::Sine)  // phase 180 degrees: vdd/2 falling at t = 0, trough T/4, peak 3T/4
    return "SIN(" + num(s.vdd / 2) + " " + num(s.vdd / 2) + " " + num(s.freq_hz) + " 0 0 180)";
  return "PWL(" + pc_pwl(s, T) + ")";
}

// When the outputs are sampled in each cycle: mid-hold, or after the sine's peak.
double sample_time(const BenchSpec& s, double T) { return s.clock == ClockShape::Sine ? 7 * T / 8 : 5 * T / 8; }

std::string input_pwl(const BenchSpec& s, double T, size_t input, int when) {
  return s.clock == ClockShape::Sine ? rect_pwl(s, T, input, when) : rail_pwl(s, T, input, when);
}

}  // namespace

std::string make_deck(const BenchSpec& s, const std::string& workdir) {
  check_spec(s);
  const std::vector<std::string> ports = subckt_ports(s.netlist, s.subckt);
  check_binding(s, ports);
  const double T = 1 / s.freq_hz;
  const size_t n = s.sequence.size();
  // Max step T/4000: on the lab-1 buffer at 10 MHz the per-cycle energy moves by 0.0013 fJ
  // from T/2000 to T/4000 and by 0.0006 fJ from T/4000 to T/8000 (first order, the same in
  // every cycle), far below the ~0.01 fJ between transitions. reltol 1e-5 changed nothing
  // there (same 6 printed digits as 1e-4) but costs only ~15 % and guards stiffer cells.
  const double tmax = s.max_step_s > 0 ? s.max_step_s : T / 4000;
  const std::string netlist = fs::absolute(s.netlist).string();

  std::ostringstream d;
  d << "* adiabatic bench of " << s.subckt << ": " << s.corner << ", " << num(s.temp_c) << " C, " << num(s.freq_hz)
    << " Hz, " << n << " cycles; run in " << workdir << "\n";
  d << ".lib " << pdk_root("the bench") << "/sky130A/libs.tech/combined/sky130.lib.spice " << s.corner << "\n";
  d << ".include " << netlist << "\n";
  d << ".temp " << num(s.temp_c) << "\n";
  d << ".option reltol=1e-5 abstol=1e-14 vntol=1e-7\n\n";

  d << "vpc " << node(s.pc) << " 0 " << pc_source(s, T) << "\n";
  const auto sources = energy_sources(s);
  for (size_t i = 1; i < sources.size(); ++i)
    if (s.dc.count(sources[i].pin))
      d << sources[i].name << " " << node(sources[i].pin) << " 0 DC " << num(s.dc.at(sources[i].pin)) << "\n";
    else
      d << sources[i].name << " " << node(sources[i].pin) << " 0 PWL(" << discharge_pwl(s, T) << ")\n";
  for (size_t i = 0; i < s.inputs.size(); ++i) {
    d << "vin" << i << "t " << node(s.inputs[i].t) << " 0 PWL(" << input_pwl(s, T, i, 1) << ")\n";
    if (!s.inputs[i].f.empty())
      d << "vin" << i << "f " << node(s.inputs[i].f) << " 0 PWL(" << input_pwl(s, T, i, 0) << ")\n";
  }
  d << "\nxdut";
  for (const auto& p : ports) d << " " << node(p);
  d << " " << s.subckt << "\n";
  const auto rails = output_rails(s);
  for (size_t i = 0; i < rails.size(); ++i) d << "cload" << i << " " << node(rails[i]) << " 0 " << num(s.load_f) << "\n";
  int x = 0;
  for (const auto& [pin, c] : s.extra_cap_f)
    if (c > 0) d << "cextra" << x++ << " " << node(pin) << " 0 " << num(c) << "\n";

  // Run a little past the last cycle so its "to=" never falls outside the data.
  // The power each source delivers, as a node of its own: ngspice allows at most 99 par()
  // expressions in .meas lines, and a two-input gate with a discharge input needs more.
  for (size_t i = 0; i < sources.size(); ++i)
    d << "bpw" << i << " pw" << i << " 0 V=-v(" << node(sources[i].pin) << ")*i(" << sources[i].name << ")\n";
  if (s.pc_current) d << "bipc ipc 0 V=abs(i(vpc))\n";  // a node of its own, as the powers above
  d << "\n.tran " << num(tmax) << " " << num(n * T + T / 100) << " 0 " << num(tmax) << "\n";
  d << ".save";
  for (size_t i = 0; i < sources.size(); ++i) d << " v(pw" << i << ") v(" << node(sources[i].pin) << ")";
  for (const auto& r : rails) d << " v(" << node(r) << ")";
  if (s.pc_current) d << " v(ipc)";
  d << "\n";
  for (size_t k = 0; k < n; ++k) {
    for (size_t i = 0; i < sources.size(); ++i)
      d << ".meas tran " << e_name(i, k) << " integ v(pw" << i << ") from=" << num(k * T) << " to=" << num((k + 1) * T)
        << "\n";
    if (s.pc_current)
      for (const char* m : {"max", "avg"})
        d << ".meas tran i" << m << "_" << k << " " << m << " v(ipc) from=" << num(k * T) << " to=" << num((k + 1) * T) << "\n";
    for (size_t r = 0; r < rails.size(); ++r)
      d << ".meas tran " << h_name(r, k) << " find v(" << node(rails[r]) << ") at=" << num(k * T + sample_time(s, T)) << "\n";
    if (!s.timing) continue;
    // Crossings for the timing of whichever rail evaluates high; the others fail harmlessly.
    // A sine's rails rise from its trough (T/4) and fall from the cycle's start, where the
    // clock crosses vdd/2 falling; they are timed up to the top of the sampling band.
    const std::string pc = "v(" + node(s.pc) + ")";
    const bool sine = s.clock == ClockShape::Sine;
    const double up = k * T + (sine ? T / 4 : 0), down = sine ? std::max(0.0, k * T - T / 8) : k * T + T / 2;
    const double hi = sine ? s.rail_hi : 0.8;
    d << ".meas tran " << t_name("pcr", 0, k) << " when " << pc << "=" << num(s.vdd / 2) << " rise=1 td=" << num(up) << "\n";
    d << ".meas tran " << t_name("pcf", 0, k) << " when " << pc << "=" << num(s.vdd / 2) << " fall=1 td=" << num(down) << "\n";
    for (size_t r = 0; r < rails.size(); ++r) {
      const std::string v = "v(" + node(rails[r]) + ")";
      const struct { const char* name; double frac; const char* dir; double td; } cross[] = {
          {"r50", 0.5, "rise", up}, {"r80", hi, "rise", up},
          {"f50", 0.5, "fall", down}, {"f80", hi, "fall", down}};
      for (const auto& x : cross)
        d << ".meas tran " << t_name(x.name, r, k) << " when " << v << "=" << num(x.frac * s.vdd) << " " << x.dir
          << "=1 td=" << num(x.td) << "\n";
    }
  }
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
  BenchResult r;
  r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  const NgspiceLog log = read_ngspice_log(read_file(log_path.string()));
  const std::string cell = "bench of " + s.subckt + " (" + s.corner + ")";
  if (status != 0)
    throw Error(cell + ": ngspice failed (" + describe_status(status) + "), " + first_problem(log, log_path));

  const auto sources = energy_sources(s);
  const auto rails = output_rails(s);
  auto get = [&](const std::string& name, size_t k, const std::string& what) {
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

void single_rail_drive(BenchSpec& s) {
  for (const DualRail& o : s.outputs)
    if (!o.f.empty()) return;
  s.clock = ClockShape::Sine;
  s.rail_lo = 0.4, s.rail_hi = 0.6;
}

}  // namespace wcl::charz
