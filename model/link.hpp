// ============================================================================
// link.hpp   symbol-by-symbol PAM4 link at the slicers
// ============================================================================
#pragma once

#include "parameters.hpp"

#include <array>
#include <cstdint>
#include <random>
#include <vector>

namespace model {

constexpr int    word_symbols   = 64;
constexpr int    monitor_stride = 8;
constexpr double word_period_us = 0.004;   // 250 MHz word clock

// Eyes are indexed lower, middle, upper and sampled by slicers L, M, U.
constexpr std::array<int, 3> eye_slicers = {lower, middle, upper};

// ----------------------------------------------------------------------------
// PRBS7 and Gray PAM4
// ----------------------------------------------------------------------------
// b[n] = b[n-6] xor b[n-7], the relation of the receiver's checker
class Prbs7 {
public:
    explicit Prbs7(unsigned seed = 0x7f) : state_(seed & 0x7f) {}
    int next();

private:
    unsigned state_;
};

int  gray_level(bool msb, bool lsb);
bool level_msb(int level);
bool level_lsb(int level);

// Thermometer t1 < t2 < t3 from slicers L, M, U to MSB and LSB
inline bool thermometer_msb(bool t1, bool t2, bool /*t3*/) { return t2; }
inline bool thermometer_lsb(bool t1, bool /*t2*/, bool t3) { return t1 && !t3; }

// ----------------------------------------------------------------------------
// Pulse response at a sampling instant
// ----------------------------------------------------------------------------
// value[i] is the response of symbol n - (first + i) at the instant of symbol
// n, so entries with first + i < 0 are precursors. slope is d/dt per ps for
// the jitter.
struct Taps {
    int                 first = 0;
    std::vector<double> value;   // mV per level unit
    std::vector<double> slope;   // mV per level unit and ps

    double cursor() const { return value.at(static_cast<std::size_t>(-first)); }
    double isi_bound() const;    // peak distortion, 3 * sum |h| off the cursor
};

// Pulse averaged over the aperture and read at instant (ps from the start of
// the symbol at the transmitter).
double pulse_at(const Pulse& pulse, double unit_interval, double aperture, double instant);

Taps sample_taps(const Pulse& pulse, double scale, double unit_interval, double aperture,
                 double instant);

// Settled response per level unit
double dc_gain(const Pulse& pulse);

// Sampling instants of the four slicers for a bench clock phase (ps after the
// start of a symbol at the transmitter). Every slicer takes the same symbol,
// the one whose main cursor lies within half a UI of slicer M's instant.
std::array<double, slicer_count> sampling_instants(const Pulse& pulse, double unit_interval,
                                                   double phase, const PerSlicer& delay);

// ----------------------------------------------------------------------------
// CTLE compression
// ----------------------------------------------------------------------------
// Piecewise linear through (level * dc, ratio * level * dc) at the four
// levels, extended with the end segments.
struct Compression {
    std::array<double, level_count> input{};
    std::array<double, level_count> output{};

    double operator()(double x) const;
};

Compression make_compression(const PerLevel& ratios, double dc);

// ----------------------------------------------------------------------------
// Link state of one condition and one peaking code
// ----------------------------------------------------------------------------
struct Channel {
    std::array<Taps, slicer_count> taps;
    Compression                    compression;
    double                         ctle_offset = 0;

    // Eye centres and noise-free heights by peak distortion, lower, middle, upper
    std::array<double, 3> centres() const;
};

Channel make_channel(const Parameters& parameters, const Condition& condition, int peaking,
                     double phase);

// th_dac reads d8 as the sign and gives -(magnitude + 1) steps with d8 high,
// so its port carries code[7:0] xor {8{code[8]}}. rx_core drives its code
// ports in this format and counts in two's complement.
unsigned dac_port(int code);
int      dac_code(unsigned port);

// Slicer threshold at the slicer input, mV
double threshold(const Condition& condition, int slicer, int code);

// Distances of the L, M and U thresholds from their eye centres, and the
// largest of them, mV
std::array<double, 3> threshold_errors(const Condition& condition, const Channel& channel,
                                       const std::array<int, slicer_count>& codes);
double threshold_error(const Condition& condition, const Channel& channel,
                       const std::array<int, slicer_count>& codes);

// ----------------------------------------------------------------------------
// Word stream
// ----------------------------------------------------------------------------
struct Controls {
    std::array<unsigned, slicer_count> ports{};   // th_dac format
    bool en      = false;
    bool cal     = false;
    int  peaking = 0;
};

struct Word {
    std::uint64_t msb = 0;   // bit k is symbol k, bit 0 earliest
    std::uint64_t lsb = 0;
    std::uint8_t  monitor = 0;   // bit k is the monitor decision of symbol 8k
    std::array<int, word_symbols> sent{};
    std::array<int, word_symbols> decided{};
};

// What the bench transmitter sends: PRBS7, nothing, one level all the time,
// or the level and its negative in turn
enum class Source { prbs7, silent, constant, alternating };

class Link {
public:
    Link(const Parameters& parameters, unsigned seed);

    // Symbols already drawn as look-ahead keep their source, so the source is
    // set before the first word.
    void set_source(Source source, int level = 0);

    void set_condition(const Condition& condition);
    void set_phase(double phase) { phase_ = phase; dirty_ = true; }

    const Condition& condition() const { return condition_; }
    const Channel&   channel(int peaking);

    Word next_word(const Controls& controls);
    bool term_cmp(int code) const;

private:
    const Parameters&             parameters_;
    Condition                     condition_;
    double                        phase_   = 0;
    int                           peaking_ = -1;
    bool                          dirty_   = true;
    Channel                       channel_;
    Prbs7                         prbs_;
    Source                        source_ = Source::prbs7;
    int                           source_level_ = 0;
    std::mt19937_64               random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    std::vector<int>              stream_;   // past and look-ahead symbols
    std::size_t                   now_ = 0;  // index of the next symbol in stream_

    int  next_symbol();
    void fill(std::size_t count);
};

}  // namespace model
