#include "char/extract.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "char/subckt_ports.hpp"
#include "core/error.hpp"
#include "core/process.hpp"

namespace fs = std::filesystem;

namespace wcl::charz {

// Magic writes a netlist's elements in an order that changes from run to run, and ngspice's
// step control turns a different order into differences of ~1e-4 in a transition. The copy
// the benches read has the subckt's elements sorted by their text after the name (the two nodes
// of a C or R in order), renamed in that order, so the same layout always gives the same file
// and the same numbers.
std::string canonical_netlist(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line[0] == '+' && !lines.empty()) lines.back() += " " + line.substr(1);
    else lines.push_back(line);
  }
  std::ostringstream out;
  std::vector<std::pair<std::string, char>> body;  // (text after the name, element letter)
  bool inside = false;
  auto flush = [&] {
    std::sort(body.begin(), body.end(), [](const auto& a, const auto& b) {
      return a.second != b.second ? a.second < b.second : a.first < b.first;
    });
    std::map<char, int> count;
    for (const auto& [rest, letter] : body) out << letter << count[letter]++ << rest << "\n";
    body.clear();
  };
  for (const std::string& line : lines) {
    const std::string l = lower(line);
    if (l.rfind(".subckt", 0) == 0) inside = true;
    if (l.rfind(".ends", 0) == 0) flush(), inside = false;
    const bool element = inside && !line.empty() && std::isalpha(static_cast<unsigned char>(line[0]));
    if (element) {
      const char letter = char(std::toupper(static_cast<unsigned char>(line[0])));
      std::istringstream w(line);
      std::vector<std::string> f;
      for (std::string t; w >> t;) f.push_back(t);
      // A capacitor or resistor is the same either way round: its two nodes in order.
      if ((letter == 'C' || letter == 'R') && f.size() >= 3 && f[2] < f[1]) std::swap(f[1], f[2]);
      std::string rest;
      for (size_t i = 1; i < f.size(); ++i) rest += " " + f[i];
      body.emplace_back(rest, letter);
    } else {
      out << line << "\n";
    }
  }
  flush();
  return out.str();
}


std::string extract_netlist(const std::string& cell, const std::string& magdir, const std::string& script,
                            const std::string& work, std::string* mode, const std::string& gds) {
  const std::string workdir = fs::absolute(work).string();  // the logs are opened from inside it
  fs::create_directories(workdir);
  // checks/magic_sealed.sh beside the script: a fixed run folder, environment and addresses,
  // so the netlist depends only on the layout and the kit (not on the checkout's path).
  const std::string sealed = (fs::path(script).parent_path() / "magic_sealed.sh").string();
  for (const std::string m : {"rcx", "pex"}) {
    std::string cmd = "bash " + shell_quote(sealed) + " -m " + shell_quote(fs::absolute(magdir).string());
    if (!gds.empty()) cmd += " -g " + shell_quote(fs::absolute(gds).string());
    cmd += " " + shell_quote(script) + " " + shell_quote(workdir) + " " +
           shell_quote(workdir + "/extract_" + cell + "_" + m + ".log") + " WCL_CELL=" + shell_quote(cell) + " WCL_MODE=" + m;
    const std::string netlist = workdir + "/" + cell + "_" + m + ".spice";
    fs::remove(netlist);  // a netlist left by an earlier run must not stand in for this one
    // A mode whose Magic run failed gives no netlist here: R+C falls back to C only (said so by
    // the mode), C only to the error below.
    const int magic_rc = run_logged(cmd, workdir, workdir + "/extract_" + cell + "_" + m + ".sealed.log");
    // An error line in Magic's log (checks/extract_errors.sh says which) means a net was left
    // out of the netlist it still wrote: fail here rather than simulate it, or fall back to C
    // only and hide it.
    const std::string log = workdir + "/extract_" + cell + "_" + m + ".log";
    const std::string errors = workdir + "/extract_" + cell + "_" + m + ".errors.txt";
    const std::string reader = (fs::path(script).parent_path() / "extract_errors.sh").string();
    if (fs::exists(log) && run_logged("bash " + shell_quote(reader) + " " + shell_quote(log), workdir, errors) == 1) {
      std::istringstream in(read_file(errors));
      std::string why;
      for (std::string line; std::getline(in, line);)
        if (const size_t at = line.find_first_not_of(' '); at != std::string::npos)
          why += (why.empty() ? "" : why.back() == ':' ? " " : "; ") + line.substr(at);
      throw Error("cell " + cell + ", " + (m == "rcx" ? "R+C" : "C only") + " extraction: " + why + " (log " + log + ")");
    }
    const std::string text = read_file(netlist);
    if (magic_rc == 0 && lower(text).find(".subckt " + lower(cell)) != std::string::npos) {
      *mode = m;
      const std::string sorted = workdir + "/" + cell + "_" + m + "_sorted.spice";
      write_file_atomic(sorted, canonical_netlist(text));
      return sorted;
    }
  }
  throw Error("cell " + cell + ": Magic extraction gave no subckt (logs in " + workdir + ")");
}

}  // namespace wcl::charz
