#include "labs/point_runs.hpp"

#include <algorithm>
#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <thread>

#include "char/extract.hpp"
#include "core/error.hpp"
#include "labs/functional.hpp"

namespace fs = std::filesystem;

namespace wcl::labs {

std::string fmt(double v, const char* format) {
  char b[40];
  std::snprintf(b, sizeof b, format, v);
  return b;
}

void parallel_for(size_t n, int jobs, const std::function<void(size_t)>& fn) {
  std::atomic<size_t> next{0};
  auto worker = [&] {
    for (size_t i; (i = next++) < n;) fn(i);
  };
  std::vector<std::thread> threads;
  for (int t = 0; t < std::max(1, jobs) && size_t(t) < n; ++t) threads.emplace_back(worker);
  for (auto& t : threads) t.join();
}

std::vector<LabGate> lab_gates(const std::string& repo, const std::string& magdir, const std::string& work, int jobs) {
  std::vector<std::string> dirs;
  for (const auto& e : fs::directory_iterator(repo + "/tests/cases"))
    // a cell lab has a spec.txt; the capstone (lab 7) is graded on a netlist, not here
    if (e.is_directory() && e.path().filename().string().rfind("lab", 0) == 0 && fs::exists(e.path() / "spec.txt"))
      dirs.push_back(e.path().string());
  std::sort(dirs.begin(), dirs.end());
  std::vector<LabGate> gates(dirs.size());
  parallel_for(dirs.size(), jobs, [&](size_t i) {
    LabGate& g = gates[i];
    try {
      g.spec = read_spec(dirs[i]);
      std::string mode;
      g.netlist = charz::extract_netlist(g.spec.cell, magdir, repo + "/checks/extract.tcl",
                                         work + "/" + g.spec.cell + "/extract", &mode);
      if (mode != "rcx") g.error = "extraction of " + g.spec.cell + " gave no R+C netlist (only " + mode + ")";
    } catch (const Error& e) {
      g.error = e.what();
      if (g.spec.cell.empty()) g.spec.cell = fs::path(dirs[i]).filename().string();
    }
  });
  return gates;
}

std::string functional_failure(const LabSpec& spec, const charz::BenchSpec& b, const charz::BenchResult& r) {
  for (size_t k = 0; k < b.sequence.size(); ++k)
    for (const auto& [rail, want] : expected_outputs(spec, b.sequence[k])) {
      const double v = r.hold_v.at(k).at(rail);
      if (sampled_level(v, spec.sample_lo * b.vdd, spec.sample_hi * b.vdd) != want)
        return "cycle " + std::to_string(k) + ": " + rail + " at " + fmt(v, "%.2f") + " V, wanted " +
               (want ? "high" : "low");
    }
  return "";
}

std::string point_store() {
  const char* v = std::getenv("WCL_BENCH_POINTS");
  return v && *v ? fs::absolute(v).string() : "";
}

std::vector<Row> run_sessions(const std::vector<Session>& sessions, int jobs, const std::string& tool) {
  std::vector<std::vector<Row>> out(sessions.size());
  std::mutex print;
  std::atomic<int> done{0};
  // Longest sessions first (points times cycles), so the last to finish are short ones.
  std::vector<size_t> order(sessions.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  auto cost = [&](size_t i) { return sessions[i].points.size() << (2 * sessions[i].gate->spec.inputs.size()); };
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return cost(a) > cost(b); });
  parallel_for(sessions.size(), jobs, [&](size_t n) {
    const size_t i = order[n];
    const Session& s = sessions[i];
    const LabSpec& spec = s.gate->spec;
    charz::BenchSpec b = lab_bench(spec, s.gate->netlist, spec.cell, 1.8);
    b.corner = s.corner;
    b.timing = false;  // energies and hold values are all the tables show
    std::vector<charz::PointRun> res;
    std::string session_error;
    try {
      res = charz::run_bench_points(b, s.points, s.workdir, point_store());
    } catch (const Error& e) {
      session_error = e.what();
    }
    double seconds = 0;
    size_t read_back = 0;  // points taken from an unchanged log or the point store
    for (size_t k = 0; k < s.points.size(); ++k) {
      Row row{spec.style, spec.cell, s.label, s.points[k], false, "", {}, false, 0};
      const std::string error = session_error.empty() ? res[k].error : session_error;
      if (!error.empty()) {
        row.functional = "FAIL: bench failed: " + error;
      } else {
        charz::BenchSpec at = b;
        at.vdd = s.points[k].vdd;
        const charz::BenchResult& r = res[k].result;
        const std::string why = functional_failure(spec, at, r);
        row.works = why.empty();
        row.functional = why.empty() ? "PASS" : "FAIL: " + why;
        row.stats = charz::energy_stats(std::vector<double>(r.energy_fj.begin() + 1, r.energy_fj.end()));
        for (size_t c = 1; c < at.sequence.size(); ++c)
          for (const auto& [rail, want] : expected_outputs(spec, at.sequence[c]))
            if (!want) {
              const auto [lo, hi] = r.hold_span_v.at(c).at(rail);
              row.low_min = std::min(row.low_min, lo);
              row.low_max = std::max(row.low_max, hi);
            }
        row.reused = res[k].reused;
        row.seconds = r.seconds;
        seconds += r.seconds;
        read_back += res[k].reused;
      }
      out[i].push_back(row);
    }
    std::lock_guard<std::mutex> lock(print);
    std::cout << tool << ": " << ++done << " of " << sessions.size() << " sessions: " << spec.cell << " " << fs::path(s.workdir).filename().string()
              << ", " << s.points.size() << " points, "
              << (!session_error.empty() ? "FAILED: " + session_error
                 : read_back == s.points.size() ? "all read back, not run"
                                                : fmt(seconds, "%.1f") + " s of ngspice" +
                                                      (read_back ? " (" + std::to_string(read_back) + " read back)" : ""))
              << std::endl;
  });
  std::vector<Row> rows;
  for (auto& v : out) rows.insert(rows.end(), v.begin(), v.end());
  return rows;
}

std::string tsv_header() {
  return "style\tgate\tcorner\tV\ttemp_C\tMHz\tEmax_fJ\tEmin_fJ\tEav_fJ\tNED_pct\tNSD_pct\tfunctional\n";
}

// Energies to 6 digits: a %NED of 0.1 % lives in the fourth.
std::string tsv_line(const Row& r) {
  std::string l = r.style + "\t" + r.gate + "\t" + r.corner + "\t" + fmt(r.point.vdd, "%g") + "\t" +
                  fmt(r.point.temp_c, "%g") + "\t" + fmt(r.point.freq_hz / 1e6, "%g") + "\t";
  // A bench that gave no energies has none to show; a wrong truth table still has its energies.
  if (r.stats.emax > 0)
    l += fmt(r.stats.emax, "%.6g") + "\t" + fmt(r.stats.emin, "%.6g") + "\t" + fmt(r.stats.eav, "%.6g") + "\t" +
         fmt(r.stats.ned_pct, "%.4g") + "\t" + fmt(r.stats.nsd_pct, "%.4g") + "\t";
  else
    l += "-\t-\t-\t-\t-\t";
  std::string why = r.functional;
  std::replace(why.begin(), why.end(), '\t', ' ');
  std::replace(why.begin(), why.end(), '\n', ' ');
  return l + why + "\n";
}

}  // namespace wcl::labs
