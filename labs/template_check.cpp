#include "labs/template_check.hpp"

#include <set>
#include <sstream>

#include "core/process.hpp"
#include "tech/pin_access.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::labs {
namespace {

// Magic types a candidate may hold. scnmos/scpmos are the kit's nfet_01v8/pfet_01v8 inside
// the standard-cell marker; every other device type is refused.
const std::set<std::string> kAllowed = {
    "nwell", "pwell", "scnmos", "scpmos", "ndiff", "pdiff", "psubdiff", "nsubdiff", "ndiffc",
    "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1",
    "via1", "metal2", "comment"};
// Types that carry li1 (contacts include their li1 landing).
const std::set<std::string> kLi = {"locali", "viali", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont"};

Region li1_of(const MagCell& m) {
  Region li;
  for (const auto& [type, r] : m.types)
    if (kLi.count(type)) li.add(r);
  return li;
}

bool holds_track_mcon(const Box& b, Coord track_y_only = -1) {
  for (int kx = 0; tmpl::track_x(kx) <= b.x1; ++kx)
    for (int ky = 0; ky < tmpl::kTracksPerRow; ++ky) {
      if (track_y_only >= 0 && tmpl::track_y(ky) != track_y_only) continue;
      if (b.contains(Box::from_center(tmpl::track_x(kx), tmpl::track_y(ky), rule::kMconSize, rule::kMconSize)))
        return true;
    }
  return false;
}

}  // namespace

int width_sites(const MagCell& m) { return m.bbox().width() / tmpl::kSiteWidth; }

Verdict check_template(const MagCell& m, const LabSpec& s) {
  std::vector<std::string> bad;
  const Box bb = m.bbox();
  if (bb.x0 != 0 || bb.y0 != 0) bad.push_back("origin at " + um(bb.x0) + "," + um(bb.y0) + " um, not 0,0");
  if (bb.height() != tmpl::kRowHeight) bad.push_back("height " + um(bb.height()) + " um, not " + um(tmpl::kRowHeight));
  if (bb.width() <= 0 || bb.width() % tmpl::kSiteWidth)
    bad.push_back("width " + um(bb.width()) + " um is not a whole number of " + um(tmpl::kSiteWidth) + " um sites");
  if (!m.uses.empty()) bad.push_back("not flat: uses " + m.uses.front());
  for (const auto& [type, r] : m.types)
    if (!kAllowed.count(type) && !r.empty()) bad.push_back("type '" + type + "' is not allowed (unknown device or layer)");
  if (!m.types.count("scnmos") && !m.types.count("scpmos")) bad.push_back("no standard-cell transistors (no 81/4 marker)");

  const Region li = li1_of(m);
  std::set<std::string> seen;
  for (const MagLabel& l : m.labels) {
    if (!l.port_index) continue;
    seen.insert(l.text);
  }
  std::set<std::string> wanted;
  for (const PinSpec& p : s.pins) {
    wanted.insert(p.name);
    if (!seen.count(p.name)) bad.push_back("pin " + p.name + " is missing");
  }
  for (const std::string& p : seen)
    if (!wanted.count(p)) bad.push_back("pin " + p + " is not in the spec");
  int signal_pins = 0;
  for (const PinSpec& p : s.pins) {
    if (p.use == "power" || p.use == "ground") continue;
    bool ok = false;
    for (const MagLabel& l : m.labels) {
      if (!l.port_index || l.text != p.name || l.type != "locali") continue;
      const bool on_li = (Region(l.box) - li).empty();
      const bool tracked = p.name == s.power_clock
                               ? holds_track_mcon(l.box, tmpl::track_y(tmpl::kPowerClockTrack))
                               : holds_track_mcon(l.box);
      ok = ok || (on_li && tracked);
    }
    if (!ok)
      bad.push_back("pin " + p.name + (p.name == s.power_clock ? " has no li1 shape holding an mcon on track " +
                                                                     std::to_string(tmpl::kPowerClockTrack)
                                                               : " has no li1 shape holding an mcon on a track intersection"));
    ++signal_pins;
  }
  std::ostringstream ev;
  ev << um(bb.width()) << " x " << um(bb.height()) << " um (" << width_sites(m) << " sites), " << seen.size()
     << " pins (" << signal_pins << " on li1 tracks checked)";
  if (bad.empty()) return {"template", true, ev.str()};
  std::string why;
  for (const std::string& b : bad) why += (why.empty() ? "" : "; ") + b;
  return {"template", false, why + " [" + ev.str() + "]"};
}

Verdict check_pin_access(const MagCell& m, const LabSpec& s) {
  // Magic's contact types stand for the layers on both sides of the cut.
  const auto types = [&](std::initializer_list<const char*> names) {
    Region r;
    for (const char* n : names)
      if (const auto it = m.types.find(n); it != m.types.end()) r.add(it->second);
    return r;
  };
  const tmpl::PinLayers layers{li1_of(m), types({"viali"}), types({"metal1", "viali", "via1"})};
  std::vector<std::string> sealed;
  int n = 0;
  for (const PinSpec& p : s.pins) {
    if (p.use == "power" || p.use == "ground") continue;
    bool ok = false;
    for (const MagLabel& l : m.labels)
      if (l.port_index && l.text == p.name && l.type == "locali") ok = ok || tmpl::takes_via_anywhere(layers, l.box);
    if (!ok) sealed.push_back(p.name);
    ++n;
  }
  if (sealed.empty()) return {"pin access", true, "all " + std::to_string(n) + " signal and clock pins take a li1-to-met1 via"};
  std::string names;
  for (const std::string& p : sealed) names += (names.empty() ? "" : ", ") + p;
  return {"pin access", false, "no li1-to-met1 via fits on pin " + names +
                                   " (every position is within 0.14 um of another net's met1): a router stops with DRT-0073"};
}

Verdict check_devices(const std::string& netlist_path) {
  const std::string text = read_file(netlist_path);
  if (text.empty()) return not_run("devices", "no extracted netlist at " + netlist_path);
  std::istringstream in(text);
  int n = 0;
  std::vector<std::string> bad;
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || (line[0] != 'X' && line[0] != 'x' && line[0] != 'M' && line[0] != 'm')) continue;
    std::istringstream t(line);
    std::vector<std::string> w;
    for (std::string s; t >> s;) w.push_back(s);
    std::string model;
    double wv = -1, lv = -1;
    for (const std::string& s : w) {
      if (s.rfind("sky130_", 0) == 0) model = s;
      if (s.rfind("w=", 0) == 0) wv = std::stod(s.substr(2));
      if (s.rfind("l=", 0) == 0) lv = std::stod(s.substr(2));
    }
    if (model.empty()) continue;  // a subcircuit instance, not a device
    ++n;
    const std::string dev = w[0] + " (" + model + ")";
    if (model != "sky130_fd_pr__nfet_01v8" && model != "sky130_fd_pr__pfet_01v8")
      bad.push_back(dev + " is not nfet_01v8 or pfet_01v8");
    if (wv < rule::kNfetMinW / 1000.0 - 1e-9) bad.push_back(dev + " W " + std::to_string(wv) + " um below 0.42");
    if (lv < rule::kFetMinL / 1000.0 - 1e-9) bad.push_back(dev + " L " + std::to_string(lv) + " um below 0.15");
  }
  if (n == 0) return {"devices", false, "no devices in " + netlist_path};
  if (bad.empty()) return {"devices", true, std::to_string(n) + " devices, all nfet_01v8/pfet_01v8 at or above 0.42/0.15 um"};
  std::string why;
  for (const std::string& b : bad) why += (why.empty() ? "" : "; ") + b;
  return {"devices", false, why};
}

}  // namespace wcl::labs
