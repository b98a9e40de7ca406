// ============================================================================
// lane_op.cpp   HBT junction check of the powered lane
// ============================================================================
#include "lane_deck.hpp"
#include "lane_measure.hpp"
#include "lane_spice.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace lane;

namespace {

// ----------------------------------------------------------------------------
// Limits of the npn13G2 card
// ----------------------------------------------------------------------------
const double vce_limit_fast = 1.4;
const double vce_floor_cold = 0.4;
const double vbe_limit_cold = 0.96;

// ----------------------------------------------------------------------------
// Window of the powered lane
// ----------------------------------------------------------------------------
const double window_start = 1.1e-9;
const double window_end   = 1.6e-9;

// Text of every file that a deck's .include lines name, the header excepted.
std::string included_text(const std::string& includes, const std::string& header)
{
    std::istringstream lines(includes);
    std::string line, text;
    while (std::getline(lines, line)) {
        if (line.rfind(".include ", 0) != 0) continue;
        std::string path = line.substr(9);
        if (path == header) continue;
        text += slurp(path) + "\n";
    }
    return text;
}

struct Options {
    std::string           corner = "tt";
    std::string           run_dir;
    std::set<std::string> behavioural;
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw MeasureError("missing value after " + arg);
            return argv[++i];
        };
        if (arg == "--corner") options.corner = value();
        else if (arg == "--run-dir") options.run_dir = value();
        else if (arg == "--behavioural") {
            std::istringstream in(value());
            std::string cell;
            while (std::getline(in, cell, ','))
                if (!cell.empty()) options.behavioural.insert(cell);
        } else {
            throw MeasureError("usage: lane_op [--corner tt|slow|fast|cold] [--run-dir DIR] [--behavioural CELL,CELL]");
        }
    }
    if (options.run_dir.empty()) options.run_dir = "build/lane/op_" + options.corner;
    return options;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options = parse(argc, argv);
        Setup setup = make_setup(options.corner, options.run_dir);
        write_spiceinit(setup);
        CellChoice cells = choose_cells(setup, options.behavioural);
        if (!cells.behavioural.empty())
            std::cerr << "lane_op: " << cells.behavioural.size() << " cells are behavioural stand-ins\n";

        // The pads sit at the +3 level, the largest swing the CTLE input sees.
        std::ofstream(setup.run_dir + "/op_pattern.sp")
            << ".subckt tx_pattern level vss\nvlevel  level  vss  dc 3\n.ends tx_pattern\n";

        // The window starts after the deserialiser supplies have ramped and
        // the latches have run for half a nanosecond, so every domain is
        // powered and switching on the bench clock.
        std::string includes = deck_includes(setup, cells, true);
        std::ostringstream deck;
        deck << "lane HBT junctions, powered and clocked\n"
             << includes << parts_includes(setup, true)
             << ".include " << setup.run_dir << "/op_pattern.sp\n"
             << supplies() << deserialiser_supplies() << lane_stimulus(setup, cells, LaneControls{})
             << ".option klu\n"
             << control_head()
             << "set filetype=ascii\n"
             << "tran 10p " << format_number(window_end) << " " << format_number(window_start) << " 2p\n"
             << "write window.raw\n"
             << control_tail();
        std::ofstream(setup.run_dir + "/window.sp") << deck.str();

        RunResult result = run_ngspice(setup, "window.sp", done_marker);
        RawData window = read_raw(setup.run_dir + "/window.raw");
        std::map<std::string, std::size_t> column;
        for (std::size_t v = 0; v < window.names.size(); ++v) column[window.names[v]] = v;

        auto hbts = find_hbts(included_text(includes, setup.header), lane_instance(), "npn13G2");
        if (hbts.empty()) throw MeasureError("no npn13G2 instance in the lane");

        auto voltage = [&](const std::vector<double>& point, const std::string& net) {
            if (net == "0") return 0.0;
            auto found = column.find(net);
            if (found == column.end()) throw MeasureError("no voltage for net " + net + " in the window");
            return point[found->second];
        };

        const HbtInstance* vce_high = nullptr;
        const HbtInstance* vce_low  = nullptr;
        const HbtInstance* vbe_high = nullptr;
        double vce_max = -1e9, vce_min = 1e9, vbe_max = -1e9;
        for (const auto& point : window.points) {
            for (const auto& hbt : hbts) {
                double vce = voltage(point, hbt.collector) - voltage(point, hbt.emitter);
                double vbe = voltage(point, hbt.base) - voltage(point, hbt.emitter);
                if (vce > vce_max) { vce_max = vce; vce_high = &hbt; }
                if (vce < vce_min) { vce_min = vce; vce_low = &hbt; }
                if (vbe > vbe_max) { vbe_max = vbe; vbe_high = &hbt; }
            }
        }

        std::printf("hbt_count = %zu\n", hbts.size());
        std::printf("window_points = %zu\n", window.points.size());
        std::printf("hbt_vce_max_v = %.4f\n", vce_max);
        std::printf("hbt_vce_min_v = %.4f\n", vce_min);
        std::printf("hbt_vbe_max_v = %.4f\n", vbe_max);
        std::printf("behavioural_cells = %zu\n", cells.behavioural.size());
        std::printf("cpu_seconds = %.2f\n", result.cpu_seconds);
        std::printf("worst Vce high: %s\nworst Vce low: %s\nworst Vbe: %s\n", vce_high->name.c_str(),
                    vce_low->name.c_str(), vbe_high->name.c_str());

        bool fail = false;
        if (setup.corner == "fast" && vce_max > vce_limit_fast) {
            std::fprintf(stderr, "lane_op: Vce %.3f V above %.1f V at fast (%s)\n", vce_max, vce_limit_fast,
                         vce_high->name.c_str());
            fail = true;
        }
        if (setup.corner == "cold" && vbe_max > vbe_limit_cold) {
            std::fprintf(stderr, "lane_op: Vbe %.3f V above %.2f V at cold (%s)\n", vbe_max, vbe_limit_cold,
                         vbe_high->name.c_str());
            fail = true;
        }
        if (setup.corner == "cold" && vce_min < vce_floor_cold) {
            std::fprintf(stderr, "lane_op: Vce %.3f V below %.1f V at cold (%s)\n", vce_min, vce_floor_cold,
                         vce_low->name.c_str());
            fail = true;
        }
        return fail ? 1 : 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_op: " << error.what() << "\n";
        return 1;
    }
}
