#include "labs/grader.hpp"

#include <chrono>
#include <ctime>
#include <filesystem>
#include <future>
#include <iterator>
#include <mutex>
#include <ostream>
#include <sstream>

#include "cells/common/catalog.hpp"
#include "char/bench.hpp"
#include "char/extract.hpp"
#include "core/error.hpp"
#include "core/mag_reader.hpp"
#include "core/mag_writer.hpp"
#include "core/process.hpp"
#include "labs/drc_evidence.hpp"
#include "labs/functional.hpp"
#include "labs/netlist_caps.hpp"
#include "labs/template_check.hpp"
#include "tech/assemble.hpp"
#include "tech/template.hpp"

namespace fs = std::filesystem;

namespace wcl::labs {
namespace {

constexpr double kVdd = 1.8;

// Progress lines "grade: <check> ..." from any thread, whole lines only.
class Progress {
 public:
  explicit Progress(std::ostream* os) : os_(os) {}
  template <class F>
  Verdict timed(const std::string& name, F&& f) {
    say("start " + name);
    const auto t0 = std::chrono::steady_clock::now();
    Verdict v = f();
    const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    char secs[32];
    std::snprintf(secs, sizeof secs, "%.1f s", s);
    say("done  " + name + ": " + (v.pass ? "pass" : "FAIL") + " (" + secs + ")");
    return v;
  }
  void say(const std::string& line) {
    if (!os_) return;
    std::lock_guard<std::mutex> lock(m_);
    *os_ << "grade: " << line << std::endl;
  }

 private:
  std::ostream* os_;
  std::mutex m_;
};

struct Run {
  const GradeOptions& opt;
  LabSpec spec;
  std::string dir, cell;
  Coord tap_width = 0;  // the candidate's offset in the tap | candidate | tap DRC layout
  std::string mag_dir() const { return dir + "/mag"; }
  std::string script(const std::string& name) const { return shell_quote(opt.repo + "/checks/" + name); }
};

// An absolute folder path without a trailing slash, so prefixes match tools' realpath output.
std::string abs_dir(const std::string& dir) {
  std::string s = fs::absolute(dir).lexically_normal().string();
  while (s.size() > 1 && s.back() == '/') s.pop_back();
  return s;
}

std::string stem(const std::string& path) { return fs::path(path).stem().string(); }

// A new folder for this run; an existing one is never reused or overwritten.
std::string new_run_dir(const std::string& root, const std::string& name) {
  fs::create_directories(root);
  char stamp[32];
  const std::time_t now = std::time(nullptr);
  std::strftime(stamp, sizeof stamp, "%Y%m%d-%H%M%S", std::localtime(&now));
  for (int n = 0;; ++n) {
    const fs::path p = fs::path(root) / (std::string(stamp) + "-" + name + (n ? "-" + std::to_string(n) : ""));
    if (fs::create_directory(p)) return p.string();
  }
}

std::string first_lines(const std::string& text, const std::string& prefix, int max) {
  std::istringstream in(text);
  std::string out;
  int n = 0;
  for (std::string line; std::getline(in, line) && n < max;)
    if (line.rfind(prefix, 0) == 0) {
      out += (out.empty() ? "" : "; ") + line;
      ++n;
    }
  return out;
}

// Puts the candidate's .mag at <run>/mag/<cell>.mag, drawing it first for a generator.
Verdict prepare(Run& r) {
  const std::string& c = r.opt.candidate;
  fs::create_directories(r.mag_dir());
  if (c == "reference") {
    r.cell = r.spec.cell;
    Cell cell(r.cell);
    catalog_entry(r.spec.cell).draw(cell);
    write_mag_tree(r.mag_dir(), cell);
    return {"read layout", true, "reference " + r.cell + " drawn by its generator"};
  }
  if (!fs::exists(c)) return {"read layout", false, "candidate " + c + " not found"};
  r.cell = r.spec.cell;  // check_name made sure a .mag is named so; a generator's cell is named here
  if (fs::path(c).extension() == ".mag") {
    fs::copy_file(c, r.mag_dir() + "/" + r.cell + ".mag");
    return {"read layout", true, "copied " + c};
  }
  if (fs::path(c).extension() != ".cpp") return {"read layout", false, c + " is neither a .mag nor a generator .cpp"};
  const std::string b = r.opt.build, exe = r.dir + "/candidate_gen";
  const std::string compile = "g++ -std=c++17 -O1 -I" + shell_quote(r.opt.repo) + " " + shell_quote(fs::absolute(c).string()) +
                              " " + shell_quote(r.opt.repo + "/tools/candidate_main.cpp") + " " +
                              shell_quote(b + "/libwcl_cells.a") + " " + shell_quote(b + "/libwcl_tech.a") + " " +
                              shell_quote(b + "/libwcl_core.a") + " -o " + shell_quote(exe);
  if (run_logged(compile, r.dir, r.dir + "/compile.log") != 0) {
    Verdict v{"read layout", false, "generator does not compile (compile.log)"};
    v.detail = read_file(r.dir + "/compile.log").substr(0, 4000);
    return v;
  }
  if (run_logged(shell_quote(exe) + " " + shell_quote(r.mag_dir()) + " " + shell_quote(r.cell), r.dir,
                 r.dir + "/generate.log") != 0) {
    Verdict v{"read layout", false, "generator failed (generate.log)"};
    v.detail = read_file(r.dir + "/generate.log").substr(0, 4000);
    return v;
  }
  return {"read layout", true, "compiled and ran " + c};
}

// A .mag candidate's file names its cell; it must be the spec's cell (see grader.hpp).
Verdict check_name(const Run& r) {
  const std::string& c = r.opt.candidate;
  const std::string want = r.spec.cell;
  if (c == "reference") return {"cell name", true, want + " (the reference)"};
  if (fs::path(c).extension() != ".mag") return {"cell name", true, want + " (a generator's cell is named by the grader)"};
  if (stem(c) == want) return {"cell name", true, want};
  return {"cell name", false,
          "the candidate's file and cell must be named " + want + " (rename " + fs::path(c).filename().string() + " to " +
              want + ".mag)"};
}

// tap | candidate | tap, written beside the candidate; the candidate's own file is untouched.
void write_context(Run& r, const Box& bbox) {
  Cell tap("wcl__tap_1");
  catalog_entry("wcl__tap_1").draw(tap);
  r.tap_width = tap.boundary().width();  // assemble::row puts the candidate right of one tap
  Cell proxy(r.cell);
  proxy.set_boundary(bbox);
  Library lib("ctx");
  Cell& ctx = assemble::row(lib, "ctx_" + r.cell, {&tap, &proxy, &tap});
  write_mag_tree(r.mag_dir(), tap);
  write_file_atomic(r.mag_dir() + "/ctx_" + r.cell + ".mag", mag_text(ctx));
}

// candidate.png in the run folder: Magic writes the candidate alone as GDS (as it writes the
// DRC layout), KLayout draws it. Returns the file name, or empty with *note saying why not.
std::string draw_picture(const Run& r, std::string* note) {
  const std::string gds = r.dir + "/candidate.gds", png = r.dir + "/candidate.png";
  run_logged("bash " + r.script("magic_sealed.sh") + " -m " + shell_quote(r.mag_dir()) + " " + r.script("mag_gds_write.tcl") +
                 " " + shell_quote(r.dir) + " " + shell_quote(r.dir + "/picture_gds.log") + " WCL_CELL=" + r.cell +
                 " WCL_OUT=candidate.gds",
             r.dir, r.dir + "/picture_gds.sealed.log");
  if (!fs::exists(gds)) {
    *note = "no picture: Magic wrote no GDS (picture_gds.log)";
    return "";
  }
  const std::string title = r.cell + " - lab " + std::to_string(r.opt.lab) + " candidate";
  const int rc = run_logged("klayout -zz -r " + r.script("render_png.py") + " -rd " + shell_quote("gds=" + gds) + " -rd " +
                                shell_quote("png=" + png) + " -rd width=1000 -rd " + shell_quote("title=" + title),
                            r.dir, r.dir + "/picture.log");
  if (rc != 0 || !fs::exists(png) || fs::file_size(png) == 0) {
    *note = "no picture: KLayout could not draw it (picture.log)";
    return "";
  }
  return "candidate.png";
}

// Every absolute path the grader knows, made relative: to the run folder (where the report
// lives), to the candidate's folder, to the repository.
std::string relativize(std::string text, const Run& r) {
  const std::string cand_dir =
      r.opt.candidate == "reference" ? r.dir + "/" : fs::absolute(r.opt.candidate).parent_path().string() + "/";
  const std::string prefixes[] = {r.dir + "/", r.dir, cand_dir, abs_dir(r.opt.repo) + "/"};
  for (const std::string& p : prefixes) {
    const std::string to = p == r.dir ? "." : "";
    for (size_t at = text.find(p); at != std::string::npos; at = text.find(p, at + to.size())) text.replace(at, p.size(), to);
  }
  return text;
}

Verdict magic_drc(const Run& r) {
  const std::string log = r.dir + "/magic_drc.out";
  const int rc = run_logged("bash " + r.script("magic_drc.sh") + " ctx_" + r.cell + " " + shell_quote(r.mag_dir()) +
                                " " + shell_quote(r.dir + "/magic_drc.log"),
                            r.dir, log);
  const std::string out = read_file(log);
  if (rc == 2 || out.find("MAGIC_DRC") == std::string::npos) return {"Magic DRC (between taps)", false, "did not run: " + out.substr(0, 400)};
  return {"Magic DRC (between taps)", rc == 0, magic_drc_evidence(out, r.tap_width)};
}

Verdict klayout_drc(const Run& r) {
  const std::string gds = r.dir + "/ctx_" + r.cell + ".gds";
  run_logged("bash " + r.script("magic_sealed.sh") + " -m " + shell_quote(r.mag_dir()) + " " + r.script("mag_gds_write.tcl") +
                 " " + shell_quote(r.dir) + " " + shell_quote(r.dir + "/gds_write.log") + " WCL_CELL=ctx_" + r.cell +
                 " WCL_OUT=ctx_" + r.cell + ".gds",
             r.dir, r.dir + "/gds_write.sealed.log");
  if (!fs::exists(gds)) return {"KLayout DRC (between taps)", false, "Magic wrote no GDS: " + read_file(r.dir + "/gds_write.log").substr(0, 300)};
  const std::string log = r.dir + "/klayout_drc.out";
  const int rc = run_logged("bash " + r.script("klayout_drc.sh") + " " + shell_quote(gds) + " " +
                                shell_quote(r.dir + "/klayout_drc.lyrdb"),
                            r.dir, log);
  const std::string out = read_file(log);
  if (rc == 2 || out.find("KLAYOUT_DRC") == std::string::npos) return {"KLayout DRC (between taps)", false, "did not run: " + out.substr(0, 400)};
  return {"KLayout DRC (between taps)", rc == 0,
          klayout_drc_evidence(read_file(r.dir + "/klayout_drc.lyrdb"), "ctx_" + r.cell, r.cell, r.tap_width)};
}

Verdict lvs(const Run& r) {
  const std::string log = r.dir + "/lvs.out";
  const int rc = run_logged("bash " + r.script("lvs.sh") + " " + shell_quote(r.cell) + " " + shell_quote(r.mag_dir()) +
                                " " + shell_quote(r.spec.schematic) + " " + shell_quote(r.dir + "/lvs") + " " + r.spec.cell,
                            r.dir, log);
  const std::string out = read_file(log);
  // The first line is the verdict; on a mismatch the lines after it say why (checks/lvs_report.sh:
  // the device and property with both values, the pin, the counts that differ).
  const size_t eol = out.find('\n');
  const std::string why = eol == std::string::npos ? "" : first_lines(out.substr(eol + 1), "", 4);
  return {"LVS against the spec's schematic", rc == 0,
          out.substr(0, eol) +
              (rc == 0 ? " (netgen: Circuits match uniquely, no property errors, every pin matched)"
                       : why.empty() ? "" : "; " + why)};
}

// Extraction for the bench, shared with characterization: R and C where Magic's extresist
// manages it, else C alone. An error line in Magic's log fails it, naming the nodes
// (charz::extract_netlist).
Verdict extract(const Run& r, std::string* netlist) {
  std::string mode;
  try {
    *netlist = charz::extract_netlist(r.cell, r.mag_dir(), r.opt.repo + "/checks/extract.tcl", r.dir + "/pex", &mode);
  } catch (const Error& e) {
    return {"extraction with parasitics", false, e.what()};
  }
  int caps = 0, res = 0;
  std::istringstream in(read_file(*netlist));
  for (std::string line; std::getline(in, line);) {
    caps += !line.empty() && (line[0] == 'C' || line[0] == 'c');
    res += !line.empty() && (line[0] == 'R' || line[0] == 'r');
  }
  return {"extraction with parasitics", true,
          std::to_string(caps) + " capacitors, " + std::to_string(res) + " resistors (" +
              (mode == "rcx" ? "extresist R and C" : "C only: R extraction failed, see pex/extract_*_rcx.log") + ")"};
}

std::string fixed2(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.2f", v);
  return b;
}

std::string bits(const std::vector<int>& v) {
  std::string s;
  for (int b : v) s += char('0' + b);
  return s;
}

double read_bound(const Run& r, const std::string& corner) {
  std::istringstream in(read_file(r.opt.repo + "/" + r.spec.reference + "/ned_bound.txt"));
  for (std::string line; std::getline(in, line);) {
    std::istringstream t(line);
    std::string c;
    double v;
    if (t >> c >> v && c == corner) return v;
  }
  return -1;
}

CornerResult bench_corner(const Run& r, const std::string& netlist, const std::string& corner) {
  CornerResult cr;
  cr.corner = corner;
  cr.ned_bound_pct = read_bound(r, corner);
  charz::BenchSpec b = lab_bench(r.spec, netlist, r.cell, kVdd);
  b.freq_hz = r.opt.freq_hz;
  b.load_f = r.opt.load_f;
  b.corner = corner;
  try {
    const charz::BenchResult res = charz::run_bench(b, r.dir + "/bench_" + corner);
    cr.seconds = res.seconds;
    for (size_t k = 1; k < b.sequence.size(); ++k) {
      cr.transitions.push_back(bits(b.sequence[k - 1]) + "->" + bits(b.sequence[k]));
      cr.energies_fj.push_back(res.energy_fj[k]);
    }
    cr.stats = charz::energy_stats(cr.energies_fj);
    std::vector<DualRailPair> in, out;
    for (const RailPair& p : r.spec.inputs) in.push_back({p.t, p.f});
    for (const RailPair& p : r.spec.outputs) out.push_back({p.t, p.f});
    std::vector<std::string> power;
    for (const PinSpec& p : r.spec.pins)
      if (p.use == "power" || p.use == "ground") power.push_back(p.name);
    const std::string model = r.opt.repo + "/" + r.spec.reference + "/" + r.spec.cell + ".v";
    const ModelRun m = run_model({model}, r.spec.cell, in, out, r.spec.power_clock, power, b.sequence,
                                 r.dir + "/model_" + corner, r.spec.extra_inputs);
    // The model itself must agree with the spec's truth table before it judges anything.
    for (size_t k = 0; k < b.sequence.size(); ++k)
      for (const auto& [pin, v] : expected_outputs(r.spec, b.sequence[k]))
        if (m.hold.at(k).at(pin) != v)
          throw Error("the Verilog model disagrees with the spec's truth table at cycle " + std::to_string(k) + " pin " + pin);
    cr.mismatches = int(compare_hold(m, res.hold_v, r.spec.sample_lo * kVdd, r.spec.sample_hi * kVdd).size());
  } catch (const Error& e) {
    cr.error = e.what();
  }
  return cr;
}

}  // namespace

GradeReport grade(const GradeOptions& opt) {
  const auto t0 = std::chrono::steady_clock::now();
  if (opt.candidate.empty()) throw Error("no candidate given");
  Run r{opt, read_spec(find_spec_dir(opt.repo, opt.lab, opt.gate)), "", ""};
  GradeReport rep;
  rep.lab = opt.lab;
  rep.title = r.spec.title;
  rep.candidate = opt.candidate;
  if (opt.candidate != "reference") {  // shown relative to the repository when it lies inside
    const fs::path rel = fs::path(fs::absolute(opt.candidate).lexically_normal()).lexically_relative(abs_dir(opt.repo));
    if (!rel.empty() && *rel.begin() != "..") rep.candidate = rel.string();
  }
  rep.repo = opt.repo;
  rep.spec_cell = r.spec.cell;
  Progress progress(opt.progress);
  {
    Cell ref(r.spec.cell);
    catalog_entry(r.spec.cell).draw(ref);
    rep.reference_sites = ref.boundary().width() / tmpl::kSiteWidth;
  }
  r.dir = new_run_dir(abs_dir(opt.build) + "/grade/lab" + std::to_string(opt.lab), stem(opt.candidate));
  rep.run_dir = r.dir;
  auto& checks = rep.checks;
  std::future<std::string> picture;
  auto finish = [&] {
    if (picture.valid()) rep.picture = picture.get();
    else if (rep.picture_note.empty()) rep.picture_note = "no picture: the layout was not read";
    for (Verdict& v : checks) v.evidence = relativize(v.evidence, r), v.detail = relativize(v.detail, r);
    for (CornerResult& c : rep.corners) c.error = relativize(c.error, r);
    rep.pass = !checks.empty();
    for (const Verdict& v : checks) rep.pass = rep.pass && v.pass;
    rep.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    write_file_atomic(r.dir + "/report.md", report_markdown(rep));
    write_file_atomic(r.dir + "/report.json", report_json(rep));
    return rep;
  };

  const char* later[] = {"read layout", "template", "pin access", "Magic DRC (between taps)", "KLayout DRC (between taps)",
                         "LVS against the spec's schematic", "devices", "extraction with parasitics"};
  // The name first: a misnamed candidate is told so at once, not after a minute of checks.
  checks.push_back(progress.timed("cell name", [&] { return check_name(r); }));
  rep.cell = checks.back().pass ? r.spec.cell : stem(opt.candidate);
  if (!checks.back().pass) {
    for (const char* n : later) checks.push_back(not_run(n, "the candidate is misnamed"));
    checks.push_back(not_run("energy and NED bound", "the candidate is misnamed"));
    checks.push_back(not_run("functional sampling", "the candidate is misnamed"));
    return finish();
  }
  MagCell m;
  checks.push_back(progress.timed("read layout", [&] {
    Verdict v = prepare(r);
    if (v.pass) try {
        m = read_mag(r.mag_dir() + "/" + r.cell + ".mag");
      } catch (const Error& e) {
        v = {"read layout", false, std::string("Magic layout unreadable: ") + e.what()};
      }
    return v;
  }));
  if (!checks.back().pass) {
    for (size_t k = 1; k < std::size(later); ++k) checks.push_back(not_run(later[k], "the layout could not be read"));
    checks.push_back(not_run("energy and NED bound", "no layout"));
    checks.push_back(not_run("functional sampling", "no layout"));
    return finish();
  }
  rep.width_sites = width_sites(m);
  rep.area_score = rep.reference_sites ? double(rep.width_sites) / rep.reference_sites : 0;
  picture = std::async(std::launch::async, [&] {
    progress.say("start picture");
    std::string png = draw_picture(r, &rep.picture_note);
    progress.say("done  picture: " + (png.empty() ? rep.picture_note : png));
    return png;
  });
  checks.push_back(progress.timed("template", [&] { return check_template(m, r.spec); }));
  checks.push_back(progress.timed("pin access", [&] { return check_pin_access(m, r.spec); }));
  write_context(r, m.bbox());
  // The two DRCs and LVS are independent: run them side by side.
  auto f_magic = std::async(std::launch::async, [&] { return progress.timed("Magic DRC (between taps)", [&] { return magic_drc(r); }); });
  auto f_klayout = std::async(std::launch::async, [&] { return progress.timed("KLayout DRC (between taps)", [&] { return klayout_drc(r); }); });
  auto f_lvs = std::async(std::launch::async, [&] { return progress.timed("LVS against the spec's schematic", [&] { return lvs(r); }); });
  checks.push_back(f_magic.get());
  checks.push_back(f_klayout.get());
  checks.push_back(f_lvs.get());
  checks.push_back(progress.timed("devices", [&] { return check_devices(r.dir + "/lvs/" + r.cell + "_lvs.spice"); }));
  std::string netlist;
  checks.push_back(progress.timed("extraction with parasitics", [&] { return extract(r, &netlist); }));
  if (!checks.back().pass) {
    checks.push_back(not_run("energy and NED bound", "no extracted netlist"));
    checks.push_back(not_run("functional sampling", "no extracted netlist"));
    return finish();
  }
  const RailPair& o = r.spec.outputs.front();
  rep.rail_cap_ff[0] = node_capacitance_ff(netlist, o.t);
  if (!o.f.empty()) rep.rail_cap_ff[1] = node_capacitance_ff(netlist, o.f);
  try {
    rep.balance = balance_from_netlist(read_file(netlist), r.cell, r.spec);
  } catch (const Error& e) {
    rep.balance_error = e.what();
  }

  std::vector<std::future<CornerResult>> runs;
  for (const std::string& c : opt.corners)
    runs.push_back(std::async(std::launch::async, [&, c] {
      progress.say("start bench " + c + " (energy and functional sampling)");
      CornerResult cr = bench_corner(r, netlist, c);
      progress.say("done  bench " + c + ": " + (cr.error.empty() ? "ran" : "FAIL") + " (" + fixed2(cr.seconds) + " s ngspice)");
      return cr;
    }));
  for (auto& f : runs) rep.corners.push_back(f.get());

  Verdict energy{"energy and NED bound", true, ""}, func{"functional sampling", true, ""};
  for (const CornerResult& c : rep.corners) {
    std::ostringstream e, fn;
    if (!c.error.empty()) {
      energy.pass = func.pass = false;
      e << c.corner << ": " << c.error;
      fn << c.corner << ": " << c.error;
    } else {
      const bool bounded = c.ned_bound_pct > 0 && c.stats.ned_pct <= c.ned_bound_pct;
      energy.pass = energy.pass && bounded;
      e.precision(4);
      e << c.corner << ": NED " << c.stats.ned_pct << "% "
        << (c.ned_bound_pct > 0 ? (bounded ? "<= " : "> ") + fixed2(c.ned_bound_pct) + "% bound"
                                : std::string("(no committed bound)"))
        << ", Eav " << c.stats.eav << " fJ";
      func.pass = func.pass && c.mismatches == 0;
      fn << c.corner << ": " << c.mismatches << " mismatches over " << c.energies_fj.size() + 1 << " cycles";
    }
    energy.evidence += (energy.evidence.empty() ? "" : "; ") + e.str();
    func.evidence += (func.evidence.empty() ? "" : "; ") + fn.str();
  }
  checks.push_back(energy);
  checks.push_back(func);
  return finish();
}

}  // namespace wcl::labs
