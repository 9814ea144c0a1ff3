// Damaged copies of the lab-2 (EE-SPFAL) and lab-3 (SPGAL) AND/NAND references that the
// grader must reject, each for one reason. The swapped-rails damage is lab 1's
// swap_input_rails (it only exchanges the A and A_B labels).
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// Extra drain diffusion (lab 1's 2.13 um2) on one rail only: the n chain's last drain (OUT in
// EE-SPFAL, OUT_B in SPGAL) continued to the right into seven added sites and widened there
// (LVS unchanged, NED bound exceeded).
std::string load_out_eespfal(Cell& c);
std::string load_outb_spgal(Cell& c);
// NBB, the B_B nfet of OUT_B's parallel evaluation network, removed (diffusion cut between
// its PC and OUT_B contacts, gate pulled back to its pad): LVS fails, DRC stays clean.
std::string remove_nbb_eespfal(Cell& c);
// B's pin sealed: OUT's met1 column widened over B's via window (DRC and LVS clean, no via
// fits on B: the pin-access check fails, as a router would).
std::string seal_b_eespfal(Cell& c);
std::string seal_b_spgal(Cell& c);
std::string remove_nbb_spgal(Cell& c);

}  // namespace wcl::damage
