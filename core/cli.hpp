// Command-line handling shared by every tool, so they all answer alike: -h/--help prints the
// usage, options and exit codes on stdout and exits 0 before anything is created; bad usage
// (unknown option, missing value or argument) prints the reason and the usage on stderr and
// exits 2. Header-only: the grader compiles tools/candidate_main.cpp against the static
// libraries alone.
#pragma once
#include <cstdlib>
#include <initializer_list>
#include <utility>
#include <iostream>
#include <string>

namespace wcl::cli {

struct Usage {
  std::string tool;
  std::string synopsis;  // "usage: TOOL ..." lines
  std::string details;   // options and exit codes, shown by --help
};

inline bool is_help(const std::string& a) { return a == "-h" || a == "--help"; }

[[noreturn]] inline void help(const Usage& u) {
  std::cout << u.synopsis << "\n" << u.details;
  std::exit(0);
}

[[noreturn]] inline void fail(const Usage& u, const std::string& why) {
  std::cerr << u.tool << ": " << why << "\n" << u.synopsis << "\n" << "(" << u.tool << " --help: options and exit codes)\n";
  std::exit(2);
}

// Bad usage unless every required option was given: names the first one missing.
inline void require(const Usage& u, std::initializer_list<std::pair<const char*, const std::string*>> options) {
  for (const auto& [name, value] : options)
    if (value->empty()) fail(u, std::string("missing ") + name);
}

// Walks argv one argument at a time; -h/--help where an option may stand prints the help.
class Args {
 public:
  Args(const Usage& u, int argc, char** argv) : u_(u), argc_(argc), argv_(argv) {}

  bool next() {
    if (++i_ >= argc_) return false;
    cur_ = argv_[i_];
    if (is_help(cur_)) help(u_);
    return true;
  }
  const std::string& arg() const { return cur_; }
  bool is_option() const { return cur_.size() > 1 && cur_[0] == '-'; }
  // The value of the current option (the next argument, taken as is).
  std::string value() {
    if (i_ + 1 >= argc_) cli::fail(u_, "option " + cur_ + " needs a value");
    return argv_[++i_];
  }
  [[noreturn]] void unknown() const {
    cli::fail(u_, (is_option() ? "unknown option " : "unexpected argument ") + cur_);
  }
  [[noreturn]] void fail(const std::string& why) const { cli::fail(u_, why); }

 private:
  const Usage& u_;
  int argc_;
  char** argv_;
  int i_ = 0;
  std::string cur_;
};

// For tools whose options all take a value and are all required: reads argv into them and
// exits with bad usage on anything else or on a missing one.
inline void required_options(const Usage& u, int argc, char** argv,
                             std::initializer_list<std::pair<const char*, std::string*>> options) {
  Args args(u, argc, argv);
  while (args.next()) {
    bool known = false;
    for (const auto& [name, value] : options)
      if (args.arg() == name) *value = args.value(), known = true;
    if (!known) args.unknown();
  }
  for (const auto& [name, value] : options)
    if (value->empty()) fail(u, std::string("missing ") + name);
}

}  // namespace wcl::cli
