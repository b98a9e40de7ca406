// ============================================================================
// hbt_report.cpp   HBT junction report over the lane's last nanoseconds
// ============================================================================
#include "hbt_report.hpp"

#include "lane_deck.hpp"
#include "lane_measure.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace lane {

namespace {

std::string voltage(const std::string& net)
{
    return net == "0" || net == "gnd" ? std::string("0") : "v(" + net + ")";
}

std::string measure_name(const char* quantity, std::size_t index)
{
    return std::string("hbt_") + quantity + "_" + std::to_string(index);
}

double parse_number(const std::string& text, const std::string& where)
{
    const char* start = text.c_str();
    while (*start == ' ' || *start == '\t') ++start;
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start || !std::isfinite(value)) throw MeasureError(where + ": no number in '" + text + "'");
    return value;
}

// Text of every file that a deck's .include lines name, the header excepted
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

}  // namespace

// ----------------------------------------------------------------------------
// Worst devices and limits
// ----------------------------------------------------------------------------
HbtWorst worst_hbts(const std::vector<HbtJunctions>& devices)
{
    if (devices.empty()) throw MeasureError("no HBT to report");
    HbtWorst worst;
    worst.devices = devices.size();
    worst.vbe_max = {devices.front().vbe_max, devices.front().name};
    worst.vce_min = {devices.front().vce_min, devices.front().name};
    worst.vce_max = {devices.front().vce_max, devices.front().name};
    for (const auto& device : devices) {
        if (device.vbe_max > worst.vbe_max.value) worst.vbe_max = {device.vbe_max, device.name};
        if (device.vce_min < worst.vce_min.value) worst.vce_min = {device.vce_min, device.name};
        if (device.vce_max > worst.vce_max.value) worst.vce_max = {device.vce_max, device.name};
    }
    return worst;
}

std::vector<std::string> hbt_limit_violations(const std::string& corner, const HbtWorst& worst)
{
    std::vector<std::string> broken;
    char line[256];
    if (corner == "fast" && worst.vce_max.value > hbt_vce_limit_fast) {
        std::snprintf(line, sizeof line, "Vce %.3f V above %.1f V at fast in %s", worst.vce_max.value,
                      hbt_vce_limit_fast, worst.vce_max.device.c_str());
        broken.push_back(line);
    }
    if (corner == "cold" && worst.vce_min.value < hbt_vce_floor_cold) {
        std::snprintf(line, sizeof line, "Vce %.3f V below %.1f V at cold in %s", worst.vce_min.value,
                      hbt_vce_floor_cold, worst.vce_min.device.c_str());
        broken.push_back(line);
    }
    if (corner == "cold" && worst.vbe_max.value > hbt_vbe_limit_cold) {
        std::snprintf(line, sizeof line, "Vbe %.3f V above %.2f V at cold in %s", worst.vbe_max.value,
                      hbt_vbe_limit_cold, worst.vbe_max.device.c_str());
        broken.push_back(line);
    }
    return broken;
}

// ----------------------------------------------------------------------------
// Deck lines
// ----------------------------------------------------------------------------
std::string hbt_saves(const std::vector<HbtInstance>& hbts)
{
    std::set<std::string> nets;
    for (const auto& hbt : hbts)
        for (const auto* net : {&hbt.collector, &hbt.base, &hbt.emitter})
            if (*net != "0" && *net != "gnd") nets.insert(*net);
    std::ostringstream text;
    std::size_t count = 0;
    for (const auto& net : nets) {
        if (count % 8 == 0) text << (count ? "\n" : "") << "save";
        text << " v(" << net << ")";
        ++count;
    }
    if (count) text << "\n";
    return text.str();
}

std::string hbt_measures(const std::vector<HbtInstance>& hbts, double from, double to)
{
    const std::string window = " from=" + format_number(from) + " to=" + format_number(to) + "\n";
    std::ostringstream text;
    for (std::size_t i = 0; i < hbts.size(); ++i) {
        const HbtInstance& hbt = hbts[i];
        text << "let hbt_junction = " << voltage(hbt.collector) << " - " << voltage(hbt.emitter) << "\n"
             << "meas tran " << measure_name("vce_max", i) << " max hbt_junction" << window
             << "meas tran " << measure_name("vce_min", i) << " min hbt_junction" << window
             << "let hbt_junction = " << voltage(hbt.base) << " - " << voltage(hbt.emitter) << "\n"
             << "meas tran " << measure_name("vbe_max", i) << " max hbt_junction" << window;
    }
    return text.str();
}

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------
std::vector<HbtJunctions> read_hbt_measures(const std::string& log, const std::vector<HbtInstance>& hbts,
                                            double from, double to)
{
    // A measure over a transient that stopped early prints 0 at time 0, so
    // the instant of every extreme must lie inside the window.
    const double slack = 1e-12;
    std::map<std::string, double> values;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("hbt_v", 0) != 0) continue;
        auto equals = line.find('=');
        if (equals == std::string::npos) continue;
        std::string name = line.substr(0, line.find_first_of(" \t="));
        auto at = line.find("at=");
        if (at == std::string::npos) throw MeasureError("HBT measure " + name + " has no instant: '" + line + "'");
        double instant = parse_number(line.substr(at + 3), "HBT measure " + name);
        if (instant < from - slack || instant > to + slack)
            throw MeasureError("HBT measure " + name + " lies outside the window: '" + line + "'");
        values[name] = parse_number(line.substr(equals + 1, at - equals - 1), "HBT measure " + name);
    }

    std::vector<HbtJunctions> devices;
    for (std::size_t i = 0; i < hbts.size(); ++i) {
        auto value = [&](const char* quantity) {
            auto found = values.find(measure_name(quantity, i));
            if (found == values.end())
                throw MeasureError("the log has no " + std::string(quantity) + " of " + hbts[i].name);
            return found->second;
        };
        devices.push_back({hbts[i].name, value("vbe_max"), value("vce_min"), value("vce_max")});
    }
    return devices;
}

std::string hbt_table_text(const std::vector<HbtJunctions>& devices)
{
    std::ostringstream text;
    text << "# device vbe_max_v vce_min_v vce_max_v\n";
    char numbers[96];
    for (const auto& device : devices) {
        std::snprintf(numbers, sizeof numbers, " %.6f %.6f %.6f\n", device.vbe_max, device.vce_min,
                      device.vce_max);
        text << device.name << numbers;
    }
    return text.str();
}

std::vector<HbtJunctions> parse_hbt_table(const std::string& text, const std::string& origin)
{
    std::vector<HbtJunctions> devices;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        HbtJunctions device;
        std::string extra;
        if (!(words >> device.name >> device.vbe_max >> device.vce_min >> device.vce_max) || (words >> extra)
            || !std::isfinite(device.vbe_max) || !std::isfinite(device.vce_min) || !std::isfinite(device.vce_max))
            throw MeasureError(origin + ":" + std::to_string(number) + ": garbled line '" + line + "'");
        devices.push_back(device);
    }
    if (devices.empty()) throw MeasureError(origin + ": no device");
    return devices;
}

// ----------------------------------------------------------------------------
// Lane bench
// ----------------------------------------------------------------------------
HbtReport plan_hbt_report(const Setup& setup, const CellChoice& cells, double stop)
{
    HbtReport report;
    const std::string netlist = included_text(deck_includes(setup, cells, true), setup.header);
    report.hbts = find_hbts(netlist, lane_instance(), "npn13G2");
    report.from = deserialiser_ramp_end + 5 * hbt_thermal_time_constant;
    // The last point may fall a rounding step short of the stop time.
    report.to   = stop - 1e-12;
    report.runs = !report.hbts.empty() && report.to - report.from >= hbt_shortest_window;
    return report;
}

std::string hbt_report_saves(const HbtReport& report)
{
    return report.runs ? hbt_saves(report.hbts) : std::string();
}

std::string hbt_report_measures(const HbtReport& report)
{
    return report.runs ? hbt_measures(report.hbts, report.from, report.to) : std::string();
}

int report_hbts(const Setup& setup, const HbtReport& report, const std::string& log)
{
    std::printf("hbt_count = %zu\n", report.hbts.size());
    if (report.hbts.empty()) return 0;
    if (!report.runs) {
        std::fprintf(stderr, "hbt report: the transient ends %.2f ns after the window start, under %.1f ns\n",
                     (report.to - report.from) * 1e9, hbt_shortest_window * 1e9);
        return 1;
    }

    auto devices = read_hbt_measures(log, report.hbts, report.from, report.to);
    std::ofstream(setup.run_dir + "/" + hbt_table_file) << hbt_table_text(devices);
    HbtWorst worst = worst_hbts(devices);
    std::printf("hbt_window_from_ns = %.3f\n", report.from * 1e9);
    std::printf("hbt_window_to_ns = %.3f\n", report.to * 1e9);
    std::printf("hbt_vbe_max_v = %.4f\n", worst.vbe_max.value);
    std::printf("hbt_vce_min_v = %.4f\n", worst.vce_min.value);
    std::printf("hbt_vce_max_v = %.4f\n", worst.vce_max.value);
    std::fprintf(stderr, "hbt report: Vbe max in %s, Vce min in %s, Vce max in %s\n",
                 worst.vbe_max.device.c_str(), worst.vce_min.device.c_str(), worst.vce_max.device.c_str());

    auto broken = hbt_limit_violations(setup.corner, worst);
    for (const auto& line : broken) std::fprintf(stderr, "hbt report: %s\n", line.c_str());
    std::printf("hbt_limit_violations = %zu\n", broken.size());
    std::fflush(stdout);
    return static_cast<int>(broken.size());
}

}  // namespace lane
