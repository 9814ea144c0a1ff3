// Magic extraction of cells as the benches see it: R+C where extresist yields the subckt,
// else C only, through checks/magic_sealed.sh, so the same .mag gives the same netlist in any
// folder. Prints "<cell> <rcx|pex> <sorted netlist>" per cell.
//   extract --mag DIR --script checks/extract.tcl --work DIR CELL...
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "char/extract.hpp"
#include "core/error.hpp"

int main(int argc, char** argv) {
  std::string mag, script, work;
  std::vector<std::string> cells;
  for (int i = 1; i < argc; ++i) {
    const std::string a = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) throw wcl::Error(a + " needs a value");
      return argv[++i];
    };
    try {
      if (a == "--mag") mag = value();
      else if (a == "--script") script = value();
      else if (a == "--work") work = value();
      else if (a.rfind("--", 0) == 0) throw wcl::Error("unknown option " + a);
      else cells.push_back(a);
    } catch (const wcl::Error& e) {
      std::cerr << "extract: " << e.what() << "\n";
      return 2;
    }
  }
  if (mag.empty() || script.empty() || work.empty() || cells.empty()) {
    std::cerr << "usage: extract --mag DIR --script checks/extract.tcl --work DIR CELL...\n";
    return 2;
  }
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
