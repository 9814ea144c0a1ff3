#include "labs/spec.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/error.hpp"

namespace fs = std::filesystem;

namespace wcl::labs {

LabSpec read_spec(const std::string& dir) {
  const std::string path = dir + "/spec.txt";
  std::ifstream f(path);
  if (!f) throw Error("cannot read lab spec " + path);
  LabSpec s;
  s.dir = dir;
  int n = 0;
  auto fail = [&](const std::string& why) { throw Error(path + ":" + std::to_string(n) + ": " + why); };
  for (std::string line; std::getline(f, line);) {
    ++n;
    const size_t hash = line.find('#');
    if (hash != std::string::npos) line.resize(hash);
    std::istringstream in(line);
    std::vector<std::string> t;
    for (std::string w; in >> w;) t.push_back(w);
    if (t.empty()) continue;
    const std::string& k = t[0];
    auto need = [&](size_t count) {
      if (t.size() != count + 1) fail("'" + k + "' takes " + std::to_string(count) + " values");
    };
    if (k == "lab") {
      need(1);
      s.lab = std::stoi(t[1]);
    } else if (k == "title") {
      s.title = line.substr(line.find("title") + 6);
    } else if (k == "cell") {
      need(1);
      s.cell = t[1];
    } else if (k == "schematic") {
      need(1);
      s.schematic = fs::absolute(fs::path(dir) / t[1]).lexically_normal().string();
    } else if (k == "reference") {
      need(1);
      s.reference = t[1];
    } else if (k == "input" || k == "output") {
      if (t.size() != 2 && t.size() != 3) fail("'" + k + "' takes a true rail and its complement, or one single-rail pin");
      (k == "input" ? s.inputs : s.outputs).push_back({t[1], t.size() == 3 ? t[2] : ""});
    } else if (k == "power_clock_shape") {
      need(1);
      if (t[1] != "sine" && t[1] != "trapezoid") fail("power_clock_shape is sine or trapezoid, not '" + t[1] + "'");
      s.clock = t[1] == "sine" ? charz::ClockShape::Sine : charz::ClockShape::Trapezoid;
    } else if (k == "sample_levels") {
      need(2);
      s.sample_lo = std::stod(t[1]);
      s.sample_hi = std::stod(t[2]);
      if (!(0 < s.sample_lo && s.sample_lo < s.sample_hi && s.sample_hi < 1))
        fail("sample_levels are two fractions of the supply, 0 < lo < hi < 1");
    } else if (k == "power_clock") {
      need(1);
      s.power_clock = t[1];
    } else if (k == "extra_input") {
      need(1);
      s.extra_inputs.push_back(t[1]);
    } else if (k == "paper") {
      need(2);
      s.paper_gate = t[1];
      s.paper_style = t[2];
    } else if (k == "style") {
      need(1);
      s.style = t[1];
    } else if (k == "table_mhz") {
      if (t.size() < 2) fail("table_mhz takes one or more frequencies in MHz");
      s.table_mhz.clear();
      for (size_t i = 1; i < t.size(); ++i) {
        s.table_mhz.push_back(std::stod(t[i]));
        if (!(s.table_mhz.back() > 0)) fail("table_mhz: frequencies must be positive");
      }
    } else if (k == "paper_currents") {
      need(2);
      s.paper_currents = fs::absolute(fs::path(dir) / t[1]).lexically_normal().string();
      s.paper_currents_hz = std::stod(t[2]) * 1e6;
      if (!fs::exists(s.paper_currents)) fail("paper table " + s.paper_currents + " not found");
      if (!(s.paper_currents_hz > 0)) fail("paper_currents needs a positive frequency in MHz");
    } else if (k == "evaluates_in") {
      need(1);
      if (t[1] != "evaluate") fail("only gates evaluating in the evaluate phase are supported");
    } else if (k == "pin") {
      need(3);
      s.pins.push_back({t[1], t[2], t[3]});
    } else if (k == "truth") {
      std::map<std::string, int> row;
      for (size_t i = 1; i < t.size(); ++i) {
        const size_t eq = t[i].find('=');
        if (eq == std::string::npos || (t[i].substr(eq + 1) != "0" && t[i].substr(eq + 1) != "1"))
          fail("truth entries are name=0 or name=1, not '" + t[i] + "'");
        row[t[i].substr(0, eq)] = t[i].back() - '0';
      }
      s.truth.push_back(row);
    } else {
      fail("unknown key '" + k + "'");
    }
  }
  if (s.cell.empty() || s.schematic.empty() || s.power_clock.empty() || s.inputs.empty() ||
      s.outputs.empty() || s.pins.empty())
    throw Error(path + ": needs cell, schematic, power_clock, input, output and pin lines");
  if (!fs::exists(s.schematic)) throw Error(path + ": schematic " + s.schematic + " not found");
  if (s.truth.size() != (1u << s.inputs.size()))
    throw Error(path + ": the truth table needs " + std::to_string(1u << s.inputs.size()) + " rows");
  if (s.style.empty()) s.style = s.paper_style;
  return s;
}

std::string find_spec_dir(const std::string& repo, int lab, const std::string& gate) {
  const std::string prefix = "lab" + std::to_string(lab) + "_";
  std::vector<std::string> found, names;
  for (const auto& e : fs::directory_iterator(fs::path(repo) / "tests/cases")) {
    const std::string n = e.path().filename().string();
    if (!e.is_directory() || n.rfind(prefix, 0) != 0) continue;
    names.push_back(n.substr(prefix.size()));
    if (gate.empty() || n == prefix + gate) found.push_back(e.path().string());
  }
  if (found.size() == 1) return found.front();
  std::sort(names.begin(), names.end());
  std::string choices;
  for (const std::string& n : names) choices += " " + n;
  if (found.empty())
    throw Error("no lab " + std::to_string(lab) + (gate.empty() ? "" : " gate " + gate) + " in tests/cases" +
                (choices.empty() ? "" : "; gates:" + choices));
  throw Error("lab " + std::to_string(lab) + " has several gates, pick one with --gate:" + choices);
}

charz::BenchSpec lab_bench(const LabSpec& s, const std::string& netlist, const std::string& subckt, double vdd) {
  charz::BenchSpec b;
  b.netlist = netlist;
  b.subckt = subckt;
  for (const RailPair& p : s.inputs) b.inputs.push_back({p.t, p.f});
  for (const RailPair& p : s.outputs) b.outputs.push_back({p.t, p.f});
  b.pc = s.power_clock;
  b.clock = s.clock;
  // The grader reads energies and levels only; a sine's timing pairs edges across cycles
  // (char/bench.cpp), which a damaged candidate need not have.
  if (s.clock == charz::ClockShape::Sine) b.timing = false;
  b.discharge = s.extra_inputs;
  for (const PinSpec& p : s.pins)
    if (p.use == "power" || p.use == "ground") b.dc[p.name] = p.use == "power" ? vdd : 0.0;
  b.vdd = vdd;
  b.sequence = charz::all_transitions(int(s.inputs.size()));
  return b;
}

std::map<std::string, int> expected_outputs(const LabSpec& s, const std::vector<int>& in) {
  for (const auto& row : s.truth) {
    bool match = true;
    for (size_t i = 0; i < s.inputs.size(); ++i) match = match && row.at(s.inputs[i].t) == in.at(i);
    if (!match) continue;
    std::map<std::string, int> out;
    for (const RailPair& o : s.outputs) {
      out[o.t] = row.at(o.t);
      if (!o.f.empty()) out[o.f] = row.at(o.f);
    }
    return out;
  }
  throw Error("lab " + std::to_string(s.lab) + ": no truth-table row for that input");
}

}  // namespace wcl::labs
