#include "labs/netlist_caps.hpp"

#include <cctype>
#include <sstream>

#include "core/error.hpp"
#include "core/process.hpp"

namespace wcl::labs {
namespace {

// With resistance extracted, a net is split into sub-nodes OUT.t0, OUT.n1 ...
bool on_node(const std::string& n, const std::string& node) {
  return n == node || (n.size() > node.size() && n.compare(0, node.size(), node) == 0 && n[node.size()] == '.');
}

}  // namespace

double spice_value(const std::string& text) {
  std::string v = text;
  for (auto& ch : v) ch = char(std::tolower(static_cast<unsigned char>(ch)));
  size_t used = 0;
  const double x = std::stod(v, &used);
  const std::string suf = v.substr(used);
  if (suf.rfind("meg", 0) == 0) return x * 1e6;
  switch (suf.empty() ? ' ' : suf[0]) {
    case 'a': return x * 1e-18;
    case 'f': return x * 1e-15;
    case 'p': return x * 1e-12;
    case 'n': return x * 1e-9;
    case 'u': return x * 1e-6;
    case 'm': return x * 1e-3;
    default: return x;
  }
}

double node_capacitance_ff(const std::string& netlist_path, const std::string& node) {
  std::istringstream in(read_file(netlist_path));
  double sum = 0;
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || (line[0] != 'C' && line[0] != 'c')) continue;
    std::istringstream t(line);
    std::string name, a, b, v;
    if (!(t >> name >> a >> b >> v)) throw Error(netlist_path + ": unreadable capacitor line '" + line + "'");
    if (on_node(a, node) != on_node(b, node)) sum += spice_value(v);  // not within the net
  }
  return sum * 1e15;
}

}  // namespace wcl::labs
