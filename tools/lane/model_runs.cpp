// ============================================================================
// model_runs.cpp   block runs that write the link model parameters
// ============================================================================
#include "model_runs.hpp"

#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <numeric>
#include <sstream>

#include <sys/resource.h>

namespace lane {

// ----------------------------------------------------------------------------
// Conditions
// ----------------------------------------------------------------------------
std::vector<DriftPoint> drift_points(double vdd, double vcc, double temperature)
{
    const double ratio = vdd / vdd_nominal;
    if (std::fabs(vcc / vcc_nominal - ratio) > 1e-6)
        throw MeasureError("vdd and vcc are not at the same fraction of nominal");
    if (ratio < 0.95 - 1e-9 || ratio > 1.05 + 1e-9)
        throw MeasureError("the corner's supplies lie outside 0.95 to 1.05 of nominal");

    std::vector<double> ratios = {ratio};
    for (double next : {ratio - 0.05, ratio + 0.05})
        if (next > 0.95 - 1e-9 && next < 1.05 + 1e-9) ratios.push_back(next);

    std::vector<DriftPoint> points;
    points.push_back({temperature, vdd, vcc});
    for (double r : ratios)
        for (double t : {-20.0, 27.0, 110.0}) {
            DriftPoint p{t, vdd_nominal * r, vcc_nominal * r};
            bool own = std::fabs(t - temperature) < 1e-9 && std::fabs(r - ratio) < 1e-9;
            if (!own) points.push_back(p);
        }
    return points;
}

std::vector<TemperatureRun> temperature_runs(const std::vector<DriftPoint>& points, std::size_t first)
{
    std::vector<TemperatureRun> runs;
    for (std::size_t i = first; i < points.size(); ++i) {
        auto same = [&](const TemperatureRun& run) { return std::fabs(run.temperature - points[i].temperature) < 1e-9; };
        auto found = std::find_if(runs.begin(), runs.end(), same);
        if (found == runs.end()) runs.push_back({points[i].temperature, {i}});
        else found->points.push_back(i);
    }
    return runs;
}

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------
SampledPulse pulse_from_response(double dc_response, const std::vector<double>& frequency,
                                 const Spectrum& response, int tail_ui)
{
    if (frequency.size() != static_cast<std::size_t>(frequency_bins - 1) ||
        response.size() != frequency.size())
        throw MeasureError("pulse: expected " + std::to_string(frequency_bins - 1) + " frequencies");
    for (std::size_t k = 0; k < frequency.size(); ++k)
        if (std::fabs(frequency[k] - (k + 1) * frequency_step) > 1e-6 * frequency_step)
            throw MeasureError("pulse: frequency " + std::to_string(k + 1) + " is off the grid");

    // response times the spectrum of one symbol
    std::vector<spectrum::Complex> one_sided(frequency_bins);
    one_sided[0] = dc_response * spectrum::trapezoid_spectrum(0, 1, 0, bench_edge, unit_interval);
    for (int k = 1; k < frequency_bins; ++k)
        one_sided[k] = response[k - 1] *
                       spectrum::trapezoid_spectrum(k * frequency_step, 1, 0, bench_edge, unit_interval);

    std::vector<double> waveform;
    if (!spectrum::inverse_real(one_sided, frequency_step, transform_size, waveform))
        throw MeasureError("pulse: inverse transform failed");

    // The last quarter of the window stands for negative time and must be quiet.
    const std::size_t half = transform_size / 2;
    auto peak = std::max_element(waveform.begin(), waveform.begin() + half);
    if (!(*peak > 0)) throw MeasureError("pulse: no positive main cursor");
    double wrapped = 0;
    for (std::size_t n = 3 * transform_size / 4; n < waveform.size(); ++n)
        wrapped = std::max(wrapped, std::fabs(waveform[n]));
    if (wrapped > 0.02 * *peak) throw MeasureError("pulse: the response does not settle in the window");

    SampledPulse pulse;
    pulse.cursor  = static_cast<int>(peak - waveform.begin());
    pulse.dc_gain = dc_response;
    std::size_t count = phases_per_ui * (pulse.cursor / phases_per_ui + 1 + tail_ui);
    if (count > half) throw MeasureError("pulse: tail longer than half the window");
    pulse.samples.assign(waveform.begin(), waveform.begin() + count);

    double distortion = 0;
    for (int n = pulse.cursor % phases_per_ui; n < static_cast<int>(count); n += phases_per_ui)
        if (n != pulse.cursor) distortion += std::fabs(pulse.samples[n]);
    pulse.inner_eye = 2 * pulse.samples[pulse.cursor] - 6 * distortion;
    return pulse;
}

int best_peaking(const std::map<int, SampledPulse>& pulses)
{
    if (pulses.empty()) throw MeasureError("no pulse responses to choose from");
    int best = pulses.begin()->first;
    for (const auto& [peaking, pulse] : pulses)
        if (pulse.inner_eye > pulses.at(best).inner_eye) best = peaking;
    return best;
}

double fit_scale(const std::vector<double>& reference, const std::vector<double>& other)
{
    std::size_t count = std::min(reference.size(), other.size());
    double cross = 0, energy = 0;
    for (std::size_t i = 0; i < count; ++i) {
        cross  += reference[i] * other[i];
        energy += reference[i] * reference[i];
    }
    if (!(energy > 0)) throw MeasureError("scale fit against an empty reference");
    return cross / energy;
}

double equivalent_width(const std::vector<double>& frequency, const Spectrum& response)
{
    if (frequency.size() < 2 || frequency.size() != response.size())
        throw MeasureError("equivalent width: no response");
    for (std::size_t k = 1; k < frequency.size(); ++k)
        if (!(frequency[k] > frequency[k - 1])) throw MeasureError("equivalent width: frequencies not rising");

    // flat below the first point, trapezoids above
    double energy = std::norm(response[0]) * frequency[0];
    for (std::size_t k = 1; k < frequency.size(); ++k)
        energy += 0.5 * (std::norm(response[k - 1]) + std::norm(response[k])) * (frequency[k] - frequency[k - 1]);
    if (std::abs(response.back()) > 0.05 * std::abs(response.front()))
        throw MeasureError("equivalent width: the response has not rolled off at the last frequency");
    return std::norm(response[0]) / (2 * energy);
}

double sweep_crossing(const std::vector<double>& input, const std::vector<double>& output)
{
    if (input.size() != output.size() || input.size() < 2) throw MeasureError("sweep: unequal columns");
    auto found = crossings(input, output, 0.0, 0);
    if (found.size() != 1)
        throw MeasureError("sweep: the output crosses zero " + std::to_string(found.size()) + " times, not once");
    return found.front();
}

LevelSweep level_sweep(const std::vector<double>& level, const std::vector<double>& difference,
                       const std::vector<double>& common_mode)
{
    if (level.size() != difference.size() || level.size() != common_mode.size() || level.size() < 5)
        throw MeasureError("level sweep: unequal columns");
    if (level.front() > -3 + 1e-9 || level.back() < 3 - 1e-9)
        throw MeasureError("level sweep: does not span -3 to +3");
    for (double held : {-0.25, 0.0, 0.25})
        if (std::none_of(level.begin(), level.end(), [&](double x) { return std::fabs(x - held) < 1e-9; }))
            throw MeasureError("level sweep: no point at level " + std::to_string(held));

    LevelSweep sweep;
    sweep.offset      = interpolate(level, difference, 0.0);
    sweep.common_mode = interpolate(level, common_mode, 0.0);
    sweep.slope       = (interpolate(level, difference, 0.25) - interpolate(level, difference, -0.25)) / 0.5;
    if (!(sweep.slope > 0)) throw MeasureError("level sweep: no positive gain at level 0");
    const double levels[4] = {-3, -1, 1, 3};
    for (int k = 0; k < 4; ++k)
        sweep.compression[k] = (interpolate(level, difference, levels[k]) - sweep.offset) / (levels[k] * sweep.slope);
    return sweep;
}

int term_search(const std::vector<double>& sense)
{
    if (sense.size() != 16) throw MeasureError("term search needs 16 codes");
    int code = 0;
    for (int weight = 8; weight > 0; weight /= 2)
        if (sense[code + weight] > 0) code += weight;
    return code;
}

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------
namespace {

std::string join(const double* values, std::size_t count, const char* format = "%.5g")
{
    std::string text;
    char buffer[64];
    for (std::size_t i = 0; i < count; ++i) {
        std::snprintf(buffer, sizeof buffer, format, values[i]);
        text += (i ? " " : "") + std::string(buffer);
    }
    return text;
}

template <typename Array>
std::string join(const Array& values)
{
    return join(values.data(), values.size());
}

}  // namespace

std::string parameter_text(const ParameterSet& set, const std::string& generator_line)
{
    if (set.conditions.empty()) throw MeasureError("no conditions to write");
    const ConditionFigures& own = set.conditions.front();

    std::ostringstream text;
    text << generator_line << "\n"
         << "# Every figure is from a schematic run of the blocks at this corner.\n\n";
    char line[160];
    std::snprintf(line, sizeof line, "%-14s%s\n", "corner", set.corner.c_str());
    text << line;
    std::snprintf(line, sizeof line, "%-14s%g\n", "temperature", own.point.temperature);
    text << line;
    std::snprintf(line, sizeof line, "%-14s%g %g\n", "supplies", own.point.vdd, own.point.vcc);
    text << line;
    std::snprintf(line, sizeof line, "%-14s%g\n\n", "ui", unit_interval * 1e12);
    text << line;

    text << "# peaking code, cursor index, 16 samples per UI (mV per level unit)\n";
    for (const auto& [peaking, pulse] : set.pulses) {
        std::vector<double> millivolts;
        for (double v : pulse.samples) millivolts.push_back(v * 1e3);
        text << "pulse         " << peaking << " " << pulse.cursor << " "
             << join(millivolts.data(), millivolts.size(), "%.4g") << "\n";
    }

    auto row = [&](const char* key, const std::string& values) {
        char head[32];
        std::snprintf(head, sizeof head, "%-14s", key);
        text << head << values << "\n";
    };
    text << "\n# slicer order U M L X\n";
    row("delay", join(own.delay));
    row("aperture", join(&set.aperture, 1));
    row("compression", join(own.compression));
    row("ctle_offset", join(&own.ctle_offset, 1));
    row("offset", join(own.offset));
    row("step", join(own.step));
    row("gain", join(own.gain));
    row("term_sense", join(own.term_sense.data(), own.term_sense.size()));
    row("cm_ok", set.cm_ok ? "1" : "0");
    row("noise", join(&set.noise, 1));
    row("jitter", join(&set.jitter, 1));

    text << "\n# drift at -20, 27 and 110 C, each supply pair\n";
    for (std::size_t i = 1; i < set.conditions.size(); ++i) {
        const ConditionFigures& c = set.conditions[i];
        char head[64];
        std::snprintf(head, sizeof head, "drift  %4g %-5g %-6g", c.point.temperature, c.point.vdd, c.point.vcc);
        auto drift = [&](const char* quantity, const std::string& values) {
            char name[32];
            std::snprintf(name, sizeof name, " %-13s", quantity);
            text << head << name << values << "\n";
        };
        drift("pulse_scale", join(&c.pulse_scale, 1));
        drift("ctle_offset", join(&c.ctle_offset, 1));
        drift("compression", join(c.compression));
        drift("offset", join(c.offset));
        drift("step", join(c.step));
        drift("gain", join(c.gain));
        drift("delay", join(c.delay));
        drift("term_sense", join(c.term_sense.data(), c.term_sense.size()));
    }
    return text.str();
}

ParameterSet parameter_set(const std::string& corner, const std::vector<DriftPoint>& points,
                           const FrontEndNominal& front, const FrontEndDrift& drift, const SlicerDac& dac,
                           const std::vector<PerSlicer>& delays, const std::vector<std::vector<double>>& sense)
{
    const std::size_t count = points.size();
    if (count == 0 || drift.levels.size() + 1 != count || drift.pulses.size() + 1 != count ||
        dac.offset.size() != count || dac.step.size() != count || delays.size() != count || sense.size() != count)
        throw MeasureError("block runs and drift points do not match");

    const SampledPulse& pulse = front.pulses.at(best_peaking(front.pulses));
    std::vector<LevelSweep> levels = {front.levels};
    levels.insert(levels.end(), drift.levels.begin(), drift.levels.end());

    ParameterSet set;
    set.corner   = corner;
    set.pulses   = front.pulses;
    set.aperture = dac.aperture * 1e12;
    set.cm_ok    = front.cm_ok;
    set.noise    = front.noise.at(best_peaking(front.pulses)) * 1e3;
    set.jitter   = bench_clock_jitter_ps;
    for (std::size_t i = 0; i < count; ++i) {
        ConditionFigures c;
        c.point       = points[i];
        c.pulse_scale = i == 0 ? 1.0 : fit_scale(pulse.samples, drift.pulses[i - 1].samples);
        c.ctle_offset = levels[i].offset * 1e3;
        c.compression = levels[i].compression;
        c.common_mode = levels[i].common_mode;
        double mean_step = 0;
        for (int s = 0; s < 4; ++s) mean_step += dac.step[i][s] / 4;
        for (int s = 0; s < 4; ++s) {
            c.offset[s] = dac.offset[i][s] * 1e3;
            c.step[s]   = mean_step * 1e3;
            c.gain[s]   = dac.step[i][s] / mean_step;
            c.delay[s]  = delays[i][s] * 1e12;
        }
        c.term_sense = sense[i];
        set.conditions.push_back(c);
    }
    return set;
}

// ----------------------------------------------------------------------------
// Deck pieces
// ----------------------------------------------------------------------------
namespace {

// Every logic high is tied to vdd through hi, so that it follows the supply
// steps of the drift table. The bench reference keeps the corner's supply.
std::string stepped_supplies(const Setup& setup, const std::string& bench_parameters)
{
    return "* Emitter nodes above switched-off pairs float at the operating point.\n"
           ".option rshunt=1e10\n"
           "vvcc    vcc    0    dc {vcc}\n"
           "vvdd    vdd    0    dc {vdd}\n"
           "vhi     hi     vdd  dc 0\n"
           "vbench  vbench 0    dc " + fmt(setup.vdd) + "\n"
           "xbench  iref   rcal vbench 0  bench_bias " + bench_parameters + "\n"
           "ven     en     hi   dc 0\n"
           "vcal    cal    0    dc 0\n";
}

// The supplies step as the parameters vdd and vcc, so that every source and
// part written in them follows, the bench clock's common mode among them
// (clk_source takes vcc - 0.3 V). A source altered alone left that common
// mode at the nominal vcc, above the lowered supply. A reset brings back the
// deck's own sources, so every altered source is set after it.
std::string set_supplies(const DriftPoint& point)
{
    return "alterparam vdd = " + fmt(point.vdd) + "\n"
           "alterparam vcc = " + fmt(point.vcc) + "\n"
           "reset\n";
}

// Each temperature has its own run. Its .temp line follows the header's and
// overrides it.
std::string temperature_card(double temperature)
{
    return ".temp " + fmt(temperature) + "\n";
}

// Deck name for one temperature, e.g. front_end_drift_m20.sp
std::string deck_at(const std::string& stem, double temperature)
{
    std::string degrees = fmt(std::fabs(temperature));
    return stem + "_" + (temperature < 0 ? "m" : "") + degrees + ".sp";
}

std::string bias_instance()
{
    return "xbias  iref en vref ib_clk ib_data ib_dac vcc vdd 0  rx_bias\n";
}

Spectrum complex_columns(const Table& table, std::size_t real, std::size_t imaginary)
{
    Spectrum values;
    for (std::size_t i = 0; i < table.rows(); ++i)
        values.emplace_back(table.columns[real][i], table.columns[imaginary][i]);
    return values;
}

double echoed_value(const std::map<std::string, double>& values, const std::string& name)
{
    auto found = values.find(name);
    if (found == values.end()) throw MeasureError("the deck printed no value for " + name);
    return found->second;
}

// Loaded front end. The transmitter level is the global net tx_level, which
// one source drives for DC, AC and noise analyses alike.
std::string front_end_deck(Context& context, const std::string& title, int rcode)
{
    std::ostringstream deck;
    deck << title << "\n"
         << deck_includes(context.setup, context.cells, false)
         << parts_includes(context.setup, true)
         << ".include " << context.setup.root << "/benches/parts/slicer_preamp.sp\n"
         << ".global tx_level\n"
         << ".subckt tx_pattern level vss\n"
         << "elevel  level  vss  tx_level 0  1\n"
         << ".ends tx_pattern\n"
         << "vlevel  tx_level 0  dc 0  ac 1\n"
         << stepped_supplies(context.setup, "")
         << bias_instance()
         << term_sources(rcode)
         << "vpk0  pk0  0  dc 0\n"
         << "vpk1  pk1  0  dc 0\n"
         << "xtx   tp tn 0  tx_driver\n"
         << "xch   tp tn padp padn  channel\n"
         << "xpadp padp vcc 0  rx_pad\n"
         << "xpadn padn vcc 0  rx_pad\n"
         << "xfe   padp padn op on r0 r1 r2 r3 vref ib_data en cal cmok pk0 pk1 vcc vdd 0  rx_frontend\n"
         << "cwp   op  0  20f\n"
         << "cwn   on  0  20f\n";
    for (int s = 0; s < 4; ++s)
        deck << "xs" << s << "  op on pr" << s << "p pr" << s << "n ib_data vcc 0  slicer_preamp\n";
    return deck.str();
}

std::string peaking_levels(int peaking, double vdd)
{
    return "alter vpk0 dc = " + std::string((peaking & 1) ? fmt(vdd) : "0") + "\n"
           "alter vpk1 dc = " + std::string((peaking & 2) ? fmt(vdd) : "0") + "\n";
}

// The grid must land on k * frequency_step exactly, so it is written in full.
// It starts at DC, because each analysis takes an operating point of its own,
// which at 110 C costs a gmin stepping, and a second analysis at 1 kHz for
// the DC value cost one more.
std::string ac_grid()
{
    char text[96];
    std::snprintf(text, sizeof text, "ac lin %d 0 %.12g\n", frequency_bins, (frequency_bins - 1) * frequency_step);
    return text;
}

// Takes the row at 0 Hz off an AC table and returns the value of column real
// there, where column imaginary must be zero.
double split_dc(Table& table, std::size_t real, std::size_t imaginary)
{
    if (table.rows() < 2 || table.time().front() != 0) throw MeasureError("AC table: no row at 0 Hz");
    const double dc = table.columns.at(real).front();
    if (std::fabs(table.columns.at(imaginary).front()) > 1e-9 * std::fabs(dc))
        throw MeasureError("AC table: an imaginary part at 0 Hz");
    for (auto& column : table.columns) column.erase(column.begin());
    return dc;
}

std::string level_sweep_commands(const std::string& file)
{
    return "dc vlevel -3 3 0.25\n"
           "let diff = v(op)-v(on)\n"
           "let cm = (v(op)+v(on))/2\n"
           "wrdata " + file + " diff cm\n";
}

LevelSweep read_level_sweep(const std::string& path)
{
    Table table = read_table(path);
    if (table.columns.size() != 3) throw MeasureError(path + ": expected 3 columns");
    return level_sweep(table.time(), table.columns[1], table.columns[2]);
}

}  // namespace

// ----------------------------------------------------------------------------
// Start by continuation
// ----------------------------------------------------------------------------
namespace {

// The first point of a sweep meets the same start as any operating point,
// and at 27 C whether it converges turns on a few mV of input or a kelvin
// (dc temp 27 28 1 failed where dc temp 26 27 1 converged). Once one point
// of a deck has converged, the others start with its state as node sets, so
// that Newton begins near a solution, and a start that fails is tried again
// from the next temperature.
const double start_temperatures[] = {26, 25, 24, 23};
const int    largest_step         = 6;     // K

// Largest whole step up to largest_step that divides the span, because a
// step that does not divide it stops the sweep short.
int temperature_step(int span)
{
    for (int step = largest_step; step > 1; --step)
        if (span % step == 0) return step;
    return 1;
}

// ngspice runs on after a failed analysis and then tries a transient
// operating point, which run() rejects anyway. Both are stopped, so that a
// failed start costs little before it is tried again.
std::string fail_fast()
{
    return "set strict_errorhandling\n"
           "optran 1 1 1 0 10u 0\n";
}

double children_cpu_seconds()
{
    struct rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
           usage.ru_stime.tv_usec * 1e-6;
}

}  // namespace

std::string continuation_sweep(double start, double temperature)
{
    const double whole = std::round(temperature);
    if (std::fabs(temperature - whole) > 1e-9 || std::fabs(start - std::round(start)) > 1e-9 ||
        std::fabs(whole - start) < 0.5)
        throw MeasureError("continuation: the temperatures must be whole degrees apart");
    const int span = static_cast<int>(whole - std::round(start));
    const int step = temperature_step(std::abs(span)) * (span < 0 ? -1 : 1);
    return "dc temp " + fmt(start) + " " + fmt(whole) + " " + std::to_string(step) + "\n";
}

std::string nodeset_lines(const std::string& written, double temperature)
{
    const std::string recorded = "* Recorded at simulation time: ";
    std::istringstream in(written);
    std::ostringstream out;
    std::string line;
    int count = 0;
    bool reached = false;
    while (std::getline(in, line)) {
        if (line.rfind(recorded, 0) == 0) {
            char* end = nullptr;
            double at = std::strtod(line.c_str() + recorded.size(), &end);
            reached = end != line.c_str() + recorded.size() && std::fabs(at - temperature) < 1e-6;
            if (!reached) throw MeasureError("continuation: the sweep ended at '" + line.substr(recorded.size()) +
                                             "', not at " + fmt(temperature) + " C");
            continue;
        }
        if (line.empty() || line[0] == '*') continue;
        if (line.rfind(".ic v(", 0) != 0 || line.find(") = ") == std::string::npos)
            throw MeasureError("continuation: unreadable line '" + line + "'");
        std::string value = line.substr(line.find(") = ") + 4);
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number))
            throw MeasureError("continuation: no value in '" + line + "'");
        out << ".nodeset " << line.substr(4) << "\n";
        ++count;
    }
    if (!reached) throw MeasureError("continuation: the file does not say where the sweep ended");
    if (count == 0) throw MeasureError("continuation: no node voltages");
    return out.str();
}

std::vector<std::string> run_started(Context& context, const std::string& stem, const std::string& circuit,
                                     double temperature, const std::vector<StartPoint>& points)
{
    const std::string base = deck_at(stem, temperature);
    const std::string name = base.substr(0, base.rfind(".sp"));
    double cpu = 0;

    // no file of an earlier run left behind
    for (std::size_t k = 0; k < points.size(); ++k)
        for (const char* extension : {".ic", ".seed"})
            std::filesystem::remove(context.setup.run_dir + "/" + name + "_" + std::to_string(k) + extension);

    // pass 1: all points in one run, each after the reset of its supplies
    bool started = false;
    std::size_t kept = 0, first_attempt = 0;
    if (points.size() > 1) {
        auto seed = context.start_seeds.find(stem);
        std::ostringstream first;
        first << circuit;
        if (seed != context.start_seeds.end()) first << ".include " << seed->second << "\n";
        first << temperature_card(27) << control_head() << fail_fast();
        for (std::size_t k = 0; k < points.size(); ++k)
            first << points[k].conditions << continuation_sweep(start_temperatures[0], temperature) << "wrnodev "
                  << name << "_" << k << ".ic\n";
        first << control_tail();
        const double before = children_cpu_seconds();
        try {
            run(context, name + "_start.sp", first.str());
            cpu += children_cpu_seconds() - before;
            const std::string last = name + "_" + std::to_string(points.size() - 1);
            write_text(context.setup.run_dir + "/" + last + ".seed",
                       nodeset_lines(slurp(context.setup.run_dir + "/" + last + ".ic"), temperature));
            context.start_seeds[stem] = last + ".seed";
            started = true;
        } catch (const MeasureError& error) {
            const double spent = children_cpu_seconds() - before;
            cpu += spent;
            context.cpu_seconds += spent;

            // Points whose sweep reached the temperature before the failure
            // keep their start. The first point that failed met exactly the
            // deck that it would meet alone if it came first, so its run
            // alone then begins at the next start temperature.
            auto reached = [&](std::size_t k) {
                try {
                    nodeset_lines(slurp(context.setup.run_dir + "/" + name + "_" + std::to_string(k) + ".ic"),
                                  temperature);
                    return true;
                } catch (const std::exception&) {
                    return false;
                }
            };
            while (kept < points.size() && reached(kept)) ++kept;
            if (kept == 0) first_attempt = 1;
            if (kept == points.size()) kept = 0;
            for (std::size_t k = kept; k < points.size(); ++k)
                std::filesystem::remove(context.setup.run_dir + "/" + name + "_" + std::to_string(k) + ".ic");
            if (kept > 0) {
                const std::string last = name + "_" + std::to_string(kept - 1);
                write_text(context.setup.run_dir + "/" + last + ".seed",
                           nodeset_lines(slurp(context.setup.run_dir + "/" + last + ".ic"), temperature));
                context.start_seeds[stem] = last + ".seed";
            }
            std::string reason = error.what();
            std::fprintf(stderr, "%s: no start of all points in one run (%s), starting each from point %zu alone\n",
                         name.c_str(), reason.substr(0, reason.find('\n')).c_str(), kept);
        }
    }

    // pass 1 again, each point in its own run
    for (std::size_t k = kept; k < points.size() && !started; ++k) {
        std::string file = name + "_" + std::to_string(k);
        for (std::size_t attempt = k == kept ? first_attempt : 0;; ++attempt) {
            const double start = start_temperatures[attempt];
            auto seed = context.start_seeds.find(stem);
            std::ostringstream first;
            first << circuit;
            if (seed != context.start_seeds.end()) first << ".include " << seed->second << "\n";
            first << temperature_card(27) << control_head() << fail_fast() << points[k].conditions
                  << continuation_sweep(start, temperature) << "wrnodev " << file << ".ic\n"
                  << control_tail();
            const double before = children_cpu_seconds();
            try {
                run(context, file + "_start.sp", first.str());
                cpu += children_cpu_seconds() - before;
                write_text(context.setup.run_dir + "/" + file + ".seed",
                           nodeset_lines(slurp(context.setup.run_dir + "/" + file + ".ic"), temperature));
                context.start_seeds[stem] = file + ".seed";
                break;
            } catch (const MeasureError& error) {
                // a failed run's time is not in the context yet
                const double spent = children_cpu_seconds() - before;
                cpu += spent;
                context.cpu_seconds += spent;
                std::filesystem::remove(context.setup.run_dir + "/" + file + ".ic");
                if (attempt + 1 == std::size(start_temperatures)) throw;
                std::string reason = error.what();
                std::fprintf(stderr, "%s: no start from %g C (%s), trying %g C\n", file.c_str(), start,
                             reason.substr(0, reason.find('\n')).c_str(), start_temperatures[attempt + 1]);
            }
        }
    }

    // pass 2: each point alone, from its own state
    std::vector<std::string> logs;
    for (std::size_t k = 0; k < points.size(); ++k) {
        std::string file = name + "_" + std::to_string(k);
        write_text(context.setup.run_dir + "/" + file + ".nodeset",
                   nodeset_lines(slurp(context.setup.run_dir + "/" + file + ".ic"), temperature));
        std::ostringstream deck;
        deck << circuit
             << ".include " << file << ".ic\n"
             << ".include " << file << ".nodeset\n"
             << temperature_card(temperature) << control_head() << fail_fast()
             << points[k].conditions << points[k].analyses << control_tail();
        RunResult result = run(context, file + ".sp", deck.str());
        cpu += result.cpu_seconds;
        logs.push_back(result.log);
    }
    figure("cpu_" + name + "_seconds", cpu);
    return logs;
}

std::string run_again(Context& context, const std::string& stem, const std::string& circuit, double temperature,
                      std::size_t k, const StartPoint& point, const std::string& tag)
{
    const std::string base = deck_at(stem, temperature);
    const std::string file = base.substr(0, base.rfind(".sp")) + "_" + std::to_string(k);
    for (const char* extension : {".ic", ".nodeset"})
        if (!std::filesystem::exists(context.setup.run_dir + "/" + file + extension))
            throw MeasureError(file + extension + ": no start from pass 1 of this run");
    std::ostringstream deck;
    deck << circuit
         << ".include " << file << ".ic\n"
         << ".include " << file << ".nodeset\n"
         << temperature_card(temperature) << control_head() << fail_fast()
         << point.conditions << point.analyses << control_tail();
    RunResult result = run(context, file + "_" + tag + ".sp", deck.str());
    figure("cpu_" + file + "_" + tag + "_seconds", result.cpu_seconds);
    return result.log;
}

void run_direct(Context& context, const std::string& stem, const std::string& circuit, double temperature,
                const std::vector<StartPoint>& points)
{
    const std::string base = deck_at(stem, temperature);
    const std::string name = base.substr(0, base.rfind(".sp"));
    std::ostringstream deck;
    deck << circuit << temperature_card(temperature) << control_head() << fail_fast();
    for (const StartPoint& point : points) deck << point.conditions << point.analyses;
    deck << control_tail();

    const double before = children_cpu_seconds();
    try {
        RunResult result = run(context, base, deck.str());
        figure("cpu_" + name + "_seconds", result.cpu_seconds);
    } catch (const MeasureError& error) {
        const double spent = children_cpu_seconds() - before;
        context.cpu_seconds += spent;
        std::string reason = error.what();
        std::fprintf(stderr, "%s: no direct run (%s), starting by continuation\n", name.c_str(),
                     reason.substr(0, reason.find('\n')).c_str());
        run_started(context, stem, circuit, temperature, points);
    }
}

// ----------------------------------------------------------------------------
// term_cal code table
// ----------------------------------------------------------------------------
std::string term_count_sources(double hold)
{
    std::ostringstream text;
    for (int b = 0; b < 4; ++b) {
        text << "vbit" << b << "  bit" << b << "  0  pwl(0 " << ((term_gray(0) >> b) & 1);
        for (int count = 1; count < 16; ++count) {
            int before = (term_gray(count - 1) >> b) & 1, after = (term_gray(count) >> b) & 1;
            if (before == after) continue;
            text << " " << fmt(count * hold) << " " << before << " " << fmt(count * hold + term_count_edge) << " "
                 << after;
        }
        text << ")\n"
             << "br" << b << "  r" << b << "  0  v = v(vdd)*v(bit" << b << ")\n";
    }
    return text.str();
}

std::vector<double> term_count_samples(const std::vector<double>& time, const std::vector<double>& sense,
                                       double hold)
{
    if (time.size() != sense.size() || time.size() < 32) throw MeasureError("term_sense: too few time points");
    if (time.front() > 0 || time.back() < 16 * hold - term_count_lead)
        throw MeasureError("term_sense: the run does not cover 16 counts");
    std::vector<double> samples;
    for (int count = 0; count < 16; ++count)
        samples.push_back(interpolate(time, sense, (count + 1) * hold - term_count_lead));
    return samples;
}

std::vector<std::vector<double>> measure_term_sense(Context& context, const std::vector<DriftPoint>& points)
{
    // The count steps through the codes in a transient, and each code is read
    // at the end of its hold. A DC sweep of the count took a dynamic gmin
    // stepping at every code (about 400 Newton iterations), because each step
    // flips one of term_cal's cross-coupled level shifters, which Newton
    // cannot follow from the code before. noopiter, a larger or smaller itl2,
    // a larger gminfactor, bits moving linearly and the codes in falling
    // order saved nothing there. The bridge settles with a time constant of
    // about 45 ns. At tt, -20 C and 110 C the readings after the hold lay
    // within 3 uV of the sweep's, at two thirds of its CPU time.
    std::ostringstream circuit;
    circuit << "term_cal comparator input per termination code\n"
            << deck_includes(context.setup, context.cells, false)
            << parts_includes(context.setup, false)
            << "* The islands between the off switches of a term_cal replica segment have\n"
            << "* no DC path, and without a shunt the sweep at -20 C lost its operating\n"
            << "* point at count 10.\n"
            << ".option rshunt=1e10\n"
            << "vvcc    vcc    0  dc {vcc}\n"
            << "vvdd    vdd    0  dc {vdd}\n"
            << "vbench  vbench 0  dc " << fmt(context.setup.vdd) << "\n"
            << "xbench  iref   rcal  vbench 0  bench_bias current=20u resistance=500\n"
            << "* The replica sits at the pad common mode that the shifter leaves, the\n"
            << "* far-end common mode plus 55 ohm times the shift current.\n"
            << "vcm     padcm  0  dc {0.936*vcm_far+0.085}\n"
            << term_count_sources(term_count_hold)
            << "xcal  rcal padcm r0 r1 r2 r3 iref cmp vcc vdd 0  term_cal\n";

    for (const TemperatureRun& group : temperature_runs(points, 0)) {
        std::vector<StartPoint> runs;
        for (std::size_t i : group.points)
            runs.push_back({set_supplies(points[i]),
                            "tran 1n " + fmt(16 * term_count_hold) + " 0 " + fmt(term_count_hold / 20) + "\n" +
                                "let sense = 1000*(v(xcal.s1)-v(xcal.s2))\n"
                                "wrdata term_sense_" + std::to_string(i) + ".txt sense\n"});
        run_direct(context, "term_sense", circuit.str(), group.temperature, runs);
    }

    std::vector<std::vector<double>> table;
    for (std::size_t i = 0; i < points.size(); ++i) {
        Table run = read_table(context.setup.run_dir + "/term_sense_" + std::to_string(i) + ".txt");
        if (run.columns.size() != 2) throw MeasureError("term_sense: expected 2 columns");
        table.push_back(term_count_samples(run.time(), run.columns[1], term_count_hold));
    }
    return table;
}

// ----------------------------------------------------------------------------
// Front end at the corner's own condition
// ----------------------------------------------------------------------------
FrontEndNominal measure_front_end_nominal(Context& context, int rcode)
{
    const Setup& setup = context.setup;
    std::ostringstream analyses;
    for (int pk = 0; pk < 4; ++pk) {
        std::string p = std::to_string(pk);
        analyses << peaking_levels(pk, setup.vdd)
                 << ac_grid()
                 << "let hr = real(v(op)-v(on))\n"
                 << "let hi = imag(v(op)-v(on))\n"
                 << "let gr = real(v(pr0p)-v(pr0n))\n"
                 << "let gi = imag(v(pr0p)-v(pr0n))\n"
                 << "wrdata front_ac_pk" << p << ".txt hr hi gr gi\n";
    }
    // cm_ok at level 0 from the sweep, which saves an operating point
    analyses << peaking_levels(0, setup.vdd) << level_sweep_commands("front_levels.txt")
             << "let cm_margin = v(cmok)-v(vdd)/2\n"
             << "wrdata front_cm_ok.txt cm_margin\n";

    const std::string circuit = front_end_deck(context, "loaded front end, transfer per peaking code and noise", rcode);
    StartPoint own{set_supplies({setup.temp, setup.vdd, setup.vcc}), analyses.str()};
    run_started(context, "front_end", circuit, setup.temp, {own});

    FrontEndNominal front;
    front.levels = read_level_sweep(context.setup.run_dir + "/front_levels.txt");
    Table margin = read_table(context.setup.run_dir + "/front_cm_ok.txt");
    if (margin.columns.size() != 2 || margin.rows() < 2) throw MeasureError("front_cm_ok.txt: expected 2 columns");
    front.cm_ok = interpolate(margin.time(), margin.columns[1], 0.0) > 0;
    double preamp_gain[4] = {};
    for (int pk = 0; pk < 4; ++pk) {
        std::string p = std::to_string(pk);
        Table table = read_table(context.setup.run_dir + "/front_ac_pk" + p + ".txt");
        if (table.columns.size() != 5) throw MeasureError("front_ac_pk" + p + ".txt: expected 5 columns");
        const double dc = split_dc(table, 1, 2);
        Spectrum front_end = complex_columns(table, 1, 2);
        Spectrum preamp    = complex_columns(table, 3, 4);
        front.pulses[pk] = pulse_from_response(dc, table.time(), front_end, 40);

        // preamp gain at the lowest frequency, for the noise referred to its input
        preamp_gain[pk] = std::abs(preamp.front()) / std::abs(front_end.front());
        if (!(preamp_gain[pk] > 0.1)) throw MeasureError("preamp gain below 0.1 at the lowest frequency");
    }

    // Noise at the peaking code that the host picks, from the same start in a
    // run of its own. The model takes no other, and at 110 C every noise
    // analysis costs a gmin stepping for its operating point.
    const int best = best_peaking(front.pulses);
    auto log = run_again(context, "front_end", circuit, setup.temp, 0,
                         {own.conditions, peaking_levels(best, setup.vdd) +
                                              "noise v(pr0p,pr0n) vlevel dec 10 10meg 32g\n"
                                              "echo noise_preamp = $&onoise_total\n"},
                         "noise");
    front.noise[best] = echoed_value(echoed(log), "noise_preamp") / preamp_gain[best];
    return front;
}

// ----------------------------------------------------------------------------
// Front end over the drift points
// ----------------------------------------------------------------------------
FrontEndDrift measure_front_end_drift(Context& context, int rcode, int peaking,
                                      const std::vector<DriftPoint>& points)
{
    for (const TemperatureRun& group : temperature_runs(points, 1)) {
        // At -20 C the level sweep left the HBT self-heating state at NaN, and
        // the AC analysis after it crashed ngspice. Each point therefore runs
        // its AC analyses first and its level sweep last.
        std::vector<StartPoint> runs;
        for (std::size_t i : group.points) {
            std::string id = std::to_string(i);
            runs.push_back({set_supplies(points[i]) + peaking_levels(peaking, points[i].vdd),
                            ac_grid() +
                            "let hr = real(v(op)-v(on))\n"
                            "let hi = imag(v(op)-v(on))\n"
                            "wrdata drift_ac_" + id + ".txt hr hi\n" +
                            level_sweep_commands("drift_levels_" + id + ".txt")});
        }
        run_started(context, "front_end_drift",
                    front_end_deck(context, "loaded front end over supplies at one temperature", rcode),
                    group.temperature, runs);
    }

    FrontEndDrift drift;
    for (std::size_t i = 1; i < points.size(); ++i) {
        std::string id = std::to_string(i);
        drift.levels.push_back(read_level_sweep(context.setup.run_dir + "/drift_levels_" + id + ".txt"));
        Table table = read_table(context.setup.run_dir + "/drift_ac_" + id + ".txt");
        if (table.columns.size() != 3) throw MeasureError("drift_ac_" + id + ".txt: expected 3 columns");
        const double dc = split_dc(table, 1, 2);
        drift.pulses.push_back(pulse_from_response(dc, table.time(), complex_columns(table, 1, 2), 40));
    }
    return drift;
}

// ----------------------------------------------------------------------------
// Slicer thresholds at two codes, and the slicer's input window
// ----------------------------------------------------------------------------
namespace {

// One clk_buf with a first divider as its other load, and one slicer per
// data net pair (four in the lane's clock group), whose outputs drive
// follower pairs. Every slicer takes its DAC bits from the same nets.
std::string slicer_group(const std::string& clock, const std::vector<std::string>& data_p,
                         const std::vector<std::string>& data_n, const std::string& code_nets, bool divider)
{
    std::ostringstream text;
    text << "xsrc  cinp cinn 0  " << clock << "\n"
         << "xclk  cinp cinn ckp ckn ib_clk vcc 0  clk_buf\n";
    if (divider) text << "xdiv  ckn ckp dqp dqn ib_clk vcc 0  cml_div2 units=15\n";
    for (std::size_t s = 0; s < data_p.size(); ++s) {
        std::string id = std::to_string(s);
        text << "xs" << id << "  " << data_p[s] << " " << data_n[s] << " ckp ckn o" << id << "p o" << id
             << "n " << code_nets << " ib_data vcc vdd 0  slicer\n"
             << "xin" << id << "  o" << id << "p o" << id << "n vcc 0  decoder_input\n";
    }
    return text.str();
}

// The DAC runs at code -128 and then at +128. At each code the input ramps
// from far below the threshold to past it and back, and the threshold is the
// mean of the inputs at which the preamp output (nets prp, prn) crosses zero
// on the two ramps, which cancels the preamp's delay. The DAC takes about
// 200 ps to settle after the code switch at 95 % supply. The input jump that
// followed the switch by 100 ps then crossed the moving threshold twice, so
// the input now waits code_settle and only the ramps are read.
const int    ramp_code    = 128;
const double ramp_near    = 0.08;                    // V, differential
const double ramp_time    = 1e-9;
const double first_ramp   = 0.2e-9;
const double code_switch  = 2.3e-9;                  // between the two codes
const double code_settle  = 0.5e-9;
const double second_ramp  = code_switch + code_settle + 0.2e-9;

// Each transient starts 120 mV or more from the threshold. The AC analysis
// needs a preamp near balance and takes its operating point 40 mV above the
// threshold at code -128, from a start of its own.
const double ramp_far     = 0.32;
const double window_bias  = -0.16;

// Largest step of the ramps. At tt, 27 C the threshold moved by 1 uV and the
// DAC step by less than 0.01 % from the 2 ps of the other block decks, at
// half the cost.
const double ramp_step    = 4e-12;

}  // namespace

SlicerDac measure_slicer_dac(Context& context, const std::vector<DriftPoint>& points,
                             const std::vector<double>& common_mode)
{
    if (common_mode.size() != points.size()) throw MeasureError("one common mode per drift point is needed");

    // input ramps: up and down at -128, a jump, up and down at +128
    auto input_source = [&](double far) {
        std::vector<std::pair<double, double>> ramp = {
            {0, -far}, {first_ramp, -far}, {first_ramp + ramp_time, -ramp_near},
            {first_ramp + 2 * ramp_time, -far}, {code_switch + code_settle, -far},
            {second_ramp - 0.1e-9, ramp_near}, {second_ramp, ramp_near}, {second_ramp + ramp_time, far},
            {second_ramp + 2 * ramp_time, ramp_near}};
        std::ostringstream text;
        text << "vd      sd     0  dc " << fmt(-far) << "  ac 1  pwl(";
        for (std::size_t k = 0; k < ramp.size(); ++k)
            text << (k ? " " : "") << fmt(ramp[k].first) << " " << fmt(ramp[k].second);
        text << ")\n";
        return text.str();
    };
    const double stop = second_ramp + 2 * ramp_time;

    // Each DAC bit follows vdd and the code switch, so it tracks the supply steps.
    auto low = code_bits(-ramp_code), high = code_bits(ramp_code);
    std::ostringstream bits;
    std::string nets;
    for (int b = 0; b < 9; ++b) {
        std::string net = "cb" + std::to_string(b);
        std::string level = low[b] == high[b] ? (low[b] ? "1" : "0") : (high[b] ? "v(phase)" : "(1-v(phase))");
        bits << "bc" << b << "  " << net << "  0  v = v(vdd)*" << level << "\n";
        nets += (b ? " " : "") + net;
    }

    // The clock is held still, because the latches have no operating point
    // with equal clock inputs. Its only edge lies far beyond the run. The
    // first divider is left out: with a still clock one of its latches holds
    // a decision and has no operating point with its keep-alive bleeds. An
    // idle clock's load does not matter, so one slicer stands for the four
    // alike slicers of the lane in the threshold runs, which read the input
    // at the slicer. The input window is taken from the 50 ohm source, whose
    // pole with the input load of four slicers (as in the lane's clock
    // group) it takes in, so its run keeps all four. With one slicer it came
    // out 1.2 ps narrower at tt.
    auto slicer_deck = [&](std::size_t slicers) {
        std::ostringstream circuit;
        circuit << slicer_bench_head(context, "slicer thresholds at codes -128 and +128",
                                     stepped_supplies(context.setup, ""))
                << "vcm     sc     0  dc " << fmt(common_mode.front()) << "\n"
                << "vphase  phase  0  dc 0  pwl(0 0 " << fmt(code_switch) << " 0 " << fmt(code_switch + 50e-12)
                << " 1)\n"
                << bits.str()
                << "ep      sinp   sc  sd 0  0.5\n"
                << "en      sinn   sc  sd 0  -0.5\n"
                << "rinp    sinp   inp  50\n"
                << "rinn    sinn   inn  50\n"
                << slicer_group("clk_source phase=0.4m freq=1k", std::vector<std::string>(slicers, "inp"),
                                std::vector<std::string>(slicers, "inn"), nets, false)
                << input_source(ramp_far);
        return circuit.str();
    };

    // input window at the corner's own condition
    std::string window;
    for (int s = 0; s < 4; ++s) {
        std::string id = std::to_string(s);
        window += "let gr" + id + " = real(v(xs" + id + ".gp)-v(xs" + id + ".gn))\n" +
                  "let gi" + id + " = imag(v(xs" + id + ".gp)-v(xs" + id + ".gn))\n";
    }
    run_started(context, "slicer_window", slicer_deck(4), points[0].temperature,
                {{set_supplies(points[0]) + "alter vcm dc = " + fmt(common_mode[0]) + "\n" +
                      "alter vd dc = " + fmt(window_bias) + "\n",
                  "ac dec 20 10meg 300g\n" + window + "wrdata slicer_ac.txt gr0 gi0 gr1 gi1 gr2 gi2 gr3 gi3\n"}});

    const std::string circuit = slicer_deck(1);
    for (const TemperatureRun& group : temperature_runs(points, 0)) {
        std::vector<StartPoint> runs;
        for (std::size_t i : group.points) {
            std::ostringstream analyses;
            analyses << "tran 10p " << fmt(stop + stop_margin) << " 0 " << fmt(ramp_step) << "\n"
                     << "let input = v(inp)-v(inn)\n"
                     << "let pre = v(xs0.prp)-v(xs0.prn)\n"
                     << "wrdata dac_" << i << ".txt input pre\n";
            runs.push_back({set_supplies(points[i]) + "alter vcm dc = " + fmt(common_mode[i]) + "\n",
                            analyses.str()});
        }
        run_started(context, "slicer_dac", circuit, group.temperature, runs);
    }

    SlicerDac dac;
    Table ac = read_table(context.setup.run_dir + "/slicer_ac.txt");
    if (ac.columns.size() != 9) throw MeasureError("slicer_ac.txt: expected 9 columns");
    double width = 0;
    for (int s = 0; s < 4; ++s) width += equivalent_width(ac.time(), complex_columns(ac, 1 + 2 * s, 2 + 2 * s)) / 4;
    dac.aperture = width;

    for (std::size_t i = 0; i < points.size(); ++i) {
        Table table = read_table(context.setup.run_dir + "/dac_" + std::to_string(i) + ".txt");
        if (table.columns.size() != 3) throw MeasureError("dac table: expected 3 columns");
        const auto& time = table.time();
        auto index = [&](double at) { return std::lower_bound(time.begin(), time.end(), at) - time.begin(); };
        const std::ptrdiff_t window[2][2] = {{index(first_ramp), index(first_ramp + 2 * ramp_time)},
                                             {index(second_ramp), index(second_ramp + 2 * ramp_time)}};
        auto part = [&](std::size_t column, bool second) {
            const auto& values = table.columns[column];
            return std::vector<double>(values.begin() + window[second][0], values.begin() + window[second][1]);
        };
        double at_low  = ramp_threshold(part(0, false), part(1, false), part(2, false));
        double at_high = ramp_threshold(part(0, true), part(1, true), part(2, true));
        double step    = (at_high - at_low) / (2 * ramp_code);
        double offset  = (at_high + at_low) / 2;
        dac.offset.push_back({offset, offset, offset, offset});
        dac.step.push_back({step, step, step, step});
    }
    return dac;
}

// ----------------------------------------------------------------------------
// Sampling instant of each slicer
// ----------------------------------------------------------------------------
// Each slicer sees a step every fourth clock, each one spacing later against
// its clock edge than the one before, and each slicer covers its own part of
// the span. The four slicers are alike and share one clock, so their trials
// are pooled into one instant, which every slicer takes.
std::vector<PerSlicer> measure_slicer_delay(Context& context, const std::vector<DriftPoint>& points,
                                            const std::vector<double>& common_mode)
{
    if (common_mode.size() != points.size()) throw MeasureError("one common mode per drift point is needed");
    // Trial m meets bench edge period * m and is judged at the next slicer
    // clock edge, and the run stops half a UI after the last of those.
    const int steps = 5, period = 4;
    const double first_offset = -14e-12, spacing = 1e-12, half = 0.075;

    auto crossing   = [](long edge) { return bench_edge / 2 + edge * unit_interval; };
    auto trial_edge = [&](int m) { return static_cast<long>(period * m); };
    auto arrival    = [&](int s, int m) {
        return crossing(trial_edge(m)) + first_offset + spacing * (s * steps + m - 1);
    };
    const double stop = crossing(trial_edge(steps) + 1) + unit_interval / 2;

    std::ostringstream circuit;
    circuit << slicer_bench_head(context, "slicer sampling instants against the bench clock",
                                 stepped_supplies(context.setup, ""))
            << "vcm   sc  0  dc " << fmt(common_mode.front()) << "\n";
    std::vector<std::string> data_p, data_n;
    for (int s = 0; s < 4; ++s) {
        std::string id = std::to_string(s);
        double level = -half;
        circuit << "vd" << id << "  sd" << id << "  0  pwl(0 " << fmt(2 * level);
        for (int m = 1; m <= steps; ++m) {
            double at = arrival(s, m);
            circuit << " " << fmt(at - bench_edge / 2) << " " << fmt(2 * level) << " " << fmt(at + bench_edge / 2)
                    << " " << fmt(-2 * level);
            level = -level;
        }
        circuit << ")\n"
                << "ep" << id << "  sp" << id << "  sc  sd" << id << " 0  0.5\n"
                << "en" << id << "  sn" << id << "  sc  sd" << id << " 0  -0.5\n"
                << "rstp" << id << "  sp" << id << "  dp" << id << "  50\n"
                << "rstn" << id << "  sn" << id << "  dn" << id << "  50\n";
        data_p.push_back("dp" + id);
        data_n.push_back("dn" + id);
    }
    circuit << slicer_group("clk_sine phase=0 freq=16G", data_p, data_n, "0 0 0 0 0 0 0 0 0", true);

    for (const TemperatureRun& group : temperature_runs(points, 0)) {
        std::vector<StartPoint> runs;
        for (std::size_t i : group.points) {
            std::ostringstream analyses;
            analyses << "tran 10p " << fmt(stop + stop_margin) << " 0 " << fmt(context.options.max_step) << "\n"
                     << "let clock = v(ckp)-v(ckn)\n";
            std::string columns = " clock";
            for (int s = 0; s < 4; ++s) {
                std::string sid = std::to_string(s);
                analyses << "let in" << sid << " = v(dp" << sid << ")-v(dn" << sid << ")\n"
                         << "let out" << sid << " = v(o" << sid << "p)-v(o" << sid << "n)\n";
                columns += " in" + sid + " out" + sid;
            }
            analyses << "wrdata delay_" << i << ".txt" << columns << "\n";
            runs.push_back({set_supplies(points[i]) + "alter vcm dc = " + fmt(common_mode[i]) + "\n",
                            analyses.str()});
        }
        run_started(context, "slicer_delay", circuit.str(), group.temperature, runs);
    }

    std::vector<PerSlicer> delays;
    for (std::size_t i = 0; i < points.size(); ++i) {
        Table table = read_table(context.setup.run_dir + "/delay_" + std::to_string(i) + ".txt");
        if (table.columns.size() != 10) throw MeasureError("delay table: expected 10 columns");

        // the slicer clock edge that follows each bench edge
        auto edges = crossings(table.time(), table.columns[1], 0.0, +1);
        auto slicer_edge = [&](long edge) {
            auto next = std::upper_bound(edges.begin(), edges.end(), crossing(edge));
            if (next == edges.end()) throw MeasureError("delay: too few clock edges at the slicers");
            return *next;
        };

        std::vector<ApertureTrial> trials;
        for (int s = 0; s < 4; ++s) {
            const auto& input  = table.columns[2 + 2 * s];
            const auto& output = table.columns[3 + 2 * s];
            auto arrivals = crossings(table.time(), input, 0.0, 0);
            if (arrivals.size() != static_cast<std::size_t>(steps))
                throw MeasureError("delay: a data input did not cross once per step");
            for (int m = 1; m <= steps; ++m) {
                bool rising = m % 2 == 1;
                double judged = interpolate(table.time(), output, slicer_edge(trial_edge(m) + 1) + 2e-12);
                trials.push_back({arrivals[m - 1] - crossing(trial_edge(m)), rising ? judged > 0 : judged < 0});
            }
        }
        double instant = aperture_from_trials(trials, aperture_band);
        delays.push_back({instant, instant, instant, instant});
    }
    return delays;
}

}  // namespace lane
