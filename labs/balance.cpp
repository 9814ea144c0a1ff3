#include "labs/balance.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.hpp"
#include "labs/netlist_caps.hpp"
#include "tech/junction.hpp"

namespace wcl::labs {
namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = char(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

struct Fet {
  std::string d, g, s;
  bool p = false;
};
struct Cap {
  std::string a, b;
  double ff = 0;
};

// The subckt's devices and capacitors on base nets (continuation lines joined).
void read_subckt(const std::string& text, const std::string& subckt, std::vector<Fet>* fets, std::vector<Cap>* caps) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l[0] == '+' && !lines.empty()) lines.back() += " " + l.substr(1);
    else lines.push_back(l);
  }
  bool inside = false, found = false;
  for (const std::string& l : lines) {
    std::istringstream w(l);
    std::vector<std::string> f;
    for (std::string t; w >> t;) f.push_back(t);
    if (f.empty()) continue;
    const std::string k = lower(f[0]);
    if (k == ".subckt") inside = found = f.size() > 1 && lower(f[1]) == lower(subckt);
    else if (k == ".ends") inside = false;
    if (!inside || k[0] == '.' || k[0] == '*') continue;
    if (k[0] == 'x' || k[0] == 'm') {
      std::string model;
      for (const std::string& t : f) if (t.find("fet") != std::string::npos && t.find('=') == std::string::npos) model = t;
      if (f.size() < 6 || model.empty()) throw Error("extracted netlist: unreadable device line '" + l + "'");
      const bool p = model.find("pfet") != std::string::npos;
      fets->push_back({base_net(f[1]), base_net(f[2]), base_net(f[3]), p});
      // Drain and source diffusion as capacitors to the body. Magic writes w, ad, pd in um (its
      // netlists carry .option scale=1e-6); a netlist in metres has w below 1e-3.
      std::map<std::string, double> geo;
      for (const std::string& t : f) {
        const size_t eq = t.find('=');
        if (eq != std::string::npos) geo[lower(t.substr(0, eq))] = spice_value(t.substr(eq + 1));
      }
      const double um = geo.count("w") && geo["w"] < 1e-3 ? 1e6 : 1;  // to um
      auto get = [&](const char* k) { return geo.count(k) ? geo[k] : 0.0; };
      const std::string body = base_net(f[4]);
      for (const auto& [net, a, pm] : {std::tuple{base_net(f[1]), "ad", "pd"}, std::tuple{base_net(f[3]), "as", "ps"}}) {
        const double c = junction::ff(p, get(a) * um * um, get(pm) * um);
        if (c > 0) caps->push_back({net, body, c});
      }
    } else if (k[0] == 'c') {
      if (f.size() < 4) throw Error("extracted netlist: unreadable capacitor line '" + l + "'");
      caps->push_back({base_net(f[1]), base_net(f[2]), spice_value(f[3]) * 1e15});
    }
  }
  if (!found) throw Error("extracted netlist: no subckt " + subckt);
}

std::string fmt(double v, const char* f = "%.3f") {
  char b[32];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

}  // namespace

std::string base_net(const std::string& node) {
  const size_t dot = node.rfind('.');
  if (dot == std::string::npos || dot + 2 > node.size()) return node;
  const char kind = node[dot + 1];
  if (kind != 't' && kind != 'n') return node;
  for (size_t i = dot + 2; i < node.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(node[i]))) return node;
  return node.substr(0, dot);
}

Balance balance_from_netlist(const std::string& text, const std::string& subckt, const LabSpec& spec) {
  std::vector<Fet> fets;
  std::vector<Cap> caps;
  read_subckt(text, subckt, &fets, &caps);
  std::set<std::string> supplies, powers, rails;
  for (const PinSpec& p : spec.pins)
    if (p.use == "power" || p.use == "ground") supplies.insert(p.name);
  for (const PinSpec& p : spec.pins)
    if (p.use == "power") powers.insert(p.name);
  for (const RailPair& o : spec.outputs) rails.insert(o.t), rails.insert(o.f);

  Balance b;
  for (const RailPair& p : spec.inputs) b.inputs.push_back(p.t);
  for (const auto& row : spec.truth) {
    BalanceRow r;
    // Evaluate: the inputs' rails and the discharge inputs settled, the clock rising.
    std::set<std::string> high = {spec.power_clock}, low;
    for (const RailPair& p : spec.inputs) {
      const int v = row.at(p.t);
      r.inputs.push_back(v);
      high.insert(v ? p.t : p.f);
      low.insert(v ? p.f : p.t);
    }
    for (const std::string& d : spec.extra_inputs) low.insert(d);
    for (const RailPair& o : spec.outputs)
      for (const std::string& rail : {o.t, o.f})
        if (!rail.empty()) (row.at(rail) ? high : low).insert(rail);  // empty: a single-rail output
    auto on = [&](const Fet& f) { return f.p ? low.count(f.g) > 0 : high.count(f.g) > 0; };
    // Every node the clock reaches through conducting devices, never through a supply.
    std::set<std::string> charged = {spec.power_clock};
    for (bool grew = true; grew;) {
      grew = false;
      for (const Fet& f : fets) {
        if (!on(f)) continue;
        for (const auto& [x, y] : {std::pair{f.d, f.s}, std::pair{f.s, f.d}})
          if (charged.count(x) && !charged.count(y) && !supplies.count(y)) charged.insert(y), grew = true;
      }
    }
    for (const std::string& n : charged) {
      if (n == spec.power_clock) continue;
      (rails.count(n) ? r.rising : r.internal).push_back(n);
    }
    // Rails and inputs by their role in this state, so that mirror states compare like with like.
    auto role = [&](const std::string& n) -> std::string {
      if (rails.count(n)) return charged.count(n) ? "rising rail" : "low rail";
      for (const RailPair& p : spec.inputs)
        if (n == p.t || n == p.f) return high.count(n) ? "high input" : "low input";
      return n;
    };
    for (const Cap& c : caps) {
      const bool ca = charged.count(c.a) > 0, cb = charged.count(c.b) > 0;
      if (ca == cb) continue;
      const std::string& in = ca ? c.a : c.b;
      const std::string& out = ca ? c.b : c.a;
      r.cap_ff += c.ff;
      const bool refilled = role(out) == "high input";
      if (refilled) r.refill_ff += c.ff;
      if (powers.count(out)) r.supply_ff += c.ff;
      r.weighted_ff += refilled ? c.ff : kRechargedWeight * c.ff;
      const std::string key = role(in) + "~" + role(out);
      r.by_role[key] += c.ff;
      r.names[key].insert(in + "~" + out);
    }
    b.rows.push_back(r);
  }
  if (b.rows.empty()) return b;
  auto spread = [&](double BalanceRow::*f) {
    const auto [lo, hi] = std::minmax_element(b.rows.begin(), b.rows.end(),
                                              [&](const BalanceRow& x, const BalanceRow& y) { return x.*f < y.*f; });
    return std::pair{&*lo, &*hi};
  };
  {
    const auto [lo, hi] = spread(&BalanceRow::cap_ff);
    b.spread_ff = hi->cap_ff - lo->cap_ff;
    b.spread_pct = hi->cap_ff > 0 ? 100 * b.spread_ff / hi->cap_ff : 0;
  }
  {
    const auto [lo, hi] = spread(&BalanceRow::supply_ff);
    b.supply_spread_ff = hi->supply_ff - lo->supply_ff;
  }
  const auto [lo, hi] = spread(&BalanceRow::weighted_ff);
  b.weighted_spread_ff = hi->weighted_ff - lo->weighted_ff;
  // The roles whose weighted capacitance differs most between the dearest and the cheapest state.
  auto weight = [](const std::string& key) {
    return key.size() > 11 && key.compare(key.size() - 11, 11, "~high input") == 0 ? 1.0 : kRechargedWeight;
  };
  std::map<std::string, double> diff = hi->by_role;
  for (const auto& [k, v] : lo->by_role) diff[k] -= v;
  std::vector<std::pair<std::string, double>> d(diff.begin(), diff.end());
  std::sort(d.begin(), d.end(), [&](const auto& x, const auto& y) {
    return std::fabs(x.second) * weight(x.first) > std::fabs(y.second) * weight(y.first);
  });
  auto names = [](const BalanceRow& r, const std::string& k) {
    std::string out;
    const auto it = r.names.find(k);
    if (it == r.names.end()) return std::string("none");
    for (const std::string& n : it->second) out += (out.empty() ? "" : ", ") + n;
    return out;
  };
  auto value = [](const BalanceRow& r, const std::string& k) {
    const auto it = r.by_role.find(k);
    return it == r.by_role.end() ? 0.0 : it->second;
  };
  for (size_t i = 0; i < d.size() && i < 4 && std::fabs(d[i].second) >= 0.0005; ++i) {
    const std::string& k = d[i].first;
    b.difference.push_back(k + " " + (d[i].second > 0 ? "+" : "") + fmt(d[i].second) + " fF (" + names(*hi, k) + " " +
                           fmt(value(*hi, k)) + " against " + names(*lo, k) + " " + fmt(value(*lo, k)) + ")");
  }
  return b;
}

std::string balance_markdown(const Balance& b) {
  std::ostringstream t;
  t << "\n## Balance from the extracted netlist (informative)\n\n"
    << "Capacitance the power-clock charges in each input state (the cut around the nodes it reaches; wiring, and "
       "drain/source diffusion at zero-bias junction values). A high "
       "input across the cut falls in hold and the clock refills that coupling at full swing, about C V^2; the "
       "rest is charged and recovered with the rail and costs about " << fmt(kRechargedWeight, "%.3g")
    << " of that at 10 MHz. \"weighted\" counts them so; its spread times " << fmt(kRefillFjPerFf, "%.1f")
    << " fJ/fF estimates the energy spread at 1.8 V. Couplings to the 1.8 V supplies also move energy between "
       "consecutive cycles (the bench counts supply charge per cycle): keep their spread near 0. The NED bound, "
       "not this table, decides.\n\n|";
  for (const std::string& in : b.inputs) t << " " << in << " |";
  t << " rising | internal nodes charged | C (fF) | refilled in hold (fF) | to 1.8 V supplies (fF) | weighted (fF) |\n|";
  for (size_t i = 0; i < b.inputs.size() + 6; ++i) t << "---|";
  t << "\n";
  for (const BalanceRow& r : b.rows) {
    t << "|";
    for (int v : r.inputs) t << " " << v << " |";
    std::string rising, internal;
    for (const std::string& s : r.rising) rising += (rising.empty() ? "" : ", ") + s;
    for (const std::string& s : r.internal) internal += (internal.empty() ? "" : ", ") + s;
    t << " " << rising << " | " << (internal.empty() ? "-" : internal) << " | " << fmt(r.cap_ff) << " | "
      << fmt(r.refill_ff) << " | " << fmt(r.supply_ff) << " | " << fmt(r.weighted_ff) << " |\n";
  }
  t << "\nSpread: " << fmt(b.spread_ff) << " fF, " << fmt(b.spread_pct, "%.2f") << " % of the dearest state; weighted "
    << fmt(b.weighted_spread_ff, "%.4f") << " fF (about " << fmt(kRefillFjPerFf * b.weighted_spread_ff, "%.3f")
    << " fJ between states); to the 1.8 V supplies " << fmt(b.supply_spread_ff, "%.4f") << " fF.";
  if (!b.difference.empty()) {
    t << " Between the dearest and the cheapest state by weight (charged net ~ other net):";
    for (const std::string& s : b.difference) t << " " << s << ";";
  }
  t << "\n";
  return t.str();
}

}  // namespace wcl::labs
