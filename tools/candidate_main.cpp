// Driver linked with a generator candidate: the candidate defines draw_candidate(wcl::Cell&)
// on our core; this writes the drawn cell as .mag (and GDS) for the grader.
//   candidate_gen OUTDIR CELLNAME
#include <iostream>
#include <string>
#include <vector>

#include "core/cli.hpp"
#include "core/error.hpp"
#include "core/gds_writer.hpp"
#include "core/mag_writer.hpp"

void draw_candidate(wcl::Cell& c);

int main(int argc, char** argv) {
  const wcl::cli::Usage usage{
      "candidate_gen", "usage: candidate_gen OUTDIR CELLNAME",
      "Draws the candidate (draw_candidate) as cell CELLNAME and writes OUTDIR/CELLNAME.mag\n"
      "(with any subcells) and OUTDIR/CELLNAME.gds; OUTDIR must exist.\n"
      "options:\n"
      "  -h, --help   this text; nothing is written\n"
      "exit status:\n"
      "  0  the cell was drawn and written\n"
      "  1  the generator or a write failed\n"
      "  2  bad usage\n"};
  wcl::cli::Args args(usage, argc, argv);
  std::vector<std::string> pos;
  while (args.next())
    if (args.is_option() || pos.size() == 2) args.unknown();
    else pos.push_back(args.arg());
  if (pos.size() != 2) wcl::cli::fail(usage, pos.empty() ? "missing OUTDIR and CELLNAME" : "missing CELLNAME");
  try {
    wcl::Cell c(pos[1]);
    draw_candidate(c);
    wcl::write_mag_tree(pos[0], c);
    wcl::write_gds_file(pos[0] + "/" + pos[1] + ".gds", c);
  } catch (const wcl::Error& e) {
    std::cerr << "candidate generator: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
