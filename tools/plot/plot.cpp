// ============================================================================
// plot.cpp   small PNG line and scatter plots
// ============================================================================
#include "plot.hpp"

#include "font.hpp"

#include <png.h>

#include <algorithm>
#include <cstdio>
#include <cstring>

namespace plot {

bool parse_color(const std::string& text, Color& color)
{
    if (text.size() != 7 || text[0] != '#') return false;
    unsigned value = 0;
    for (size_t i = 1; i < 7; ++i) {
        char c = text[i];
        unsigned digit;
        if (c >= '0' && c <= '9')      digit = unsigned(c - '0');
        else if (c >= 'a' && c <= 'f') digit = unsigned(c - 'a' + 10);
        else if (c >= 'A' && c <= 'F') digit = unsigned(c - 'A' + 10);
        else return false;
        value = value * 16 + digit;
    }
    color = {uint8_t(value >> 16), uint8_t(value >> 8), uint8_t(value)};
    return true;
}

// ----------------------------------------------------------------------------
// Canvas
// ----------------------------------------------------------------------------
Canvas::Canvas(int width, int height, Color background)
    : width_(width), height_(height), rgb_(size_t(width) * size_t(height) * 3)
{
    clear_clip();
    for (size_t i = 0; i < rgb_.size(); i += 3) {
        rgb_[i]     = background.red;
        rgb_[i + 1] = background.green;
        rgb_[i + 2] = background.blue;
    }
}

void Canvas::set_clip(int left, int top, int right, int bottom)
{
    clip_left_ = left; clip_top_ = top; clip_right_ = right; clip_bottom_ = bottom;
}

void Canvas::clear_clip() { set_clip(0, 0, width_ - 1, height_ - 1); }

void Canvas::pixel(int x, int y, Color color)
{
    if (x < clip_left_ || x > clip_right_ || y < clip_top_ || y > clip_bottom_) return;
    if (x < 0 || x >= width_ || y < 0 || y >= height_) return;
    size_t at = (size_t(y) * size_t(width_) + size_t(x)) * 3;
    rgb_[at] = color.red; rgb_[at + 1] = color.green; rgb_[at + 2] = color.blue;
}

void Canvas::line(double x0, double y0, double x1, double y1, Color color, int thickness)
{
    double dx = x1 - x0, dy = y1 - y0;
    int steps = int(std::ceil(std::max(std::fabs(dx), std::fabs(dy)))) + 1;
    if (steps > 100000) return;   // far off the canvas
    int low = -(thickness - 1) / 2, high = thickness / 2;
    for (int i = 0; i <= steps; ++i) {
        double t = double(i) / steps;
        int x = int(std::lround(x0 + t * dx)), y = int(std::lround(y0 + t * dy));
        for (int a = low; a <= high; ++a)
            for (int b = low; b <= high; ++b) pixel(x + a, y + b, color);
    }
}

void Canvas::dashed_line(double x0, double y0, double x1, double y1, Color color, int dash)
{
    double length = std::hypot(x1 - x0, y1 - y0);
    int pieces = int(length / dash);
    for (int i = 0; i < pieces; i += 2) {
        double a = double(i) / pieces, b = double(std::min(i + 1, pieces)) / pieces;
        line(x0 + a * (x1 - x0), y0 + a * (y1 - y0), x0 + b * (x1 - x0), y0 + b * (y1 - y0), color);
    }
}

void Canvas::fill_rectangle(int left, int top, int right, int bottom, Color color)
{
    for (int y = top; y <= bottom; ++y)
        for (int x = left; x <= right; ++x) pixel(x, y, color);
}

void Canvas::rectangle(int left, int top, int right, int bottom, Color color)
{
    line(left, top, right, top, color);
    line(right, top, right, bottom, color);
    line(right, bottom, left, bottom, color);
    line(left, bottom, left, top, color);
}

void Canvas::disc(double x, double y, double radius, Color color)
{
    int r = int(std::ceil(radius));
    for (int a = -r; a <= r; ++a)
        for (int b = -r; b <= r; ++b)
            if (a * a + b * b <= radius * radius + 0.5)
                pixel(int(std::lround(x)) + a, int(std::lround(y)) + b, color);
}

void Canvas::circle(double x, double y, double radius, Color color)
{
    int steps = int(8 * radius) + 8;
    for (int i = 0; i < steps; ++i) {
        double angle = 2 * 3.14159265358979 * i / steps;
        pixel(int(std::lround(x + radius * std::cos(angle))),
              int(std::lround(y + radius * std::sin(angle))), color);
        pixel(int(std::lround(x + (radius - 1) * std::cos(angle))),
              int(std::lround(y + (radius - 1) * std::sin(angle))), color);
    }
}

void Canvas::text(const std::string& words, int x, int y, Color color, int scale,
                  double anchor_x, double anchor_y, bool vertical)
{
    int along  = text_width(words, scale);
    int across = text_height(scale);
    int start_along  = -int(std::lround(anchor_x * along));
    int start_across = -int(std::lround(anchor_y * across));

    for (size_t k = 0; k < words.size(); ++k) {
        const uint8_t* columns = glyph(words[k]);
        for (int column = 0; column < 5; ++column)
            for (int row = 0; row < 8; ++row) {
                if (!(columns[column] & (1 << row))) continue;
                for (int a = 0; a < scale; ++a)
                    for (int b = 0; b < scale; ++b) {
                        int u = start_along + (int(k) * 6 + column) * scale + a;
                        int v = start_across + row * scale + b;
                        if (vertical) pixel(x + v, y - u, color);
                        else          pixel(x + u, y + v, color);
                    }
            }
    }
}

bool Canvas::write_png(const std::string& path, std::string& error) const
{
    FILE* file = std::fopen(path.c_str(), "wb");
    if (!file) {
        error = "cannot write " + path;
        return false;
    }
    png_structp png = png_create_write_struct(PNG_LIBPNG_VER_STRING, nullptr, nullptr, nullptr);
    png_infop   info = png ? png_create_info_struct(png) : nullptr;
    if (!png || !info) {
        png_destroy_write_struct(&png, nullptr);
        std::fclose(file);
        error = "libpng setup failed";
        return false;
    }
    if (setjmp(png_jmpbuf(png))) {
        png_destroy_write_struct(&png, &info);
        std::fclose(file);
        error = "libpng failed on " + path;
        return false;
    }
    png_init_io(png, file);
    png_set_compression_level(png, 9);
    png_set_IHDR(png, info, png_uint_32(width_), png_uint_32(height_), 8, PNG_COLOR_TYPE_RGB,
                 PNG_INTERLACE_NONE, PNG_COMPRESSION_TYPE_DEFAULT, PNG_FILTER_TYPE_DEFAULT);
    png_write_info(png, info);
    for (int y = 0; y < height_; ++y)
        png_write_row(png, const_cast<png_bytep>(&rgb_[size_t(y) * size_t(width_) * 3]));
    png_write_end(png, nullptr);
    png_destroy_write_struct(&png, &info);
    if (std::fclose(file) != 0) {
        error = "write failed on " + path;
        return false;
    }
    return true;
}

// ----------------------------------------------------------------------------
// Ticks
// ----------------------------------------------------------------------------
std::vector<double> nice_ticks(double low, double high, int count)
{
    std::vector<double> ticks;
    if (!(high > low) || count < 2) return ticks;
    double rough = (high - low) / count;
    double power = std::pow(10.0, std::floor(std::log10(rough)));
    double step  = power;
    for (double factor : {1.0, 2.0, 5.0, 10.0})
        if (factor * power >= rough) { step = factor * power; break; }
    double first = std::ceil(low / step - 1e-9) * step;
    for (double tick = first; tick <= high + step * 1e-9; tick += step)
        ticks.push_back(std::fabs(tick) < step * 1e-9 ? 0.0 : tick);
    return ticks;
}

std::string tick_label(double value, double step)
{
    int decimals = 0;
    while (decimals < 6 && std::fabs(step * std::pow(10.0, decimals) -
                                     std::round(step * std::pow(10.0, decimals))) > 1e-6)
        ++decimals;
    char text[48];
    if (std::fabs(value) >= 1e6 || (value != 0 && std::fabs(value) < 1e-4))
        std::snprintf(text, sizeof text, "%g", value);
    else
        std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

// ----------------------------------------------------------------------------
// Figure
// ----------------------------------------------------------------------------
namespace {

const Color black{0, 0, 0};
const Color grey{215, 215, 215};
const Color white{255, 255, 255};
const Color palette[] = {{31, 119, 180}, {214, 39, 40}, {44, 160, 44}, {255, 127, 14},
                         {148, 103, 189}, {140, 86, 75}};

void range_of(const std::vector<Series>& series, bool along_x, double& low, double& high)
{
    double a = INFINITY, b = -INFINITY;
    for (const Series& s : series)
        for (double v : along_x ? s.x : s.y)
            if (std::isfinite(v)) { a = std::min(a, v); b = std::max(b, v); }
    if (std::isnan(low))  low  = a;
    if (std::isnan(high)) high = b;
}

// Automatic limits are widened to whole tick steps.
void widen(double& low, double& high, bool low_set, bool high_set)
{
    if (high <= low) { low -= 0.5; high += 0.5; }
    std::vector<double> ticks = nice_ticks(low, high, 6);
    if (ticks.size() < 2) return;
    double step = ticks[1] - ticks[0];
    if (!low_set)  low  = std::floor(low / step + 1e-9) * step;
    if (!high_set) high = std::ceil(high / step - 1e-9) * step;
}

}  // namespace

bool Figure::render(Canvas& canvas, std::string& error) const
{
    if (series.empty()) {
        error = "nothing to plot";
        return false;
    }
    for (const Series& s : series)
        if (s.x.size() != s.y.size() || s.x.empty()) {
            error = "series '" + s.label + "' is empty or uneven";
            return false;
        }

    double x_low = x_min, x_high = x_max, y_low = y_min, y_high = y_max;
    range_of(series, true, x_low, x_high);
    range_of(series, false, y_low, y_high);
    if (!std::isfinite(x_low) || !std::isfinite(x_high) || !std::isfinite(y_low) ||
        !std::isfinite(y_high)) {
        error = "no finite data";
        return false;
    }
    widen(x_low, x_high, !std::isnan(x_min), !std::isnan(x_max));
    widen(y_low, y_high, !std::isnan(y_min), !std::isnan(y_max));

    // layout
    const int scale = 2;
    int left   = 30 + Canvas::text_height(scale) + 6 * 6 * scale;
    int right  = canvas.width() - 24;
    int top    = title.empty() ? 20 : 20 + Canvas::text_height(scale) + 16;
    int bottom = canvas.height() - (24 + 2 * Canvas::text_height(scale) + 12);
    auto to_x = [&](double v) { return left + (v - x_low) / (x_high - x_low) * (right - left); };
    auto to_y = [&](double v) { return bottom - (v - y_low) / (y_high - y_low) * (bottom - top); };

    // grid and ticks
    std::vector<double> x_ticks = nice_ticks(x_low, x_high, 8);
    std::vector<double> y_ticks = nice_ticks(y_low, y_high, 7);
    double x_step = x_ticks.size() > 1 ? x_ticks[1] - x_ticks[0] : 1;
    double y_step = y_ticks.size() > 1 ? y_ticks[1] - y_ticks[0] : 1;
    for (double tick : x_ticks) {
        int x = int(std::lround(to_x(tick)));
        if (grid) canvas.line(x, top, x, bottom, grey);
        canvas.line(x, bottom, x, bottom + 5, black);
        canvas.text(tick_label(tick, x_step), x, bottom + 10, black, scale, 0.5, 0);
    }
    for (double tick : y_ticks) {
        int y = int(std::lround(to_y(tick)));
        if (grid) canvas.line(left, y, right, y, grey);
        canvas.line(left - 5, y, left, y, black);
        canvas.text(tick_label(tick, y_step), left - 10, y, black, scale, 1, 0.5);
    }
    canvas.rectangle(left, top, right, bottom, black);

    // labels
    if (!title.empty()) canvas.text(title, (left + right) / 2, 16, black, scale, 0.5, 0);
    if (!x_label.empty())
        canvas.text(x_label, (left + right) / 2, canvas.height() - 14, black, scale, 0.5, 1);
    if (!y_label.empty())
        canvas.text(y_label, 12, (top + bottom) / 2, black, scale, 0.5, 0, true);

    // data
    canvas.set_clip(left + 1, top + 1, right - 1, bottom - 1);
    for (size_t i = 0; i < series.size(); ++i) {
        const Series& s = series[i];
        Color color = s.color_set ? s.color : palette[i % 6];
        for (size_t k = 0; k < s.x.size(); ++k) {
            if (!std::isfinite(s.x[k]) || !std::isfinite(s.y[k])) continue;
            double x = to_x(s.x[k]), y = to_y(s.y[k]);
            if (s.style == Style::points) {
                canvas.disc(x, y, 2.5, color);
            } else if (k > 0 && std::isfinite(s.x[k - 1]) && std::isfinite(s.y[k - 1])) {
                canvas.line(to_x(s.x[k - 1]), to_y(s.y[k - 1]), x, y, color, 2);
            }
        }
    }

    // marks
    for (const Mark& mark : marks) {
        double x = to_x(mark.x), y = to_y(mark.y);
        canvas.dashed_line(x, bottom, x, y, black);
        canvas.dashed_line(left, y, x, y, black);
        canvas.circle(x, y, 6, black);
        if (!mark.label.empty()) {
            bool leftwards = x > (left + right) / 2.0;
            canvas.text(mark.label, int(x) + (leftwards ? -12 : 12), int(y) - 12, black, scale,
                        leftwards ? 1 : 0, 1);
        }
    }
    canvas.clear_clip();

    // legend
    std::vector<const Series*> labelled;
    for (const Series& s : series)
        if (!s.label.empty()) labelled.push_back(&s);
    if (!labelled.empty()) {
        int widest = 0;
        for (const Series* s : labelled) widest = std::max(widest, Canvas::text_width(s->label, scale));
        int row = Canvas::text_height(scale) + 8;
        int box_right = right - 10, box_left = box_right - widest - 48;
        int box_top = top + 10, box_bottom = box_top + row * int(labelled.size()) + 8;
        canvas.fill_rectangle(box_left, box_top, box_right, box_bottom, white);
        canvas.rectangle(box_left, box_top, box_right, box_bottom, black);
        for (size_t i = 0; i < labelled.size(); ++i) {
            const Series& s = *labelled[i];
            size_t index = size_t(labelled[i] - &series[0]);
            Color color = s.color_set ? s.color : palette[index % 6];
            int y = box_top + 8 + row * int(i) + row / 2 - 4;
            if (s.style == Style::points) canvas.disc(box_left + 20, y, 3, color);
            else canvas.line(box_left + 8, y, box_left + 32, y, color, 2);
            canvas.text(s.label, box_left + 40, y, black, scale, 0, 0.5);
        }
    }
    return true;
}

bool Figure::write_png(const std::string& path, std::string& error) const
{
    Canvas canvas(width, height, white);
    return render(canvas, error) && canvas.write_png(path, error);
}

}  // namespace plot
