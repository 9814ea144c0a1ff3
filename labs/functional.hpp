// Functional check of a dual-rail adiabatic gate: run its Verilog model in Icarus Verilog
// over a power-clock sequence, and compare the hold-phase samples with analog voltages.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace wcl::labs {

struct DualRailPair {
  std::string t, f;  // true rail, complement rail
};

struct ModelRun {
  std::vector<std::map<std::string, int>> hold;  // per cycle: output rail pin -> 0, 1, or -1 for X/Z
  std::string log;                               // what iverilog/vvp printed
};

// Builds a testbench for `module` from the Verilog file(s) and runs it in `workdir` with
// `iverilog -g2012` and `vvp` from PATH. Each cycle is idle (inputs change, PC = 0),
// evaluate (PC rises in its middle), hold (outputs sampled, PC = 1), recover (PC falls in its
// middle). sequence[c][i] is the true-rail value of inputs[i] in cycle c; the complement rail
// gets the opposite. Power pins are tied: names containing GND, VSS or VNB to 0, others to 1.
// Throws wcl::Error naming the module on a missing tool, compile or run failure.
ModelRun run_model(const std::vector<std::string>& verilog_files, const std::string& module,
                   const std::vector<DualRailPair>& inputs, const std::vector<DualRailPair>& outputs,
                   const std::string& pc, const std::vector<std::string>& power_pins,
                   const std::vector<std::vector<int>>& sequence, const std::string& workdir,
                   const std::vector<std::string>& discharge = {});

// The one sampling rule of every functional verdict (the grader, the labs table, make corners
// and make sweep): a rail sampled mid-hold reads 1 at or above hi_v, 0 at or below lo_v, and -1
// (neither) strictly between. The limits are the spec's sample_hi and sample_lo times the supply
// (0.7 and 0.3 unless the spec says otherwise): a rail exactly at 0.7 VDD is high.
int sampled_level(double v, double lo_v, double hi_v);

struct Mismatch {
  int cycle;
  std::string pin;
  int expected;  // model value: 0, 1, or -1 for X/Z
  int got;       // analog value by sampled_level: 0, 1, or -1 in between
};

// Compares per-cycle analog hold voltages (pin -> volts) with the model, each read by
// sampled_level. A mid-rail voltage or an X in the model is always a mismatch. Throws
// wcl::Error if a sampled pin or cycle is missing from analog_v, or if lo_v >= hi_v.
std::vector<Mismatch> compare_hold(const ModelRun& model,
                                   const std::vector<std::map<std::string, double>>& analog_v,
                                   double lo_v, double hi_v);

}  // namespace wcl::labs
