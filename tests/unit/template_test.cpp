// The template's promises, checked on every generated cell, and the generators' errors.
#include <gtest/gtest.h>

#include <set>

#include "cells/common/catalog.hpp"
#include "core/error.hpp"
#include "tech/assemble.hpp"
#include "tech/draw.hpp"
#include "tech/pin_access.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"
#include "test_util.hpp"

using namespace wcl;

TEST(Template, NineTracksFillTheRow) {
  EXPECT_EQ(tmpl::track_y(0) * 2 + tmpl::kTrackPitchY * (tmpl::kTracksPerRow - 1), tmpl::kRowHeight);
  EXPECT_EQ(tmpl::track_x(0) * 2, tmpl::kSiteWidth);
  EXPECT_LT(tmpl::track_y(tmpl::kPowerClockTrack) + 85 + rule::kLiSpace,
            tmpl::kRowHeight - tmpl::kLiRailWidth / 2);  // the clock track clears the rail
}

TEST(Template, EveryCatalogCellKeepsTheTemplate) {
  for (const CellEntry& e : catalog()) {
    SCOPED_TRACE(e.name);
    Cell c(e.name);
    e.draw(c);
    EXPECT_EQ(c.boundary().height(), tmpl::kRowHeight);
    EXPECT_EQ(c.boundary().width() % tmpl::kSiteWidth, 0);
    EXPECT_FALSE(c.shapes(Layer::AreaidSc).empty());
    ASSERT_NE(c.find_pin("VGND"), nullptr);
    ASSERT_NE(c.find_pin("VPWR"), nullptr);
    EXPECT_EQ(c.find_pin("VGND")->box.height(), tmpl::kRailWidth);
    // Every li1 pin holds an mcon at a track intersection.
    for (const Label& l : c.labels()) {
      if (!l.is_port() || l.layer != Layer::Li1Drawing) continue;
      bool ok = false;
      for (int kx = 0; tmpl::track_x(kx) < c.boundary().x1; ++kx)
        for (int ky = 0; ky < tmpl::kTracksPerRow; ++ky)
          ok = ok || l.box.contains(Box::from_center(tmpl::track_x(kx), tmpl::track_y(ky), 170, 170));
      EXPECT_TRUE(ok) << l.text;
    }
    // Only the tap holds tap diffusion.
    EXPECT_EQ(!c.shapes(Layer::TapDrawing).empty(), e.kind == CellKind::Tap);
  }
}

TEST(Generators, RejectBadRequestsNamingCellLayerAndValue) {
  using test::error_message;
  Cell c("probe");
  draw::frame(c, 2);
  std::string m = error_message([&] { draw::diffusion(c, draw::Fet::N, 135, 825, 600, 1000); });
  EXPECT_NE(m.find("probe: layer diff.drawing: nfet width 400 nm below the minimum 420"), std::string::npos) << m;
  m = error_message([&] { draw::gate(c, 405, 545, 370, 1000); });
  EXPECT_NE(m.find("probe: layer poly.drawing: gate length 140 nm"), std::string::npos) << m;
  m = error_message([&] { draw::diffusion(c, draw::Fet::N, 100, 825, 370, 1000); });
  EXPECT_NE(m.find("closer than"), std::string::npos) << m;
  Cell z("zero");
  m = error_message([&] { draw::frame(z, 0); });
  EXPECT_NE(m.find("zero: layer prBoundary.drawing: width of 0 sites"), std::string::npos) << m;
  c.add(Layer::Li1Drawing, Box{400, 400, 570, 570});
  m = error_message([&] { draw::li_pin(c, "Z", Box{400, 400, 570, 570}, PinDir::Input); });
  EXPECT_NE(m.find("pin Z"), std::string::npos) << m;
  EXPECT_THROW(catalog_entry("wcl__nand9_1"), Error);
}

TEST(Assemble, EveryOrderedPairStandsSideBySideOnce) {
  for (int n : {1, 3, 9}) {
    const std::vector<int> order = assemble::every_pair_order(n);
    ASSERT_EQ(order.size(), size_t(n * n + 1));
    std::set<std::pair<int, int>> pairs;
    for (size_t i = 0; i + 1 < order.size(); ++i) pairs.insert({order[i], order[i + 1]});
    EXPECT_EQ(pairs.size(), size_t(n * n));
  }
}

TEST(Orient, ComposeIsSignFlips) {
  EXPECT_EQ(compose(Orient::FS, Orient::FS), Orient::N);
  EXPECT_EQ(compose(Orient::FN, Orient::FS), Orient::S);
  EXPECT_EQ(compose(Orient::S, Orient::FN), Orient::FS);
  for (Orient a : {Orient::N, Orient::S, Orient::FN, Orient::FS})
    for (Orient b : {Orient::N, Orient::S, Orient::FN, Orient::FS}) {
      const Point p{7, 11};
      EXPECT_EQ(apply(compose(a, b), p), apply(a, apply(b, p)));
    }
}

// A minimum-width li1 pin between two met1 columns of other nets: with the columns 0.52 um apart
// (the old lab 2/3 inputs) no via fits; from 0.74 um (0.23 of pad, 0.14 each side, two column
// halves of 0.115) it does, on the pin's centre line.
TEST(PinAccess, ViaFitsOnlyWhereOtherNetsMet1LeavesRoom) {
  const auto pin_between = [](Coord gap) {
    tmpl::PinLayers l;
    l.li1.add(Box{0, 845, 2000, 1015});  // 170 nm tall: the via's centre has one y
    l.met1.add(Box{800 - 115, 300, 800 + 115, 2500});
    l.met1.add(Box{800 + gap - 115, 300, 800 + gap + 115, 2500});
    l.li1 = l.li1 & Region(Box{800, 0, 800 + gap, 3000});  // the pin spans only the window
    return tmpl::takes_via_anywhere(l, Box{800 + gap / 2 - 1, 929, 800 + gap / 2 + 1, 931});
  };
  EXPECT_FALSE(pin_between(520));
  EXPECT_FALSE(pin_between(735));
  EXPECT_TRUE(pin_between(740));
}
