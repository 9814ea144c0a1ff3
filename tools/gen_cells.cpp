// Draws every cell of the catalog and the layouts the checks run on.
//   gen_cells OUTDIR
// OUTDIR/gds/<top>.gds, OUTDIR/mag/<cell>.mag, OUTDIR/manifest.tsv (top, kind, sites, width_nm),
// OUTDIR/flat/<top>.txt: the core's own flattened shapes and texts, for read-back tests;
// OUTDIR/lef/<cell>.lef and OUTDIR/lef/wcl.lef (all cells and our SITE).
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <iostream>

#include "cells/common/catalog.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/gds_writer.hpp"
#include "core/flat_dump.hpp"
#include "core/lef_writer.hpp"
#include "tech/pin_access.hpp"
#include "core/mag_writer.hpp"
#include "core/process.hpp"
#include "tech/assemble.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;
using namespace wcl;

const cli::Usage kUsage{
    "gen_cells", "usage: gen_cells OUTDIR",
    "Draws every catalog cell and the check layouts into OUTDIR (created if missing):\n"
    "  gds/, mag/, flat/, lef/, manifest.tsv, pin_access.tsv\n"
    "options:\n"
    "  -h, --help   this text; nothing is written\n"
    "exit status:\n"
    "  0  every layout written\n"
    "  1  a cell could not be drawn or a file not written\n"
    "  2  bad usage\n"};

int main(int argc, char** argv) {
  cli::Args args(kUsage, argc, argv);
  std::string outdir;
  while (args.next())
    if (args.is_option() || !outdir.empty()) args.unknown();
    else outdir = args.arg();
  if (outdir.empty()) cli::fail(kUsage, "missing OUTDIR");
  const fs::path out = outdir;
  try {
    fs::create_directories(out / "gds");
    fs::create_directories(out / "mag");
    fs::create_directories(out / "flat");
    Library lib("wcl");
    std::vector<const Cell*> cells;
    const Cell* tap = nullptr;
    for (const CellEntry& e : catalog()) {
      Cell& c = lib.create(e.name);
      try {
        e.draw(c);
      } catch (const Error& err) {
        throw err.with_context("drawing " + e.name);
      }
      if (c.boundary().width() % tmpl::kSiteWidth || c.boundary().height() != tmpl::kRowHeight)
        throw Error("cell " + e.name + ": boundary " + um(c.boundary().width()) + " x " +
                    um(c.boundary().height()) + " um is not whole sites by one row");
      cells.push_back(&c);
      if (e.kind == CellKind::Tap) tap = &c;
    }
    if (!tap) throw Error("the catalog holds no tap cell");

    std::ofstream manifest(out / "manifest.tsv");
    manifest << "top\tkind\tsites\twidth_nm\tdut\n";
    auto emit = [&](const Cell& top, const std::string& kind, const std::string& dut) {
      write_gds_file((out / "gds" / (top.name() + ".gds")).string(), top);
      write_mag_tree((out / "mag").string(), top);
      write_flat_dump((out / "flat" / (top.name() + ".txt")).string(), top);
      manifest << top.name() << "\t" << kind << "\t" << top.boundary().width() / tmpl::kSiteWidth
               << "\t" << top.boundary().width() << "\t" << dut << "\n";
    };
    for (const CellEntry& e : catalog()) emit(*lib.find(e.name), kind_name(e.kind), e.name);
    for (const Cell* c : cells) emit(assemble::between_taps(lib, *tap, *c), "context", c->name());
    emit(assemble::abutment_array(lib, "abut_array", cells, *tap), "array", "");
    // Cells without devices are proven by LVS of a bench (see assemble::lvs_bench).
    for (const CellEntry& e : catalog())
      if (e.kind == CellKind::Tap || e.kind == CellKind::Fill)
        emit(assemble::lvs_bench(lib, e.name, *lib.find(e.name), e.kind == CellKind::Tap,
                                 *lib.find("wcl__inv_1"), *tap),
             "lvs_bench", e.name);
    // LEF: one file per cell (the committed copies beside each cell must equal these) and
    // one library file with our SITE for the flow.
    fs::create_directories(out / "lef");
    std::vector<LefMacro> macros;
    for (const CellEntry& e : catalog()) {
      const LefMacro m{lib.find(e.name), lef_class(e), tmpl::kSiteName};
      write_file_atomic((out / "lef" / (e.name + ".lef")).string(), lef_file_text({m}));
      macros.push_back(m);
    }
    write_file_atomic((out / "lef" / "wcl.lef").string(),
                      lef_file_text(macros, {tmpl::kSiteName, tmpl::kSiteWidth, tmpl::kRowHeight}));
    // Where the router may land on each signal and clock pin on a track crossing, for people
    // reading why a block will not route (flow/README.md); the routed block is the proof.
    std::ofstream access(out / "pin_access.tsv");
    access << "cell\tpin\tcrossings\tpoints_nm\n";
    for (const CellEntry& e : catalog()) {
      const Cell& c = *lib.find(e.name);
      const tmpl::PinLayers layers{c.shapes(Layer::Li1Drawing), c.shapes(Layer::MconDrawing),
                                   c.shapes(Layer::Met1Drawing)};
      std::map<std::string, std::set<Point>> by_pin;  // a pin may carry several labels
      for (const Label& l : c.labels()) {
        if (!l.is_port() || l.layer != Layer::Li1Drawing || l.use == PinUse::Power || l.use == PinUse::Ground) continue;
        const Coord only_y = l.use == PinUse::Clock ? tmpl::track_y(tmpl::kPowerClockTrack) : -1;
        for (const Point& p : tmpl::pin_access_points(layers, l.box, only_y)) by_pin[l.text].insert(p);
        by_pin[l.text];
      }
      for (const auto& [pin, pts] : by_pin) {
        access << e.name << "\t" << pin << "\t" << pts.size() << "\t";
        for (const Point& p : pts) access << (&p == &*pts.begin() ? "" : " ") << p.x << "," << p.y;
        access << "\n";
      }
    }
    std::ofstream all(out / "gds" / "wcl.gds", std::ios::binary);
    write_gds(all, lib);
    std::cout << "gen_cells: " << cells.size() << " cells, " << cells.size() + 1
              << " check layouts in " << out.string() << "\n";
  } catch (const Error& e) {
    std::cerr << "gen_cells: error: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
