// ============================================================================
// plot.hpp   small PNG line and scatter plots
// ============================================================================
#pragma once

#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

namespace plot {

struct Color {
    uint8_t red = 0, green = 0, blue = 0;
};

bool parse_color(const std::string& text, Color& color);   // "#rrggbb"

// ----------------------------------------------------------------------------
// Canvas
// ----------------------------------------------------------------------------
class Canvas {
public:
    Canvas(int width, int height, Color background);

    int width() const  { return width_; }
    int height() const { return height_; }

    // Drawing is clipped to the canvas and, when set, to the clip box.
    void set_clip(int left, int top, int right, int bottom);
    void clear_clip();
    void pixel(int x, int y, Color color);
    void line(double x0, double y0, double x1, double y1, Color color, int thickness = 1);
    void dashed_line(double x0, double y0, double x1, double y1, Color color, int dash = 4);
    void fill_rectangle(int left, int top, int right, int bottom, Color color);
    void rectangle(int left, int top, int right, int bottom, Color color);
    void disc(double x, double y, double radius, Color color);
    void circle(double x, double y, double radius, Color color);

    // Text in the built-in 5x7 font at an integer scale. Anchors are 0 (left
    // or top), 0.5 (centre) and 1 (right or bottom). Vertical text runs
    // upwards and takes the anchors of its own reading direction.
    void text(const std::string& words, int x, int y, Color color, int scale = 1,
              double anchor_x = 0, double anchor_y = 0, bool vertical = false);
    static int text_width(const std::string& words, int scale) { return scale * 6 * int(words.size()) - scale; }
    static int text_height(int scale) { return scale * 7; }

    bool write_png(const std::string& path, std::string& error) const;

private:
    int width_, height_;
    int clip_left_, clip_top_, clip_right_, clip_bottom_;
    std::vector<uint8_t> rgb_;
};

// ----------------------------------------------------------------------------
// Figure
// ----------------------------------------------------------------------------
enum class Style { line, points };

struct Series {
    std::vector<double> x, y;
    Style       style = Style::line;
    std::string label;
    Color       color{31, 119, 180};
    bool        color_set = false;
};

struct Mark {
    double      x = 0, y = 0;
    std::string label;
};

struct Figure {
    std::string         title, x_label, y_label;
    int                 width = 720, height = 450;
    double              x_min = NAN, x_max = NAN, y_min = NAN, y_max = NAN;
    bool                grid = true;
    std::vector<Series> series;
    std::vector<Mark>   marks;

    bool render(Canvas& canvas, std::string& error) const;
    bool write_png(const std::string& path, std::string& error) const;
};

// Tick positions at 1, 2 or 5 times a power of ten, at most about count of
// them, covering [low, high].
std::vector<double> nice_ticks(double low, double high, int count);
std::string tick_label(double value, double step);

}  // namespace plot
