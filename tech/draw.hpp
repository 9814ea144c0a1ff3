// Drawing steps shared by every cell generator: the template frame, diffusion, gates,
// contact columns, poly contacts and pins. Each step checks what it draws against the
// template and the kit's minimum sizes and throws wcl::Error naming cell, layer and value.
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::draw {

enum class Implants { Logic, Tap };  // see tmpl::kImplantSplit and tmpl::kTapPsdmTop

// Boundary, areaid.sc, nwell, implants and both rails with their VGND/VPWR pins.
void frame(Cell& c, int sites, Implants imp = Implants::Logic);
Coord cell_width(const Cell& c);

enum class Fet { N, P };
// A diffusion strip for transistors; its height is the device width W.
void diffusion(Cell& c, Fet f, Coord x0, Coord x1, Coord y0, Coord y1);
// A gate of length x1-x0 crossing the n and/or p strips between y0 and y1 (endcaps added).
void gate(Cell& c, Coord x0, Coord x1, Coord y0, Coord y1);

// Licons stacked in [y0, y1] at x (as many as fit), with li1 over them reaching 80 nm beyond
// the first and last; returns the li1 box. `on` is the diffusion or tap layer beneath, which
// must enclose each licon by side_enc left and right (taps: 0, as licon.7 allows).
Box contact_column(Cell& c, Layer on, Coord x, Coord y0, Coord y1, Coord side_enc = 40);

enum class LiReach { Horizontal, Vertical };  // which pair of sides gets li1's 80 nm end
// A poly contact centred at (x, y): licon, poly pad, npc and li1 pad; returns the li1 box.
// Poly takes its 80 nm end (licon.8a) top and bottom, or left and right where a poly space
// above or below is short.
enum class PolyReach { Vertical, Horizontal };
Box poly_contact(Cell& c, Coord x, Coord y, LiReach reach, PolyReach poly = PolyReach::Vertical);

// Replaces the npc pieces by their bounding box, for poly contacts too close for npc.2.
void merge_npc(Cell& c);

// li1 from a box down to the VGND rail or up to the VPWR rail.
void strap_to_rail(Cell& c, const Box& li, bool to_vpwr);

// A signal pin on li1: the box must hold a whole mcon at a track intersection.
void li_pin(Cell& c, const std::string& name, const Box& li, PinDir d, PinUse u = PinUse::Signal);
// Body pins for cells with transistors: VPB on the nwell, VNB on the pwell under n diffusion.
void body_pins(Cell& c);

}  // namespace wcl::draw
