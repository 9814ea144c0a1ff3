// One check's outcome, with the evidence a person needs to trust it.
#pragma once
#include <string>
#include <utility>

namespace wcl::labs {

struct Verdict {
  Verdict() = default;
  Verdict(std::string n, bool p, std::string e, bool r = true)
      : name(std::move(n)), pass(p), evidence(std::move(e)), ran(r) {}
  std::string name;
  bool pass = false;
  std::string evidence;
  bool ran = true;  // false: could not run because an earlier step failed (counts as a failure)
  std::string detail;  // long tool output (a compiler's messages): printed below the table, fenced
};

inline Verdict not_run(const std::string& name, const std::string& why) { return {name, false, "not run: " + why, false}; }

}  // namespace wcl::labs
