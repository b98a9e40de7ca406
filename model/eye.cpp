// ============================================================================
// eye.cpp   statistical eye and symbol error ratio estimate
// ============================================================================
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

constexpr double minus_infinity = -std::numeric_limits<double>::infinity();
constexpr double isi_bin        = 0.05;   // mV

// Probabilists' Gauss-Hermite, seven points
constexpr std::array<double, 7> hermite_nodes = {
    -3.7504397177257425, -2.3667594107345415, -1.1544053947399682, 0.0,
    1.1544053947399682,  2.3667594107345415,  3.7504397177257425};
constexpr std::array<double, 7> hermite_weights = {
    0.0005482688559722184, 0.03075712396758654, 0.2401231786050127, 0.4571428571428571,
    0.2401231786050127,    0.03075712396758654, 0.0005482688559722184};

}  // namespace

// ----------------------------------------------------------------------------
// Noise-free eyes
// ----------------------------------------------------------------------------
std::array<double, 3> peak_distortion_heights(const Channel& channel)
{
    std::array<double, 3> heights{};
    for (int e = 0; e < 3; ++e) {
        const Taps& t = channel.taps[eye_slicers[e]];
        double low_top     = channel.compression(levels[e] * t.cursor() + t.isi_bound());
        double high_bottom = channel.compression(levels[e + 1] * t.cursor() - t.isi_bound());
        heights[e] = high_bottom - low_top;
    }
    return heights;
}

std::array<double, 3> prbs_heights(const Channel& channel)
{
    constexpr int period = 127;
    Prbs7 prbs;
    std::vector<int> symbols;
    int reach = 0;
    for (const Taps& t : channel.taps)
        reach = std::max({reach, -t.first, t.first + static_cast<int>(t.value.size())});
    int periods = 2 + (2 * reach) / period + 1;
    for (int n = 0; n < periods * period; ++n) {
        int msb = prbs.next();
        int lsb = prbs.next();
        symbols.push_back(gray_level(msb, lsb));
    }

    std::array<double, 3> heights{};
    int start = ((reach + period - 1) / period) * period;
    for (int e = 0; e < 3; ++e) {
        const Taps& t = channel.taps[eye_slicers[e]];
        double low_top     = -std::numeric_limits<double>::infinity();
        double high_bottom = std::numeric_limits<double>::infinity();
        for (int n = start; n < start + period; ++n) {
            double x = 0;
            for (std::size_t i = 0; i < t.value.size(); ++i)
                x += symbols[static_cast<std::size_t>(n - t.first - static_cast<int>(i))] * t.value[i];
            double y = channel.compression(x);
            if (symbols[static_cast<std::size_t>(n)] == levels[e]) low_top = std::max(low_top, y);
            if (symbols[static_cast<std::size_t>(n)] == levels[e + 1]) high_bottom = std::min(high_bottom, y);
        }
        heights[e] = high_bottom - low_top;
    }
    return heights;
}

double best_phase(const Parameters& parameters, const Condition& condition, int peaking, int steps)
{
    double best_phase  = 0;
    double best_height = -std::numeric_limits<double>::infinity();
    for (int i = 0; i < steps; ++i) {
        double phase  = parameters.unit_interval * i / steps;
        auto   h      = peak_distortion_heights(make_channel(parameters, condition, peaking, phase));
        double worst  = *std::min_element(h.begin(), h.end());
        if (worst > best_height) {
            best_height = worst;
            best_phase  = phase;
        }
    }
    return best_phase;
}

// ----------------------------------------------------------------------------
// ISI distribution
// ----------------------------------------------------------------------------
Distribution isi_distribution(const std::vector<double>& taps, int first, double bin)
{
    double bound = 0;
    for (std::size_t i = 0; i < taps.size(); ++i)
        if (first + static_cast<int>(i) != 0) bound += 3 * std::fabs(taps[i]);

    Distribution d;
    d.bin = bin;
    long half = static_cast<long>(std::ceil(bound / bin)) + 2;
    d.origin  = -half * bin;
    d.probability.assign(static_cast<std::size_t>(2 * half + 1), 0.0);
    d.probability[static_cast<std::size_t>(half)] = 1.0;

    // one tap at a time, each value split between its two nearest bins
    std::vector<double> next(d.probability.size());
    for (std::size_t i = 0; i < taps.size(); ++i) {
        if (first + static_cast<int>(i) == 0) continue;
        std::fill(next.begin(), next.end(), 0.0);
        for (int level : levels) {
            double shift = level * taps[i] / bin;
            long   whole = static_cast<long>(std::floor(shift));
            double part  = shift - static_cast<double>(whole);
            for (long b = 0; b < static_cast<long>(next.size()); ++b) {
                double p = d.probability[static_cast<std::size_t>(b)];
                if (p == 0) continue;
                long to = b + whole;
                if (to >= 0 && to < static_cast<long>(next.size()))
                    next[static_cast<std::size_t>(to)] += 0.25 * p * (1 - part);
                if (to + 1 >= 0 && to + 1 < static_cast<long>(next.size()))
                    next[static_cast<std::size_t>(to + 1)] += 0.25 * p * part;
            }
        }
        d.probability.swap(next);
    }
    return d;
}

double log_q(double z)
{
    if (z < 25) return std::log(0.5 * std::erfc(z / std::sqrt(2.0)));

    // asymptotic series, where erfc would underflow
    double z2 = z * z;
    return -z2 / 2 - std::log(z * std::sqrt(2 * M_PI)) + std::log1p(-1 / z2 + 3 / (z2 * z2));
}

double log_sum(const std::vector<double>& logs)
{
    double top = minus_infinity;
    for (double v : logs) top = std::max(top, v);
    if (top == minus_infinity) return top;
    double sum = 0;
    for (double v : logs) sum += std::exp(v - top);
    return top + std::log(sum);
}

// ----------------------------------------------------------------------------
// Statistical eye
// ----------------------------------------------------------------------------
StatisticalEye::StatisticalEye(const Channel& channel, double noise, double jitter)
    : compression_(channel.compression), ctle_offset_(channel.ctle_offset), noise_(noise)
{
    for (int s = 0; s < slicer_count; ++s) {
        const Taps& t = channel.taps[s];
        for (std::size_t j = 0; j < hermite_nodes.size(); ++j) {
            if (jitter == 0 && hermite_nodes[j] != 0) continue;
            double delta = hermite_nodes[j] * jitter;
            std::vector<double> values(t.value.size());
            for (std::size_t i = 0; i < values.size(); ++i) values[i] = t.value[i] + delta * t.slope[i];

            Node node;
            node.weight = jitter == 0 ? 1.0 : hermite_weights[j];
            node.cursor = values[static_cast<std::size_t>(-t.first)];
            node.isi    = isi_distribution(values, t.first, isi_bin);
            nodes_[s].push_back(node);
        }
    }
}

double StatisticalEye::log_tail(int slicer, int level, double threshold, bool above) const
{
    std::vector<double> logs;
    for (const Node& node : nodes_[slicer]) {
        const Distribution& isi = node.isi;
        for (std::size_t b = 0; b < isi.probability.size(); ++b) {
            double p = isi.probability[b];
            if (p <= 0) continue;
            double x     = isi.origin + isi.bin * static_cast<double>(b);
            double input = compression_(levels[level] * node.cursor + x) + ctle_offset_;
            double gap   = above ? input - threshold : threshold - input;
            double tail;
            if (noise_ > 0) tail = log_q(-gap / noise_);
            else            tail = gap > 0 ? 0.0 : (gap == 0 ? std::log(0.5) : minus_infinity);
            logs.push_back(std::log(node.weight * p) + tail);
        }
    }
    return log_sum(logs);
}

double StatisticalEye::log_above(int slicer, int level, double threshold) const
{
    return log_tail(slicer, level, threshold, true);
}

double StatisticalEye::log_below(int slicer, int level, double threshold) const
{
    return log_tail(slicer, level, threshold, false);
}

std::array<double, 3> StatisticalEye::heights(double target) const
{
    double goal = std::log(target);

    // bisection on a tail that falls as the threshold moves away from its level
    auto edge = [&](int slicer, int level, bool above) {
        double near = above ? -2000.0 : 2000.0;
        double far  = -near;
        for (int i = 0; i < 48; ++i) {
            double mid = (near + far) / 2;
            double tail = above ? log_above(slicer, level, mid) : log_below(slicer, level, mid);
            if (tail > goal) near = mid;
            else             far  = mid;
        }
        return (near + far) / 2;
    };

    std::array<double, 3> result{};
    for (int e = 0; e < 3; ++e) {
        double low_edge  = edge(eye_slicers[e], e, true);
        double high_edge = edge(eye_slicers[e], e + 1, false);
        result[e] = high_edge - low_edge;
    }
    return result;
}

double StatisticalEye::ser_log10(const std::array<double, 3>& thresholds) const
{
    std::vector<double> logs;
    for (int level = 0; level < level_count; ++level) {
        if (level > 0)
            logs.push_back(log_below(eye_slicers[level - 1], level, thresholds[level - 1]));
        if (level < level_count - 1)
            logs.push_back(log_above(eye_slicers[level], level, thresholds[level]));
    }
    return (log_sum(logs) + std::log(1.0 / level_count)) / std::log(10.0);
}

}  // namespace model
