// Damaged copies of each lab's reference cell that the grader must reject. Each lab's spec
// folder lists, in rejects.txt, which of them it expects to fail and for what reason; the neutral
// copies (neu_*, lab_neutral_mutants.hpp) it must still pass are listed in neutrals.txt.
#pragma once
#include <string>
#include <vector>

#include "core/cell.hpp"

namespace wcl::damage {

struct LabMutant {
  std::string spec_dir;              // folder under tests/cases, e.g. "lab1_wcs_buf"
  std::string name;                  // the damaged cell, written as <name>.mag
  std::string (*damage)(Cell&);      // mutates a copy of the reference; returns what it did
};

const std::vector<LabMutant>& lab_mutants();

}  // namespace wcl::damage
