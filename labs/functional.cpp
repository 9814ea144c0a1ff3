// Testbench generation, Icarus Verilog run, sample parsing and hold-phase comparison.
#include "labs/functional.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/error.hpp"
#include "core/process.hpp"

namespace fs = std::filesystem;

namespace wcl::labs {

namespace {

constexpr const char* kTop = "wcl_func_tb";
constexpr const char* kTag = "WCL_SAMPLE";
constexpr int kPhaseNs = 10;  // one quarter of the power-clock period


// Finds an executable on PATH; the project uses whichever Icarus is first there.
std::string find_on_path(const std::string& tool, const std::string& module) {
  const char* path = std::getenv("PATH");
  std::istringstream dirs(path ? path : "");
  std::string dir;
  while (std::getline(dirs, dir, ':')) {
    if (dir.empty()) continue;
    const fs::path p = fs::path(dir) / tool;
    std::error_code ec;
    if (fs::is_regular_file(p, ec) && access(p.c_str(), X_OK) == 0) return p.string();
  }
  throw Error(tool + " not found on PATH (Icarus Verilog is required), checking module " + module);
}



bool is_ground(const std::string& pin) {
  for (const char* g : {"GND", "VSS", "VNB"})
    if (pin.find(g) != std::string::npos) return true;
  return false;
}

std::string testbench(const std::string& module, const std::vector<DualRailPair>& inputs,
                      const std::vector<DualRailPair>& outputs, const std::string& pc,
                      const std::vector<std::string>& power_pins,
                      const std::vector<std::vector<int>>& sequence, const std::vector<std::string>& discharge) {
  std::ostringstream v;
  v << "`timescale 1ns/1ps\nmodule " << kTop << ";\n";
  v << "  reg " << pc << " = 1'b0;\n";
  for (const auto& in : inputs) v << "  reg " << in.t << " = 1'b0" << (in.f.empty() ? "" : ", " + in.f + " = 1'b0") << ";\n";
  for (const auto& out : outputs) v << "  wire " << out.t << (out.f.empty() ? "" : ", " + out.f) << ";\n";
  for (const auto& d : discharge) v << "  reg " << d << " = 1'b0;\n";
  for (const auto& p : power_pins) v << "  " << (is_ground(p) ? "supply0 " : "supply1 ") << p << ";\n";
  v << "  " << module << " dut (";
  std::vector<std::string> pins{pc};
  for (const auto& in : inputs) pins.insert(pins.end(), {in.t, in.f});
  for (const auto& out : outputs) pins.insert(pins.end(), {out.t, out.f});
  pins.erase(std::remove(pins.begin(), pins.end(), std::string()), pins.end());  // single-rail pins
  pins.insert(pins.end(), power_pins.begin(), power_pins.end());
  pins.insert(pins.end(), discharge.begin(), discharge.end());
  for (size_t i = 0; i < pins.size(); ++i) v << (i ? ", " : "") << "." << pins[i] << "(" << pins[i] << ")";
  v << ");\n  initial begin\n";
  const int half = kPhaseNs / 2;
  for (size_t c = 0; c < sequence.size(); ++c) {
    v << "    // cycle " << c << ": idle, inputs change while PC is 0\n";
    for (size_t i = 0; i < inputs.size(); ++i) {
      const int b = sequence[c][i];
      v << "    " << inputs[i].t << " = 1'b" << b << ";";
      if (!inputs[i].f.empty()) v << " " << inputs[i].f << " = 1'b" << (1 - b) << ";";
      v << "\n";
    }
    for (const auto& d : discharge) v << "    " << d << " = 1'b1;  // discharge in the idle phase\n";
    v << "    #" << half << ";\n";
    for (const auto& d : discharge) v << "    " << d << " = 1'b0;\n";
    v << "    #" << kPhaseNs << " " << pc << " = 1'b1;  // middle of evaluate\n";
    v << "    #" << (half + half) << ";  // middle of hold\n";
    for (const auto& out : outputs)
      for (const auto& r : {out.t, out.f})
        if (!r.empty()) v << "    $display(\"" << kTag << " %0d " << r << " %b\", " << c << ", " << r << ");\n";
    v << "    #" << (half + half) << " " << pc << " = 1'b0;  // middle of recover\n";
    v << "    #" << half << ";\n";
  }
  v << "    $finish;\n  end\nendmodule\n";
  return v.str();
}

void check_args(const std::string& module, const std::vector<DualRailPair>& inputs,
                const std::vector<DualRailPair>& outputs,
                const std::vector<std::vector<int>>& sequence) {
  if (outputs.empty()) throw Error("no output pairs to sample, module " + module);
  for (size_t c = 0; c < sequence.size(); ++c) {
    if (sequence[c].size() != inputs.size())
      throw Error("sequence cycle " + std::to_string(c) + " has " + std::to_string(sequence[c].size()) +
                  " values for " + std::to_string(inputs.size()) + " input pairs, module " + module);
    for (int b : sequence[c])
      if (b != 0 && b != 1)
        throw Error("sequence cycle " + std::to_string(c) + " holds " + std::to_string(b) +
                    " (only 0/1 allowed), module " + module);
  }
}

ModelRun parse_samples(const std::string& log, const std::string& module,
                       const std::vector<DualRailPair>& outputs, size_t cycles) {
  ModelRun run;
  run.log = log;
  run.hold.resize(cycles);
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream f(line);
    std::string tag, pin, val;
    long cycle = -1;
    if (!(f >> tag) || tag != kTag) continue;
    if (!(f >> cycle >> pin >> val) || cycle < 0 || size_t(cycle) >= cycles || val.size() != 1)
      throw Error("unreadable sample line '" + line + "' from vvp, module " + module);
    const char b = val[0];
    run.hold[cycle][pin] = (b == '0') ? 0 : (b == '1') ? 1 : -1;
  }
  for (size_t c = 0; c < cycles; ++c)
    for (const auto& out : outputs)
      for (const auto& r : {out.t, out.f})
        if (!r.empty() && !run.hold[c].count(r))
          throw Error("no hold sample of " + r + " in cycle " + std::to_string(c) + ", module " + module +
                      "; vvp printed:\n" + log);
  return run;
}

}  // namespace

ModelRun run_model(const std::vector<std::string>& verilog_files, const std::string& module,
                   const std::vector<DualRailPair>& inputs, const std::vector<DualRailPair>& outputs,
                   const std::string& pc, const std::vector<std::string>& power_pins,
                   const std::vector<std::vector<int>>& sequence, const std::string& workdir,
                   const std::vector<std::string>& discharge) {
  check_args(module, inputs, outputs, sequence);
  const std::string iverilog = find_on_path("iverilog", module);
  const std::string vvp = find_on_path("vvp", module);

  const fs::path dir = fs::absolute(workdir);
  std::error_code ec;
  fs::create_directories(dir, ec);
  if (ec) throw Error("cannot create workdir " + dir.string() + ": " + ec.message() + ", module " + module);
  const fs::path tb = dir / (module + "_tb.v"), sim = dir / (module + "_tb.vvp");
  const fs::path clog = dir / (module + "_iverilog.log"), rlog = dir / (module + "_vvp.log");
  {
    std::ofstream o(tb);
    o << testbench(module, inputs, outputs, pc, power_pins, sequence, discharge);
    if (!o) throw Error("cannot write testbench " + tb.string() + ", module " + module);
  }

  std::string cmd = shell_quote(iverilog) + " -g2012 -s " + kTop + " -o " + shell_quote(sim.string());
  for (const auto& f : verilog_files) cmd += " " + shell_quote(fs::absolute(f).string());
  cmd += " " + shell_quote(tb.string());
  const int cst = run_logged(cmd, dir.string(), clog.string());
  const std::string ctext = read_file(clog.string());
  if (cst != 0)
    throw Error("iverilog failed (status " + std::to_string(cst) + ") on module " + module + ":\n" + ctext);

  const int rst = run_logged(shell_quote(vvp) + " -n " + shell_quote(sim.string()), dir.string(), rlog.string());
  const std::string rtext = read_file(rlog.string());
  if (rst != 0)
    throw Error("vvp failed (status " + std::to_string(rst) + ") on module " + module + ":\n" + rtext);

  ModelRun result = parse_samples(rtext, module, outputs, sequence.size());
  result.log = ctext + rtext;
  return result;
}

int sampled_level(double v, double lo_v, double hi_v) { return v >= hi_v ? 1 : v <= lo_v ? 0 : -1; }

std::vector<Mismatch> compare_hold(const ModelRun& model,
                                   const std::vector<std::map<std::string, double>>& analog_v,
                                   double lo_v, double hi_v) {
  if (!(lo_v < hi_v))
    throw Error("compare_hold: lo_v " + std::to_string(lo_v) + " must be below hi_v " + std::to_string(hi_v));
  if (analog_v.size() != model.hold.size())
    throw Error("compare_hold: " + std::to_string(analog_v.size()) + " analog cycles for " +
                std::to_string(model.hold.size()) + " model cycles");
  std::vector<Mismatch> out;
  for (size_t c = 0; c < model.hold.size(); ++c) {
    for (const auto& [pin, expected] : model.hold[c]) {
      const auto it = analog_v[c].find(pin);
      if (it == analog_v[c].end())
        throw Error("compare_hold: no analog sample of " + pin + " in cycle " + std::to_string(c));
      const double v = it->second;
      const int got = sampled_level(v, lo_v, hi_v);
      if (expected < 0 || got < 0 || got != expected) out.push_back({int(c), pin, expected, got});
    }
  }
  return out;
}

}  // namespace wcl::labs
