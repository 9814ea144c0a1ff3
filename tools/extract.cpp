// Magic extraction of cells as the benches see it: R+C where extresist yields the subckt,
// else C only, through checks/magic_sealed.sh, so the same .mag gives the same netlist in any
// folder. Prints "<cell> <rcx|pex> <sorted netlist>" per cell.
//   extract --mag DIR --script checks/extract.tcl --work DIR CELL...
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "char/extract.hpp"
#include "core/cli.hpp"
#include "core/error.hpp"

const wcl::cli::Usage kUsage{
    "extract", "usage: extract --mag DIR --script checks/extract.tcl --work DIR CELL...",
    "Extracts each CELL from DIR/CELL.mag as the benches do and prints one line per cell:\n"
    "  <cell> <rcx|pex> <sorted netlist>\n"
    "options:\n"
    "  --mag DIR      folder of the .mag layouts (required)\n"
    "  --script FILE  Magic extraction script, checks/extract.tcl (required)\n"
    "  --work DIR     run folders, one per cell (required)\n"
    "  -h, --help     this text; nothing is written\n"
    "exit status:\n"
    "  0  every cell extracted\n"
    "  1  a cell's extraction failed (the others are still printed)\n"
    "  2  bad usage, or a CELL has no layout in --mag\n"};

int main(int argc, char** argv) {
  std::string mag, script, work;
  std::vector<std::string> cells;
  wcl::cli::Args args(kUsage, argc, argv);
  while (args.next()) {
    const std::string& a = args.arg();
    if (a == "--mag") mag = args.value();
    else if (a == "--script") script = args.value();
    else if (a == "--work") work = args.value();
    else if (args.is_option()) args.unknown();
    else cells.push_back(a);
  }
  wcl::cli::require(kUsage, {{"--mag", &mag}, {"--script", &script}, {"--work", &work}});
  if (cells.empty()) wcl::cli::fail(kUsage, "missing CELL (at least one)");
  for (const std::string& c : cells)
    if (!std::filesystem::exists(mag + "/" + c + ".mag")) {
      std::cerr << "extract: no layout " << mag << "/" << c << ".mag\n";
      return 2;
    }
  int rc = 0;
  for (const std::string& c : cells) {
    try {
      std::string mode;
      const std::string net = wcl::charz::extract_netlist(c, mag, script, work + "/" + c, &mode);
      std::cout << c << " " << mode << " " << net << "\n";
    } catch (const wcl::Error& e) {
      std::cerr << "extract: " << e.what() << "\n";
      rc = 1;
    }
  }
  return rc;
}
