// ============================================================================
// lane_measure.cpp   waveform measurements of the lane bench
// ============================================================================
#include "lane_measure.hpp"
#include "lane_spice.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace lane {

namespace {

bool parse_double(const std::string& text, double& value)
{
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end != text.c_str() && *end == '\0' && std::isfinite(value);
}

}  // namespace

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------
std::size_t Table::rows() const
{
    return columns.empty() ? 0 : columns.front().size();
}

std::size_t Table::index(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return i;
    throw MeasureError("no column " + name);
}

const std::vector<double>& Table::column(const std::string& name) const
{
    return columns.at(index(name));
}

Table parse_table(const std::string& text, const std::string& origin)
{
    Table table;
    std::istringstream lines(text);
    std::string line;
    long number = 0;
    bool complete_last = true;

    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word) words.push_back(word);
        if (words.empty()) continue;

        if (table.names.empty()) {
            double probe = 0;
            if (parse_double(words.front(), probe))
                throw MeasureError(origin + ": no header line of vector names");
            table.names = words;
            table.columns.assign(words.size(), {});
            continue;
        }

        if (words.size() != table.names.size())
            throw MeasureError(origin + ": line " + std::to_string(number) + " has "
                               + std::to_string(words.size()) + " fields, expected "
                               + std::to_string(table.names.size()));
        for (std::size_t i = 0; i < words.size(); ++i) {
            double value = 0;
            if (!parse_double(words[i], value))
                throw MeasureError(origin + ": line " + std::to_string(number)
                                   + " has an unreadable number '" + words[i] + "'");
            table.columns[i].push_back(value);
        }
        complete_last = !text.empty() && text.back() == '\n';
    }

    if (table.names.empty()) throw MeasureError(origin + ": empty");
    if (table.rows() < 2) throw MeasureError(origin + ": fewer than two rows");
    if (!complete_last) throw MeasureError(origin + ": last line is cut short");

    const auto& scale = table.columns.front();
    for (std::size_t i = 1; i < scale.size(); ++i)
        if (scale[i] < scale[i - 1])
            throw MeasureError(origin + ": scale decreases at row " + std::to_string(i + 1));
    return table;
}

Table read_table(const std::string& path)
{
    return parse_table(slurp(path), path);
}

// ----------------------------------------------------------------------------
// Waveform helpers
// ----------------------------------------------------------------------------
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() != y.size() || x.size() < 2) throw MeasureError("interpolation needs two points");
    const double slack = 1e-6 * (x.back() - x.front());
    if (at < x.front() - slack || at > x.back() + slack)
        throw MeasureError("interpolation outside the data");
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();

    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    double span = x[i] - x[i - 1];
    if (span <= 0) return y[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / span;
}

std::vector<double> crossings(const std::vector<double>& x, const std::vector<double>& y,
                              double level, int direction)
{
    if (x.size() != y.size()) throw MeasureError("crossings need equal columns");
    std::vector<double> found;
    for (std::size_t i = 1; i < x.size(); ++i) {
        double a = y[i - 1] - level;
        double b = y[i] - level;
        bool rising  = a < 0 && b >= 0;
        bool falling = a >= 0 && b < 0;
        if ((rising && direction >= 0) || (falling && direction <= 0)) {
            double fraction = a / (a - b);
            found.push_back(x[i - 1] + fraction * (x[i] - x[i - 1]));
        }
    }
    return found;
}

double average(const std::vector<double>& x, const std::vector<double>& y, double from, double to)
{
    if (!(to > from)) throw MeasureError("average over an empty interval");
    double sum = 0;
    double last_t = from;
    double last_v = interpolate(x, y, from);
    auto start = std::upper_bound(x.begin(), x.end(), from);
    for (auto it = start; it != x.end() && *it < to; ++it) {
        std::size_t i = static_cast<std::size_t>(it - x.begin());
        sum += 0.5 * (last_v + y[i]) * (x[i] - last_t);
        last_t = x[i];
        last_v = y[i];
    }
    double end_v = interpolate(x, y, to);
    sum += 0.5 * (last_v + end_v) * (to - last_t);
    return sum / (to - from);
}

// ----------------------------------------------------------------------------
// PAM4 symbols
// ----------------------------------------------------------------------------
bool symbol_msb(int level)
{
    return level > 0;
}

bool symbol_lsb(int level)
{
    return level == 1 || level == -1;
}

std::vector<int> read_symbols(const std::string& path)
{
    std::string text = slurp(path);
    std::istringstream lines(text);
    std::string line;
    std::vector<int> symbols;
    long number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::string word;
        if (!(fields >> word)) continue;
        if (word == "-3" || word == "-1" || word == "1" || word == "+1" || word == "3"
            || word == "+3")
            symbols.push_back(std::atoi(word.c_str()));
        else
            throw MeasureError(path + ": line " + std::to_string(number)
                               + " is not a PAM4 level: '" + word + "'");
        if (fields >> word)
            throw MeasureError(path + ": line " + std::to_string(number) + " has extra text");
    }
    if (symbols.empty()) throw MeasureError(path + ": no symbols");
    return symbols;
}

// ----------------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------------
Pulse analyse_pulse(const std::vector<double>& time, const std::vector<double>& signal,
                    double pulse_start, double unit_interval, double high_start,
                    std::size_t precursor_count, std::size_t postcursor_count)
{
    if (time.size() < 2 || time.size() != signal.size()) throw MeasureError("pulse: no waveform");
    const double ui = unit_interval;
    if (pulse_start - 2 * ui < time.front()) throw MeasureError("pulse: no settled low run");
    if (time.back() - high_start < 16 * ui) throw MeasureError("pulse: high run too short");
    if (high_start - pulse_start < (postcursor_count + 8) * ui)
        throw MeasureError("pulse: low run after the pulse too short");

    Pulse pulse;
    pulse.baseline = average(time, signal, pulse_start - 2 * ui, pulse_start);
    pulse.top      = average(time, signal, time.back() - 2 * ui, time.back());
    if (!(pulse.top > pulse.baseline))
        throw MeasureError("pulse: the +3 level is not above the -3 level");
    pulse.middle  = 0.5 * (pulse.top + pulse.baseline);
    pulse.dc_gain = (pulse.top - pulse.baseline) / 6.0;

    double peak_time  = 0;
    double peak_value = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < pulse_start || time[i] > high_start) continue;
        if (signal[i] > peak_value) {
            peak_value = signal[i];
            peak_time  = time[i];
        }
    }
    if (!std::isfinite(peak_value)) throw MeasureError("pulse: no samples after the pulse");

    auto unit = [&](double at) { return (interpolate(time, signal, at) - pulse.baseline) / 6.0; };
    pulse.peak_delay = peak_time - pulse_start;
    pulse.cursor     = unit(peak_time);
    if (!(pulse.cursor > 0)) throw MeasureError("pulse: no positive main cursor");

    double distortion = 0;
    for (std::size_t k = 1; k <= precursor_count; ++k) {
        double at = peak_time - k * ui;
        if (at < pulse_start - 2 * ui) break;
        pulse.precursors.push_back(unit(at));
        distortion += std::fabs(pulse.precursors.back());
    }
    for (std::size_t k = 1; k <= postcursor_count; ++k) {
        pulse.postcursors.push_back(unit(peak_time + k * ui));
        distortion += std::fabs(pulse.postcursors.back());
    }
    pulse.inner_eye = 2 * pulse.cursor - 6 * distortion;
    return pulse;
}

std::size_t best_pulse(const std::vector<Pulse>& pulses)
{
    if (pulses.empty()) throw MeasureError("no pulse responses to choose from");
    std::size_t best = 0;
    for (std::size_t i = 1; i < pulses.size(); ++i)
        if (pulses[i].inner_eye > pulses[best].inner_eye) best = i;
    return best;
}

// ----------------------------------------------------------------------------
// Thresholds and DAC codes
// ----------------------------------------------------------------------------
double ramp_threshold(const std::vector<double>& time, const std::vector<double>& input,
                      const std::vector<double>& output)
{
    if (time.size() != input.size() || time.size() != output.size())
        throw MeasureError("ramp threshold: columns of unequal length");
    auto found = crossings(time, output, 0.0, 0);
    if (found.size() != 2)
        throw MeasureError("ramp threshold: the output crosses zero " + std::to_string(found.size())
                           + " times, not once on each ramp");
    return 0.5 * (interpolate(time, input, found[0]) + interpolate(time, input, found[1]));
}

double aperture_from_trials(std::vector<ApertureTrial> trials, double band)
{
    if (trials.empty()) throw MeasureError("aperture: no steps");
    std::sort(trials.begin(), trials.end());

    std::size_t first_missed = trials.size(), last_caught = trials.size();
    for (std::size_t i = 0; i < trials.size(); ++i) {
        if (!trials[i].second && first_missed == trials.size()) first_missed = i;
        if (trials[i].second) last_caught = i;
    }
    if (last_caught == trials.size()) throw MeasureError("aperture: the earliest step was already too late");
    if (first_missed == trials.size()) throw MeasureError("aperture: the latest step was still caught");

    double mixed = trials[last_caught].first - trials[first_missed].first;
    if (mixed > band)
        throw MeasureError("aperture: decisions go either way over " + std::to_string(mixed * 1e12) + " ps");
    return 0.5 * (trials[first_missed].first + trials[last_caught].first);
}

Thresholds thresholds_from_pulse(const Pulse& pulse)
{
    Thresholds t;
    t.middle = pulse.middle;
    t.upper  = pulse.middle + 2 * pulse.cursor;
    t.lower  = pulse.middle - 2 * pulse.cursor;
    return t;
}

DacFit fit_dac(const std::vector<int>& codes, const std::vector<double>& thresholds)
{
    if (codes.size() != thresholds.size() || codes.size() < 2)
        throw MeasureError("DAC fit needs two or more points");
    double n = static_cast<double>(codes.size());
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        double x = codes[i];
        sx += x;
        sy += thresholds[i];
        sxx += x * x;
        sxy += x * thresholds[i];
    }
    double spread = n * sxx - sx * sx;
    if (spread <= 0) throw MeasureError("DAC fit needs two distinct codes");

    DacFit fit;
    fit.step   = (n * sxy - sx * sy) / spread;
    fit.offset = (sy - fit.step * sx) / n;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        double residual = std::fabs(thresholds[i] - (fit.offset + fit.step * codes[i]));
        fit.worst_residual = std::max(fit.worst_residual, residual);
    }
    return fit;
}

int code_for_threshold(const DacFit& fit, double threshold, int lowest, int highest)
{
    if (!(std::fabs(fit.step) > 1e-6))
        throw MeasureError("DAC step too small to set a threshold");
    long code = std::lround((threshold - fit.offset) / fit.step);
    if (code < lowest || code > highest)
        throw MeasureError("threshold " + std::to_string(threshold * 1e3) + " mV is outside the DAC range");
    return static_cast<int>(code);
}

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------
EyeScan measure_eyes(const std::vector<double>& time, const std::vector<double>& signal,
                     const std::vector<int>& symbols, double first_symbol, double unit_interval,
                     double delay, std::size_t skip, std::size_t phases)
{
    if (phases < 4) throw MeasureError("eye scan needs four phases or more");

    auto heights_at = [&](double offset) {
        // lowest and highest sample of each level, indexed -3, -1, +1, +3
        std::array<double, 4> low, high;
        low.fill(std::numeric_limits<double>::infinity());
        high.fill(-std::numeric_limits<double>::infinity());
        std::size_t used = 0;
        for (std::size_t k = skip; k < symbols.size(); ++k) {
            double at = first_symbol + k * unit_interval + delay + offset;
            if (at < time.front() || at > time.back()) continue;
            double v = interpolate(time, signal, at);
            int slot = (symbols[k] + 3) / 2;
            low[slot]  = std::min(low[slot], v);
            high[slot] = std::max(high[slot], v);
            ++used;
        }
        for (int slot = 0; slot < 4; ++slot)
            if (!std::isfinite(low[slot]))
                throw MeasureError("eye: a level has no sample in the waveform");
        if (used < 16) throw MeasureError("eye: too few symbols in the waveform");
        std::array<double, 3> h;
        for (int e = 0; e < 3; ++e) h[e] = low[e + 1] - high[e];
        return h;
    };

    EyeScan scan;
    scan.heights      = heights_at(0.0);
    scan.worst_height = *std::min_element(scan.heights.begin(), scan.heights.end());

    std::size_t centre = phases / 2;
    for (std::size_t i = 0; i < phases; ++i) {
        double offset = (static_cast<double>(i) - centre) / phases * unit_interval;
        auto h = heights_at(offset);
        scan.scan_heights.push_back(*std::min_element(h.begin(), h.end()));
    }
    if (scan.scan_heights[centre] > 0) {
        std::size_t first = centre, last = centre;
        while (first > 0 && scan.scan_heights[first - 1] > 0) --first;
        while (last + 1 < phases && scan.scan_heights[last + 1] > 0) ++last;
        scan.width = static_cast<double>(last - first + 1) / phases;
    }
    return scan;
}

// ----------------------------------------------------------------------------
// Word comparison
// ----------------------------------------------------------------------------
Capture capture_words(const Table& table, const std::vector<std::string>& lines,
                      const std::string& clock, double logic_threshold)
{
    Capture capture;
    const auto& time = table.time();
    capture.edges = crossings(time, table.column(clock), logic_threshold, +1);
    if (capture.edges.empty()) throw MeasureError("capture: the word clock never rises");
    for (const auto& name : lines) {
        const auto& values = table.column(name);
        std::vector<bool> bits;
        for (double edge : capture.edges) bits.push_back(interpolate(time, values, edge) > logic_threshold);
        capture.bits.push_back(std::move(bits));
    }
    return capture;
}

int line_position(int line, bool cml_flip, bool cmos_flip)
{
    int cml  = (line & 7) ^ (cml_flip ? 7 : 0);
    int cmos = ((line >> 3) & 7) ^ (cmos_flip ? 7 : 0);
    return cml | (cmos << 3);
}

Comparison compare_words(const Capture& capture, const std::vector<int>& symbols,
                         std::size_t skip, double first_symbol, double unit_interval)
{
    if (capture.bits.size() < 128) throw MeasureError("compare: fewer than 128 data lines");
    const long words = static_cast<long>(capture.edges.size());
    const long count = static_cast<long>(symbols.size());
    const long first = static_cast<long>(skip);

    Comparison best;
    double best_fraction = 2.0;

    for (int flips = 0; flips < 4; ++flips) {
        bool cml_flip  = flips & 1;
        bool cmos_flip = flips & 2;
        int position[64];
        for (int j = 0; j < 64; ++j) position[j] = line_position(j, cml_flip, cmos_flip);

        for (long latency = first - 64 * (words - 1); latency <= count - 64; ++latency) {
            long word_first = latency >= first ? 0 : (first - latency + 63) / 64;
            long word_last  = std::min(words - 1, (count - 64 - latency) / 64);
            if (word_last < word_first) continue;
            long errors = 0, bits = 0;
            for (long n = word_first; n <= word_last; ++n) {
                long base = latency + 64 * n;
                for (int j = 0; j < 64; ++j) {
                    int level = symbols[base + position[j]];
                    errors += capture.bits[j][n] != symbol_msb(level);
                    errors += capture.bits[64 + j][n] != symbol_lsb(level);
                }
                bits += 128;
            }
            double fraction = static_cast<double>(errors) / bits;
            long compared = word_last - word_first + 1;
            if (fraction < best_fraction - 1e-12
                || (fraction < best_fraction + 1e-12 && compared > best.words)) {
                best_fraction    = fraction;
                best.latency     = latency;
                best.cml_flip    = cml_flip;
                best.cmos_flip   = cmos_flip;
                best.first_word  = word_first;
                best.words       = compared;
                best.bit_errors  = errors;
            }
        }
    }
    if (best.words == 0) throw MeasureError("compare: no whole word of sent symbols was captured");
    if (best_fraction > 0.25)
        throw MeasureError("compare: no alignment of the words with the sent symbols ("
                           + std::to_string(best_fraction * 100) + " % of the bits wrong at best)");

    int position[64];
    for (int j = 0; j < 64; ++j) position[j] = line_position(j, best.cml_flip, best.cmos_flip);
    for (long n = best.first_word; n < best.first_word + best.words; ++n) {
        long base = best.latency + 64 * n;
        for (int j = 0; j < 64; ++j) {
            int level = symbols[base + position[j]];
            bool wrong = capture.bits[j][n] != symbol_msb(level)
                      || capture.bits[64 + j][n] != symbol_lsb(level);
            best.symbol_errors += wrong;
        }
    }
    best.symbols_compared = 64 * best.words;
    long n = best.first_word;
    best.capture_delay = capture.edges[n] - (first_symbol + (best.latency + 64 * n + 63) * unit_interval);
    return best;
}

MonitorComparison compare_monitor(const Capture& capture, const std::vector<int>& symbols,
                                  const Comparison& data, int level, int own_level)
{
    if (capture.bits.size() < 136) throw MeasureError("monitor: fewer than eight monitor lines");
    const long count = static_cast<long>(symbols.size());
    MonitorComparison best;
    double best_fraction = 2.0;

    for (long offset = -192; offset <= 192; ++offset) {
        long errors = 0, used = 0, words = 0;
        for (long n = data.first_word; n < data.first_word + data.words; ++n) {
            bool whole = true;
            long word_errors = 0, word_used = 0;
            for (int i = 0; i < 8; ++i) {
                int position = 8 * (i ^ (data.cmos_flip ? 7 : 0));
                long k = data.latency + 64 * n + position + offset;
                if (k < 0 || k >= count) { whole = false; break; }
                if (symbols[k] == own_level) continue;
                word_errors += capture.bits[128 + i][n] != (symbols[k] >= level);
                ++word_used;
            }
            if (!whole) continue;
            errors += word_errors;
            used += word_used;
            ++words;
        }
        if (used == 0) continue;
        double fraction = static_cast<double>(errors) / used;
        if (fraction < best_fraction - 1e-12
            || (fraction < best_fraction + 1e-12 && std::labs(offset) < std::labs(best.offset))) {
            best_fraction = fraction;
            best.offset   = offset;
            best.words    = words;
            best.errors   = errors;
        }
    }
    if (best.words == 0) throw MeasureError("monitor: no whole word to compare");
    return best;
}

}  // namespace lane
