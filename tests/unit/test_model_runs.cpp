// ============================================================================
// test_model_runs.cpp   tests of the model parameter measurements
// ============================================================================
#include "../../tools/lane/model_runs.hpp"
#include "../../model/parameters.hpp"
#include "unit_check.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

using namespace lane;

namespace {

const double pi = 3.14159265358979323846;

using unit::check;
using unit::near;

void throws(const std::function<void()>& action, const std::string& name)
{
    unit::throws<MeasureError>(action, name);
}

std::vector<double> grid()
{
    std::vector<double> frequency;
    for (int k = 1; k < frequency_bins; ++k) frequency.push_back(k * frequency_step);
    return frequency;
}

// Pure delay of tau with a DC gain of gain
Spectrum delay_line(double gain, double tau)
{
    Spectrum response;
    for (double f : grid()) response.push_back(gain * std::polar(1.0, -2 * pi * f * tau));
    return response;
}

// ----------------------------------------------------------------------------
// Pulse from the transfer function
// ----------------------------------------------------------------------------
void test_pulse()
{
    // A delay line returns the symbol itself, 200 ps later, with the ringing
    // of a transform cut off at 32 GHz.
    const double tau = 200e-12, spacing = unit_interval / phases_per_ui;
    SampledPulse pulse = pulse_from_response(0.5, grid(), delay_line(0.5, tau), 10);
    double top = pulse.samples[pulse.cursor];
    double middle = tau + bench_edge / 2 + unit_interval / 2;
    near(pulse.samples[static_cast<std::size_t>(std::lround(middle / spacing))], 0.5, 0.05,
         "pulse plateau of a delay line");
    check(top > 0.5 && top < 0.56, "pulse overshoot of the cut transform");
    check(pulse.cursor * spacing > tau + bench_edge && pulse.cursor * spacing < tau + unit_interval,
          "pulse cursor inside the delayed symbol");
    near(pulse.samples[static_cast<std::size_t>(std::lround((tau - 30e-12) / spacing))], 0, 0.01,
         "pulse quiet before the delay");
    near(pulse.samples[static_cast<std::size_t>(std::lround((tau + 2 * unit_interval) / spacing))], 0, 0.01,
         "pulse quiet after the symbol");
    double sum = 0;
    for (double v : pulse.samples) sum += v;
    near(sum / phases_per_ui, 0.5, 0.005, "pulse samples sum to the DC gain");
    check(pulse.samples.size() % phases_per_ui == 0, "pulse whole UIs");
    check(pulse.inner_eye < 2 * top && pulse.inner_eye > 2 * top - 0.3, "pulse inner eye with ringing alone");

    // garbled inputs
    auto short_grid = grid();
    short_grid.pop_back();
    throws([&] { pulse_from_response(1, short_grid, delay_line(1, tau), 10); }, "pulse short grid fails");
    auto shifted = grid();
    shifted[5] *= 1.01;
    throws([&] { pulse_from_response(1, shifted, delay_line(1, tau), 10); }, "pulse off-grid frequency fails");
    throws([&] { pulse_from_response(1, grid(), delay_line(-1, tau), 10); }, "pulse without positive cursor fails");
    throws([&] { pulse_from_response(1, grid(), delay_line(1, 28e-9), 10); }, "pulse that wraps fails");
}

void test_best_peaking()
{
    SampledPulse small, large;
    small.inner_eye = 0.05;
    large.inner_eye = 0.08;
    check(best_peaking({{0, small}, {1, large}}) == 1, "best peaking, larger second");
    check(best_peaking({{0, large}, {1, small}}) == 0, "best peaking, larger first");
    check(best_peaking({{2, small}, {3, small}}) == 2, "best peaking, tie to the lower code");
    throws([] { best_peaking({}); }, "best peaking of none fails");
}

// ----------------------------------------------------------------------------
// Scale, width, crossing and levels
// ----------------------------------------------------------------------------
void test_scale()
{
    std::vector<double> reference = {0, 1, 3, 2, 0.5};
    std::vector<double> other;
    for (double v : reference) other.push_back(0.9 * v);
    near(fit_scale(reference, other), 0.9, 1e-12, "scale of a scaled copy");
    throws([] { fit_scale({0, 0}, {1, 1}); }, "scale against zero fails");
}

void test_width()
{
    // single pole: h = exp(-t/tau)/tau has (int h)^2 / int h^2 = 2 tau
    const double corner = 10e9, tau = 1 / (2 * pi * corner);
    std::vector<double> frequency;
    Spectrum response;
    for (double f = 1e6; f < 2e13; f *= 1.02) {
        frequency.push_back(f);
        response.push_back(1.0 / std::complex<double>(1, f / corner));
    }
    near(equivalent_width(frequency, response), 2 * tau, 0.01 * 2 * tau, "width of a single pole");

    std::vector<double> narrow(frequency.begin(), frequency.begin() + 100);
    Spectrum cut(response.begin(), response.begin() + 100);
    throws([&] { equivalent_width(narrow, cut); }, "width before roll-off fails");
}

void test_crossing()
{
    std::vector<double> input = {-0.3, -0.2, -0.1, 0.0};
    std::vector<double> output = {-2, -1, 1, 3};
    near(sweep_crossing(input, output), -0.15, 1e-12, "sweep crossing interpolated");
    throws([&] { sweep_crossing(input, {1, 2, 3, 4}); }, "sweep without crossing fails");
    throws([&] { sweep_crossing(input, {-1, 1, -1, 1}); }, "sweep with three crossings fails");
}

void test_levels()
{
    // d = a tanh(x / b) + offset
    const double a = 0.4, b = 2.5, offset = 0.003;
    std::vector<double> level, difference, common_mode;
    for (int i = 0; i <= 24; ++i) {
        double x = -3 + 0.25 * i;
        level.push_back(x);
        difference.push_back(a * std::tanh(x / b) + offset);
        common_mode.push_back(2.0 + 0.01 * x * x);
    }
    LevelSweep sweep = level_sweep(level, difference, common_mode);
    double slope = a * std::tanh(0.25 / b) / 0.25;
    near(sweep.offset, offset, 1e-12, "levels offset");
    near(sweep.slope, slope, 1e-12, "levels slope");
    near(sweep.common_mode, 2.0, 1e-12, "levels common mode");
    near(sweep.compression[3], a * std::tanh(3 / b) / (3 * slope), 1e-12, "levels compression at +3");
    near(sweep.compression[0], sweep.compression[3], 1e-12, "levels compression symmetric");
    check(sweep.compression[1] > sweep.compression[3], "levels compress more at the outer level");

    std::vector<double> gap_level = level, gap_difference = difference, gap_cm = common_mode;
    gap_level.erase(gap_level.begin() + 12);
    gap_difference.erase(gap_difference.begin() + 12);
    gap_cm.erase(gap_cm.begin() + 12);
    throws([&] { level_sweep(gap_level, gap_difference, gap_cm); }, "levels without level 0 fail");
    std::vector<double> falling;
    for (double d : difference) falling.push_back(-d);
    throws([&] { level_sweep(level, falling, common_mode); }, "levels with negative gain fail");
}

void test_term_search()
{
    std::vector<double> sense;
    for (int code = 0; code < 16; ++code) sense.push_back(5.8 - 0.6 * code);   // crosses between 9 and 10
    check(term_search(sense) == 9, "term search picks the last positive code");
    std::vector<double> high(16, 1.0), low(16, -1.0);
    check(term_search(high) == 15, "term search at the top");
    check(term_search(low) == 0, "term search at the bottom");
    throws([] { term_search(std::vector<double>(15, 1.0)); }, "term search of 15 codes fails");
}

void test_term_gray()
{
    const int expected[16] = {0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8};
    bool all = true;
    for (int count = 0; count < 16; ++count) all = all && term_gray(count) == expected[count];
    check(all, "term gray of every count");
    bool one_bit = true;
    for (int count = 1; count < 16; ++count) {
        int change = term_gray(count) ^ term_gray(count - 1);
        one_bit = one_bit && change != 0 && (change & (change - 1)) == 0;
    }
    check(one_bit, "term gray moves one bit a count");
    std::string sources = term_sources(11);   // gray 1110
    check(sources.find("vr0  r0  0  dc 0\n") != std::string::npos &&
              sources.find("vr1  r1  0  dc {vdd}\n") != std::string::npos &&
              sources.find("vr3  r3  0  dc {vdd}\n") != std::string::npos,
          "term sources carry the gray code");
    throws([] { term_gray(16); }, "term gray of 16 fails");
    throws([] { term_gray(-1); }, "term gray of -1 fails");
}

void test_term_count()
{
    const double hold = 400e-9;
    std::string sources = term_count_sources(hold);
    check(sources.find("vbit0  bit0  0  pwl(0 0 4e-07 0 4.004e-07 1 1.2e-06 1 1.2004e-06 0 ") != std::string::npos,
          "count bit 0 rises at count 1 and falls at count 3");
    check(sources.find("vbit3  bit3  0  pwl(0 0 3.2e-06 0 3.2004e-06 1)\n") != std::string::npos,
          "count bit 3 rises once, at count 8");
    check(sources.find("br2  r2  0  v = v(vdd)*v(bit2)\n") != std::string::npos, "code bits follow vdd");

    // a settling step per count, read just before the next count
    std::vector<double> time, sense;
    for (int n = 0; n <= 12800; ++n) {
        double t = n * 0.5e-9;
        int count = std::min(15, static_cast<int>(t / hold));
        time.push_back(t);
        sense.push_back(5.0 - 0.7 * count + 0.3 * std::exp(-(t - count * hold) / 45e-9));
    }
    auto samples = term_count_samples(time, sense, hold);
    check(samples.size() == 16, "one reading per count");
    for (int count = 0; count < 16 && samples.size() == 16; count += 5)
        near(samples[count], 5.0 - 0.7 * count, 1e-4, "term count " + std::to_string(count) + " at the end of its hold");
    std::vector<double> short_time(time.begin(), time.begin() + 12000), short_sense(sense.begin(), sense.begin() + 12000);
    throws([&] { term_count_samples(short_time, short_sense, hold); }, "a run short of the last count fails");
    throws([&] { term_count_samples(time, std::vector<double>(10, 0.0), hold); }, "unequal columns fail");
}

// ----------------------------------------------------------------------------
// Drift points and the parameter file
// ----------------------------------------------------------------------------
void test_drift_points()
{
    auto typical = drift_points(1.2, 2.5, 27);
    check(typical.size() == 9, "tt has nine drift points");
    near(typical.front().temperature, 27, 0, "tt first point is its own");
    auto slow = drift_points(1.14, 2.375, 110);
    check(slow.size() == 6, "slow has six drift points");
    bool inside = true;
    for (const auto& p : slow) inside = inside && p.vdd <= 1.2 + 1e-9 && p.vcc <= 2.5 + 1e-9;
    check(inside, "slow steps only up to nominal");
    auto fast = drift_points(1.26, 2.625, -20);
    bool above = true;
    for (const auto& p : fast) above = above && p.vdd >= 1.2 - 1e-9;
    check(fast.size() == 6 && above, "fast steps only down to nominal");
    throws([] { drift_points(1.3, 2.7, 27); }, "supplies beyond 1.05 fail");
    throws([] { drift_points(1.2, 2.375, 27); }, "supplies at unequal fractions fail");
}

void test_temperature_runs()
{
    auto points = drift_points(1.2, 2.5, 27);
    auto runs = temperature_runs(points, 0);
    check(runs.size() == 3, "tt drift points fall into three temperature runs");
    check(runs.front().points.front() == 0, "the corner's own point opens the first run");
    std::size_t covered = 0;
    bool alike = true;
    for (const auto& run : runs) {
        covered += run.points.size();
        for (std::size_t i : run.points) alike = alike && points[i].temperature == run.temperature;
    }
    check(covered == points.size() && alike, "every point runs once at its own temperature");
    auto later = temperature_runs(points, 1);
    check(later.size() == 3 && later.front().points.front() == 1, "runs may start past the corner's own point");
    check(temperature_runs(points, points.size()).empty(), "no points, no runs");
}

void test_parameter_text()
{
    ParameterSet set;
    set.corner = "nokit_tt";
    set.pulses[1] = pulse_from_response(0.09, grid(), delay_line(0.09, 300e-12), 20);
    set.aperture = 12;
    set.cm_ok    = true;
    set.noise    = 1.1;
    set.jitter   = 0.3;
    for (const auto& point : drift_points(1.2, 2.5, 27)) {
        ConditionFigures c;
        c.point       = point;
        c.compression = {0.97, 0.99, 0.99, 0.97};
        c.offset      = {0.1, -0.1, 0.2, 0};
        c.step        = {1.6, 1.6, 1.6, 1.6};
        c.gain        = {1, 1.01, 0.99, 1};
        c.delay       = {-4, -4, -4, -4};
        for (int code = 0; code < 16; ++code) c.term_sense.push_back(6 - 0.6 * code);
        set.conditions.push_back(c);
    }
    std::string text = parameter_text(set, "# test set, written by test_model_runs");
    model::Parameters parsed = model::parse_parameters(text, "written");
    check(parsed.generator == "test_model_runs", "written file names its generator");
    check(parsed.drift.size() == 9, "written file holds every drift point");
    near(parsed.pulse(1).samples[parsed.pulse(1).cursor], 1e3 * set.pulses[1].samples[set.pulses[1].cursor], 0.01,
         "written pulse in mV");
    near(parsed.nominal.gain[1], 1.01, 1e-9, "written gain");

    set.conditions.front().term_sense.pop_back();
    bool rejected = false;
    try {
        model::parse_parameters(parameter_text(set, "# test set, written by test_model_runs"), "short");
    } catch (const model::ParameterError&) {
        rejected = true;
    }
    check(rejected, "a short term_sense row does not parse");
}

void test_parameter_set()
{
    const std::vector<DriftPoint> own = {{27, 1.2, 2.5}};
    FrontEndNominal front;
    front.pulses[0] = pulse_from_response(0.08, grid(), delay_line(0.08, 300e-12), 20);
    front.pulses[1] = pulse_from_response(0.09, grid(), delay_line(0.09, 300e-12), 20);
    front.noise     = {{0, 1.0e-3}, {1, 1.2e-3}};
    front.levels.compression = {0.97, 0.99, 0.99, 0.97};
    front.levels.offset      = 2e-3;
    front.cm_ok              = true;
    SlicerDac dac;
    dac.offset   = {{1e-3, -1e-3, 0, 2e-3}};
    dac.step     = {{1.5e-3, 1.6e-3, 1.7e-3, 1.6e-3}};
    dac.aperture = 11e-12;
    std::vector<PerSlicer> delays = {{-4e-12, -4e-12, -4e-12, -4e-12}};
    std::vector<std::vector<double>> sense = {std::vector<double>(16, 1.0)};

    ParameterSet set = parameter_set("nokit_tt", own, front, FrontEndDrift{}, dac, delays, sense);
    check(set.conditions.size() == 1, "parameter set of the own condition alone");
    near(set.noise, 1.2, 1e-9, "parameter set takes the noise of the best peaking code");
    near(set.conditions[0].step[0], 1.6, 1e-9, "parameter set step is the mean of four");
    near(set.conditions[0].gain[2], 1.7 / 1.6, 1e-9, "parameter set gain against the mean step");
    model::Parameters parsed =
        model::parse_parameters(parameter_text(set, "# own set, written by test_model_runs"), "own");
    check(!parsed.has_drift(), "own-condition file parses without a drift table");

    auto two = drift_points(1.2, 2.5, 27);
    two.resize(2);
    throws([&] { parameter_set("nokit_tt", two, front, FrontEndDrift{}, dac, delays, sense); },
           "parameter set with a drift point but no drift runs fails");
}

// ----------------------------------------------------------------------------
// Start by continuation
// ----------------------------------------------------------------------------
void test_continuation_sweep()
{
    check(continuation_sweep(26, 110) == "dc temp 26 110 6\n", "continuation to 110 C in 6 K steps");
    check(continuation_sweep(26, -20) == "dc temp 26 -20 -2\n", "continuation to -20 C in 2 K steps");
    check(continuation_sweep(26, 27) == "dc temp 26 27 1\n", "continuation to 27 C in one step");
    check(continuation_sweep(26, 31) == "dc temp 26 31 5\n", "continuation step divides the span");
    check(continuation_sweep(25, 110) == "dc temp 25 110 5\n", "continuation from 25 C to 110 C");
    check(continuation_sweep(23, -20) == "dc temp 23 -20 -1\n", "continuation of a prime span in 1 K steps");
    throws([] { continuation_sweep(26, 26); }, "a continuation of no span fails");
    throws([] { continuation_sweep(26, 109.5); }, "a temperature between whole degrees fails");
    throws([] { continuation_sweep(25.5, 110); }, "a start between whole degrees fails");
}

// A stand-in ngspice that fails a continuation of point N from S degrees when
// the file fail_N_S exists in the run folder, writes the .ic file of every
// other one, and logs each deck with its first sweep.
const char* const fake_ngspice = R"script(#!/bin/sh
deck="$2"
echo "$deck $(grep -m1 '^dc temp' "$deck")" >> calls.txt
point=none
while IFS= read -r line; do
    case "$line" in
        "echo point "*) point=${line#echo point } ;;
        "dc temp "*)
            set -- $line
            [ -e "fail_${point}_$3" ] && exit 1
            reached=$4 ;;
        "wrnodev "*)
            printf '* Recorded at simulation time: %s\n.ic v(a) = 1\n' "$reached" > "${line#wrnodev }" ;;
    esac
done < "$deck"
echo lane_deck_done
)script";

std::vector<std::string> started_calls(const std::vector<std::string>& failures)
{
    namespace fs = std::filesystem;
    const fs::path folder = fs::temp_directory_path() / "test_model_runs_start";
    fs::remove_all(folder);
    fs::create_directories(folder / "bin");
    fs::create_directories(folder / "run");
    {
        std::ofstream script(folder / "bin" / "ngspice");
        script << fake_ngspice;
    }
    fs::permissions(folder / "bin" / "ngspice", fs::perms::owner_all);
    for (const auto& failure : failures) std::ofstream(folder / "run" / failure) << "\n";
    const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", ((folder / "bin").string() + ":" + path).c_str(), 1);

    Context context;
    context.setup.run_dir = (folder / "run").string();
    std::vector<StartPoint> points;
    for (int k = 0; k < 3; ++k) points.push_back({"echo point " + std::to_string(k) + "\n", "op\n"});
    run_started(context, "deck", "fake deck\n", 27, points);
    setenv("PATH", path.c_str(), 1);

    std::vector<std::string> calls;
    std::ifstream in(folder / "run" / "calls.txt");
    for (std::string line; std::getline(in, line);) calls.push_back(line);
    fs::remove_all(folder);
    return calls;
}

void test_run_started()
{
    const std::vector<std::string> pass_two = {"deck_27_0.sp ", "deck_27_1.sp ", "deck_27_2.sp "};
    auto joined = [](std::vector<std::string> calls) {
        std::string text;
        for (const auto& call : calls) text += call + "\n";
        return text;
    };

    auto calls = started_calls({});
    std::vector<std::string> expected = {"deck_27_start.sp dc temp 26 27 1"};
    expected.insert(expected.end(), pass_two.begin(), pass_two.end());
    check(calls == expected, "all points start in one run\n" + joined(calls));

    // point 1 fails in the one-run start: point 0 keeps its start
    calls = started_calls({"fail_1_26"});
    expected = {"deck_27_start.sp dc temp 26 27 1", "deck_27_1_start.sp dc temp 26 27 1",
                "deck_27_1_start.sp dc temp 25 27 2", "deck_27_2_start.sp dc temp 26 27 1"};
    expected.insert(expected.end(), pass_two.begin(), pass_two.end());
    check(calls == expected, "a later point's failure keeps the starts before it\n" + joined(calls));

    // point 0 fails: its run alone skips the start that just failed
    calls = started_calls({"fail_0_26"});
    expected = {"deck_27_start.sp dc temp 26 27 1", "deck_27_0_start.sp dc temp 25 27 2",
                "deck_27_1_start.sp dc temp 26 27 1", "deck_27_2_start.sp dc temp 26 27 1"};
    expected.insert(expected.end(), pass_two.begin(), pass_two.end());
    check(calls == expected, "the first point's failure moves on to the next start temperature\n" + joined(calls));

    // every start temperature fails
    throws([] { started_calls({"fail_0_26", "fail_0_25", "fail_0_24", "fail_0_23"}); },
           "a point that no start temperature reaches fails");
}

void test_nodeset_lines()
{
    const std::string head = "* Intermediate Transient Solution\n"
                             "* Circuit: test\n";
    const std::string nodes = ".ic v(a) = 1\n"
                              ".ic v(xs0.prp) = 2.33731\n";
    const std::string written = head + "* Recorded at simulation time: 110\n" + nodes;
    check(nodeset_lines(written, 110) == ".nodeset v(a) = 1\n.nodeset v(xs0.prp) = 2.33731\n",
          "node voltages as node sets");
    check(nodeset_lines(head + "* Recorded at simulation time: -20\n" + nodes, -20).size() > 0,
          "node sets of a sweep to -20 C");

    throws([&] { nodeset_lines(written, 104); }, "a sweep that ended short of its temperature fails");
    throws([&] { nodeset_lines(head + "* Recorded at simulation time: 104\n" + nodes, 110); },
           "a sweep that stopped a step short fails");
    throws([&] { nodeset_lines(head + nodes, 110); }, "a file that does not say where it ended fails");
    throws([&] { nodeset_lines(head + "* Recorded at simulation time: 110\n", 110); },
           "a file without node voltages fails");
    throws([] { nodeset_lines("", 110); }, "an empty file fails");
    const std::string at = "* Recorded at simulation time: 110\n";
    throws([&] { nodeset_lines(at + ".ic v(a) = nan\n", 110); }, "a node voltage of NaN fails");
    throws([&] { nodeset_lines(at + ".ic v(a) = 1\n.ic v(b) = \n", 110); }, "a node voltage cut short fails");
    throws([&] { nodeset_lines(at + ".ic v(a) = 1\nDC analysis\n", 110); }, "a stray line fails");
}

}  // namespace

int main()
{
    test_pulse();
    test_best_peaking();
    test_scale();
    test_width();
    test_crossing();
    test_levels();
    test_term_search();
    test_term_gray();
    test_term_count();
    test_drift_points();
    test_temperature_runs();
    test_parameter_text();
    test_parameter_set();
    test_continuation_sweep();
    test_nodeset_lines();
    test_run_started();
    return unit::summary("");
}
