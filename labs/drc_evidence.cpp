#include "labs/drc_evidence.hpp"

#include <cmath>
#include <map>
#include <regex>
#include <sstream>

namespace wcl::labs {
namespace {

constexpr int kMagicUnitNm = 5;  // Magic's internal unit with magscale 1 2

// The text between <tag> and </tag> at or after pos, advancing pos; empty when absent.
std::string element(const std::string& xml, const std::string& tag, size_t from, size_t to) {
  const size_t a = xml.find("<" + tag + ">", from);
  if (a == std::string::npos || a >= to) return "";
  const size_t b = xml.find("</" + tag + ">", a);
  return b == std::string::npos ? "" : xml.substr(a + tag.size() + 2, b - a - tag.size() - 2);
}

// Every "x,y" pair of a KLayout value ("polygon: (2,1.5;2,1.55;...)") with x moved by -dx nm.
std::string shift_pairs(const std::string& value, Coord dx) {
  static const std::regex pair(R"((-?[0-9]+(?:\.[0-9]+)?),(-?[0-9]+(?:\.[0-9]+)?))");
  std::string out;
  auto it = std::sregex_iterator(value.begin(), value.end(), pair);
  size_t last = 0;
  for (; it != std::sregex_iterator(); ++it) {
    const std::smatch& m = *it;
    const Coord x = Coord(std::lround(std::stod(m[1]) * 1000)) - dx;
    const Coord y = Coord(std::lround(std::stod(m[2]) * 1000));
    out += value.substr(last, m.position(0) - last) + um(x) + "," + um(y);
    last = m.position(0) + m.length(0);
  }
  return out + value.substr(last);
}

// A long polygon cut at a point boundary, so no number is ever cut short.
std::string shorten(const std::string& v) {
  constexpr size_t kMax = 120;
  if (v.size() <= kMax) return v;
  const size_t cut = v.rfind(';', kMax);
  return cut == std::string::npos ? v : v.substr(0, cut) + ";...)";
}

}  // namespace

std::string um(Coord nm) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", nm / 1000.0);
  std::string s = b;
  while (s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s == "-0" ? "0" : s;
}

std::string magic_drc_evidence(const std::string& out, Coord dx) {
  static const std::regex why(R"(^\s*WHY (.*) \(([0-9]+)\) first at (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+).*$)");
  std::istringstream in(out);
  std::string total, rules;
  int shown = 0;
  for (std::string line; std::getline(in, line);) {
    std::smatch m;
    if (line.rfind("MAGIC_DRC ", 0) == 0) {
      std::istringstream t(line);
      std::string tag, cell, n;
      t >> tag >> cell >> n;
      total = n + " errors";
    } else if (std::regex_match(line, m, why) && shown++ < 3) {
      auto c = [&](int i) { return Coord(std::stol(m[i]) * kMagicUnitNm); };
      rules += "; " + m[1].str() + " (" + m[2].str() + "): first at (" + um(c(3) - dx) + ", " + um(c(4)) + ")-(" +
               um(c(5) - dx) + ", " + um(c(6)) + ") um";
    }
  }
  return total + rules + (rules.empty() ? "" : " (candidate's coordinates)");
}

std::string klayout_drc_evidence(const std::string& xml, const std::string& ctx_cell, const std::string& cell, Coord dx) {
  struct Rule {
    int n = 0;
    std::string first;
  };
  std::map<std::string, Rule> rules;
  int total = 0;
  for (size_t a = xml.find("<item>"); a != std::string::npos; a = xml.find("<item>", a + 1)) {
    const size_t b = xml.find("</item>", a);
    std::string rule = element(xml, "category", a, b);
    if (rule.size() >= 2 && rule.front() == '\'') rule = rule.substr(1, rule.size() - 2);
    const std::string in = element(xml, "cell", a, b), value = element(xml, "value", a, b);
    Rule& r = rules[rule];
    ++total;
    if (r.n++) continue;
    r.first = shorten(in == ctx_cell ? shift_pairs(value, dx) : value);
    if (in != ctx_cell && in != cell) r.first += " in " + in + "'s own coordinates";
  }
  std::string s = std::to_string(total) + " errors";
  for (const auto& [rule, r] : rules) s += "; " + rule + " (" + std::to_string(r.n) + "): first at " + r.first + " um";
  return s + (total ? " (candidate's coordinates)" : "");
}

}  // namespace wcl::labs
