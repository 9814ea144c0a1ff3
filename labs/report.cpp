// The grade report in two forms: Markdown for people, JSON for machines.
#include <filesystem>
#include <iomanip>
#include <sstream>

#include "labs/grader.hpp"

namespace wcl::labs {
namespace {

std::string json_string(const std::string& s) {
  std::ostringstream o;
  o << '"';
  for (unsigned char c : s) {
    if (c == '"' || c == '\\') o << '\\' << c;
    else if (c == '\n') o << "\\n";
    else if (c < 0x20) o << "\\u" << std::hex << std::setw(4) << std::setfill('0') << int(c) << std::dec;
    else o << c;
  }
  o << '"';
  return o.str();
}

std::string num(double v, int digits = 4) {
  std::ostringstream o;
  o << std::setprecision(digits) << v;
  return o.str();
}

// Evidence longer than this, or on several lines, is cut in the table and given in full below it.
constexpr size_t kCellMax = 300;

bool long_text(const std::string& s) { return s.size() > kCellMax || s.find('\n') != std::string::npos; }

// One table cell: on one line, '|' escaped so tool output cannot open a new column.
std::string table_cell(const std::string& s) {
  std::string out;
  for (char c : s.substr(0, kCellMax)) {
    if (c == '|') out += "\\|";
    else if (c == '\n' || c == '\r') out += ' ';
    else out += c;
  }
  return out;
}

// A fence longer than any run of backticks in the text, so the text cannot close it.
std::string fenced(const std::string& text) {
  size_t run = 0, longest = 0;
  for (char c : text) longest = std::max(longest, run = c == '`' ? run + 1 : 0);
  const std::string fence(std::max<size_t>(3, longest + 1), '`');
  return fence + "text\n" + text + (text.empty() || text.back() != '\n' ? "\n" : "") + fence + "\n";
}

// The run folder as a reader finds it: relative to the repository when it lies inside.
std::string shown_dir(const std::string& dir, const std::string& repo) {
  namespace fs = std::filesystem;
  const fs::path rel = fs::absolute(dir).lexically_relative(fs::absolute(repo));
  return rel.empty() || *rel.begin() == ".." ? fs::path(dir).filename().string() : rel.string();
}

}  // namespace

std::string report_markdown(const GradeReport& r) {
  std::ostringstream o;
  int failed = 0;
  for (const Verdict& v : r.checks) failed += !v.pass;
  // The verdict comes first: it is the first thing printed and the first line of the file.
  o << "# " << (r.pass ? "PASS" : "FAIL") << ": lab " << r.lab << ", " << r.title << "\n\n"
    << (r.cell == r.spec_cell ? "Graded cell `" + r.cell + "`"
                              : "Cell `" + r.cell + "`, not graded: the spec's cell is `" + r.spec_cell + "`")
    << " (candidate `" << r.candidate << "`): "
    << (r.pass ? "every check passed" : std::to_string(failed) + " of " + std::to_string(r.checks.size()) + " checks failed or did not run")
    << ".\n\n";
  // An area score only means something for a layout that passed; 0.00 would read as the best.
  if (r.pass)
    o << "Area: " << r.width_sites << " sites against the reference's " << r.reference_sites << ", score " << std::fixed
      << std::setprecision(2) << r.area_score << std::defaultfloat << " (lower wins)\n\n";
  else
    o << "Area: no score (only a candidate that passes every check is scored)\n\n";
  o << "The candidate's file and cell must be named as the spec's cell, `" << r.spec_cell
    << ".mag`; a generator's cell is named by the grader. DRC positions are in the candidate's own coordinates, in um.\n\n";
  if (!r.picture.empty()) o << "![" << r.cell << "](" << r.picture << ")\n\n";
  else o << "(" << r.picture_note << ")\n\n";
  o << "| # | check | verdict | evidence |\n|---|---|---|---|\n";
  int i = 0;
  std::string below;
  for (const Verdict& v : r.checks) {
    ++i;
    const bool cut = long_text(v.evidence);
    o << "| " << i << " | " << v.name << " | " << (v.pass ? "pass" : (v.ran ? "FAIL" : "not run")) << " | "
      << table_cell(v.evidence) << (cut ? " ... (in full below)" : !v.detail.empty() ? " (output below)" : "") << " |\n";
    if (cut || !v.detail.empty())
      below += "\n### " + std::to_string(i) + ". " + v.name + "\n\n" + fenced(cut ? v.evidence : v.detail) +
               (cut && !v.detail.empty() ? "\n" + fenced(v.detail) : "");
  }
  o << below;
  if (r.rail_cap_ff[0] > 0)
    o << "\nExtracted capacitance of the first output pair: " << num(r.rail_cap_ff[0]) << " fF and "
      << num(r.rail_cap_ff[1]) << " fF.\n";
  if (!r.balance.rows.empty()) o << balance_markdown(r.balance);
  else if (!r.balance_error.empty()) o << "\nNo balance table: " << r.balance_error << "\n";
  for (const CornerResult& c : r.corners) {
    o << "\n## Corner " << c.corner << "\n\n";
    if (!c.error.empty()) {
      o << "Bench failed: " << c.error << "\n";
      continue;
    }
    o << "| transition | energy per cycle (fJ) |\n|---|---|\n";
    for (size_t k = 0; k < c.energies_fj.size(); ++k) o << "| " << c.transitions[k] << " | " << num(c.energies_fj[k], 6) << " |\n";
    o << "\nEmax " << num(c.stats.emax, 6) << " fJ, Emin " << num(c.stats.emin, 6) << " fJ, Eav "
      << num(c.stats.eav, 6) << " fJ; %NED " << num(c.stats.ned_pct) << " (bound " << num(c.ned_bound_pct)
      << "), %NSD " << num(c.stats.nsd_pct) << "; functional mismatches " << c.mismatches << "; ngspice "
      << num(c.seconds, 3) << " s\n";
  }
  o << "\nGraded in " << num(r.seconds, 3) << " s; work files beside this report, in `" << shown_dir(r.run_dir, r.repo)
    << "`.\n";
  return o.str();
}

std::string report_json(const GradeReport& r) {
  std::ostringstream o;
  o << "{\n  \"lab\": " << r.lab << ",\n  \"title\": " << json_string(r.title)
    << ",\n  \"candidate\": " << json_string(r.candidate) << ",\n  \"cell\": " << json_string(r.cell) << ",\n  \"spec_cell\": " << json_string(r.spec_cell)
    << ",\n  \"pass\": " << (r.pass ? "true" : "false") << ",\n  \"checks\": [";
  for (size_t i = 0; i < r.checks.size(); ++i) {
    const Verdict& v = r.checks[i];
    o << (i ? "," : "") << "\n    {\"name\": " << json_string(v.name) << ", \"pass\": " << (v.pass ? "true" : "false")
      << ", \"ran\": " << (v.ran ? "true" : "false") << ", \"evidence\": " << json_string(v.evidence)
      << ", \"detail\": " << json_string(v.detail) << "}";
  }
  o << "\n  ],\n  \"width_sites\": " << r.width_sites << ",\n  \"reference_sites\": " << r.reference_sites
    << ",\n  \"area_score\": " << (r.pass ? num(r.area_score, 6) : "null") << ",\n  \"rail_capacitance_fF\": [" << num(r.rail_cap_ff[0], 6)
    << ", " << num(r.rail_cap_ff[1], 6) << "],\n  \"balance\": {\"spread_fF\": " << num(r.balance.spread_ff, 6)
    << ", \"spread_pct\": " << num(r.balance.spread_pct, 6) << ", \"weighted_spread_fF\": "
    << num(r.balance.weighted_spread_ff, 6) << ", \"supply_spread_fF\": " << num(r.balance.supply_spread_ff, 6)
    << ", \"error\": " << json_string(r.balance_error)
    << ", \"states\": [";
  for (size_t i = 0; i < r.balance.rows.size(); ++i) {
    const BalanceRow& b = r.balance.rows[i];
    o << (i ? ", " : "") << "{\"inputs\": [";
    for (size_t k = 0; k < b.inputs.size(); ++k) o << (k ? ", " : "") << b.inputs[k];
    o << "], \"cap_fF\": " << num(b.cap_ff, 6) << ", \"refill_fF\": " << num(b.refill_ff, 6)
      << ", \"supply_fF\": " << num(b.supply_ff, 6) << ", \"weighted_fF\": " << num(b.weighted_ff, 6) << "}";
  }
  o << "], \"difference\": [";
  for (size_t i = 0; i < r.balance.difference.size(); ++i) o << (i ? ", " : "") << json_string(r.balance.difference[i]);
  o << "]},\n  \"corners\": [";
  for (size_t i = 0; i < r.corners.size(); ++i) {
    const CornerResult& c = r.corners[i];
    o << (i ? "," : "") << "\n    {\"corner\": " << json_string(c.corner) << ", \"error\": " << json_string(c.error)
      << ", \"transitions\": [";
    for (size_t k = 0; k < c.transitions.size(); ++k) o << (k ? ", " : "") << json_string(c.transitions[k]);
    o << "], \"energies_fJ\": [";
    for (size_t k = 0; k < c.energies_fj.size(); ++k) o << (k ? ", " : "") << num(c.energies_fj[k], 8);
    o << "], \"emax_fJ\": " << num(c.stats.emax, 8) << ", \"emin_fJ\": " << num(c.stats.emin, 8)
      << ", \"eav_fJ\": " << num(c.stats.eav, 8) << ", \"ned_pct\": " << num(c.stats.ned_pct, 6)
      << ", \"nsd_pct\": " << num(c.stats.nsd_pct, 6) << ", \"ned_bound_pct\": " << num(c.ned_bound_pct, 6)
      << ", \"functional_mismatches\": " << c.mismatches << ", \"seconds\": " << num(c.seconds, 4) << "}";
  }
  o << "\n  ],\n  \"seconds\": " << num(r.seconds, 4) << ",\n  \"run_dir\": " << json_string(shown_dir(r.run_dir, r.repo))
    << ",\n  \"picture\": " << json_string(r.picture) << "\n}\n";
  return o.str();
}

}  // namespace wcl::labs
