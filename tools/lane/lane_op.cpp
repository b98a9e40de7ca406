// ============================================================================
// lane_op.cpp   HBT junction check of a finished lane run
// ============================================================================
#include "hbt_report.hpp"
#include "lane_measure.hpp"
#include "lane_spice.hpp"

#include <cstdio>
#include <iostream>
#include <string>

using namespace lane;

namespace {

struct Options {
    std::string corner = "tt";
    std::string lane_run;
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
        else if (arg == "--lane-run") options.lane_run = value();
        else throw MeasureError("usage: lane_op [--corner tt|slow|fast|cold] [--lane-run DIR]");
    }
    if (options.lane_run.empty()) options.lane_run = "build/lane/" + options.corner;
    return options;
}

}  // namespace

// The lane bench writes one line for every HBT of the lane, measured over the
// last nanoseconds of its own transient. This judges that table.
int main(int argc, char** argv)
{
    try {
        Options options = parse(argc, argv);
        std::string path = options.lane_run + "/" + hbt_table_file;
        auto devices = parse_hbt_table(slurp(path), path);
        HbtWorst worst = worst_hbts(devices);

        std::printf("hbt_count = %zu\n", worst.devices);
        std::printf("hbt_vbe_max_v = %.4f\n", worst.vbe_max.value);
        std::printf("hbt_vce_min_v = %.4f\n", worst.vce_min.value);
        std::printf("hbt_vce_max_v = %.4f\n", worst.vce_max.value);
        std::printf("worst Vbe: %s\nworst Vce low: %s\nworst Vce high: %s\n", worst.vbe_max.device.c_str(),
                    worst.vce_min.device.c_str(), worst.vce_max.device.c_str());

        auto broken = hbt_limit_violations(options.corner, worst);
        for (const auto& line : broken) std::fprintf(stderr, "lane_op: %s\n", line.c_str());
        return broken.empty() ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "lane_op: " << error.what() << "\n";
        return 1;
    }
}
