// ============================================================================
// hbt_report.hpp   HBT junction report over the lane's last nanoseconds
// ============================================================================
#pragma once

#include "lane_spice.hpp"

#include <string>
#include <vector>

namespace lane {

// ----------------------------------------------------------------------------
// Limits of the npn13G2 card
// ----------------------------------------------------------------------------
constexpr double hbt_vce_limit_fast = 1.4;
constexpr double hbt_vce_floor_cold = 0.4;
constexpr double hbt_vbe_limit_cold = 0.96;

// The card's thermal time constant is about 5 ns, and the window starts five
// of them after the deserialiser supplies have ramped.
constexpr double hbt_thermal_time_constant = 5e-9;
constexpr double hbt_shortest_window       = 1e-9;

// ----------------------------------------------------------------------------
// Per-device figures and the worst of them
// ----------------------------------------------------------------------------
struct HbtJunctions {
    std::string name;
    double      vbe_max = 0;
    double      vce_min = 0;
    double      vce_max = 0;
};

struct HbtExtreme {
    double      value = 0;
    std::string device;
};

struct HbtWorst {
    std::size_t devices = 0;
    HbtExtreme  vbe_max;
    HbtExtreme  vce_min;
    HbtExtreme  vce_max;
};

// Throws on an empty list.
HbtWorst worst_hbts(const std::vector<HbtJunctions>& devices);

// One line for each limit of the plan that the corner breaks.
std::vector<std::string> hbt_limit_violations(const std::string& corner, const HbtWorst& worst);

// ----------------------------------------------------------------------------
// Deck lines and their results
// ----------------------------------------------------------------------------
// A save line for every net of the devices, and the control lines that
// measure each device over [from, to] after the transient.
std::string hbt_saves(const std::vector<HbtInstance>& hbts);
std::string hbt_measures(const std::vector<HbtInstance>& hbts, double from, double to);

// Figures of every device from the ngspice log of those measures. Throws when
// a device lacks one or an extreme lies outside [from, to].
std::vector<HbtJunctions> read_hbt_measures(const std::string& log, const std::vector<HbtInstance>& hbts,
                                            double from, double to);

// Table of one device a line: name, Vbe max, Vce min, Vce max.
std::string hbt_table_text(const std::vector<HbtJunctions>& devices);
std::vector<HbtJunctions> parse_hbt_table(const std::string& text, const std::string& origin);

// ----------------------------------------------------------------------------
// Lane bench
// ----------------------------------------------------------------------------
constexpr const char* hbt_table_file = "hbt_window.txt";

struct HbtReport {
    std::vector<HbtInstance> hbts;
    double from = 0;
    double to   = 0;
    bool   runs = false;   // a device to report and a window long enough
};

// The devices of the lane deck on these cells, and the window up to the
// transient's stop time.
HbtReport plan_hbt_report(const Setup& setup, const CellChoice& cells, double stop);
std::string hbt_report_saves(const HbtReport& report);
std::string hbt_report_measures(const HbtReport& report);

// Prints the worst figures, writes the table into the run folder and returns
// the number of limits broken.
int report_hbts(const Setup& setup, const HbtReport& report, const std::string& log);

}  // namespace lane
