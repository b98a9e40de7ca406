// ============================================================================
// test_hbt_report.cpp   HBT junction report: measures, worst devices, limits
// ============================================================================
#include "hbt_report.hpp"
#include "lane_deck.hpp"
#include "lane_measure.hpp"
#include "unit_check.hpp"

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace lane;
using unit::check;
using unit::near;
using unit::throws;

namespace {

HbtJunctions device(const std::string& name, double vbe_max, double vce_min, double vce_max)
{
    return {name, vbe_max, vce_min, vce_max};
}

// ----------------------------------------------------------------------------
// ngspice on known waveforms
// ----------------------------------------------------------------------------
// Two devices on plain sources. Over the window 1.2 to 1.8 ns:
//   q1: c ramps 1.0 V at 1 ns to 2.0 V at 2 ns, e holds 0.1 V, b = e + 0.8 V
//       plus 0.1 V at 1 GHz (phase 0), so Vce 1.1 to 1.7 V, Vbe max 0.9 V
//   q2: c falls 2.0 V at 1 ns to 0.5 V at 2 ns, its emitter is ground and
//       b steps 0.7 to 0.95 V at 1.5 ns, so Vce 0.8 to 1.7 V, Vbe max 0.95 V
// Outside the window q1's Vce reaches 1.9 V and q2's 0.5 V, which a swapped or
// missing window would report.
void known_waveforms()
{
    const std::string folder = fs::absolute("build/unit/hbt_report").string();
    fs::create_directories(folder);
    Setup setup;
    setup.run_dir = folder;

    std::vector<HbtInstance> hbts = {{"xq1", "c1", "b1", "e1"}, {"xq2", "c2", "b2", "0"}};
    std::ofstream(folder + "/known.sp")
        << "hbt report on known waveforms\n"
        << "vc1  c1  0  pwl(0 1 1n 1 2n 2)\n"
        << "ve1  e1  0  dc 0.1\n"
        << "vb1  b1  0  sin(0.9 0.1 1G)\n"
        << "vc2  c2  0  pwl(0 2 1n 2 2n 0.5)\n"
        << "vb2  b2  0  pwl(0 0.7 1.5n 0.7 1.501n 0.95)\n"
        << "r1   c1  0  1k\n"
        << control_head() << hbt_saves(hbts) << "tran 1p 2n 0 1p\n"
        << hbt_measures(hbts, 1.2e-9, 1.8e-9) << control_tail();
    RunResult result = run_ngspice(setup, "known.sp", done_marker);
    auto devices = read_hbt_measures(result.log, hbts, 1.2e-9, 1.8e-9);

    check(devices.size() == 2, "two devices read from the log");
    check(devices[0].name == "xq1" && devices[1].name == "xq2", "device names in order");
    near(devices[0].vce_min, 1.1, 2e-3, "q1 Vce min at the window start");
    near(devices[0].vce_max, 1.7, 2e-3, "q1 Vce max at the window end");
    near(devices[0].vbe_max, 0.9, 2e-3, "q1 Vbe max, emitter subtracted");
    near(devices[1].vce_min, 0.8, 2e-3, "q2 Vce min at the window end");
    near(devices[1].vce_max, 1.7, 2e-3, "q2 Vce max at the window start");
    near(devices[1].vbe_max, 0.95, 2e-3, "q2 Vbe max after its step");

    HbtWorst worst = worst_hbts(devices);
    check(worst.vce_min.device == "xq2", "lowest Vce in q2");
    near(worst.vbe_max.value, 0.95, 2e-3, "highest Vbe from q2");
}

// ----------------------------------------------------------------------------
// Worst devices in both orders
// ----------------------------------------------------------------------------
void worst_in_both_orders()
{
    std::vector<HbtJunctions> forward = {device("xa", 0.90, 0.50, 1.20), device("xb", 0.95, 0.30, 1.50)};
    std::vector<HbtJunctions> backward = {forward[1], forward[0]};
    for (const auto* list : {&forward, &backward}) {
        HbtWorst worst = worst_hbts(*list);
        check(worst.devices == 2, "device count");
        check(worst.vbe_max.device == "xb" && worst.vbe_max.value == 0.95, "Vbe max picks xb");
        check(worst.vce_min.device == "xb" && worst.vce_min.value == 0.30, "Vce min picks xb");
        check(worst.vce_max.device == "xb" && worst.vce_max.value == 1.50, "Vce max picks xb");
    }

    std::vector<HbtJunctions> split = {device("xa", 0.97, 0.35, 1.10), device("xb", 0.80, 0.60, 1.45)};
    HbtWorst worst = worst_hbts(split);
    check(worst.vbe_max.device == "xa" && worst.vce_min.device == "xa" && worst.vce_max.device == "xb",
          "each extreme from its own device");
    throws<MeasureError>([] { worst_hbts({}); }, "no device fails");
}

// ----------------------------------------------------------------------------
// Limits of the plan
// ----------------------------------------------------------------------------
void limits()
{
    HbtWorst within = worst_hbts({device("xa", 0.95, 0.41, 1.39)});
    HbtWorst outside = worst_hbts({device("xa", 0.97, 0.39, 1.41)});

    check(hbt_limit_violations("fast", within).empty(), "fast within");
    check(hbt_limit_violations("fast", outside).size() == 1, "fast: Vce above 1.4 V only");
    check(hbt_limit_violations("cold", within).empty(), "cold within");
    check(hbt_limit_violations("cold", outside).size() == 2, "cold: Vce floor and Vbe");
    check(hbt_limit_violations("tt", outside).empty(), "no limit at tt");
    check(hbt_limit_violations("slow", outside).empty(), "no limit at slow");

    auto lines = hbt_limit_violations("fast", outside);
    check(!lines.empty() && lines[0].find("xa") != std::string::npos, "violation names the device");
}

// ----------------------------------------------------------------------------
// Deck lines, log and table
// ----------------------------------------------------------------------------
void deck_lines()
{
    std::vector<HbtInstance> hbts = {{"xlane.xq1", "xlane.c", "xlane.b", "0"}, {"xlane.xq2", "vcc", "xlane.b", "xlane.e"}};
    std::string saves = hbt_saves(hbts);
    check(saves.find("v(xlane.b)") != std::string::npos && saves.find("v(vcc)") != std::string::npos,
          "saves every net");
    check(saves.find("v(0)") == std::string::npos, "ground is not saved");
    check(saves.find("v(xlane.b)") == saves.rfind("v(xlane.b)"), "a shared net is saved once");

    std::string measures = hbt_measures(hbts, 25.6e-9, 27.5e-9);
    check(measures.find("let hbt_junction = v(xlane.c) - 0\n") != std::string::npos, "ground emitter as 0");
    check(measures.find("let hbt_junction = v(vcc) - v(xlane.e)\n") != std::string::npos, "collector minus emitter");
    check(measures.find("meas tran hbt_vbe_max_1 max hbt_junction from=2.56e-08 to=2.75e-08") != std::string::npos,
          "window on every measure");
}

void log_and_table()
{
    std::vector<HbtInstance> hbts = {{"xq1", "c", "b", "e"}};
    std::string log = "noise\nhbt_vce_max_0       =  1.250000e+00 at=  2.6e-08\n"
                      "hbt_vce_min_0       =  4.500000e-01 at=  2.7e-08\n"
                      "hbt_vbe_max_0       =  9.100000e-01 at=  2.6e-08\n";
    auto devices = read_hbt_measures(log, hbts, 25.6e-9, 27.5e-9);
    check(devices.size() == 1 && devices[0].vce_max == 1.25 && devices[0].vce_min == 0.45
              && devices[0].vbe_max == 0.91, "log values by name");

    std::string missing = "hbt_vce_max_0 = 1.25 at= 2.6e-08\nhbt_vbe_max_0 = 0.91 at= 2.6e-08\n";
    throws<MeasureError>([&] { read_hbt_measures(missing, hbts, 25.6e-9, 27.5e-9); }, "missing measure fails");
    std::string garbled = "hbt_vce_max_0 = 1.25 at= 2.6e-08\nhbt_vce_min_0 = nope at= 2.6e-08\n"
                          "hbt_vbe_max_0 = 0.91 at= 2.6e-08\n";
    throws<MeasureError>([&] { read_hbt_measures(garbled, hbts, 25.6e-9, 27.5e-9); }, "garbled measure fails");

    // what ngspice prints for a transient aborted at its first point
    std::string aborted = "hbt_vce_max_0       =  0.000000e+00 at=  0.000000e+00\n"
                          "hbt_vce_min_0       =  0.000000e+00 at=  0.000000e+00\n"
                          "hbt_vbe_max_0       =  0.000000e+00 at=  0.000000e+00\n";
    throws<MeasureError>([&] { read_hbt_measures(aborted, hbts, 25.6e-9, 27.5e-9); }, "extreme outside the window fails");
    std::string no_instant = "hbt_vce_max_0 = 1.25\nhbt_vce_min_0 = 0.45\nhbt_vbe_max_0 = 0.91\n";
    throws<MeasureError>([&] { read_hbt_measures(no_instant, hbts, 25.6e-9, 27.5e-9); }, "measure without instant fails");

    auto again = parse_hbt_table(hbt_table_text(devices), "table");
    check(again.size() == 1 && again[0].name == "xq1", "table keeps the name");
    near(again[0].vce_min, 0.45, 1e-9, "table keeps Vce min");

    throws<MeasureError>([] { parse_hbt_table("# device vbe_max_v vce_min_v vce_max_v\n", "empty"); },
                         "empty table fails");
    throws<MeasureError>([] { parse_hbt_table("xq1 0.9 0.5\n", "short"); }, "short line fails");
    throws<MeasureError>([] { parse_hbt_table("xq1 0.9 0.5 1.2 7\n", "long"); }, "long line fails");
    throws<MeasureError>([] { parse_hbt_table("xq1 0.9 x 1.2\n", "word"); }, "word for a number fails");
}

}  // namespace

int main()
{
    worst_in_both_orders();
    limits();
    deck_lines();
    log_and_table();
    try {
        known_waveforms();
    } catch (const std::exception& error) {
        std::cout << "known waveforms: " << error.what() << "\n";
        unit::check(false, "ngspice run on known waveforms");
    }
    return unit::summary("test_hbt_report: ");
}
