// The balance table from an extracted netlist: which nodes the clock charges in each input
// state and the capacitance across that cut, on a hand-written BUF netlist whose couplings
// are known.
#include <gtest/gtest.h>

#include "labs/balance.hpp"
#include "labs/spec.hpp"
#include "test_util.hpp"

using namespace wcl;

namespace {

// The lab-1 BUF as Magic would write it with R+C: sub-nodes, resistors, and couplings chosen so
// that A=1 (OUT rises) charges 0.3 fF more than A=0 through OUT~A.
const char* kBuf = R"(* hand-written
.subckt wcl__wcs_buf_1 VGND VPWR A A_B OUT OUT_B PC VPB VNB
X0 PC.t1 A_B.t0 OUT_B.t2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 OUT.t1 A_B.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 PC.t3 OUT_B.t5 OUT.t3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 OUT.t2 A.t1 PC.t2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 OUT_B.t0 OUT.t4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 VGND A.t0 OUT_B.t3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 OUT_B.t1 OUT.t5 PC.t0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 VGND OUT_B.t4 OUT.t0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 OUT.t1 OUT.n0 100
C0 OUT.n0 VGND 1.0f
C1 OUT_B.t1 VGND 1.0f
C2 OUT.t2 A.t1 0.5f
C3 OUT_B.t0 A_B 0.2f
C4 PC.t0 VGND 2f
C5 PC OUT 0.1f
C6 OUT_B VPB 0.04f
.ends
)";

}  // namespace

TEST(Balance, BaseNetDropsOnlyMagicSuffixes) {
  EXPECT_EQ(labs::base_net("OUT.t12"), "OUT");
  EXPECT_EQ(labs::base_net("OUT_B.n0"), "OUT_B");
  EXPECT_EQ(labs::base_net("a_743_47"), "a_743_47");
  EXPECT_EQ(labs::base_net("X.tx"), "X.tx");
}

TEST(Balance, ChargesTheRisingRailAndCountsTheCut) {
  const labs::LabSpec spec = labs::read_spec((test::kRepo / "tests/cases/lab1_wcs_buf").string());
  const labs::Balance b = labs::balance_from_netlist(kBuf, "wcl__wcs_buf_1", spec);
  ASSERT_EQ(b.rows.size(), 2u);
  // A=0: OUT_B rises. Cut: PC~VGND 2, OUT_B~VGND 1, OUT_B~A_B 0.2 (A_B is high: it falls in
  // hold), PC~OUT 0.1, OUT_B~VPB 0.04 (a 1.8 V supply).
  EXPECT_EQ(b.rows[0].inputs, std::vector<int>{0});
  EXPECT_EQ(b.rows[0].rising, std::vector<std::string>{"OUT_B"});
  EXPECT_NEAR(b.rows[0].cap_ff, 3.34, 1e-9);
  EXPECT_NEAR(b.rows[0].refill_ff, 0.2, 1e-9);
  EXPECT_NEAR(b.rows[0].supply_ff, 0.04, 1e-9);
  EXPECT_NEAR(b.rows[0].weighted_ff, 0.2 + labs::kRechargedWeight * 3.14, 1e-9);
  // A=1: OUT rises. Cut: PC~VGND 2, OUT~VGND 1, OUT~A 0.5; PC~OUT is inside.
  EXPECT_EQ(b.rows[1].rising, std::vector<std::string>{"OUT"});
  EXPECT_NEAR(b.rows[1].cap_ff, 3.5, 1e-9);
  EXPECT_NEAR(b.rows[1].refill_ff, 0.5, 1e-9);
  EXPECT_NEAR(b.rows[1].supply_ff, 0, 1e-9);
  EXPECT_NEAR(b.spread_ff, 0.16, 1e-9);
  EXPECT_NEAR(b.spread_pct, 100 * 0.16 / 3.5, 1e-9);
  // Weighted, the refilled 0.3 fF dominates: 0.5 + 0.375 against 0.2 + 0.3925.
  EXPECT_NEAR(b.weighted_spread_ff, 0.3 - labs::kRechargedWeight * 0.14, 1e-9);
  EXPECT_NEAR(b.supply_spread_ff, 0.04, 1e-9);
  ASSERT_FALSE(b.difference.empty());
  EXPECT_EQ(b.difference.front(), "rising rail~high input +0.300 fF (OUT~A 0.500 against OUT_B~A_B 0.200)");
  const std::string md = labs::balance_markdown(b);
  EXPECT_NE(md.find("| 1 | OUT | - | 3.500 | 0.500 | 0.000 | 0.875 |"), std::string::npos) << md;
}

// Drain diffusion counts as capacitance to the body: 1 um2 and 4 um more on OUT_B's N2 drain
// (nfet: 1.340 fF/um2, 0.0367 fF/um) makes the A=0 state dearer by that much, weighted as
// charged with the rail.
TEST(Balance, DrainDiffusionCountsAsJunctionCapacitance) {
  const labs::LabSpec spec = labs::read_spec((test::kRepo / "tests/cases/lab1_wcs_buf").string());
  std::string net = kBuf;
  const std::string dev = "X4 OUT_B.t0 OUT.t4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15";
  net.replace(net.find(dev), dev.size(), dev + " ad=1 pd=4");
  const labs::Balance plain = labs::balance_from_netlist(kBuf, "wcl__wcs_buf_1", spec);
  const labs::Balance b = labs::balance_from_netlist(net, "wcl__wcs_buf_1", spec);
  const double cj = 1.340 + 0.0367 * 4;
  EXPECT_NEAR(b.rows[0].cap_ff - plain.rows[0].cap_ff, cj, 1e-9);
  EXPECT_NEAR(b.rows[0].weighted_ff - plain.rows[0].weighted_ff, labs::kRechargedWeight * cj, 1e-9);
  EXPECT_NEAR(b.rows[1].cap_ff, plain.rows[1].cap_ff, 1e-9);  // OUT_B stays low when A=1
}

TEST(Balance, MissingSubcktIsAnError) {
  const labs::LabSpec spec = labs::read_spec((test::kRepo / "tests/cases/lab1_wcs_buf").string());
  EXPECT_NE(test::error_message([&] { labs::balance_from_netlist(kBuf, "other", spec); }).find("no subckt other"),
            std::string::npos);
}
