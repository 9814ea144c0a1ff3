// Runs every input transition of an adiabatic cell through ngspice and prints per-cycle
// energies, mid-hold output voltages and %NED/%NSD. With --truth it also checks the outputs
// against the "truth" rows of a lab spec and the energies against a plausible range.
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include "char/bench.hpp"
#include "char/metrics.hpp"
#include "char/subckt_ports.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"

using namespace wcl;
using namespace wcl::charz;

namespace {

const cli::Usage kUsage{
    "adiabatic_bench",
    "usage: adiabatic_bench --netlist F --subckt NAME --in A:A_B [--in B:B_B] --out OUT:OUT_B --pc PC\n"
    "         --dc PIN=VOLTS ... [--discharge PIN] [--corner tt|ss|ff|sf|fs] [--freq HZ] [--load F] [--vdd V]\n"
    "         [--temp C] [--max-step S] --work DIR\n"
    "         [--truth SPEC --energy-fj LO:HI]",
    "Runs every input transition of an adiabatic cell through ngspice and prints per-cycle\n"
    "energies, mid-hold output voltages and %NED/%NSD.\n"
    "options:\n"
    "  --netlist F        SPICE netlist holding the cell (required)\n"
    "  --subckt NAME      the cell's subckt (required)\n"
    "  --in X:X_B         a dual-rail input pair, in order (at least one)\n"
    "  --out Y:Y_B        a dual-rail output pair (at least one)\n"
    "  --pc PC            the power-clock pin (required)\n"
    "  --dc PIN=VOLTS     a constant supply or well pin (repeatable)\n"
    "  --discharge PIN    a discharge input (repeatable)\n"
    "  --corner K         model corner, tt|ss|ff|sf|fs\n"
    "  --freq HZ, --load F, --vdd V, --temp C, --max-step S   bench settings\n"
    "  --work DIR         ngspice run folder (required)\n"
    "  --point V:HZ:C     run at these supply, rate and temperature instead (repeatable): every\n"
    "                     point in one ngspice session, printed in order\n"
    "  --truth SPEC       check the mid-hold outputs against SPEC's 'truth' rows ...\n"
    "  --energy-fj LO:HI  ... and every cycle's energy against LO..HI fJ (both or neither)\n"
    "  -h, --help         this text; nothing is run or written\n"
    "exit status:\n"
    "  0  the bench ran (and with --truth every check passed)\n"
    "  1  a --truth/--energy-fj check failed (\"check: FAILED\")\n"
    "  2  bad usage, or the bench could not run\n"};

double number(const std::string& opt, const std::string& v) {
  char* end = nullptr;
  const double d = std::strtod(v.c_str(), &end);
  if (v.empty() || *end) throw Error("option " + opt + ": '" + v + "' is not a number");
  return d;
}

std::pair<std::string, std::string> split(const std::string& opt, const std::string& v, char sep) {
  const size_t i = v.find(sep);
  if (i == std::string::npos || i == 0 || i + 1 == v.size())
    throw Error("option " + opt + ": expected X" + std::string(1, sep) + "Y, got '" + v + "'");
  return {v.substr(0, i), v.substr(i + 1)};
}

struct Args {
  BenchSpec spec;
  std::string work, truth;
  double e_lo = 0, e_hi = 0;
  std::vector<BenchPoint> points;
};

Args parse(int argc, char** argv) {
  Args a;
  BenchSpec& s = a.spec;
  bool have_erange = false;
  // Every option takes a value: an unknown one is reported before its value is looked for.
  static const std::set<std::string> kOptions{"--netlist", "--subckt", "--in", "--out", "--pc", "--discharge",
                                              "--dc", "--corner", "--freq", "--load", "--vdd", "--temp",
                                              "--max-step", "--work", "--truth", "--energy-fj", "--point"};
  cli::Args args(kUsage, argc, argv);
  while (args.next()) {
    const std::string opt = args.arg();
    if (!kOptions.count(opt)) args.unknown();
    const std::string v = args.value();
    if (opt == "--netlist") s.netlist = v;
    else if (opt == "--subckt") s.subckt = v;
    else if (opt == "--in") { auto [t, f] = split(opt, v, ':'); s.inputs.push_back({t, f}); }
    else if (opt == "--out") { auto [t, f] = split(opt, v, ':'); s.outputs.push_back({t, f}); }
    else if (opt == "--pc") s.pc = v;
    else if (opt == "--discharge") s.discharge.push_back(v);
    else if (opt == "--dc") {
      auto [p, x] = split(opt, v, '=');
      if (!s.dc.emplace(p, number(opt, x)).second) throw Error("option --dc: pin " + p + " given twice");
    }
    else if (opt == "--corner") s.corner = v;
    else if (opt == "--freq") s.freq_hz = number(opt, v);
    else if (opt == "--load") s.load_f = number(opt, v);
    else if (opt == "--vdd") s.vdd = number(opt, v);
    else if (opt == "--temp") s.temp_c = number(opt, v);
    else if (opt == "--max-step") s.max_step_s = number(opt, v);
    else if (opt == "--work") a.work = v;
    else if (opt == "--point") {
      auto [vdd, rest] = split(opt, v, ':');
      auto [hz, c] = split(opt, rest, ':');
      a.points.push_back({number(opt, vdd), number(opt, hz), number(opt, c)});
    }
    else if (opt == "--truth") a.truth = v;
    else if (opt == "--energy-fj") {
      auto [lo, hi] = split(opt, v, ':');
      a.e_lo = number(opt, lo), a.e_hi = number(opt, hi), have_erange = true;
    }
  }
  for (auto [name, val] : {std::pair{"--netlist", &s.netlist}, {"--subckt", &s.subckt}, {"--pc", &s.pc},
                           {"--work", &a.work}})
    if (val->empty()) throw Error("missing " + std::string(name));
  if (s.inputs.empty()) throw Error("missing --in");
  if (s.outputs.empty()) throw Error("missing --out");
  if (have_erange && a.truth.empty()) throw Error("--energy-fj is a check: give it with --truth");
  if (!a.truth.empty() && !have_erange) throw Error("--truth needs --energy-fj LO:HI as well");
  return a;
}

// "truth A=0 OUT=0 OUT_B=1" rows -> list of pin -> value maps (names lower-case).
std::vector<std::map<std::string, int>> truth_rows(const std::string& file) {
  std::ifstream in(file);
  if (!in) throw Error("cannot read truth spec " + file);
  std::vector<std::map<std::string, int>> rows;
  for (std::string line; std::getline(in, line);) {
    std::istringstream ss(line.substr(0, line.find('#')));
    std::string kw;
    if (!(ss >> kw) || kw != "truth") continue;
    std::map<std::string, int> row;
    for (std::string tok; ss >> tok;) {
      auto [p, v] = split("truth row in " + file, tok, '=');
      if (v != "0" && v != "1") throw Error(file + ": truth value '" + tok + "' is not 0 or 1");
      row[lower(p)] = v == "1";
    }
    rows.push_back(row);
  }
  if (rows.empty()) throw Error(file + " has no 'truth' rows");
  return rows;
}

std::string bits(const std::vector<int>& v) {
  std::string b;
  for (int x : v) b += char('0' + x);
  return b;
}

// Returns the number of failed checks.
int check(const Args& a, const BenchSpec& s, const BenchResult& r) {
  const auto rows = truth_rows(a.truth);
  int bad = 0;
  auto fail = [&](const std::string& m) { std::cout << "FAIL: " << m << "\n"; ++bad; };
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const std::map<std::string, int>* row = nullptr;
    for (const auto& t : rows) {
      bool match = true;
      for (size_t i = 0; i < s.inputs.size(); ++i) {
        auto it = t.find(lower(s.inputs[i].t));
        if (it == t.end()) throw Error(a.truth + ": a truth row lacks input " + s.inputs[i].t);
        match = match && it->second == s.sequence[k][i];
      }
      if (match) row = &t;
    }
    if (!row) throw Error(a.truth + ": no truth row for inputs " + bits(s.sequence[k]));
    for (const auto& [rail, volts] : r.hold_v[k]) {
      auto it = row->find(lower(rail));
      if (it == row->end()) throw Error(a.truth + ": truth rows do not give output rail " + rail);
      const bool ok = it->second ? volts > 0.9 * s.vdd : volts < 0.1 * s.vdd;
      if (!ok)
        fail("cycle " + std::to_string(k) + " inputs " + bits(s.sequence[k]) + ": " + rail + " = " +
             std::to_string(volts) + " V, expected " + (it->second ? "> 0.9" : "< 0.1") + " * vdd");
    }
    const double e = r.energy_fj[k];
    if (!(e >= a.e_lo && e <= a.e_hi))
      fail("cycle " + std::to_string(k) + ": energy " + std::to_string(e) + " fJ outside " + std::to_string(a.e_lo) +
           ".." + std::to_string(a.e_hi) + " fJ");
  }
  return bad;
}

}  // namespace

int main(int argc, char** argv) {
  Args a;
  try {
    a = parse(argc, argv);
    a.spec.sequence = all_transitions(int(a.spec.inputs.size()));
  } catch (const Error& e) {
    cli::fail(kUsage, e.what());
  }
  try {
    // One run, or one session of every --point (each printed as a run of its own).
    std::vector<std::pair<BenchSpec, BenchResult>> runs;
    if (a.points.empty()) runs.emplace_back(a.spec, run_bench(a.spec, a.work));
    const auto points = a.points.empty() ? std::vector<PointRun>{} : run_bench_points(a.spec, a.points, a.work);
    for (size_t i = 0; i < points.size(); ++i) {
      if (!points[i].error.empty()) throw Error(points[i].error);
      BenchSpec s = a.spec;
      s.vdd = a.points[i].vdd, s.freq_hz = a.points[i].freq_hz, s.temp_c = a.points[i].temp_c;
      runs.emplace_back(s, points[i].result);
    }
    int bad = 0;
    for (const auto& [s, r] : runs) {
    std::printf("# %s, %s, %g C, %g Hz, %g V, load %g F per rail, ngspice %.1f s\n", s.subckt.c_str(), s.corner.c_str(),
                s.temp_c, s.freq_hz, s.vdd, s.load_f, r.seconds);
    std::printf("%-6s %-6s %-6s %12s", "cycle", "prev", "input", "energy_fJ");
    for (const auto& [rail, v] : r.hold_v[0]) std::printf(" %10s", rail.c_str());
    std::printf("\n");
    for (size_t k = 0; k < s.sequence.size(); ++k) {
      std::printf("%-6zu %-6s %-6s %12.5f", k, k ? bits(s.sequence[k - 1]).c_str() : "reset",
                  bits(s.sequence[k]).c_str(), r.energy_fj[k]);
      for (const auto& [rail, v] : r.hold_v[k]) std::printf(" %10.4f", v);
      std::printf("\n");
    }
    // Cycle 0 starts from reset, not from a previous input: it is not a transition.
    const EnergyStats st = energy_stats({r.energy_fj.begin() + 1, r.energy_fj.end()});
    std::printf("transitions %zu: Emax %.5f fJ  Emin %.5f fJ  Eav %.5f fJ  sigma %.5f fJ  %%NED %.3f  %%NSD %.3f\n",
                r.energy_fj.size() - 1, st.emax, st.emin, st.eav, st.sigma, st.ned_pct, st.nsd_pct);
    if (!a.truth.empty()) {
      const int n = check(a, s, r);
      std::printf("check: %s (%d failures)\n", n ? "FAILED" : "passed", n);
      bad += n;
    }
    }
    return bad ? 1 : 0;
  } catch (const Error& e) {
    std::cerr << "adiabatic_bench: " << e.what() << "\n";
    return 2;
  }
}
