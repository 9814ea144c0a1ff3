// Zero-bias junction capacitance of the kit's nfet_01v8 / pfet_01v8 drain and source
// diffusion (tt cjs and cjsws of the models; reverse bias lowers it). Used to estimate what
// diffusion adds to a node where the extracted netlist carries it only as device area.
#pragma once

namespace wcl::junction {

constexpr double kNAreaFfPerUm2 = 1.340, kNPerimFfPerUm = 0.0367;
constexpr double kPAreaFfPerUm2 = 0.738, kPPerimFfPerUm = 0.0989;

// fF for a diffusion of area_um2 and perimeter perim_um.
constexpr double ff(bool pfet, double area_um2, double perim_um) {
  return pfet ? kPAreaFfPerUm2 * area_um2 + kPPerimFfPerUm * perim_um
              : kNAreaFfPerUm2 * area_um2 + kNPerimFfPerUm * perim_um;
}

}  // namespace wcl::junction
