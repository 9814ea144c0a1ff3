// The .mag reader, the lab spec, the template check and the netlist capacitance sum.
#include <gtest/gtest.h>

#include <fstream>

#include "cells/common/catalog.hpp"
#include "core/error.hpp"
#include "core/mag_reader.hpp"
#include "core/mag_writer.hpp"
#include "labs/netlist_caps.hpp"
#include "labs/spec.hpp"
#include "labs/template_check.hpp"
#include "test_util.hpp"

using namespace wcl;

namespace {
std::string write(const std::filesystem::path& dir, const std::string& name, const std::string& text) {
  const std::string p = (dir / name).string();
  std::ofstream(p) << text;
  return p;
}
}  // namespace

TEST(MagReader, ReadsBackWhatTheWriterWrote) {
  const auto dir = test::scratch("mag_reader");
  Cell c("wcl__wcs_buf_1");
  catalog_entry("wcl__wcs_buf_1").draw(c);
  write_mag_tree(dir.string(), c);
  const MagCell m = read_mag((dir / "wcl__wcs_buf_1.mag").string());
  EXPECT_EQ(m.name, "wcl__wcs_buf_1");
  EXPECT_EQ(m.bbox(), c.boundary());
  const auto types = magic_types(c);
  for (const auto& [t, r] : types) {
    const auto it = m.types.find(t);
    EXPECT_TRUE((r ^ (it == m.types.end() ? Region() : it->second)).empty()) << t;
  }
  int ports = 0;
  for (const MagLabel& l : m.labels) ports += l.port_index > 0;
  EXPECT_EQ(ports, 9);
  const MagLabel* pc = nullptr;
  for (const MagLabel& l : m.labels)
    if (l.text == "PC") pc = &l;
  ASSERT_NE(pc, nullptr);
  EXPECT_EQ(pc->use, "clock");
  EXPECT_EQ(pc->direction, "input");
}

TEST(MagReader, MalformedFilesNameFileAndLine) {
  const auto dir = test::scratch("mag_reader_bad");
  EXPECT_NE(test::error_message([&] { read_mag(write(dir, "a.mag", "not magic\n")); }).find("not a Magic file"), std::string::npos);
  EXPECT_NE(test::error_message([&] { read_mag(write(dir, "b.mag", "magic\ntech sky130A\n<< locali >>\nrect 0 0 5\n<< end >>\n")); })
                .find("b.mag:4: expected four coordinates"),
            std::string::npos);
  EXPECT_NE(test::error_message([&] { read_mag(write(dir, "c.mag", "magic\ntech nokit\n<< end >>\n")); }).find("not sky130A"),
            std::string::npos);
  EXPECT_NE(test::error_message([&] { read_mag(write(dir, "d.mag", "magic\ntech sky130A\n<< locali >>\nrect 0 0 1 1\n")); })
                .find("truncated"),
            std::string::npos);
  EXPECT_NE(test::error_message([&] { read_mag(write(dir, "e.mag", "magic\ntech sky130A\nrect 0 0 1 1\n<< end >>\n")); })
                .find("outside a layer section"),
            std::string::npos);
  EXPECT_NE(test::error_message([&] { read_mag((dir / "missing.mag").string()); }).find("cannot read"), std::string::npos);
}

TEST(LabSpec, Lab1SpecReadsAndAnswersTheTruthTable) {
  const labs::LabSpec s = labs::read_spec(labs::find_spec_dir(test::kRepo.string(), 1));
  EXPECT_EQ(s.cell, "wcl__wcs_buf_1");
  EXPECT_EQ(s.power_clock, "PC");
  ASSERT_EQ(s.inputs.size(), 1u);
  EXPECT_EQ(s.inputs[0].f, "A_B");
  EXPECT_EQ(s.pins.size(), 9u);
  EXPECT_EQ(labs::expected_outputs(s, {1}).at("OUT"), 1);
  EXPECT_EQ(labs::expected_outputs(s, {0}).at("OUT_B"), 1);
  EXPECT_THROW(labs::find_spec_dir(test::kRepo.string(), 99), Error);
}

TEST(LabSpec, Lab6SpecIsSingleRailOnASine) {
  const labs::LabSpec s = labs::read_spec(labs::find_spec_dir(test::kRepo.string(), 6));
  EXPECT_EQ(s.cell, "wcl__adcl_nand2_1");
  ASSERT_EQ(s.inputs.size(), 2u);
  EXPECT_EQ(s.inputs[0].f, "");
  EXPECT_EQ(s.clock, charz::ClockShape::Sine);
  EXPECT_DOUBLE_EQ(s.sample_lo, 0.4);
  EXPECT_DOUBLE_EQ(s.sample_hi, 0.6);
  EXPECT_EQ(s.table_mhz, (std::vector<double>{10, 13.56}));
  EXPECT_DOUBLE_EQ(s.paper_currents_hz, 13.56e6);
  const auto y = labs::expected_outputs(s, {1, 1});
  EXPECT_EQ(y.size(), 1u);
  EXPECT_EQ(y.at("Y"), 0);
  EXPECT_EQ(labs::expected_outputs(s, {0, 1}).at("Y"), 1);
  const charz::BenchSpec b = labs::lab_bench(s, s.schematic, s.cell, 1.8);
  EXPECT_EQ(b.clock, charz::ClockShape::Sine);
  EXPECT_EQ(b.inputs[1].t, "B");
}

TEST(LabSpec, BadSpecsAreErrors) {
  const auto dir = test::scratch("spec_bad");
  write(dir, "spec.txt", "cell x\nfrobnicate 3\n");
  EXPECT_NE(test::error_message([&] { labs::read_spec(dir.string()); }).find("spec.txt:2: unknown key 'frobnicate'"), std::string::npos);
  write(dir, "x.cdl", "* empty\n");
  write(dir, "spec.txt",
        "cell x\nschematic x.cdl\npower_clock PC\ninput A A_B\noutput Y Y_B\npin A input signal\ntruth A=0 Y=0 Y_B=1\n");
  EXPECT_NE(test::error_message([&] { labs::read_spec(dir.string()); }).find("needs 2 rows"), std::string::npos);
  write(dir, "spec.txt", "cell x\nsample_levels 0.7 0.3\n");
  EXPECT_NE(test::error_message([&] { labs::read_spec(dir.string()); }).find("spec.txt:2: sample_levels"), std::string::npos);
  write(dir, "spec.txt", "cell x\npower_clock_shape square\n");
  EXPECT_NE(test::error_message([&] { labs::read_spec(dir.string()); }).find("power_clock_shape is sine or trapezoid"),
            std::string::npos);
  write(dir, "spec.txt", "cell x\ninput A B C\n");
  EXPECT_NE(test::error_message([&] { labs::read_spec(dir.string()); }).find("spec.txt:2: 'input' takes"), std::string::npos);
}

TEST(TemplateCheck, PassesTheReferenceAndNamesWhatIsWrong) {
  const auto dir = test::scratch("template_check");
  Cell c("wcl__wcs_buf_1");
  catalog_entry("wcl__wcs_buf_1").draw(c);
  write_mag_tree(dir.string(), c);
  const labs::LabSpec s = labs::read_spec(labs::find_spec_dir(test::kRepo.string(), 1));
  MagCell m = read_mag((dir / "wcl__wcs_buf_1.mag").string());
  EXPECT_TRUE(labs::check_template(m, s).pass) << labs::check_template(m, s).evidence;
  EXPECT_EQ(labs::width_sites(m), 8);

  MagCell off = m;
  for (MagLabel& l : off.labels)
    if (l.text == "PC") l.box = l.box.moved(0, -370);  // onto track 6
  const labs::Verdict v = labs::check_template(off, s);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.evidence.find("pin PC"), std::string::npos) << v.evidence;

  MagCell narrow = m;
  narrow.fixed_bbox = Box{0, 0, 4000, 3330};
  EXPECT_NE(labs::check_template(narrow, s).evidence.find("not a whole number"), std::string::npos);
}

TEST(NetlistCaps, SumsCapacitorsOnANetAndItsSubNodes) {
  const auto dir = test::scratch("netlist_caps");
  const std::string p = write(dir, "n.spice",
                              ".subckt x OUT A\nC0 OUT A 1.5f\nC1 VNB OUT.t1 250a\nC2 OUT.n0 OUT.t1 9f\nC3 OUTX A 7f\n.ends\n");
  EXPECT_NEAR(labs::node_capacitance_ff(p, "OUT"), 1.75, 1e-9);
  EXPECT_NEAR(labs::node_capacitance_ff(p, "A"), 8.5, 1e-9);
}
