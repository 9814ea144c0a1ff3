#include "char/ngspice_setup.hpp"

#include <cstdlib>
#include <filesystem>
#include <map>
#include <mutex>
#include <sstream>

#include "core/error.hpp"
#include "core/process.hpp"

namespace wcl::charz {

std::string pdk_root(const std::string& who) {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw Error("PDK_ROOT is not set; " + who + " needs the sky130A models");
  return r;
}

void write_spiceinit(const std::string& dir) {
  const std::string kit = pdk_root("ngspice") + "/sky130A/libs.tech/combined/spinit";
  const std::string settings = read_file(kit);
  if (settings.empty()) throw Error("cannot read the kit's ngspice settings " + kit);
  write_file_atomic((std::filesystem::path(dir) / ".spiceinit").string(),
                    settings + "\n* waveclock-cell-labs: one thread per session\nset num_threads=1\n");
}

std::string model_section(const std::string& corner, const std::string& who) {
  static std::mutex m;
  static std::map<std::string, std::string> done;
  const std::lock_guard<std::mutex> lock(m);
  if (auto it = done.find(corner); it != done.end()) return it->second;
  const std::string dir = pdk_root(who) + "/sky130A/libs.tech/combined";
  const std::string lib = dir + "/sky130.lib.spice";
  const std::string text = read_file(lib);
  if (text.empty()) throw Error(who + ": cannot read the kit's model library " + lib);
  std::istringstream in(text);
  std::ostringstream out;
  out << "* models: " << lib << " section " << corner << ", its includes made absolute\n";
  std::string line;
  bool inside = false, found = false;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!inside) {
      if (line == ".lib " + corner) inside = found = true;
      continue;
    }
    if (line.rfind(".endl", 0) == 0) break;
    if (line.rfind(".lib ", 0) == 0)
      throw Error(who + ": section " + corner + " of " + lib + " nests a .lib; its body cannot be inlined");
    if (line.rfind(".include ", 0) == 0) {
      std::string path = line.substr(9);
      if (path.size() > 1 && path.front() == '"' && path.back() == '"') path = path.substr(1, path.size() - 2);
      if (path.front() != '/') path = dir + "/" + path;
      out << ".include " << path << "\n";
    } else {
      out << line << "\n";
    }
  }
  if (!found) throw Error(who + ": " + lib + " has no section '" + corner + "'");
  return done[corner] = out.str();
}

}  // namespace wcl::charz
