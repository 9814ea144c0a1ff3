#include "char/static_energy.hpp"
#include "char/ngspice_setup.hpp"

#include <cstdio>
#include <filesystem>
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

}  // namespace

StaticResult run_static_bench(const StaticBench& b, const std::string& workdir) {
  const std::string cell = "static bench of " + b.subckt + " (" + b.corner + ")";
  if (b.sequence.empty()) throw Error(cell + ": empty sequence");
  const fs::path dir = fs::absolute(workdir);
  fs::create_directories(dir);
  const double T = 1 / b.freq_hz, ramp = b.slew_s / 0.6;  // a 20-80 % slew on a linear ramp
  const size_t n = b.sequence.size();
  std::ostringstream d;
  d << "* " << cell << "\n" << model_section(b.corner, cell) << ".include " << fs::absolute(b.netlist).string() << "\n.temp " << num(b.temp_c) << "\n"
    << ".option reltol=1e-5 abstol=1e-14 vntol=1e-7\n";
  std::vector<std::string> sources;
  for (const auto& [pin, v] : b.supplies) {
    d << "v_" << pin << " n_" << pin << " 0 DC " << num(v) << "\n";
    if (v > 0) sources.push_back(pin);
  }
  // Inputs switch T/10 into each cycle, so the cycle holds the whole edge and its settling.
  for (size_t i = 0; i < b.inputs.size(); ++i) {
    for (const auto& v : b.sequence)
      if (v.size() != b.inputs.size()) throw Error(cell + ": a cycle without one value per input");
    d << "vin" << i << " n_in" << i << " 0 PWL(0 " << num(b.sequence[0][i] ? b.vdd : 0);
    for (size_t k = 1; k < n; ++k) {
      const double t = k * T + T / 10;
      d << " " << num(t) << " " << num(b.sequence[k - 1][i] ? b.vdd : 0) << " " << num(t + ramp) << " "
        << num(b.sequence[k][i] ? b.vdd : 0);
    }
    d << ")\n";
  }
  d << "xdut";
  for (const std::string& p : subckt_ports(b.netlist, b.subckt)) {
    size_t in = 0;
    while (in < b.inputs.size() && lower(b.inputs[in]) != lower(p)) ++in;
    if (in < b.inputs.size()) d << " n_in" << in;
    else if (lower(p) == lower(b.output)) d << " n_out";
    else if (b.supplies.count(p)) d << " n_" << p;
    else throw Error(cell + ": port " + p + " is neither the input, the output nor a supply");
  }
  d << " " << b.subckt << "\ncload n_out 0 " << num(b.load_f) << "\n.tran " << num(ramp / 20) << " " << num(n * T) << "\n";
  for (size_t k = 0; k < n; ++k) {
    for (const std::string& s : sources)
      d << ".meas tran e_" << s << "_" << k << " integ par('-v(n_" << s << ")*i(v_" << s << ")') from=" << num(k * T)
        << " to=" << num((k + 1) * T) << "\n";
    d << ".meas tran o_" << k << " find v(n_out) at=" << num((k + 1) * T - T / 100) << "\n";
  }
  d << ".end\n";
  write_file_atomic((dir / "static.cir").string(), d.str());
  write_spiceinit(dir.string());
  const std::string log_path = (dir / "static.log").string();
  const int rc = run_logged("ngspice -b static.cir", dir.string(), log_path);
  const NgspiceLog log = read_ngspice_log(read_file(log_path));
  auto problem = [&] { return log.problems.empty() ? "see " + log_path : "ngspice says \"" + log.problems.front() + "\""; };
  if (rc != 0) throw Error(cell + ": ngspice failed, " + problem());
  StaticResult r;
  for (size_t k = 0; k < n; ++k) {
    double e = 0;
    for (const std::string& s : sources) {
      auto it = log.meas.find(lower("e_" + s + "_" + std::to_string(k)));
      if (it == log.meas.end()) throw Error(cell + ": cycle " + std::to_string(k) + " energy of " + s + " missing, " + problem());
      e += it->second;
    }
    r.energy_fj.push_back(e * 1e15);
    auto o = log.meas.find("o_" + std::to_string(k));
    if (o == log.meas.end()) throw Error(cell + ": cycle " + std::to_string(k) + " output missing, " + problem());
    r.out_v.push_back(o->second);
  }
  return r;
}

}  // namespace wcl::charz
