// grade --lab N [--gate G] --candidate X.mag|gen.cpp|reference [--corners tt,ss] [--repo DIR] [--build DIR]
// Runs every check of the lab on the candidate, writes build/grade/lab<N>/<run-id>/report.{md,json},
// prints progress to stderr and the report to stdout. Exit 0: every check passed; 1: a check
// failed; 2: bad usage.
#include <iostream>
#include <sstream>

#include "core/cli.hpp"
#include "core/error.hpp"
#include "labs/grader.hpp"

namespace {

const wcl::cli::Usage kUsage{
    "grade",
    "usage: grade --lab N [--gate G] --candidate X.mag|gen.cpp|reference [--corners tt,ss] [--repo DIR] [--build DIR]",
    "\n"
    "Grades a layout candidate against lab N's spec (tests/cases/lab<N>_<gate>/) and writes\n"
    "report.md, report.json and candidate.png to a new folder <build>/grade/lab<N>/<run-id>/.\n"
    "\n"
    "options:\n"
    "  --lab N            the lab number (required)\n"
    "  --gate G           the gate, for labs with more than one (lab 4: wcs_and, wcs_or, wcs_xor;\n"
    "                     lab 5: ecrl_buf, 2n2n2p_buf)\n"
    "  --candidate X      a Magic layout X.mag, a generator X.cpp defining draw_candidate(wcl::Cell&),\n"
    "                     or 'reference' for the lab's own cell (required)\n"
    "  --corners tt,ss    process corners for the energy and functional bench (default tt,ss)\n"
    "  --repo DIR         source tree (default: the one grade was built from)\n"
    "  --build DIR        build tree for libraries and reports (default: the one grade was built in)\n"
    "  -h, --help         this text\n"
    "\n"
    "naming: a .mag candidate must be named as the spec's cell, e.g. wcl__wcs_buf_1.mag for lab 1\n"
    "  (Magic names a cell by its file). Any other name fails the 'cell name' check at once and\n"
    "  nothing else runs (exit 1). A generator's cell is named by the grader.\n"
    "\n"
    "progress: one line on stderr as each check starts and ends, with its time.\n"
    "\n"
    "exit codes:\n"
    "  0  every check passed\n"
    "  1  a check failed (the report says which and why)\n"
    "  2  bad usage: unknown option, missing value, no such lab or gate\n"};

}  // namespace

int main(int argc, char** argv) {
  wcl::labs::GradeOptions opt;
  opt.repo = WCL_SOURCE_DIR;
  opt.build = WCL_BINARY_DIR;
  opt.progress = &std::cerr;
  wcl::cli::Args args(kUsage, argc, argv);
  while (args.next()) {
    const std::string a = args.arg();
    if (a == "--lab") opt.lab = std::atoi(args.value().c_str());
    else if (a == "--gate") opt.gate = args.value();
    else if (a == "--candidate") opt.candidate = args.value();
    else if (a == "--repo") opt.repo = args.value();
    else if (a == "--build") opt.build = args.value();
    else if (a == "--corners") {
      opt.corners.clear();
      std::istringstream in(args.value());
      for (std::string c; std::getline(in, c, ',');) opt.corners.push_back(c);
    } else args.unknown();
  }
  if (opt.lab <= 0) args.fail("missing --lab N (a number from 1)");
  if (opt.candidate.empty()) args.fail("missing --candidate");
  try {
    const wcl::labs::GradeReport r = wcl::labs::grade(opt);
    std::cout << wcl::labs::report_markdown(r);
    std::cout << "\nreport: " << r.run_dir << "/report.md\n";
    return r.pass ? 0 : 1;
  } catch (const wcl::Error& e) {
    std::cerr << "grade: " << e.what() << "\n";
    return 2;
  }
}
