// Line charts as SVG text, drawn only with filled <polygon>, <rect>, <circle> and <text> so that
// ImageMagick's own SVG reader renders them to PNG in colour (it draws strokes black and thin
// and drops <path> and <polyline>).
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace wcl::charz {

struct Series {
  std::string label, color;                       // legend text, SVG colour
  std::vector<std::pair<double, double>> points;  // (x, y), drawn joined in x order
  std::vector<std::pair<double, double>> crosses; // (x, y) marked with an x, not joined (e.g. failed runs)
};

struct Panel {
  std::string title, x_label, y_label;
  bool log_y = false;  // a logarithmic y axis (only positive values are drawn)
  std::vector<Series> series;
};

// Panels in a grid of `columns`, one shared legend (the first panel's series) below them.
// Throws wcl::Error when no panel has a value to draw.
std::string svg_line_panels(const std::string& title, const std::vector<Panel>& panels, int columns);

}  // namespace wcl::charz
