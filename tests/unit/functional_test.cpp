// Functional checker: the lab-1 model through Icarus Verilog, X on invalid dual-rail input,
// hold-phase comparison with analog voltages, and compile errors reported as wcl::Error.
#include <gtest/gtest.h>

#include "test_util.hpp"

#include <filesystem>
#include <fstream>

#include "core/error.hpp"
#include "labs/functional.hpp"
#include "labs/point_runs.hpp"
#include "labs/spec.hpp"

using namespace wcl;
using namespace wcl::labs;
namespace fs = std::filesystem;

namespace {
using wcl::test::kRepo;
using wcl::test::scratch;
const std::string kModel = (kRepo / "cells/wcl__wcs_buf_1/wcl__wcs_buf_1.v").string();
const std::vector<std::string> kPower{"VPWR", "VGND", "VPB", "VNB"};


ModelRun run_buf(const std::vector<int>& as, const fs::path& dir) {
  std::vector<std::vector<int>> seq;
  for (int a : as) seq.push_back({a});
  return run_model({kModel}, "wcl__wcs_buf_1", {{"A", "A_B"}}, {{"OUT", "OUT_B"}}, "PC", kPower, seq,
                   dir.string());
}

std::map<std::string, double> volts(double out, double out_b) { return {{"OUT", out}, {"OUT_B", out_b}}; }
}  // namespace

TEST(Functional, BufferModelHoldsAAndNotA) {
  const std::vector<int> as{0, 0, 1, 1, 0};
  const ModelRun r = run_buf(as, scratch("buf"));
  ASSERT_EQ(r.hold.size(), as.size()) << r.log;
  for (size_t c = 0; c < as.size(); ++c) {
    EXPECT_EQ(r.hold[c].at("OUT"), as[c]) << "cycle " << c << "\n" << r.log;
    EXPECT_EQ(r.hold[c].at("OUT_B"), 1 - as[c]) << "cycle " << c << "\n" << r.log;
  }
}

// A wrapper drives both input rails of the cell from A, so every evaluation sees an invalid pair.
TEST(Functional, EqualRailsGiveX) {
  const fs::path dir = scratch("invalid");
  const fs::path wrap = dir / "equal_rails.v";
  std::ofstream(wrap) << "module equal_rails(input A, input A_B, output OUT, output OUT_B, input PC);\n"
                         "  supply1 vdd; supply0 gnd;\n"
                         "  wcl__wcs_buf_1 u(.A(A), .A_B(A), .OUT(OUT), .OUT_B(OUT_B), .PC(PC),\n"
                         "                   .VPWR(vdd), .VGND(gnd), .VPB(vdd), .VNB(gnd));\n"
                         "endmodule\n";
  const ModelRun r = run_model({kModel, wrap.string()}, "equal_rails", {{"A", "A_B"}}, {{"OUT", "OUT_B"}},
                               "PC", {}, {{0}, {1}}, dir.string());
  ASSERT_EQ(r.hold.size(), 2u) << r.log;
  for (const auto& cyc : r.hold) {
    EXPECT_EQ(cyc.at("OUT"), -1) << r.log;
    EXPECT_EQ(cyc.at("OUT_B"), -1) << r.log;
  }
  // An X from the model never matches an analog value.
  const auto mm = compare_hold(r, {volts(0.0, 1.8), volts(1.8, 0.0)}, 0.6, 1.2);
  EXPECT_EQ(mm.size(), 4u);
}

TEST(Functional, CompareHoldFindsWrongAndMidRailSamples) {
  const ModelRun r = run_buf({0, 1, 0}, scratch("compare"));
  std::vector<std::map<std::string, double>> v{volts(0.02, 1.78), volts(1.79, 0.01), volts(0.0, 1.8)};
  EXPECT_TRUE(compare_hold(r, v, 0.6, 1.2).empty());

  auto wrong = v;
  wrong[1]["OUT"] = 0.05;  // should be 1
  auto mm = compare_hold(r, wrong, 0.6, 1.2);
  ASSERT_EQ(mm.size(), 1u);
  EXPECT_EQ(mm[0].cycle, 1);
  EXPECT_EQ(mm[0].pin, "OUT");
  EXPECT_EQ(mm[0].expected, 1);
  EXPECT_EQ(mm[0].got, 0);

  auto mid = v;
  mid[2]["OUT_B"] = 0.9;  // neither 0 nor 1
  mm = compare_hold(r, mid, 0.6, 1.2);
  ASSERT_EQ(mm.size(), 1u);
  EXPECT_EQ(mm[0].cycle, 2);
  EXPECT_EQ(mm[0].pin, "OUT_B");
  EXPECT_EQ(mm[0].expected, 1);
  EXPECT_EQ(mm[0].got, -1);

  auto missing = v;
  missing[0].erase("OUT_B");
  EXPECT_THROW(compare_hold(r, missing, 0.6, 1.2), Error);
  EXPECT_THROW(compare_hold(r, v, 1.2, 0.6), Error);
}

TEST(Functional, SyntaxErrorThrowsWithIverilogMessage) {
  const fs::path dir = scratch("syntax");
  const fs::path bad = dir / "broken.v";
  std::ofstream(bad) << "module broken(input A, input A_B, output OUT, output OUT_B, input PC)\n"
                        "  assign OUT = A\nendmodule\n";
  try {
    run_model({bad.string()}, "broken", {{"A", "A_B"}}, {{"OUT", "OUT_B"}}, "PC", {}, {{0}}, dir.string());
    FAIL() << "no error for a broken Verilog file";
  } catch (const Error& e) {
    const std::string msg = e.what();
    EXPECT_NE(msg.find("broken"), std::string::npos) << msg;
    EXPECT_NE(msg.find("iverilog failed"), std::string::npos) << msg;
    EXPECT_NE(msg.find("syntax error"), std::string::npos) << msg;
    EXPECT_NE(msg.find("broken.v:"), std::string::npos) << msg;
  }
}

// One sampling rule: high at or above sample_hi x VDD, low at or below sample_lo x VDD, a hair
// either side of each limit.
TEST(Sampling, EachLimitJustInsideAndJustOutside) {
  const double vdd = 1.8, lo = 0.3 * vdd, hi = 0.7 * vdd;
  EXPECT_EQ(sampled_level(0.701 * vdd, lo, hi), 1);
  EXPECT_EQ(sampled_level(0.7 * vdd, lo, hi), 1);
  EXPECT_EQ(sampled_level(0.699 * vdd, lo, hi), -1);
  EXPECT_EQ(sampled_level(0.299 * vdd, lo, hi), 0);
  EXPECT_EQ(sampled_level(0.3 * vdd, lo, hi), 0);
  EXPECT_EQ(sampled_level(0.301 * vdd, lo, hi), -1);
}

// The grader (compare_hold) and the tables (functional_failure: labs table, corners, sweep) give
// the same verdict at each limit, on the lab-1 spec's truth table.
TEST(Sampling, GraderAndTablesAgreeAtTheLimits) {
  const LabSpec spec = read_spec((kRepo / "tests/cases/lab1_wcs_buf").string());
  charz::BenchSpec b;
  b.vdd = 1.8;
  b.sequence = {{0}, {1}};
  ModelRun model;
  for (const auto& in : b.sequence) model.hold.push_back(expected_outputs(spec, in));
  struct Case {
    double high, low;  // fractions of VDD on the rail that should be high and the one that should be low
    bool pass;
  };
  for (const Case c : {Case{0.701, 0.0, true}, Case{0.7, 0.0, true}, Case{0.699, 0.0, false},
                       Case{1.0, 0.299, true}, Case{1.0, 0.3, true}, Case{1.0, 0.301, false}}) {
    charz::BenchResult r;
    for (const auto& want : model.hold) {
      std::map<std::string, double> v;
      for (const auto& [rail, bit] : want) v[rail] = (bit ? c.high : c.low) * b.vdd;
      r.hold_v.push_back(v);
    }
    const bool grader = compare_hold(model, r.hold_v, spec.sample_lo * b.vdd, spec.sample_hi * b.vdd).empty();
    const bool tables = functional_failure(spec, b, r).empty();
    EXPECT_EQ(grader, c.pass) << "high " << c.high << " low " << c.low;
    EXPECT_EQ(tables, c.pass) << "high " << c.high << " low " << c.low << ": " << functional_failure(spec, b, r);
  }
}
