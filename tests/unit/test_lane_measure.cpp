// ============================================================================
// test_lane_measure.cpp   tests of the lane bench measurements
// ============================================================================
#include "../../tools/lane/lane_deck.hpp"
#include "../../tools/lane/lane_measure.hpp"
#include "../../tools/lane/lane_spice.hpp"
#include "unit_check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace lane;

namespace {

using unit::check;
using unit::near;

void throws(const std::function<void()>& action, const std::string& name)
{
    unit::throws<MeasureError>(action, name);
}

std::string scratch(const std::string& name, const std::string& text)
{
    fs::path folder = fs::temp_directory_path() / "test_lane_measure";
    fs::create_directories(folder);
    std::string path = (folder / name).string();
    std::ofstream(path) << text;
    return path;
}

const double ui = 62.5e-12;

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------
void test_tables()
{
    std::string good = scratch("good.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n");
    Table table = read_table(good);
    check(table.rows() == 3, "table rows");
    near(table.column("v(b)")[2], 6, 0, "table value by name");
    near(table.time()[1], 1e-12, 1e-24, "table time");

    throws([] { read_table("/nonexistent/lane/table.txt"); }, "table missing file fails");
    throws([] { read_table(scratch("cut.txt", " time v(a)\n 0 1\n 1e-12 3\n 2e-12")); },
           "table cut short fails");
    throws([] { read_table(scratch("fields.txt", " time v(a)\n 0 1\n 1e-12\n")); },
           "table short row fails");
    throws([] { read_table(scratch("garbled.txt", " time v(a)\n 0 1\n 1e-12 x3\n")); },
           "table unreadable number fails");
    throws([] { read_table(scratch("noheader.txt", " 0 1\n 1e-12 3\n")); }, "table without header fails");
    throws([] { read_table(scratch("order.txt", " time v(a)\n 0 1\n 2e-12 3\n 1e-12 3\n")); },
           "table with decreasing time fails");
    throws([] { read_table(scratch("empty.txt", "")); }, "empty table fails");
}

// ----------------------------------------------------------------------------
// Waveform helpers
// ----------------------------------------------------------------------------
void test_waveforms()
{
    std::vector<double> t, y;
    for (int i = 0; i <= 100; ++i) {
        t.push_back(i * 1e-12);
        y.push_back(std::sin(2 * M_PI * i / 50.0));
    }
    near(interpolate(t, y, 12.5e-12), std::sin(2 * M_PI * 12 / 50.0) * 0.5 + std::sin(2 * M_PI * 13 / 50.0) * 0.5,
         1e-12, "interpolate between points");
    throws([&] { interpolate(t, y, 200e-12); }, "interpolate outside fails");

    auto rising  = crossings(t, y, 0.5, +1);
    auto falling = crossings(t, y, 0.5, -1);
    check(rising.size() == 2 && falling.size() == 2, "crossing counts");
    // sin reaches 0.5 rising at 1/12 of the period and falling at 5/12
    near(rising.front(), 50e-12 / 12, 0.2e-12, "rising crossing time");
    near(falling.front(), 50e-12 * 5 / 12, 0.2e-12, "falling crossing time");

    std::vector<double> ramp;
    for (double x : t) ramp.push_back(2 * x / 1e-12);
    near(average(t, ramp, 10e-12, 30e-12), 40, 1e-9, "average of a ramp");
    throws([&] { average(t, ramp, 30e-12, 10e-12); }, "average over an empty interval fails");
}

// ----------------------------------------------------------------------------
// Symbols
// ----------------------------------------------------------------------------
void test_symbols()
{
    check(!symbol_msb(-3) && !symbol_lsb(-3), "gray -3 is 00");
    check(!symbol_msb(-1) && symbol_lsb(-1), "gray -1 is 01");
    check(symbol_msb(1) && symbol_lsb(1), "gray +1 is 11");
    check(symbol_msb(3) && !symbol_lsb(3), "gray +3 is 10");

    auto symbols = read_symbols(scratch("symbols.txt", "-3\n1\n3\n-1\n"));
    check(symbols.size() == 4 && symbols[1] == 1 && symbols[3] == -1, "symbol list read");
    throws([] { read_symbols(scratch("badsymbols.txt", "-3\n2\n")); }, "symbol list with 2 fails");
    throws([] { read_symbols(scratch("nosymbols.txt", "\n")); }, "empty symbol list fails");
    throws([] { read_symbols("/nonexistent/lane/symbols.txt"); }, "missing symbol list fails");
}

// ----------------------------------------------------------------------------
// Pulse
// ----------------------------------------------------------------------------
// Per-unit pulse h: 0 before 100 ps after the start, a triangle peaking at
// 40 mV at 250 ps, then a post-cursor tail decaying from 5 mV.
double unit_pulse(double dt)
{
    if (dt < 100e-12) return 0;
    if (dt < 250e-12) return 0.040 * (dt - 100e-12) / 150e-12;
    if (dt < 400e-12) return 0.040 - 0.035 * (dt - 250e-12) / 150e-12;
    return 0.005 * std::exp(-(dt - 400e-12) / 200e-12);
}

void make_pulse(double baseline, double dc_per_unit, std::vector<double>& t, std::vector<double>& v,
                double pulse_start, double high_start, double scale)
{
    t.clear();
    v.clear();
    for (int i = 0; i <= 7000; ++i) {
        double at = i * 1e-12;
        double value = baseline;
        // the pulse: +6 units for one UI, built from two steps of the settled response
        value += 6 * scale * unit_pulse(at - pulse_start);
        // the high run adds a step of 6 units of DC gain with a 100 ps delay
        if (at > high_start + 100e-12) value += 6 * dc_per_unit;
        t.push_back(at);
        v.push_back(value);
    }
}

void test_pulse()
{
    std::vector<double> t, v;
    double pulse_start = 1e-9, high_start = 4.5e-9;
    make_pulse(-0.15, 0.05, t, v, pulse_start, high_start, 1.0);
    Pulse pulse = analyse_pulse(t, v, pulse_start, ui, high_start, 3, 24);
    near(pulse.cursor, 0.040, 1e-4, "pulse main cursor per unit");
    near(pulse.peak_delay, 250e-12, 1.5e-12, "pulse peak delay");
    near(pulse.baseline, -0.15, 1e-9, "pulse baseline");
    near(pulse.dc_gain, 0.05, 1e-9, "pulse DC gain per unit");
    near(pulse.middle, 0.0, 1e-9, "pulse middle");
    near(pulse.postcursors.at(1), 0.040 - 0.035 * 125.0 / 150.0, 1e-4, "pulse second post-cursor");
    near(pulse.precursors.at(0), 0.040 * 87.5 / 150.0, 1e-4, "pulse first pre-cursor");

    Thresholds levels = thresholds_from_pulse(pulse);
    near(levels.upper, 0.080, 2e-4, "upper threshold at twice the cursor");
    near(levels.lower, -0.080, 2e-4, "lower threshold at twice the cursor");
    near(levels.middle, 0.0, 1e-9, "middle threshold");

    // an inverted front end must fail
    std::vector<double> inverted;
    for (double x : v) inverted.push_back(-x);
    throws([&] { analyse_pulse(t, inverted, pulse_start, ui, high_start, 3, 24); }, "inverted pulse fails");
    throws([&] { analyse_pulse(t, v, pulse_start, ui, 6.95e-9, 3, 24); }, "pulse with a short high run fails");

    // the larger inner eye wins, whichever comes first
    std::vector<double> t2, v2;
    make_pulse(-0.15, 0.05, t2, v2, pulse_start, high_start, 1.5);
    Pulse bigger = analyse_pulse(t2, v2, pulse_start, ui, high_start, 3, 24);
    check(bigger.inner_eye != pulse.inner_eye, "inner eyes differ");
    std::size_t expected = bigger.inner_eye > pulse.inner_eye ? 1 : 0;
    check(best_pulse({pulse, bigger}) == expected, "best pulse, first order");
    check(best_pulse({bigger, pulse}) == 1 - expected, "best pulse, second order");
    throws([] { best_pulse({}); }, "best of no pulses fails");
}

// ----------------------------------------------------------------------------
// DAC
// ----------------------------------------------------------------------------
void test_dac()
{
    DacFit fit = fit_dac({-192, -64, 64, 192}, {-0.3015, -0.1015, 0.0985, 0.2985});
    near(fit.step, 1.5625e-3, 1e-9, "DAC step");
    near(fit.offset, -1.5e-3, 1e-9, "DAC offset");
    check(code_for_threshold(fit, 0.150, -256, 255) == 97, "code for +150 mV");
    check(code_for_threshold(fit, -0.150, -256, 255) == -95, "code for -150 mV");
    throws([&] { code_for_threshold(fit, 0.9, -256, 255); }, "threshold beyond the DAC fails");
    throws([] { fit_dac({5, 5}, {0.1, 0.2}); }, "DAC fit on one code fails");

    DacFit falling = fit_dac({-100, 100}, {0.16, -0.16});
    near(falling.step, -1.6e-3, 1e-12, "negative DAC step");
    check(code_for_threshold(falling, 0.08, -256, 255) == -50, "code on a negative step");
}

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------
// PAM4 wave with levels spacing 0.2 V and a per-level error that shrinks one
// eye, linear 20 ps transitions centred on the symbol boundaries.
void make_eye(const std::vector<int>& symbols, double squeeze_upper, double squeeze_lower,
              std::vector<double>& t, std::vector<double>& v)
{
    t.clear(); v.clear();
    auto level = [&](std::size_t k) {
        int s = symbols[k];
        double value = 0.1 * s;
        // alternate symbols of +1 and -1 pushed towards the upper or lower eye
        if (s == 1 && k % 2) value += squeeze_upper;
        if (s == -1 && k % 2) value -= squeeze_lower;
        return value;
    };
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        for (int i = 0; i < 125; ++i) {
            double at = (k + i / 125.0) * ui;
            double into = at - k * ui;
            double value = level(k);
            if (into < 10e-12 && k > 0) value = level(k - 1) + (level(k) - level(k - 1)) * (into + 10e-12) / 20e-12;
            if (into > ui - 10e-12 && k + 1 < symbols.size())
                value = level(k) + (level(k + 1) - level(k)) * (into - ui + 10e-12) / 20e-12;
            t.push_back(at);
            v.push_back(value);
        }
    }
}

std::vector<int> test_symbols_list(std::size_t count)
{
    std::vector<int> symbols;
    const int levels[4] = {-3, -1, 1, 3};
    unsigned state = 0x5a;
    for (std::size_t k = 0; k < count; ++k) {
        state = state * 1103515245u + 12345u;
        symbols.push_back(levels[(state >> 16) & 3]);
    }
    return symbols;
}

void test_ramp_threshold()
{
    // input up from -0.4 to +0.4 V and back over 2 ns each, output a delayed copy less 0.1 V
    std::vector<double> time, input, output, inverted;
    const double delay = 30e-12, threshold = 0.1;
    auto ramp = [](double t) { return t < 2e-9 ? -0.4 + 0.4e9 * t : 0.4 - 0.4e9 * (t - 2e-9); };
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-12;
        time.push_back(t);
        input.push_back(ramp(t));
        output.push_back(t < delay ? -0.5 : ramp(t - delay) - threshold);
        inverted.push_back(-output.back());
    }
    near(ramp_threshold(time, input, output), threshold, 1e-6, "ramp threshold cancels the delay");
    near(ramp_threshold(time, input, inverted), threshold, 1e-6, "ramp threshold of an inverted output");

    std::vector<double> one_way(output.begin(), output.begin() + 2001);
    std::vector<double> short_time(time.begin(), time.begin() + 2001);
    std::vector<double> short_input(input.begin(), input.begin() + 2001);
    throws([&] { ramp_threshold(short_time, short_input, one_way); }, "one crossing fails");
    std::vector<double> flat(time.size(), 0.2);
    throws([&] { ramp_threshold(time, input, flat); }, "no crossing fails");
    throws([&] { ramp_threshold(time, input, one_way); }, "unequal columns fail");
}

void test_aperture()
{
    constexpr double ps = 1e-12;
    std::vector<ApertureTrial> clean = {{-3 * ps, false}, {-9 * ps, true}, {-1 * ps, false}, {-7 * ps, true}};
    near(aperture_from_trials(clean, 3 * ps), -5 * ps, 1e-18, "aperture between caught and missed steps");

    // a step that went either way near the trip point
    std::vector<ApertureTrial> mixed = {{-8 * ps, true}, {-6 * ps, false}, {-5 * ps, true}, {-2 * ps, false}};
    near(aperture_from_trials(mixed, 3 * ps), -5.5 * ps, 1e-18, "aperture inside a narrow mixed band");
    throws([&] { aperture_from_trials(mixed, 0.5 * ps); }, "mixed band wider than allowed fails");

    std::vector<ApertureTrial> wide = {{-20 * ps, false}, {-10 * ps, true}, {0, false}};
    throws([&] { aperture_from_trials(wide, 3 * ps); }, "a catch well after a miss fails");
    throws([] { aperture_from_trials({{-1 * ps, true}, {1 * ps, true}}, 3 * ps); }, "no missed step fails");
    throws([] { aperture_from_trials({{-1 * ps, false}, {1 * ps, false}}, 3 * ps); }, "no caught step fails");
    throws([] { aperture_from_trials({}, 3 * ps); }, "no step fails");
}

void test_eyes()
{
    auto symbols = test_symbols_list(300);
    std::vector<double> t, v;

    make_eye(symbols, 0.05, 0.0, t, v);
    EyeScan upper = measure_eyes(t, v, symbols, 0.0, ui, ui / 2, 4, 64);
    near(upper.heights[2], 0.15, 1e-9, "upper eye squeezed by 50 mV");
    near(upper.heights[0], 0.20, 1e-9, "lower eye open");
    near(upper.worst_height, 0.15, 1e-9, "worst eye is the upper");

    make_eye(symbols, 0.0, 0.08, t, v);
    EyeScan lower = measure_eyes(t, v, symbols, 0.0, ui, ui / 2, 4, 64);
    near(lower.heights[0], 0.12, 1e-9, "lower eye squeezed by 80 mV");
    near(lower.worst_height, 0.12, 1e-9, "worst eye is the lower");

    // Without squeeze, the full-swing transitions cross the middle of each eye
    // 5 ps into the symbol, so 52.5 of 62.5 ps (0.84 UI) stay open.
    make_eye(symbols, 0.0, 0.0, t, v);
    EyeScan open = measure_eyes(t, v, symbols, 0.0, ui, ui / 2, 64, 64);
    check(open.width > 0.80 && open.width < 0.86, "eye width of 20 ps edges");
    EyeScan shifted = measure_eyes(t, v, symbols, 0.0, ui, 0.0, 64, 64);
    check(shifted.width == 0.0 && shifted.worst_height < 0, "eye sampled on the edge is closed");

    std::vector<int> three(symbols.size(), 3);
    throws([&] { measure_eyes(t, v, three, 0.0, ui, ui / 2, 4, 64); }, "eye with one level fails");
}

// ----------------------------------------------------------------------------
// Words
// ----------------------------------------------------------------------------
Capture make_capture(const std::vector<int>& symbols, long latency, bool cml_flip, bool cmos_flip,
                     long words, int monitor_offset)
{
    Capture capture;
    capture.bits.assign(136, std::vector<bool>(words, false));
    for (long n = 0; n < words; ++n) {
        capture.edges.push_back(10e-9 + n * 64 * ui);
        for (int j = 0; j < 64; ++j) {
            long k = latency + 64 * n + line_position(j, cml_flip, cmos_flip);
            bool valid = k >= 0 && k < static_cast<long>(symbols.size());
            capture.bits[j][n]      = valid ? symbol_msb(symbols[k]) : (j + n) % 2;
            capture.bits[64 + j][n] = valid ? symbol_lsb(symbols[k]) : (j * n) % 3 == 0;
        }
        for (int i = 0; i < 8; ++i) {
            long k = latency + 64 * n + 8 * (i ^ (cmos_flip ? 7 : 0)) + monitor_offset;
            bool valid = k >= 0 && k < static_cast<long>(symbols.size());
            capture.bits[128 + i][n] = valid && symbols[k] >= 3;
        }
    }
    return capture;
}

void test_words()
{
    check(line_position(1, false, false) == 1, "line 1 is the second symbol");
    check(line_position(1, true, false) == 6, "flipped CML stages reverse the low bits");
    check(line_position(8, false, true) == 48, "flipped CMOS stages reverse the high bits");

    auto symbols = test_symbols_list(560);
    Capture capture = make_capture(symbols, -131, false, true, 10, 4);
    Comparison result = compare_words(capture, symbols, 8, 0.0, ui);
    check(result.latency == -131, "latency found");
    check(!result.cml_flip && result.cmos_flip, "stage order found");
    check(result.symbol_errors == 0, "no errors");
    check(result.symbols_compared == 64 * result.words && result.words == 7, "seven whole words compared");

    MonitorComparison monitor = compare_monitor(capture, symbols, result, 3);
    check(monitor.offset == 4 && monitor.errors == 0, "monitor offset found");

    // X on the bottom level's centre: symbol -3 decided by noise, the rest high
    Capture bottom = capture;
    for (long n = 0; n < 10; ++n)
        for (int i = 0; i < 8; ++i) {
            long k = -131 + 64 * n + 8 * (i ^ 7) + 4;
            bool valid = k >= 0 && k < static_cast<long>(symbols.size());
            bottom.bits[128 + i][n] = valid && (symbols[k] >= -1 || (n + i) % 2 == 0);
        }
    MonitorComparison centre = compare_monitor(bottom, symbols, result, -1, -3);
    check(centre.offset == 4 && centre.errors == 0, "monitor on a level centre leaves that level out");
    MonitorComparison counted = compare_monitor(bottom, symbols, result, -1);
    check(counted.errors > 0, "monitor counts the noisy level without own_level");

    // one wrong symbol, both of its bits
    Capture broken = capture;
    long n = result.first_word + 2;
    broken.bits[5][n] = !broken.bits[5][n];
    broken.bits[64 + 5][n] = !broken.bits[64 + 5][n];
    broken.bits[64 + 9][n] = !broken.bits[64 + 9][n];
    Comparison errors = compare_words(broken, symbols, 8, 0.0, ui);
    check(errors.symbol_errors == 2 && errors.bit_errors == 3, "two symbol errors, three bit errors");

    Capture noise = capture;
    for (auto& line : noise.bits)
        for (std::size_t w = 0; w < line.size(); ++w) line[w] = ((w * 7 + line.size()) ^ (&line - &noise.bits[0])) % 2;
    throws([&] { compare_words(noise, symbols, 8, 0.0, ui); }, "unaligned words fail");

    Capture short_capture = make_capture(symbols, -131, false, false, 2, 0);
    throws([&] { compare_words(short_capture, symbols, 8, 0.0, ui); }, "no whole word fails");
    Capture few_lines = capture;
    few_lines.bits.resize(100);
    throws([&] { compare_words(few_lines, symbols, 8, 0.0, ui); }, "missing lines fail");
}

// ----------------------------------------------------------------------------
// Netlists and raw files
// ----------------------------------------------------------------------------
void test_word_window()
{
    // the lane's default run: 344 symbols, symbols before 24 not compared,
    // and a word boundary at the worst phase, 63 symbols after the settle time
    auto symbols = test_symbols_list(344);
    Capture late = make_capture(symbols, 24 + 63 - 128, false, false, 7, 4);
    Comparison result = compare_words(late, symbols, 24, 0.0, ui);
    check(result.words == 4 && result.symbols_compared == 256, "four whole words at the worst phase");

    // an error in the first whole word after the settle time counts
    Capture broken = late;
    broken.bits[0][result.first_word] = !broken.bits[0][result.first_word];
    check(compare_words(broken, symbols, 24, 0.0, ui).symbol_errors == 1, "error in the first word counted");

    // a wrong word before the settle time does not
    Capture early = late;
    early.bits[3][0] = !early.bits[3][0];
    check(compare_words(early, symbols, 24, 0.0, ui).symbol_errors == 0, "words before the settle time left out");
}

void test_netlists()
{
    std::string netlist =
        "* cells\n"
        ".subckt pair a b tail vcc vss units=2\n"
        "XQ1 a inp tail vss npn13G2 Nx=2 ; comment\n"
        "XQ2 b inn tail vss npn13G2\n"
        "+ Nx = 2\n"
        "XR1 vcc a vss rppd w=1u l=2u\n"
        ".ends pair\n"
        ".subckt top x y vcc vss\n"
        "Xp1 x y mid vcc vss pair units=4\n"
        "XQ3 vcc x y vss npn13G2 Nx=1\n"
        ".ends top\n";
    auto hbts = find_hbts(netlist, "xtop n1 n2 vcc 0 top", "npn13G2");
    check(hbts.size() == 3, "three HBTs found");
    bool mapped = false, local = false;
    for (const auto& h : hbts) {
        if (h.name == "xtop.xp1.xq1") mapped = h.collector == "n1" && h.base == "xtop.xp1.inp" && h.emitter == "xtop.mid";
        if (h.name == "xtop.xq3") local = h.collector == "vcc" && h.base == "n1" && h.emitter == "n2";
    }
    check(mapped, "HBT nets mapped through two levels");
    check(local, "HBT nets at the first level");
    throws([] { find_hbts(".subckt a p q\nxb p b\n.ends\n.subckt b r s\n.ends\n", "xa 1 2 a", "npn13G2"); },
           "instance with the wrong net count fails");

    std::string dropped = drop_subckts(netlist, {"pair"});
    check(dropped.find(".subckt pair") == std::string::npos && dropped.find(".subckt top") != std::string::npos,
          "subckt dropped");
    throws([] { drop_subckts(".subckt open a\nr1 a 0 1\n", {"open"}); }, "unterminated subckt fails");

    std::string raw = "Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\n"
                      "Variables:\n\t0\tv(a)\tvoltage\n\t1\tb\tvoltage\n\t2\tv1#branch\tcurrent\n"
                      "Values:\n 0\t1.5\n\t-2.0e-1\n\t3e-3\n";
    auto point = read_raw_point(scratch("op.raw", raw));
    near(point.at("a"), 1.5, 0, "raw value a");
    near(point.at("b"), -0.2, 1e-15, "raw value b");
    near(point.at("v1#branch"), 3e-3, 1e-18, "raw branch current");
    throws([&] { read_raw_point(scratch("cut.raw", raw.substr(0, raw.size() - 6))); }, "cut raw file fails");
    throws([] { read_raw_point("/nonexistent/lane/op.raw"); }, "missing raw file fails");
    std::string garbled = raw;
    garbled.replace(garbled.find("1.5"), 3, "1.x");
    throws([&] { read_raw_point(scratch("garbled.raw", garbled)); }, "garbled raw value fails");

    std::string window = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                         "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                         "Values:\n 0\t1e-9\n\t0.5\n 1\t2e-9\n\t0.7\n 2\t3e-9\n\t-0.1\n";
    RawData data = read_raw(scratch("tran.raw", window));
    check(data.points.size() == 3 && data.names.size() == 2 && data.names[1] == "a", "raw window shape");
    near(data.points[1][1], 0.7, 1e-15, "raw window middle point");
    near(data.points[2][1], -0.1, 1e-15, "raw window last point");
    throws([&] { read_raw(scratch("short.raw", window.substr(0, window.rfind(" 2")))); }, "raw window with a point missing fails");
    std::string extra = window + " 3\t4e-9\n\t0.2\n";
    throws([&] { read_raw(scratch("extra.raw", extra)); }, "raw window with a point beyond its count fails");
}

}  // namespace

void test_breakless_pattern()
{
    const std::string pattern =
        "* symbols 3   ui 62.5 ps   edge 15 ps   delay 500 ps\n"
        ".subckt tx_pattern level vss\n"
        "vlevel level vss pwl(\n"
        "+ 0.000000e+00 -3\n"
        "+ 5.625000e-10 -3 5.775000e-10 1\n"
        "+ 6.250000e-10 1 6.400000e-10 3\n"
        "+ )\n"
        ".ends tx_pattern\n";
    const std::string text = breakless_pattern(pattern);
    check(text.find("vlevel") == std::string::npos, "PWL source removed");
    check(text.find("blevel level vss v = pwl(time,\n"
                    "+ 0.000000e+00, -3,\n"
                    "+ 5.625000e-10, -3,\n"
                    "+ 5.775000e-10, 1,\n"
                    "+ 6.250000e-10, 1,\n"
                    "+ 6.400000e-10, 3,\n"
                    "+ 1, 3)\n") != std::string::npos,
          "same corners, last level held");
    check(text.find("* symbols 3") == 0 && text.find(".subckt tx_pattern level vss\n") != std::string::npos
              && text.find(".ends tx_pattern") != std::string::npos,
          "comments and subckt lines kept");

    check(deserialiser_supplies(false).find("vvccd   vccd   0  pwl(0 0 1e-10 0 6e-10 {vcc})\n") != std::string::npos,
          "PWL ramp by default");
    check(deserialiser_supplies(true).find("vvccd   vccd   vccd_ramp  dc 0\n"
                                           "bvccd   vccd_ramp  0  v = pwl(time, 0, 0, 1e-10, 0, 6e-10, {vcc}, 1, {vcc})\n")
              != std::string::npos,
          "behavioural ramp behind the current probe");

    throws([] { breakless_pattern(".subckt tx_pattern level vss\n.ends tx_pattern\n"); }, "no source fails");
    throws([] { breakless_pattern("vlevel level vss pwl(\n+ 0 -3\n+ 1e-9 3\n"); }, "unclosed source fails");
    throws([] { breakless_pattern("vlevel level vss pwl(\n+ 0 -3 1e-9\n+ )\n"); }, "odd count fails");
    throws([] { breakless_pattern("vlevel level vss pwl(\n+ 0 -3 1e-9 x\n+ )\n"); }, "word that is no number fails");
    throws([] { breakless_pattern("vlevel level vss dc 1\n"); }, "source that is not PWL fails");
}

int main()
{
    test_tables();
    test_waveforms();
    test_symbols();
    test_pulse();
    test_dac();
    test_aperture();
    test_ramp_threshold();
    test_eyes();
    test_words();
    test_word_window();
    test_netlists();
    test_breakless_pattern();
    return unit::summary("");
}
