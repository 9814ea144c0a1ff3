// Writes the damaged copies the damage tests run on, each beside its untouched original, and the
// neutral copies of each lab reference (neu_*) that the lab tests must still see pass.
//   make_mutants OUTDIR REPO  -> OUTDIR/{gds,mag}/..., OUTDIR/<lab spec>/<mutant>.mag,
//                                OUTDIR/mutants.tsv (name, original, damage)
#include <filesystem>
#include <fstream>
#include <iostream>

#include "cells/common/catalog.hpp"
#include "core/error.hpp"
#include "core/gds_writer.hpp"
#include "core/mag_writer.hpp"
#include "lab_mutants.hpp"
#include "labs/spec.hpp"
#include "mutate.hpp"
#include "tech/assemble.hpp"

namespace fs = std::filesystem;
using namespace wcl;

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: make_mutants OUTDIR REPO\n";
    return 2;
  }
  const fs::path out = argv[1];
  const std::string src = argv[2];
  try {
    fs::create_directories(out / "gds");
    fs::create_directories(out / "mag");
    Library lib("damage");
    Cell& tap = lib.create("wcl__tap_1");
    catalog_entry("wcl__tap_1").draw(tap);
    std::ofstream list(out / "mutants.tsv");
    auto write = [&](const Cell& top) {
      write_gds_file((out / "gds" / (top.name() + ".gds")).string(), top);
      write_mag_tree((out / "mag").string(), top);
    };
    auto emit = [&](Cell& top, const std::string& original, const std::string& what) {
      write(assemble::between_taps(lib, tap, top));
      list << top.name() << "\t" << original << "\t" << what << "\n";
      std::cout << top.name() << ": " << what << "\n";
    };
    const std::string victim = "wcl__inv_1";
    Cell& orig = lib.create(victim);
    catalog_entry(victim).draw(orig);
    emit(orig, victim, "untouched");
    Cell& space = lib.create("dmg_space_inv");
    catalog_entry(victim).draw(space);
    emit(space, victim, damage::narrow_gap(space, Layer::Li1Drawing, 170, 100));
    Cell& contact = lib.create("dmg_contact_inv");
    catalog_entry(victim).draw(contact);
    emit(contact, victim, damage::remove_lone_poly_contact(contact));
    // A tap that no longer ties the nwell, and the untouched tap, each in its LVS bench.
    write(assemble::lvs_bench(lib, "wcl__tap_1", tap, true, orig, tap));
    Cell& untied = lib.create("dmg_tap");
    catalog_entry("wcl__tap_1").draw(untied);
    const std::string what = damage::remove_ntap_contacts(untied);
    write(assemble::lvs_bench(lib, untied.name(), untied, true, orig, tap));
    list << untied.name() << "\twcl__tap_1\t" << what << "\n";
    std::cout << untied.name() << ": " << what << "\n";

    // Each lab's damaged references, flat .mag files for the grader, one folder per spec.
    for (const damage::LabMutant& m : damage::lab_mutants()) {
      const labs::LabSpec spec = labs::read_spec(src + "/tests/cases/" + m.spec_dir);
      Cell& cell = lib.create(m.name);
      catalog_entry(spec.cell).draw(cell);
      const std::string did = m.damage(cell);
      fs::create_directories(out / m.spec_dir);
      write_mag_tree((out / m.spec_dir).string(), cell);
      list << m.name << "\t" << spec.cell << "\t" << did << "\n";
      std::cout << m.spec_dir << "/" << m.name << ": " << did << "\n";
    }
  } catch (const Error& e) {
    std::cerr << "make_mutants: error: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
