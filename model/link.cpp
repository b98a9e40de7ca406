// ============================================================================
// link.cpp   symbol-by-symbol PAM4 link at the slicers
// ============================================================================
#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

// ----------------------------------------------------------------------------
// PRBS7 and Gray PAM4
// ----------------------------------------------------------------------------
int Prbs7::next()
{
    int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_  = ((state_ << 1) | static_cast<unsigned>(bit)) & 0x7f;
    return bit;
}

int gray_level(bool msb, bool lsb)
{
    static const int level[4] = {-3, -1, 3, 1};   // 00 01 10 11
    return level[(msb ? 2 : 0) | (lsb ? 1 : 0)];
}

bool level_msb(int level) { return level > 0; }
bool level_lsb(int level) { return level == -1 || level == 1; }

// ----------------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------------
namespace {

double sample_spacing(double unit_interval) { return unit_interval / phases_per_ui; }

double interpolate(const Pulse& pulse, double unit_interval, double instant)
{
    double position = instant / sample_spacing(unit_interval);
    if (position < 0 || position > static_cast<double>(pulse.samples.size() - 1)) return 0.0;
    std::size_t i = static_cast<std::size_t>(position);
    if (i + 1 >= pulse.samples.size()) return pulse.samples.back();
    double w = position - static_cast<double>(i);
    return pulse.samples[i] + w * (pulse.samples[i + 1] - pulse.samples[i]);
}

}  // namespace

double pulse_at(const Pulse& pulse, double unit_interval, double aperture, double instant)
{
    if (aperture <= 0) return interpolate(pulse, unit_interval, instant);

    // midpoint rule over the aperture window
    constexpr int points = 16;
    double sum = 0;
    for (int i = 0; i < points; ++i) {
        double t = instant - aperture / 2 + aperture * (i + 0.5) / points;
        sum += interpolate(pulse, unit_interval, t);
    }
    return sum / points;
}

double Taps::isi_bound() const
{
    double sum = 0;
    for (std::size_t i = 0; i < value.size(); ++i)
        if (first + static_cast<int>(i) != 0) sum += std::fabs(value[i]);
    return 3 * sum;
}

Taps sample_taps(const Pulse& pulse, double scale, double unit_interval, double aperture,
                 double instant)
{
    double length = static_cast<double>(pulse.samples.size() - 1) * sample_spacing(unit_interval);
    double reach  = aperture / 2 + 1.0;   // slope is read 0.5 ps either side
    int    first  = static_cast<int>(std::ceil((-reach - instant) / unit_interval));
    int    last   = static_cast<int>(std::floor((length + reach - instant) / unit_interval));
    if (first > 0 || last < 0) throw std::runtime_error("sampling instant outside the pulse response");

    Taps taps;
    taps.first = first;
    for (int m = first; m <= last; ++m) {
        double t = instant + m * unit_interval;
        taps.value.push_back(scale * pulse_at(pulse, unit_interval, aperture, t));
        taps.slope.push_back(scale * (pulse_at(pulse, unit_interval, aperture, t + 0.5) -
                                      pulse_at(pulse, unit_interval, aperture, t - 0.5)));
    }
    return taps;
}

double dc_gain(const Pulse& pulse)
{
    double sum = 0;
    for (double v : pulse.samples) sum += v;
    return sum / phases_per_ui;
}

std::array<double, slicer_count> sampling_instants(const Pulse& pulse, double unit_interval,
                                                   double phase, const PerSlicer& delay)
{
    double cursor_time = pulse.cursor * sample_spacing(unit_interval);
    double reference   = phase + delay[middle];
    double shift       = std::round((cursor_time - reference) / unit_interval) * unit_interval;

    std::array<double, slicer_count> instants{};
    for (int s = 0; s < slicer_count; ++s) instants[s] = phase + delay[s] + shift;
    return instants;
}

// ----------------------------------------------------------------------------
// CTLE compression
// ----------------------------------------------------------------------------
Compression make_compression(const PerLevel& ratios, double dc)
{
    Compression compression;
    for (int k = 0; k < level_count; ++k) {
        compression.input[k]  = levels[k] * dc;
        compression.output[k] = ratios[k] * levels[k] * dc;
    }
    if (!(compression.input[1] < compression.input[2]))
        throw std::runtime_error("compression needs a positive settled gain");
    return compression;
}

double Compression::operator()(double x) const
{
    int k = 0;
    while (k < level_count - 2 && x > input[k + 1]) ++k;
    double slope = (output[k + 1] - output[k]) / (input[k + 1] - input[k]);
    return output[k] + slope * (x - input[k]);
}

// ----------------------------------------------------------------------------
// Channel
// ----------------------------------------------------------------------------
Channel make_channel(const Parameters& parameters, const Condition& condition, int peaking,
                     double phase)
{
    const Pulse& pulse = parameters.pulse(peaking);
    auto instants = sampling_instants(pulse, parameters.unit_interval, phase, condition.delay);

    Channel channel;
    for (int s = 0; s < slicer_count; ++s)
        channel.taps[s] = sample_taps(pulse, condition.pulse_scale, parameters.unit_interval,
                                      parameters.aperture, instants[s]);
    channel.compression = make_compression(condition.compression,
                                           condition.pulse_scale * dc_gain(pulse));
    channel.ctle_offset = condition.ctle_offset;
    return channel;
}

std::array<double, 3> Channel::centres() const
{
    std::array<double, 3> result{};
    for (int e = 0; e < 3; ++e) {
        const Taps& t = taps[eye_slicers[e]];
        double low_top     = compression(levels[e] * t.cursor() + t.isi_bound());
        double high_bottom = compression(levels[e + 1] * t.cursor() - t.isi_bound());
        result[e] = (low_top + high_bottom) / 2 + ctle_offset;
    }
    return result;
}

unsigned dac_port(int code)
{
    if (code < -256 || code > 255) throw std::runtime_error("DAC code out of range");
    unsigned sign      = code < 0 ? 1u : 0u;
    unsigned magnitude = static_cast<unsigned>(code < 0 ? -code - 1 : code);
    return sign << 8 | magnitude;
}

int dac_code(unsigned port)
{
    if (port > 0x1ff) throw std::runtime_error("DAC port wider than nine bits");
    int magnitude = static_cast<int>(port & 0xff);
    return (port & 0x100) ? -(magnitude + 1) : magnitude;
}

double threshold(const Condition& condition, int slicer, int code)
{
    return condition.offset[slicer] + condition.gain[slicer] * condition.step[slicer] * code;
}

std::array<double, 3> threshold_errors(const Condition& condition, const Channel& channel,
                                       const std::array<int, slicer_count>& codes)
{
    auto centres = channel.centres();
    std::array<double, 3> errors{};
    for (int e = 0; e < 3; ++e) {
        int s     = eye_slicers[e];
        errors[e] = std::fabs(threshold(condition, s, codes[s]) - centres[e]);
    }
    return errors;
}

double threshold_error(const Condition& condition, const Channel& channel,
                       const std::array<int, slicer_count>& codes)
{
    auto errors = threshold_errors(condition, channel, codes);
    return *std::max_element(errors.begin(), errors.end());
}

// ----------------------------------------------------------------------------
// Word stream
// ----------------------------------------------------------------------------
Link::Link(const Parameters& parameters, unsigned seed)
    : parameters_(parameters), condition_(parameters.nominal), random_(seed)
{
}

void Link::set_condition(const Condition& condition)
{
    condition_ = condition;
    dirty_     = true;
}

const Channel& Link::channel(int peaking)
{
    if (dirty_ || peaking != peaking_) {
        channel_ = make_channel(parameters_, condition_, peaking, phase_);
        peaking_ = peaking;
        dirty_   = false;
    }
    return channel_;
}

bool Link::term_cmp(int code) const
{
    if (code < 0 || code >= term_codes) throw std::runtime_error("termination code out of range");
    return condition_.term_sense[code] > 0;
}

void Link::set_source(Source source, int level)
{
    source_       = source;
    source_level_ = level;
}

int Link::next_symbol()
{
    switch (source_) {
    case Source::silent:
        return 0;
    case Source::constant:
        return source_level_;
    case Source::alternating:
        source_level_ = -source_level_;
        return source_level_;
    case Source::prbs7:
        break;
    }
    int msb = prbs_.next();
    int lsb = prbs_.next();
    return gray_level(msb, lsb);
}

void Link::fill(std::size_t count)
{
    while (stream_.size() < count) stream_.push_back(next_symbol());
}

Word Link::next_word(const Controls& controls)
{
    const Channel& ch = channel(controls.peaking);

    // history and look-ahead
    int history   = 0;
    int lookahead = 0;
    for (const Taps& t : ch.taps) {
        history   = std::max(history, t.first + static_cast<int>(t.value.size()) - 1);
        lookahead = std::max(lookahead, -t.first);
    }
    // Past symbols are kept with a margin, because drift moves the sampling
    // instants and with them the number of postcursors.
    constexpr std::size_t margin = 64;
    if (stream_.empty()) now_ = static_cast<std::size_t>(history) + margin;
    if (now_ < static_cast<std::size_t>(history))
        throw std::runtime_error("pulse response grew beyond the kept symbol history");
    fill(now_ + word_symbols + static_cast<std::size_t>(lookahead));

    std::array<double, slicer_count> thresholds{};
    for (int s = 0; s < slicer_count; ++s)
        thresholds[s] = threshold(condition_, s, dac_code(controls.ports[s]));
    bool signal = controls.en && !controls.cal;

    Word word;
    for (int k = 0; k < word_symbols; ++k) {
        std::size_t n      = now_ + static_cast<std::size_t>(k);
        double      jitter = parameters_.jitter * gauss_(random_);

        std::array<bool, slicer_count> decision{};
        for (int s = 0; s < slicer_count; ++s) {
            double input = 0;
            if (signal) {
                const Taps& t = ch.taps[s];
                double x = 0;
                for (std::size_t i = 0; i < t.value.size(); ++i) {
                    long m = t.first + static_cast<long>(i);
                    x += stream_[static_cast<std::size_t>(static_cast<long>(n) - m)] *
                         (t.value[i] + jitter * t.slope[i]);
                }
                input = ch.compression(x) + ch.ctle_offset;
            }
            input += parameters_.noise * gauss_(random_);
            decision[s] = input > thresholds[s];
        }

        bool msb = thermometer_msb(decision[lower], decision[middle], decision[upper]);
        bool lsb = thermometer_lsb(decision[lower], decision[middle], decision[upper]);
        if (msb) word.msb |= std::uint64_t{1} << k;
        if (lsb) word.lsb |= std::uint64_t{1} << k;
        if (k % monitor_stride == 0 && decision[monitor])
            word.monitor |= static_cast<std::uint8_t>(1u << (k / monitor_stride));
        word.sent[k]    = stream_[n];
        word.decided[k] = gray_level(msb, lsb);
    }
    now_ += word_symbols;

    // keep the history only
    if (now_ > 4096) {
        std::size_t drop = now_ - static_cast<std::size_t>(history) - margin;
        stream_.erase(stream_.begin(), stream_.begin() + static_cast<long>(drop));
        now_ -= drop;
    }
    return word;
}

}  // namespace model
