// ============================================================================
// plot_main.cpp   column files to a PNG plot
// ============================================================================
#include "plot.hpp"
#include "plot_columns.hpp"

#include <cerrno>
#include <cstdlib>
#include <iostream>
#include <string>

namespace {

void usage()
{
    std::cerr <<
        "usage: plot --output FILE.png [figure options] --series FILE [series options] ...\n"
        "figure:  --title T  --x-label T  --y-label T  --size WxH\n"
        "         --x-range LOW:HIGH  --y-range LOW:HIGH  (either side may be empty)\n"
        "         --mark X,Y[,LABEL]  --no-grid\n"
        "series:  --columns X,Y (from 0, default 0,1)  --style line|points\n"
        "         --label T  --color #rrggbb  --x-scale K  --y-scale K\n";
}

bool number(const std::string& text, double& value)
{
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && errno == 0 && *end == '\0' && std::isfinite(value);
}

bool range(const std::string& text, double& low, double& high)
{
    size_t colon = text.find(':');
    if (colon == std::string::npos) return false;
    std::string a = text.substr(0, colon), b = text.substr(colon + 1);
    if (!a.empty() && !number(a, low)) return false;
    if (!b.empty() && !number(b, high)) return false;
    return true;
}

struct Pending {
    std::string path;
    size_t      x_column = 0, y_column = 1;
    double      x_scale = 1, y_scale = 1;
    plot::Series series;
};

}  // namespace

int main(int argc, char** argv)
{
    plot::Figure         figure;
    std::vector<Pending> pending;
    std::string          output;

    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "-h" || key == "--help") { usage(); return 0; }
        if (key == "--no-grid") { figure.grid = false; continue; }
        if (i + 1 >= argc) {
            std::cerr << "plot: " << key << " needs a value\n";
            return 2;
        }
        std::string value = argv[++i];
        bool good = true;
        Pending* last = pending.empty() ? nullptr : &pending.back();
        bool series_option = key == "--columns" || key == "--style" || key == "--label"
                          || key == "--color" || key == "--x-scale" || key == "--y-scale";
        if (series_option && !last) {
            std::cerr << "plot: " << key << " before any --series\n";
            return 2;
        }

        if (key == "--output")       output = value;
        else if (key == "--title")   figure.title = value;
        else if (key == "--x-label") figure.x_label = value;
        else if (key == "--y-label") figure.y_label = value;
        else if (key == "--size") {
            size_t cross = value.find('x');
            double w = 0, h = 0;
            good = cross != std::string::npos && number(value.substr(0, cross), w)
                && number(value.substr(cross + 1), h) && w >= 200 && h >= 150 && w <= 4000 && h <= 4000;
            figure.width = int(w);
            figure.height = int(h);
        }
        else if (key == "--x-range") good = range(value, figure.x_min, figure.x_max);
        else if (key == "--y-range") good = range(value, figure.y_min, figure.y_max);
        else if (key == "--mark") {
            plot::Mark mark;
            size_t first = value.find(','), second = value.find(',', first + 1);
            good = first != std::string::npos
                && number(value.substr(0, first), mark.x)
                && number(value.substr(first + 1, second == std::string::npos ? std::string::npos
                                                                              : second - first - 1),
                          mark.y);
            if (second != std::string::npos) mark.label = value.substr(second + 1);
            figure.marks.push_back(mark);
        }
        else if (key == "--series") {
            pending.emplace_back();
            pending.back().path = value;
        }
        else if (key == "--columns") {
            size_t comma = value.find(',');
            double x = 0, y = 0;
            good = comma != std::string::npos && number(value.substr(0, comma), x)
                && number(value.substr(comma + 1), y) && x >= 0 && y >= 0 && x == int(x) && y == int(y);
            last->x_column = size_t(x);
            last->y_column = size_t(y);
        }
        else if (key == "--style") {
            good = value == "line" || value == "points";
            last->series.style = value == "points" ? plot::Style::points : plot::Style::line;
        }
        else if (key == "--label")   last->series.label = value;
        else if (key == "--color")   good = last->series.color_set = plot::parse_color(value, last->series.color);
        else if (key == "--x-scale") good = number(value, last->x_scale);
        else if (key == "--y-scale") good = number(value, last->y_scale);
        else {
            std::cerr << "plot: unknown option " << key << "\n";
            usage();
            return 2;
        }
        if (!good) {
            std::cerr << "plot: bad value '" << value << "' for " << key << "\n";
            return 2;
        }
    }
    if (output.empty() || pending.empty()) {
        usage();
        return 2;
    }

    // data
    for (Pending& item : pending) {
        plot::Table table;
        std::string error;
        size_t need = std::max(item.x_column, item.y_column) + 1;
        if (!plot::read_columns(item.path, need, table, error)) {
            std::cerr << "plot: " << error << "\n";
            return 1;
        }
        for (double v : table.column(item.x_column)) item.series.x.push_back(v * item.x_scale);
        for (double v : table.column(item.y_column)) item.series.y.push_back(v * item.y_scale);
        figure.series.push_back(item.series);
    }

    std::string error;
    if (!figure.write_png(output, error)) {
        std::cerr << "plot: " << error << "\n";
        return 1;
    }
    return 0;
}
