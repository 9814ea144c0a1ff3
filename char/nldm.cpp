#include "char/nldm.hpp"
#include "char/ngspice_setup.hpp"

#include <algorithm>
#include <chrono>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "char/ngspice_log.hpp"
#include "char/subckt_ports.hpp"
#include "core/error.hpp"
#include "core/process.hpp"

namespace fs = std::filesystem;

namespace wcl::charz {

const std::vector<Corner>& nldm_corners() {
  // The kit's library corners (sky130_fd_sc_hd__<name>): typical, slow for setup, fast for hold.
  static const std::vector<Corner> c{{"tt", 25, 1.8}, {"ss", 100, 1.6}, {"ff", -40, 1.95}};
  return c;
}

const Corner& nldm_corner(const std::string& name) {
  for (const Corner& c : nldm_corners())
    if (c.name == name) return c;
  throw Error("unknown corner '" + name + "' (tt, ss, ff)");
}

// sky130_fd_sc_hd drive-1 cells use 7 x 7 tables, transitions 0.01 .. 1.5 ns and loads
// 0.0005 .. 0.181284 pF, both geometric. We keep the span and take 5 geometric steps (ratios
// 3.5 and 4.36), rounded to 4 digits so the printed index is the simulated one; the middle
// points are the kit's middle points (0.122474 ns, 0.0095206 pF).
Grid kit_grid() { return {{0.01, 0.035, 0.1225, 0.4287, 1.5}, {0.0005, 0.00218, 0.00952, 0.04155, 0.1813}}; }

const char* table_name(TableKind t) {
  switch (t) {
    case TableKind::CellRise: return "cell_rise";
    case TableKind::CellFall: return "cell_fall";
    case TableKind::RiseTransition: return "rise_transition";
    case TableKind::FallTransition: return "fall_transition";
    case TableKind::RisePower: return "rise_power";
    case TableKind::FallPower: return "fall_power";
  }
  return "?";
}

TableKind table_kind(const std::string& name) {
  for (TableKind t : {TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition,
                      TableKind::RisePower, TableKind::FallPower})
    if (name == table_name(t)) return t;
  throw Error("unknown table '" + name + "' (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power)");
}

double table_value(const PointResult& r, TableKind t) {
  switch (t) {
    case TableKind::CellRise: return r.cell_rise;
    case TableKind::CellFall: return r.cell_fall;
    case TableKind::RiseTransition: return r.rise_transition;
    case TableKind::FallTransition: return r.fall_transition;
    case TableKind::RisePower: return r.rise_energy;
    case TableKind::FallPower: return r.fall_energy;
  }
  return 0;
}

namespace {

// Timing of every point: input low from the operating point, a ramp up at kT1, a ramp down
// kPeriod later, and kPeriod more to settle. 20 ns is >5x the slowest output transition seen
// (ss, 1.5 ns input, 0.18 pF); each point checks that its output settled before the next edge.
constexpr double kT1 = 0.5e-9, kPeriod = 20e-9;
constexpr double kSlewFraction = 0.6;  // the index is the 20-80 % time of a linear full-swing ramp
constexpr double kAbstol = 1e-15;      // A, ngspice's abstol in every deck
constexpr int kSessionTimeoutS = 600;

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.12g", v);
  return b;
}

std::string point_text(const Grid& g, Point p) {
  return "point (" + std::to_string(p.i) + "," + std::to_string(p.j) + ") input transition " + num(g.slew_ns.at(p.i)) +
         " ns, load " + num(g.load_pf.at(p.j)) + " pF";
}

bool at_vdd(const std::string& type) { return type == "primary_power" || type == "nwell"; }

// True when the subckt's elements are all capacitors: no DC path, so no leakage to simulate
// (and its floating well nodes would leave the operating point singular).
bool capacitors_only(const std::string& netlist, const std::string& cell) {
  std::istringstream in(read_file(netlist));
  bool inside = false;
  for (std::string line; std::getline(in, line);) {
    const std::string l = lower(line);
    if (l.rfind(".subckt " + lower(cell) + " ", 0) == 0) inside = true;
    else if (l.rfind(".ends", 0) == 0) inside = false;
    else if (inside && !l.empty() && l[0] != '*' && l[0] != '+' && l[0] != 'c' && !std::isspace((unsigned char)l[0]))
      return false;
  }
  return true;
}

std::string when_of(const CellPins& c, int state) {
  if (c.inputs.empty()) return "";
  return (state ? "" : "!") + c.inputs.front();
}

// A cell's subckt ports, each with its role in the bench: in, out, vdd or gnd.
struct Bound {
  const CellPins* c;
  std::vector<std::string> ports;
  std::map<std::string, std::string> role;  // lower-case port -> role
};

Bound bind(const CellPins& c) {
  Bound b{&c, subckt_ports(c.netlist, c.cell), {}};
  std::map<std::string, std::string> role;
  for (const std::string& p : c.inputs) role[lower(p)] = "in";
  for (const std::string& p : c.outputs) role[lower(p)] = "out";
  for (const PgPin& p : c.pg) role[lower(p.name)] = at_vdd(p.type) ? "vdd" : "gnd";
  std::set<std::string> ports;
  for (const std::string& p : b.ports) ports.insert(lower(p));
  for (const auto& [pin, r] : role)
    if (!ports.count(pin)) throw Error("cell " + c.cell + ": pin " + pin + " is not a port of its .subckt in " + c.netlist);
  for (const std::string& p : b.ports)
    if (!role.count(lower(p))) throw Error("cell " + c.cell + ": port " + p + " has no pin of that name in the layout");
  b.role = role;
  return b;
}

// The instance line, ports bound by name: in, vdd and out nodes carry `tag`, gnd is node 0,
// an output of a static instance gets its own node "<tag>_<pin>".
std::string instance(const Bound& b, const std::string& tag, bool own_outputs) {
  std::string s = "x" + tag;
  for (const std::string& p : b.ports) {
    const std::string& r = b.role.at(lower(p));
    s += " " + (r == "gnd" ? std::string("0") : r == "out" && own_outputs ? tag + "_" + lower(p) : r + tag);
  }
  return s + " " + b.c->cell + "\n";
}

std::string state_tag(size_t cell, int state) { return "s" + std::to_string(cell) + "_" + std::to_string(state); }
int n_states(const CellPins& c) { return c.inputs.empty() ? 1 : 2; }

// One deck: `points` of the arc of `timed` (may be none) and the static states of `statics`.
std::string make_deck(const Corner& k, const Grid& g, const CellPins* timed, const std::vector<Point>& points,
                      const std::vector<const CellPins*>& statics) {
  std::vector<const CellPins*> all = statics;
  if (timed) all.push_back(timed);
  if (all.empty()) throw Error("corner " + k.name + ": an empty deck");
  if (timed && (timed->inputs.size() != 1 || timed->outputs.size() != 1))
    throw Error("cell " + timed->cell + ": timing needs one input and one output pin, it has " +
                std::to_string(timed->inputs.size()) + " and " + std::to_string(timed->outputs.size()));
  const double v = k.vdd, t2 = kT1 + kPeriod, tend = t2 + kPeriod;
  std::ostringstream d;
  d << "* NLDM bench: corner " << k.name << ", " << num(k.temp_c) << " C, " << num(v) << " V:";
  for (const CellPins* c : all) d << " " << c->cell;
  d << "\n" << model_section(k.name, "characterization");
  std::set<std::string> included;
  for (const CellPins* c : all)
    if (included.insert(fs::absolute(c->netlist).string()).second) d << ".include " << fs::absolute(c->netlist).string() << "\n";
  d << ".temp " << num(k.temp_c) << "\n";
  // abstol 1e-15 and gmin 1e-18: leakage currents are pA, and the default gmin (1e-12 S across
  // every junction) put 1.7 pA of its own on wcl__inv_1 with A low (gmin 1e-15: 0.116 pA,
  // 1e-18: 0.114 pA).
  d << ".option reltol=1e-7 abstol=" << num(kAbstol) << " vntol=1e-7 gmin=1e-18\n\n";

  if (timed) {
    const Bound b = bind(*timed);
    for (size_t n = 0; n < points.size(); ++n) {
      const Point p = points[n];
      const std::string s = std::to_string(n);
      const double ramp = g.slew_ns.at(p.i) * 1e-9 / kSlewFraction;
      if (!(ramp > 0) || kT1 + ramp >= t2)
        throw Error("cell " + timed->cell + ", " + point_text(g, p) + ": the input ramp (" + num(ramp * 1e9) +
                    " ns) does not fit in the " + num(kPeriod * 1e9) + " ns between edges");
      d << "vp" << s << " vdd" << s << " 0 DC " << num(v) << "\n";
      d << "vi" << s << " in" << s << " 0 PWL(0 0 " << num(kT1) << " 0 " << num(kT1 + ramp) << " " << num(v) << " "
        << num(t2) << " " << num(v) << " " << num(t2 + ramp) << " 0)\n";
      d << instance(b, s, false);
      d << "cl" << s << " out" << s << " 0 " << num(g.load_pf.at(p.j) * 1e-12) << "\n";
    }
  }
  for (size_t ci = 0; ci < statics.size(); ++ci) {
    const Bound b = bind(*statics[ci]);
    for (int st = 0; st < n_states(*statics[ci]); ++st) {
      const std::string s = state_tag(ci, st);
      d << "vp" << s << " vdd" << s << " 0 DC " << num(v) << "\n";
      if (!statics[ci]->inputs.empty()) d << "vi" << s << " in" << s << " 0 DC " << num(st ? v : 0) << "\n";
      d << instance(b, s, true);
    }
  }

  // Step control by local truncation error at reltol 1e-7 with steps of at most 10 ps: on
  // wcl__inv_1 every delay, transition and energy is within 0.2 % of a run at 0.5 ps steps
  // (reltol 1e-4), in a tenth of its time. The static states are read at the operating point
  // (t = 0), so a deck of states alone needs no waveform.
  d << "\n.tran 10p " << (points.empty() ? std::string("100p") : num(tend)) << "\n";
  const std::string lo = num(0.2 * v), mid = num(0.5 * v), hi = num(0.8 * v);
  for (size_t n = 0; n < points.size(); ++n) {
    const std::string s = std::to_string(n), in = "v(in" + s + ")", out = "v(out" + s + ")";
    // Input rising at kT1, falling at t2; the output crosses once after each.
    for (const char* e : {"r", "f"}) {
      const bool in_rise = e[0] == 'r';
      const std::string from = num(in_rise ? kT1 : t2), to = num(in_rise ? t2 : tend);
      d << ".meas tran d" << e << s << " trig " << in << " val=" << mid << " " << (in_rise ? "rise" : "fall")
        << "=1 targ " << out << " val=" << mid << " cross=" << (in_rise ? 1 : 2) << "\n";
      d << ".meas tran q" << e << s << " integ i(vp" << s << ") from=" << from << " to=" << to << "\n";
      d << ".meas tran c" << e << s << " integ i(vi" << s << ") from=" << from << " to=" << to << "\n";
      d << ".meas tran z" << e << s << " find " << out << " at=" << num((in_rise ? t2 : tend) - 10e-12) << "\n";
    }
    d << ".meas tran tr" << s << " trig " << out << " val=" << lo << " rise=1 targ " << out << " val=" << hi
      << " rise=1\n";
    d << ".meas tran tf" << s << " trig " << out << " val=" << hi << " fall=1 targ " << out << " val=" << lo
      << " fall=1\n";
  }
  for (size_t ci = 0; ci < statics.size(); ++ci)
    for (int st = 0; st < n_states(*statics[ci]); ++st) {
      const std::string s = state_tag(ci, st);
      d << ".meas tran lp" << s << " find i(vp" << s << ") at=0\n";
      if (!statics[ci]->inputs.empty()) d << ".meas tran li" << s << " find i(vi" << s << ") at=0\n";
      for (const std::string& o : statics[ci]->outputs)
        d << ".meas tran o" << s << "_" << lower(o) << " find v(" << s << "_" << lower(o) << ") at=0\n";
    }
  d << ".end\n";
  return d.str();
}

struct Run {
  int status = 0;
  NgspiceLog log;
  std::string log_path;
  double seconds = 0;
};

Run run_deck(const std::string& text, const std::string& workdir, const std::string& stem) {
  const fs::path dir = fs::absolute(workdir);
  fs::create_directories(dir);
  write_file_atomic((dir / (stem + ".cir")).string(), text);
  write_spiceinit(dir.string());
  Run r;
  r.log_path = (dir / (stem + ".log")).string();
  const auto t0 = std::chrono::steady_clock::now();
  // A session that hangs is stopped: the longest deck here takes ~15 s.
  r.status = run_logged("timeout " + std::to_string(kSessionTimeoutS) + " ngspice -b " +
                            shell_quote(stem + ".cir"),
                        dir.string(), r.log_path);
  r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  r.log = read_ngspice_log(read_file(r.log_path));
  return r;
}

std::string problem(const Run& r) {
  std::string s = r.status == 124 ? "ngspice stopped after " + std::to_string(kSessionTimeoutS) + " s, "
                  : r.status == 0 ? "" : "ngspice exit status " + std::to_string(r.status) + ", ";
  if (r.log.problems.empty()) return s + "no error line (log " + r.log_path + ")";
  return s + "ngspice says \"" + r.log.problems.front() + "\" (log " + r.log_path + ")";
}

// Point n of a finished run; throws naming the missing or implausible measurement.
PointResult point_result(const Run& r, size_t n, const CellPins& c, const Corner& k, const Grid& g, Point p,
                         bool inverting) {
  const std::string s = std::to_string(n);
  const std::string arc = "cell " + c.cell + ", corner " + k.name + ", arc " + c.inputs.front() + "->" +
                          c.outputs.front() + ", " + point_text(g, p);
  auto get = [&](const std::string& name, const std::string& what) {
    auto it = r.log.meas.find(name + s);
    if (it == r.log.meas.end())
      throw Error(arc + ": " + what + " not measured (did not converge or never crossed): " + problem(r));
    return it->second;
  };
  const double v = k.vdd;
  // Input rise: output falls for an inverting cell, rises otherwise; input fall the reverse.
  const double d_in_rise = get("dr", "delay after the input's rise"), d_in_fall = get("df", "delay after the input's fall");
  PointResult x;
  x.cell_rise = (inverting ? d_in_fall : d_in_rise) * 1e9;
  x.cell_fall = (inverting ? d_in_rise : d_in_fall) * 1e9;
  x.rise_transition = get("tr", "rise_transition") * 1e9;
  x.fall_transition = get("tf", "fall_transition") * 1e9;
  // Supply energy over the edge's window minus the 1/2 C V^2 the load stores (rising) or
  // had stored (falling): the Liberty convention, so tools add the load's share themselves.
  const double half_cv2 = 0.5 * g.load_pf.at(p.j) * 1e-12 * v * v;
  const double e_in_rise = -v * get("qr", "supply charge") - half_cv2;
  const double e_in_fall = -v * get("qf", "supply charge") - half_cv2;
  x.rise_energy = (inverting ? e_in_fall : e_in_rise) * 1e12;
  x.fall_energy = (inverting ? e_in_rise : e_in_fall) * 1e12;
  x.cin_rise = -get("cr", "input charge") / v * 1e12;
  x.cin_fall = get("cf", "input charge") / v * 1e12;
  // The output must have settled to its rail before the next edge.
  const double after_rise = get("zr", "settled output"), after_fall = get("zf", "settled output");
  const double want_rise = inverting ? 0 : v, want_fall = v - want_rise;
  if (std::fabs(after_rise - want_rise) > 0.02 * v || std::fabs(after_fall - want_fall) > 0.02 * v)
    throw Error(arc + ": output did not settle within " + num(kPeriod * 1e9) + " ns (" + num(after_rise) + " V, " +
                num(after_fall) + " V)");
  for (double t : {x.rise_transition, x.fall_transition})
    if (!(t > 0)) throw Error(arc + ": non-positive transition " + num(t) + " ns (log " + r.log_path + ")");
  // A delay may be negative: with a slow input and almost no load a fast cell crosses 50 % before
  // its input does (ff_n40C_1v95 of the kit's sky130_fd_sc_hd has 985 negative cell_rise/fall
  // rows). It cannot cross before its input starts moving: the linear ramp's 0-50 % time is its
  // 20-80 % time / 0.6 / 2.
  const double ramp_to_half = g.slew_ns.at(p.i) / 0.6 / 2;
  for (double t : {x.cell_rise, x.cell_fall})
    if (!(t > -ramp_to_half))
      throw Error(arc + ": delay " + num(t) + " ns, before the input started to move (" + num(-ramp_to_half) +
                  " ns; log " + r.log_path + ")");
  return x;
}

// Reads the static states: leakage and the function of each output.
void read_states(const Run& r, const CellPins& c, size_t ci, const Corner& k, CellChar* out) {
  for (int st = 0; st < n_states(c); ++st) {
    const std::string s = state_tag(ci, st);
    const std::string where = "cell " + c.cell + ", corner " + k.name + ", static state " +
                              (c.inputs.empty() ? std::string("(no inputs)") : when_of(c, st));
    auto get = [&](const std::string& name) {
      auto it = r.log.meas.find(name);
      if (it == r.log.meas.end()) throw Error(where + ": " + name + " not measured: " + problem(r));
      return it->second;
    };
    StaticState x;
    x.when = when_of(c, st);
    // A current below abstol (1e-15 A) is the solver's noise, not leakage: it reads 0.
    auto current = [&](const std::string& name) {
      const double i = get(name);
      return std::fabs(i) < kAbstol ? 0.0 : i;
    };
    double p = -k.vdd * current("lp" + s);
    if (!c.inputs.empty() && st) p += -k.vdd * current("li" + s);
    x.leakage_nw = p * 1e9;
    for (const std::string& o : c.outputs) {
      const double vo = get("o" + s + "_" + lower(o));
      if (vo > 0.1 * k.vdd && vo < 0.9 * k.vdd)
        throw Error(where + ": output " + o + " sits at " + num(vo) + " V, neither 0 nor 1");
      x.out_v[o] = vo;
    }
    out->states.push_back(x);
  }
  for (const std::string& o : c.outputs) {
    const bool hi0 = out->states[0].out_v[o] > k.vdd / 2;
    if (c.inputs.empty()) {
      out->function[o] = hi0 ? "1" : "0";
      continue;
    }
    const bool hi1 = out->states[1].out_v[o] > k.vdd / 2;
    if (hi0 == hi1)
      throw Error("cell " + c.cell + ", corner " + k.name + ": output " + o + " is " + (hi0 ? "1" : "0") +
                  " for both values of " + c.inputs.front());
    out->function[o] = hi1 ? c.inputs.front() : "!" + c.inputs.front();
    out->inverting = !hi1;
  }
}

std::vector<Point> all_points(const Grid& g) {
  std::vector<Point> v;
  for (size_t i = 0; i < g.slew_ns.size(); ++i)
    for (size_t j = 0; j < g.load_pf.size(); ++j) v.push_back({int(i), int(j)});
  return v;
}

}  // namespace

namespace {

// Point p run alone with the cell's static states (which give the arc's sense).
PointResult run_alone(const CellPins& c, const Corner& k, const Grid& g, Point p, const std::string& workdir) {
  CellChar sense;
  const Run r = run_deck(make_deck(k, g, &c, {p}, {&c}), workdir, c.cell + "_" + k.name + "_point");
  read_states(r, c, 0, k, &sense);
  return point_result(r, 0, c, k, g, p, sense.inverting);
}

}  // namespace

CellChar characterize_cell(const CellPins& c, const Corner& k, const Grid& g, const std::string& workdir) {
  CellChar out;
  out.cell = c.cell;
  out.corner = k.name;
  out.has_arc = true;
  const std::vector<Point> pts = all_points(g);
  const Run r = run_deck(make_deck(k, g, &c, pts, {&c}), workdir, c.cell + "_" + k.name);
  out.seconds = r.seconds;
  // When the deck fails, each point is run alone: a point that fails alone is named with its
  // own words; if every point passes alone, the deck's own failure is reported.
  auto find_culprit = [&](const Error& e) {
    for (const Point& p : pts)
      run_alone(c, k, g, p, (fs::path(workdir) / ("alone_" + std::to_string(p.i) + "_" + std::to_string(p.j))).string());
    return Error(std::string(e.what()) + " (every point passes alone: the full deck failed)");
  };
  try {
    read_states(r, c, 0, k, &out);
  } catch (const Error& e) {
    throw find_culprit(e);
  }
  out.points.assign(g.slew_ns.size(), std::vector<PointResult>(g.load_pf.size()));
  for (size_t n = 0; n < pts.size(); ++n) {
    try {
      out.points[pts[n].i][pts[n].j] = point_result(r, n, c, k, g, pts[n], out.inverting);
    } catch (const Error& e) {
      throw find_culprit(e);
    }
  }
  return out;
}

std::vector<CellChar> characterize_static(const std::vector<CellPins>& cells, const Corner& k, const std::string& workdir) {
  std::vector<CellChar> out(cells.size());
  std::vector<const CellPins*> sim;
  std::vector<size_t> sim_index;
  for (size_t ci = 0; ci < cells.size(); ++ci) {
    out[ci].cell = cells[ci].cell;
    out[ci].corner = k.name;
    if (cells[ci].outputs.empty() && capacitors_only(cells[ci].netlist, cells[ci].cell)) {
      out[ci].states.push_back({"", 0.0, {}});  // no DC path between the rails
    } else {
      sim.push_back(&cells[ci]);
      sim_index.push_back(ci);
    }
  }
  if (sim.empty()) return out;
  const Run r = run_deck(make_deck(k, Grid{}, nullptr, {}, sim), workdir, "static_" + k.name);
  for (size_t n = 0; n < sim.size(); ++n) {
    read_states(r, *sim[n], n, k, &out[sim_index[n]]);
    out[sim_index[n]].seconds = r.seconds;
  }
  return out;
}

PointResult simulate_point(const CellPins& c, const Corner& k, const Grid& g, Point p, const std::string& workdir) {
  if (c.inputs.size() != 1 || c.outputs.size() != 1) throw Error("cell " + c.cell + " has no single-input arc to simulate");
  if (p.i < 0 || p.j < 0 || p.i >= int(g.slew_ns.size()) || p.j >= int(g.load_pf.size()))
    throw Error("cell " + c.cell + ": point (" + std::to_string(p.i) + "," + std::to_string(p.j) + ") is outside the " +
                std::to_string(g.slew_ns.size()) + "x" + std::to_string(g.load_pf.size()) + " table");
  return run_alone(c, k, g, p, workdir);
}

lib::Cell liberty_cell(const CellChar& r, const CellPins& c, double area_um2, bool dont_use) {
  lib::Cell cell;
  cell.name = c.cell;
  cell.area = area_um2;
  cell.dont_use = dont_use;
  for (const PgPin& p : c.pg) cell.pg_pins.push_back({p.name, p.type});
  for (const StaticState& s : r.states) cell.leakage.push_back({s.when, s.leakage_nw});
  const size_t ni = r.points.size(), nj = ni ? r.points[0].size() : 0;
  auto table = [&](TableKind t) {
    lib::Table x;
    x.values.assign(ni, std::vector<double>(nj));
    for (size_t i = 0; i < ni; ++i)
      for (size_t j = 0; j < nj; ++j) x.values[i][j] = table_value(r.points[i][j], t);
    return x;
  };
  for (const std::string& in : c.inputs) {
    lib::Pin p;
    p.name = in;
    p.direction = "input";
    if (r.has_arc) {
      // Input capacitance at the middle point of the table (charge / vdd over the edge).
      const PointResult& m = r.points[ni / 2][nj / 2];
      p.has_cap = true;
      p.rise_cap = m.cin_rise;
      p.fall_cap = m.cin_fall;
    }
    cell.pins.push_back(p);
  }
  for (const std::string& out : c.outputs) {
    lib::Pin p;
    p.name = out;
    p.direction = "output";
    p.function = r.function.at(out);
    if (r.has_arc) {
      lib::Timing t;
      t.related_pin = c.inputs.front();
      t.sense = r.inverting ? "negative_unate" : "positive_unate";
      t.cell_rise = table(TableKind::CellRise);
      t.cell_fall = table(TableKind::CellFall);
      t.rise_transition = table(TableKind::RiseTransition);
      t.fall_transition = table(TableKind::FallTransition);
      p.timing.push_back(t);
      lib::InternalPower ip;
      ip.related_pin = c.inputs.front();
      ip.rise_power = table(TableKind::RisePower);
      ip.fall_power = table(TableKind::FallPower);
      p.power.push_back(ip);
    }
    cell.pins.push_back(p);
  }
  return cell;
}

}  // namespace wcl::charz
