// Adiabatic bench: port binding, deck waveforms, transition order, and two short ngspice
// runs (a broken netlist must fail with ngspice's words; extra load must show in energy).
#include <gtest/gtest.h>

#include "test_util.hpp"

#include <filesystem>
#include <fstream>
#include <functional>
#include <set>

#include "char/bench.hpp"
#include "char/ngspice_log.hpp"
#include "char/subckt_ports.hpp"
#include "core/error.hpp"

namespace fs = std::filesystem;
using namespace wcl::charz;
using wcl::Error;

namespace {

const std::string kBuf = (wcl::test::kRepo / "tests/cases/lab1_wcs_buf/wcl__wcs_buf_1.cdl").string();
using wcl::test::scratch;


BenchSpec buf_spec() {
  BenchSpec s;
  s.netlist = kBuf;
  s.subckt = "wcl__wcs_buf_1";
  s.inputs = {{"A", "A_B"}};
  s.outputs = {{"OUT", "OUT_B"}};
  s.pc = "PC";
  s.dc = {{"VPWR", 1.8}, {"VPB", 1.8}, {"VGND", 0}, {"VNB", 0}};
  s.sequence = all_transitions(1);
  return s;
}


}  // namespace

TEST(Bench, AllTransitionsVisitsEveryOrderedPairOnce) {
  for (int k : {1, 2, 3}) {
    const auto seq = all_transitions(k);
    const size_t n = size_t(1) << k;
    ASSERT_EQ(seq.size(), n * n + 1);
    EXPECT_EQ(seq.front(), std::vector<int>(k, 0));
    std::set<std::pair<std::vector<int>, std::vector<int>>> pairs;
    for (size_t i = 0; i + 1 < seq.size(); ++i) pairs.insert({seq[i], seq[i + 1]});
    EXPECT_EQ(pairs.size(), n * n);
  }
  EXPECT_THROW(all_transitions(0), Error);
}

TEST(Bench, ReadsPortsAcrossContinuationLines) {
  const fs::path f = scratch("ports") / "x.spice";
  std::ofstream(f) << "* c\n.subckt other A B\n.ends\n.SUBCKT Cell_X  a b\n* note\n+ c\n+ d w=1\nM1 a b c d n\n.ends\n";
  EXPECT_EQ(subckt_ports(f.string(), "cell_x"), (std::vector<std::string>{"a", "b", "c", "d"}));
  EXPECT_NE(wcl::test::error_message([&] { subckt_ports(f.string(), "nope"); }).find("no .subckt nope"), std::string::npos);
}

TEST(Bench, BindsPortsByNameAndNamesBadPins) {
  BenchSpec s = buf_spec();
  const std::string deck = make_deck(s, "/tmp/unused");
  // The X line follows the .subckt port order: A A_B OUT OUT_B PC VGND VNB VPB VPWR.
  EXPECT_NE(deck.find("xdut n_a n_a_b n_out n_out_b n_pc n_vgnd n_vnb n_vpb n_vpwr wcl__wcs_buf_1"), std::string::npos)
      << deck;
  BenchSpec bad = s;
  bad.dc["VDDX"] = 1.8;
  EXPECT_NE(wcl::test::error_message([&] { make_deck(bad, "/tmp/unused"); }).find("dc pin VDDX is not a port"), std::string::npos);
  bad = s;
  bad.dc.erase("VNB");
  EXPECT_NE(wcl::test::error_message([&] { make_deck(bad, "/tmp/unused"); }).find("port VNB of .subckt wcl__wcs_buf_1 is neither"),
            std::string::npos);
  bad = s;
  bad.sequence[2] = {1, 0};
  EXPECT_NE(wcl::test::error_message([&] { make_deck(bad, "/tmp/unused"); }).find("cycle 2 has 2 input values"), std::string::npos);
}

TEST(Bench, WaveformsFollowTheFourPhases) {
  BenchSpec s = buf_spec();
  s.sequence = {{1}, {0}};
  const std::string d = make_deck(s, "/tmp/unused");
  // T = 100 ns. PC: idle to 25 ns, up to 50, hold to 75, down to 100.
  EXPECT_NE(d.find("vpc n_pc 0 PWL(\n+ 0 0\n+ 2.5e-08 0\n+ 5e-08 1.8\n+ 7.5e-08 1.8\n+ 1e-07 0\n"), std::string::npos) << d;
  // True rail pulses in cycle 0 (value 1): up in idle, down in hold; complement in cycle 1.
  EXPECT_NE(d.find("vin0t n_a 0 PWL(\n+ 0 0\n+ 2.5e-08 1.8\n+ 5e-08 1.8\n+ 7.5e-08 0\n+ 1e-07 0\n+ 1.25e-07 0\n"),
            std::string::npos) << d;
  EXPECT_NE(d.find("vin0f n_a_b 0 PWL(\n+ 0 0\n+ 2.5e-08 0\n+ 5e-08 0\n+ 7.5e-08 0\n+ 1e-07 0\n+ 1.25e-07 1.8\n"),
            std::string::npos) << d;
  // Power as a behavioural node per source (ngspice caps par() expressions in .meas at 99).
  EXPECT_NE(d.find("bpw0 pw0 0 V=-v(n_pc)*i(vpc)\n"), std::string::npos) << d;
  EXPECT_NE(d.find(".meas tran e_0_1 integ v(pw0) from=1e-07 to=2e-07"), std::string::npos) << d;
  EXPECT_NE(d.find(".meas tran h_0_1 find v(n_out) at=1.625e-07"), std::string::npos);
  // The whole hold phase of cycle 1 (150 to 175 ns), for the rail's extremes.
  EXPECT_NE(d.find(".meas tran hi_0_1 max v(n_out) from=1.5e-07 to=1.75e-07"), std::string::npos) << d;
  EXPECT_NE(d.find(".meas tran lo_0_1 min v(n_out) from=1.5e-07 to=1.75e-07"), std::string::npos) << d;
  EXPECT_NE(d.find("cload0 n_out 0 1e-14"), std::string::npos);
}

// Lab 6: single-rail pins and one sinusoidal clock; the inputs are rectangular and switch at
// each cycle's start, the output is sampled at 7T/8, and no complement source is written.
TEST(Bench, SineClockDrivesSingleRailPins) {
  BenchSpec s;
  s.netlist = (wcl::test::kRepo / "tests/cases/lab6_adcl_nand2/wcl__adcl_nand2_1.cdl").string();
  s.subckt = "wcl__adcl_nand2_1";
  s.inputs = {{"A", ""}, {"B", ""}};
  s.outputs = {{"Y", ""}};
  s.pc = "PC";
  s.dc = {{"VPWR", 1.8}, {"VPB", 1.8}, {"VGND", 0}, {"VNB", 0}};
  s.sequence = {{0, 0}, {1, 1}};
  single_rail_drive(s);
  EXPECT_EQ(s.clock, ClockShape::Sine);
  const std::string d = make_deck(s, "/tmp/unused");
  EXPECT_NE(d.find("vpc n_pc 0 SIN(0.9 0.9 10000000 0 0 180)\n"), std::string::npos) << d;
  EXPECT_NE(d.find("vin0t n_a 0 PWL(\n+ 0 0\n+ 5e-10 0\n+ 1e-07 0\n+ 1.005e-07 1.8)\n"), std::string::npos) << d;
  EXPECT_EQ(d.find("vin0f"), std::string::npos) << d;
  EXPECT_NE(d.find(".meas tran h_0_1 find v(n_y) at=1.875e-07"), std::string::npos) << d;
  EXPECT_NE(d.find("cload0 n_y 0 1e-14"), std::string::npos);
  EXPECT_EQ(d.find("cload1"), std::string::npos);
  // The trapezoidal bench of a dual-rail cell is untouched by the rule.
  BenchSpec b = buf_spec();
  single_rail_drive(b);
  EXPECT_EQ(b.clock, ClockShape::Trapezoid);
  EXPECT_EQ(b.rail_hi, 0.9);
}

TEST(Bench, LogParserFindsValuesAndProblems) {
  const auto log = read_ngspice_log("e_0_1               =   4.84728e-15 from=  1e-07 to=  2e-07\n"
                                    "Error: measure  e_0_2  (INTEG) : out of interval\n");
  EXPECT_DOUBLE_EQ(log.meas.at("e_0_1"), 4.84728e-15);
  ASSERT_EQ(log.problems.size(), 1u);
  EXPECT_EQ(log.meas.count("e_0_2"), 0u);
}

// A device with no model: ngspice must fail and the error must name the cell and quote it.
TEST(Bench, NgspiceFailureIsReportedWithItsWords) {
  const fs::path d = scratch("broken");
  std::ofstream(d / "broken.spice") << ".subckt brk A A_B Y Y_B PC\n"
                                       "XN1 Y A PC PC no_such_model w=1 l=1\n.ends\n";
  BenchSpec s;
  s.netlist = (d / "broken.spice").string();
  s.subckt = "brk";
  s.inputs = {{"A", "A_B"}};
  s.outputs = {{"Y", "Y_B"}};
  s.pc = "PC";
  s.sequence = {{0}, {1}};
  const std::string m = wcl::test::error_message([&] { run_bench(s, (d / "run").string()); });
  EXPECT_NE(m.find("bench of brk"), std::string::npos) << m;
  EXPECT_NE(m.find("ngspice says \""), std::string::npos) << m;
}

// 5 fF more on OUT: the cycles that raise OUT (A = 1) must cost more than those raising OUT_B.
TEST(Bench, ExtraLoadOnOneRailShowsInEnergy) {
  BenchSpec s = buf_spec();
  s.extra_cap_f["OUT"] = 5e-15;
  const BenchResult r = run_bench(s, scratch("extra_cap").string());
  ASSERT_EQ(r.energy_fj.size(), s.sequence.size());
  for (size_t k = 0; k < s.sequence.size(); ++k) {
    const bool a = s.sequence[k][0];
    EXPECT_GT(r.hold_v[k].at(a ? "OUT" : "OUT_B"), 0.9 * s.vdd) << "cycle " << k;
    EXPECT_LT(r.hold_v[k].at(a ? "OUT_B" : "OUT"), 0.1 * s.vdd) << "cycle " << k;
  }
  // Sequence 0 0 1 1 0: cycle 3 (A = 1) against cycle 1 (A = 0), both after a like cycle.
  EXPECT_GT(r.energy_fj[3], r.energy_fj[1] + 0.1) << r.energy_fj[3] << " vs " << r.energy_fj[1];
}

TEST(Bench, WithoutTimingMeasuresEnergyAndHoldOnly) {
  BenchSpec s = buf_spec();
  s.sequence = {{1}, {0}};
  s.timing = false;
  const std::string d = make_deck(s, "/tmp/unused");
  EXPECT_NE(d.find(".meas tran e_0_1 integ"), std::string::npos) << d;
  EXPECT_NE(d.find(".meas tran h_0_1 find"), std::string::npos) << d;
  EXPECT_EQ(d.find(" when "), std::string::npos) << d;
  s.timing = true;
  EXPECT_NE(make_deck(s, "/tmp/unused").find(" when "), std::string::npos);
}
