#include "char/adiabatic_liberty.hpp"

#include "core/error.hpp"

namespace wcl::charz {
namespace {

lib::Table scalar(double v) { return lib::Table{{{v}}}; }

}  // namespace

std::string sum_of_products(const std::vector<std::string>& inputs, const std::vector<std::vector<int>>& ones) {
  if (ones.empty()) return "0";
  if (ones.size() == (1u << inputs.size())) return "1";
  // A single input's own value needs no product term.
  if (inputs.size() == 1) return ones.front()[0] ? inputs[0] : "!" + inputs[0];
  std::string out;
  for (const auto& v : ones) {
    std::string term;
    for (size_t i = 0; i < inputs.size(); ++i) term += (i ? "&" : "") + std::string(v[i] ? "" : "!") + inputs[i];
    out += (out.empty() ? "" : " | ") + ("(" + term + ")");
  }
  return out;
}

lib::Cell adiabatic_liberty_cell(const AdiabaticChar& c, const AdiabaticPins& p, double area_um2) {
  lib::Cell cell;
  cell.name = c.cell;
  cell.area = area_um2;
  cell.pg_pins = p.pg;
  if (p.outputs.size() != 1) throw Error("cell " + c.cell + ": the flip-flop abstraction takes one output pair");
  std::vector<std::string> in_names;
  for (const DualRail& d : p.inputs) in_names.push_back(d.t);
  std::vector<std::vector<int>> ones;
  for (const auto& [in, out] : c.truth) {
    const auto t = out.find(p.outputs[0].t), f = out.find(p.outputs[0].f);
    if (p.outputs[0].f.empty() && t != out.end()) {  // single-rail: the one output alone
      if (t->second) ones.push_back(in);
      continue;
    }
    if (t == out.end() || f == out.end() || t->second == f->second)
      throw Error("cell " + c.cell + ": rails of " + p.outputs[0].t + " are not complementary in the characterization");
    if (t->second) ones.push_back(in);
  }
  cell.ff_state = "IQ";
  cell.ff_state_inv = "IQN";
  cell.ff_clocked_on = p.pc;
  cell.ff_next_state = sum_of_products(in_names, ones);

  const double ns = 1e9, pj = 1e-3;
  lib::Pin clock;
  clock.name = p.pc;
  clock.direction = "input";
  clock.clock = true;
  lib::InternalPower energy;  // one clock cycle: the rising edge carries it all
  energy.rise_power = scalar(c.energy.eav * pj);
  energy.fall_power = scalar(0);
  clock.power.push_back(energy);
  cell.pins.push_back(clock);

  for (const DualRail& d : p.inputs)
    for (const std::string& rail : {d.t, d.f}) {
      if (rail.empty()) continue;  // a single-rail input
      lib::Pin in;
      in.name = rail;
      in.direction = "input";
      lib::Timing setup, hold;
      setup.related_pin = hold.related_pin = p.pc;
      setup.type = "setup_rising";
      hold.type = "hold_rising";
      setup.rise_constraint = setup.fall_constraint = scalar(c.setup_s * ns);
      hold.rise_constraint = hold.fall_constraint = scalar(c.hold_s * ns);
      in.timing = {setup, hold};
      cell.pins.push_back(in);
    }
  for (const std::string& d : p.discharge) {
    lib::Pin in;
    in.name = d;
    in.direction = "input";
    cell.pins.push_back(in);
  }
  for (const std::string& rail : {p.outputs[0].t, p.outputs[0].f}) {
    if (rail.empty()) continue;  // a single-rail output
    lib::Pin out;
    out.name = rail;
    out.direction = "output";
    out.function = rail == p.outputs[0].t ? "IQ" : "IQN";
    const auto it = c.timing.find(rail);
    if (it == c.timing.end()) throw Error("cell " + c.cell + ": no timing measured for " + rail);
    lib::Timing up, down;
    up.related_pin = down.related_pin = p.pc;
    up.type = "rising_edge";
    down.type = "falling_edge";
    up.cell_rise = scalar(it->second.rise_delay * ns);
    up.rise_transition = scalar(it->second.rise_transition * ns);
    down.cell_fall = scalar(it->second.fall_delay * ns);
    down.fall_transition = scalar(it->second.fall_transition * ns);
    out.timing = {up, down};
    cell.pins.push_back(out);
  }
  return cell;
}

std::vector<std::string> adiabatic_notes(const AdiabaticChar& c) {
  std::vector<std::string> notes = c.clock == ClockShape::Sine ? std::vector<std::string>{
      "Adiabatic single-rail cell " + c.cell + " (ADCL): the lab bench (char/bench.cpp) at " +
          lib::fmt_num(c.freq_hz / 1e6) + " MHz, " + lib::fmt_num(c.load_f * 1e15) + " fF on the output, one",
      "sinusoidal power-clock (vdd/2 falling at each cycle's start, trough T/4, peak 3T/4), rectangular inputs",
      "switching at each cycle's start, every input transition in one session. Modelled as a flip-flop",
      "clocked by the power-clock; the output follows the clock through a diode, and only when it",
      "changes: rising_edge arcs from the clock's rising 50 % to the output's 50 % when it rises,",
      "falling_edge arcs from the clock's falling 50 % (the cycle's start) to its 50 % when it falls;",
      "transitions are six times the 50-60 % time (the output swings about Vd to vdd - Vd, so the",
      "40/60 % band is what every settled output passes). Setup/hold: how far the inputs may move against the clock's",
      "rising 50 % before a run stops matching the nominal one (the output off its side or inside the",
      "40/60 % band at 7T/8; cycle energies are signed and not compared), by bisection of half the period",
      "in steps of T/128, on five cycles of every input rising and falling together. Internal power on",
      "the clock: the mean energy per clock cycle (pJ) over every input transition, on the rising edge.",
      "Sensitivity (a change of parasitics that moves the named output by the stated margin flips the",
      "constraint by one step):",
  } : std::vector<std::string>{
      "Adiabatic cell " + c.cell + ": the lab bench (char/bench.cpp) at " + lib::fmt_num(c.freq_hz / 1e6) +
          " MHz, " + lib::fmt_num(c.load_f * 1e15) + " fF on each output rail, trapezoidal four-phase",
      "power-clock with quarter-period ramps, inputs shaped as the previous phase's outputs, every input",
      "transition in one session. Modelled as a flip-flop clocked by the power-clock: rising_edge arcs",
      "from the clock's 50 % to each rail's 50 % in evaluate, falling_edge arcs in recover; transitions are",
      "twice the 50-80 % time (a recovered rail stops near |Vtp|). Setup/hold: how far the inputs may move",
      "against the clock's rising 50 % before a run stops matching the nominal one (a rail off its side or",
      "outside 10/90 % at mid-hold, or a cycle's energy more than 5 % off), by bisection of half the period",
      "in steps of T/128, on five cycles of every input rising and falling together. Internal power on",
      "the clock: the mean energy per clock cycle (pJ) over every input transition, on the rising edge.",
      "Sensitivity (a change of parasitics that moves the named rail or cycle energy by the stated",
      "margin flips the constraint by one step):",
  };
  for (const auto& [name, text] : {std::pair{"setup", c.setup_margins}, std::pair{"hold", c.hold_margins}}) {
    std::string line = std::string("  ") + name + ": " + text;
    // Wrap at word boundaries so the header stays readable.
    while (line.size() > 100) {
      const size_t cut = line.rfind(' ', 100);
      notes.push_back(line.substr(0, cut));
      line = "    " + line.substr(cut + 1);
    }
    notes.push_back(line);
  }
  return notes;
}

}  // namespace wcl::charz
