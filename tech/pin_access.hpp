// Where a router can reach a pin: a track crossing where the kit's li1-to-met1 via (one mcon,
// its met1 pad 0.29 x 0.23 either way round) sits on the pin's li1 and its pad keeps met1
// spacing from every met1 of another net, or where a via1 lands wholly on the pin's own met1
// (an output's column). A pin without one is the router's DRT-0073 "no access point".
#pragma once
#include <vector>

#include "core/region.hpp"

namespace wcl::tmpl {

struct PinLayers {
  Region li1, mcon, met1;  // the whole cell's shapes
};

// Track crossings (x = 240 + 480 k, y = 185 + 370 j) that take a via for the pin whose label
// lies on `label`; only_track_y >= 0 keeps crossings on that one horizontal track.
std::vector<Point> pin_access_points(const PinLayers& cell, const Box& label, Coord only_track_y = -1);

// Whether the kit's li1-to-met1 via fits anywhere on the pin's li1, on or off the tracks: the
// router's own test before DRT-0073. Spacing is judged box to box (Manhattan), so a via that
// would clear a corner only diagonally counts as not fitting.
bool takes_via_anywhere(const PinLayers& cell, const Box& label);

}  // namespace wcl::tmpl
