#include "core/lef_writer.hpp"

#include <map>
#include <set>
#include <sstream>

#include "core/connect.hpp"
#include "core/error.hpp"

namespace wcl {
namespace {

// The tech LEF's names for our routing layers.
const std::map<Layer, const char*> kLefLayer = {{Layer::Li1Drawing, "li1"}, {Layer::Met1Drawing, "met1"}};

// The cut between them, written in PORT and OBS but never carrying a pin label.
const char* lef_layer(Layer l) { return l == Layer::MconDrawing ? "mcon" : kLefLayer.at(l); }

std::string rect(const Box& b) {
  return "RECT " + um(b.x0) + " " + um(b.y0) + " " + um(b.x1) + " " + um(b.y1) + " ;";
}

}  // namespace

std::string lef_macro_text(const LefMacro& m) {
  const Cell& c = *m.cell;
  if (c.boundary().empty()) throw Error("cell " + c.name() + ": a LEF macro needs a boundary");
  std::ostringstream o;
  o << "MACRO " << c.name() << "\n  CLASS " << m.macro_class << " ;\n  FOREIGN " << c.name() << " ;\n"
    << "  ORIGIN " << um(-c.boundary().x0) << " " << um(-c.boundary().y0) << " ;\n  SIZE "
    << um(c.boundary().width()) << " BY " << um(c.boundary().height()) << " ;\n  SYMMETRY X Y ;\n  SITE " << m.site
    << " ;\n";
  std::map<Layer, Region> used;  // shapes that went into pins
  std::vector<std::string> order;
  std::map<std::string, std::vector<const Label*>> by_pin;
  for (const Label& l : c.labels()) {
    if (!l.is_port() || !kLefLayer.count(l.layer)) continue;
    if (!by_pin.count(l.text)) order.push_back(l.text);
    by_pin[l.text].push_back(&l);
  }
  for (const std::string& name : order) {
    const Label& first = *by_pin[name].front();
    o << "  PIN " << name << "\n    DIRECTION " << dir_name(first.dir) << " ;\n    USE " << use_name(first.use)
      << " ;\n    PORT\n";
    std::map<Layer, Region> port;
    for (const Label* l : by_pin[name]) {
      const Region piece = pieces_under(c.shapes(l->layer), Region(l->box));
      if (piece.empty()) throw Error("cell " + c.name() + ": pin " + name + " label lies on no " + kLefLayer.at(l->layer) + " shape");
      port[l->layer].add(piece);
    }
    const NetShapes net = net_through_mcon(c.shapes(Layer::Li1Drawing), c.shapes(Layer::MconDrawing),
                                           c.shapes(Layer::Met1Drawing),
                                           {port[Layer::Li1Drawing], port[Layer::Met1Drawing]});
    // An output's met1 column is the same net as its li1 label: part of the pin, not an obstruction.
    port[Layer::Li1Drawing] = net.li1;
    port[Layer::Met1Drawing] = net.met1;
    // Its cuts too: a router that sees only li1 and met1 drops its own mcon a few nm off ours.
    port[Layer::MconDrawing] = pieces_under(c.shapes(Layer::MconDrawing), net.li1 | net.met1);
    for (const auto& [layer, r] : port) {
      if (r.empty()) continue;
      o << "      LAYER " << lef_layer(layer) << " ;\n";
      for (const Box& b : r.boxes()) o << "        " << rect(b) << "\n";
      used[layer].add(r);
    }
    o << "    END\n  END " << name << "\n";
  }
  std::ostringstream obs;
  for (const auto& [layer, lef_name] : kLefLayer) {
    const Region rest = c.shapes(layer) - used[layer];
    if (rest.empty()) continue;
    obs << "    LAYER " << lef_name << " ;\n";
    for (const Box& b : rest.boxes()) obs << "      " << rect(b) << "\n";
  }
  if (const Region cuts = c.shapes(Layer::MconDrawing) - used[Layer::MconDrawing]; !cuts.empty()) {
    obs << "    LAYER mcon ;\n";
    for (const Box& b : cuts.boxes()) obs << "      " << rect(b) << "\n";
  }
  if (!obs.str().empty()) o << "  OBS\n" << obs.str() << "  END\n";
  o << "END " << c.name() << "\n";
  return o.str();
}

std::string lef_file_text(const std::vector<LefMacro>& macros, const LefSite& site) {
  std::ostringstream o;
  o << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  if (!site.name.empty())
    o << "SITE " << site.name << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(site.width) << " BY "
      << um(site.height) << " ;\nEND " << site.name << "\n\n";
  for (const LefMacro& m : macros) o << lef_macro_text(m) << "\n";
  o << "END LIBRARY\n";
  return o.str();
}

}  // namespace wcl
