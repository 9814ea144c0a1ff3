#include "char/line_plot.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "core/error.hpp"

namespace wcl::charz {
namespace {

std::string f(double v, const char* format = "%.3g") {
  char b[32];
  std::snprintf(b, sizeof b, format, v);
  return b;
}

std::string esc(const std::string& s) {
  std::string o;
  for (char c : s) o += c == '<' ? "&lt;" : c == '>' ? "&gt;" : c == '&' ? "&amp;" : std::string(1, c);
  return o;
}

constexpr int kW = 420, kH = 300, kLeft = 60, kRight = 15, kTop = 30, kBottom = 45;

void panel(std::ostringstream& o, const Panel& p, int ox, int oy) {
  double x0 = 1e300, x1 = -1e300, y0 = 1e300, y1 = -1e300;
  auto y_of = [&](double y) { return p.log_y ? std::log10(y) : y; };
  for (const Series& s : p.series)
    for (const auto* v : {&s.points, &s.crosses})
      for (const auto& [x, y] : *v) {
        if (p.log_y && !(y > 0)) continue;
        x0 = std::min(x0, x), x1 = std::max(x1, x), y0 = std::min(y0, y_of(y)), y1 = std::max(y1, y_of(y));
      }
  o << "<text x=\"" << ox + kLeft << "\" y=\"" << oy + 18 << "\" font-size=\"13\">" << esc(p.title) << "</text>\n";
  if (x0 > x1) {
    o << "<text x=\"" << ox + kLeft << "\" y=\"" << oy + kH / 2 << "\">no value to draw</text>\n";
    return;
  }
  if (p.log_y) y0 = std::floor(y0), y1 = std::ceil(y1);
  if (y1 - y0 < 1e-12) y0 -= 1, y1 += 1;
  if (x1 - x0 < 1e-12) x0 -= 1, x1 += 1;
  const int pw = kW - kLeft - kRight, ph = kH - kTop - kBottom;
  auto X = [&](double x) { return ox + kLeft + int(std::lround((x - x0) / (x1 - x0) * pw)); };
  auto Y = [&](double y) { return oy + kTop + ph - int(std::lround((y_of(y) - y0) / (y1 - y0) * ph)); };
  // A segment as a thin filled polygon: ImageMagick's reader draws every stroke black and thin.
  auto line = [&](int a, int b, int c, int d, const std::string& color, int width) {
    const double len = std::hypot(c - a, d - b), h = width / 2.0;
    const double nx = len > 0 ? -(d - b) / len * h : h, ny = len > 0 ? (c - a) / len * h : 0;
    o << "<polygon points=\"" << f(a + nx, "%.1f") << "," << f(b + ny, "%.1f") << " " << f(c + nx, "%.1f") << ","
      << f(d + ny, "%.1f") << " " << f(c - nx, "%.1f") << "," << f(d - ny, "%.1f") << " " << f(a - nx, "%.1f") << ","
      << f(b - ny, "%.1f") << "\" fill=\"" << color << "\"/>\n";
  };
  const int left = ox + kLeft, bottom = oy + kTop + ph;
  line(left, bottom, left + pw, bottom, "black", 1);
  line(left, bottom, left, oy + kTop, "black", 1);
  // Ticks: the x data values' range in 5 steps; y at each decade (log) or in 4 steps.
  // x ticks at a round step (1, 2 or 5 times a power of ten) giving at most 8 of them.
  const double raw = (x1 - x0) / 7, mag = std::pow(10.0, std::floor(std::log10(raw)));
  const double step = raw <= mag ? mag : raw <= 2 * mag ? 2 * mag : raw <= 5 * mag ? 5 * mag : 10 * mag;
  for (double x = std::ceil(x0 / step - 1e-9) * step; x <= x1 + 1e-9 * step; x += step) {
    line(X(x), bottom, X(x), bottom + 4, "black", 1);
    o << "<text x=\"" << X(x) - 10 << "\" y=\"" << bottom + 16 << "\">" << f(x) << "</text>\n";
  }
  const int ny = p.log_y ? int(y1 - y0) : 4;
  for (int i = 0; i <= ny; ++i) {
    const double t = y0 + (y1 - y0) * i / ny, y = p.log_y ? std::pow(10.0, t) : t;
    line(left - 4, Y(y), left + pw, Y(y), "#dddddd", 1);
    o << "<text x=\"" << ox + 8 << "\" y=\"" << Y(y) + 4 << "\">" << f(y) << "</text>\n";
  }
  o << "<text x=\"" << left + pw / 2 - 30 << "\" y=\"" << bottom + 34 << "\">" << esc(p.x_label) << "</text>\n"
    << "<text x=\"" << ox + 8 << "\" y=\"" << oy + kTop - 6 << "\">" << esc(p.y_label) << "</text>\n";
  for (const Series& s : p.series) {
    auto pts = s.points;
    std::sort(pts.begin(), pts.end());
    for (size_t i = 0; i < pts.size(); ++i) {
      if (p.log_y && !(pts[i].second > 0)) continue;
      o << "<circle cx=\"" << X(pts[i].first) << "\" cy=\"" << Y(pts[i].second) << "\" r=\"3\" fill=\"" << s.color
        << "\"/>\n";
      if (i + 1 < pts.size() && (!p.log_y || pts[i + 1].second > 0))
        line(X(pts[i].first), Y(pts[i].second), X(pts[i + 1].first), Y(pts[i + 1].second), s.color, 2);
    }
    for (const auto& [x, y] : s.crosses) {
      if (p.log_y && !(y > 0)) continue;
      line(X(x) - 5, Y(y) - 5, X(x) + 5, Y(y) + 5, s.color, 2);
      line(X(x) - 5, Y(y) + 5, X(x) + 5, Y(y) - 5, s.color, 2);
    }
  }
}

}  // namespace

std::string svg_line_panels(const std::string& title, const std::vector<Panel>& panels, int columns) {
  bool any = false;
  for (const Panel& p : panels)
    for (const Series& s : p.series) any = any || !s.points.empty() || !s.crosses.empty();
  if (!any) throw Error("line chart '" + title + "' has no value to draw");
  columns = std::max(1, columns);
  const int rows = int(panels.size() + columns - 1) / columns;
  const std::vector<Series>& legend = panels.front().series;
  const int w = kW * columns, legend_h = 20 * int(legend.size() + 1) + 10, h = 30 + kH * rows + legend_h;
  std::ostringstream o;
  o << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << w << "\" height=\"" << h
    << "\" font-family=\"DejaVu Sans\" font-size=\"11\">\n<rect x=\"0\" y=\"0\" width=\"" << w << "\" height=\"" << h
    << "\" fill=\"white\"/>\n<text x=\"10\" y=\"20\" font-size=\"15\">" << esc(title) << "</text>\n";
  for (size_t i = 0; i < panels.size(); ++i) panel(o, panels[i], kW * int(i % columns), 30 + kH * int(i / columns));
  int y = 30 + kH * rows + 10;
  for (const Series& s : legend) {
    o << "<rect x=\"20\" y=\"" << y - 2 << "\" width=\"30\" height=\"4\" fill=\"" << s.color
      << "\"/>\n<text x=\"58\" y=\"" << y + 4 << "\">" << esc(s.label) << "</text>\n";
    y += 20;
  }
  o << "<text x=\"20\" y=\"" << y + 4 << "\">x: a run whose outputs broke the truth table (energy still shown)</text>\n";
  o << "</svg>\n";
  return o.str();
}

}  // namespace wcl::charz
