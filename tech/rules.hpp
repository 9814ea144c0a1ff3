// SKY130 rule values (nm) that the generators draw to. Sign-off is Magic's and KLayout's
// decks; these numbers only let generators be correct by construction.
#pragma once
#include "core/geom.hpp"

namespace wcl::rule {

constexpr Coord kNfetMinW = 420, kPfetMinW = 420, kFetMinL = 150;

constexpr Coord kLiconSize = 170;
constexpr Coord kLiconSpace = 170;
constexpr Coord kDiffEncLicon = 40;        // licon.5a
constexpr Coord kDiffEncLiconEnd = 60;     // licon.5c, one direction
constexpr Coord kLiconToGate = 60;         // licon.11 (0.055) rounded up to the 5 nm grid
constexpr Coord kPolyEncLicon = 50;        // licon.8
constexpr Coord kPolyEncLiconEnd = 80;     // licon.8a, one direction
constexpr Coord kPolyLiconToDiff = 190;    // licon.14
constexpr Coord kNpcEncLicon = 100;        // licon.15
constexpr Coord kNpcSpace = 270;           // npc.2
constexpr Coord kPolySpace = 210;          // poly.2
constexpr Coord kPolyToDiff = 75;          // poly.4
constexpr Coord kPolyEndcap = 130;         // poly.8
constexpr Coord kDiffBeyondGate = 250;     // poly.7

constexpr Coord kLiWidth = 170, kLiSpace = 170;
constexpr Coord kLiEncLiconEnd = 80;       // li.5, on one of each pair of adjacent sides
constexpr Coord kMconSize = 170, kMconSpace = 190;
constexpr Coord kMet1EncMcon = 30;         // m1.4
constexpr Coord kMet1EncMconEnd = 60;      // m1.5
constexpr Coord kMet1Space = 140;          // m1.2
constexpr Coord kVia1Size = 150;
constexpr Coord kMet1EncVia1 = 55;         // via.4a
constexpr Coord kMet1EncVia1End = 85;      // via.5a, one direction

constexpr Coord kTapWidthMin = 150;

}  // namespace wcl::rule
