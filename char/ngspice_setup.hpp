// What every ngspice run folder needs: the kit's settings in .spiceinit, one thread a session.
#pragma once
#include <string>

namespace wcl::charz {

// $PDK_ROOT, or an Error naming `who` when it is not set.
std::string pdk_root(const std::string& who);

// Writes DIR/.spiceinit: the kit's combined spinit (hsa behaviour, no model check) and
// "set num_threads=1". ngspice otherwise runs two OpenMP threads a session; with many
// sessions side by side (graders, characterization, CTest -j) their busy-waiting threads
// slowed each session by ten times or more, and results do not depend on the thread count.
void write_spiceinit(const std::string& dir);

// The deck lines that load the kit's models for a corner (tt, ss, ff, sf, fs): the body of
// section `corner` of sky130A's combined/sky130.lib.spice, its includes made absolute. The
// same models as ".lib sky130.lib.spice <corner>", but ngspice's .lib lookup took ~5 s a
// session where these includes take 0.4 s (identical results); most of our sessions are
// shorter than 30 s. An Error names `who` when the file or the section is missing.
std::string model_section(const std::string& corner, const std::string& who);

}  // namespace wcl::charz
