// ============================================================================
// lane_measure.hpp   waveform measurements of the lane bench
// ============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace lane {

// Every measurement throws this when its input is missing, garbled or too
// short to give a figure.
struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Tables written by ngspice wrdata
// ----------------------------------------------------------------------------
struct Table {
    std::vector<std::string>         names;
    std::vector<std::vector<double>> columns;

    std::size_t                rows() const;
    std::size_t                index(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.at(0); }
};

// Reads a wrdata file written with wr_singlescale and wr_vecnames set. The
// first column must be time (or another increasing scale).
Table read_table(const std::string& path);
Table parse_table(const std::string& text, const std::string& origin);

// ----------------------------------------------------------------------------
// Waveform helpers
// ----------------------------------------------------------------------------
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// Times where y crosses level, rising (direction > 0), falling (< 0) or both.
std::vector<double> crossings(const std::vector<double>& x, const std::vector<double>& y,
                              double level, int direction);

// Mean of y over [from, to] by the trapezoid rule.
double average(const std::vector<double>& x, const std::vector<double>& y, double from, double to);

// ----------------------------------------------------------------------------
// PAM4 symbols
// ----------------------------------------------------------------------------
// Gray PAM4 with levels -3, -1, +1, +3: 00, 01, 11, 10 as MSB, LSB.
bool symbol_msb(int level);
bool symbol_lsb(int level);
std::vector<int> read_symbols(const std::string& path);

// ----------------------------------------------------------------------------
// Pulse response
// ----------------------------------------------------------------------------
// The pattern is a low run at -3, one symbol at +3 starting at pulse_start,
// another low run and a final high run at +3 that gives the DC level.
struct Pulse {
    double              baseline    = 0;   // settled -3 level, V
    double              top         = 0;   // settled +3 level, V
    double              middle      = 0;   // level of a zero symbol, V
    double              peak_delay  = 0;   // from the symbol start to the peak, s
    double              cursor      = 0;   // main cursor per symbol unit, V
    double              dc_gain     = 0;   // settled response per symbol unit, V
    std::vector<double> precursors;        // per unit, nearest first
    std::vector<double> postcursors;       // per unit, nearest first
    double              inner_eye   = 0;   // peak-distortion height of one eye, V
};

Pulse analyse_pulse(const std::vector<double>& time, const std::vector<double>& signal,
                    double pulse_start, double unit_interval, double high_start,
                    std::size_t precursor_count, std::size_t postcursor_count);

// Index of the best of several pulse responses by inner eye; the first wins a tie.
std::size_t best_pulse(const std::vector<Pulse>& pulses);

// ----------------------------------------------------------------------------
// Thresholds and DAC codes
// ----------------------------------------------------------------------------
struct Thresholds {
    double upper  = 0;   // between +1 and +3, V
    double middle = 0;   // between -1 and +1, V
    double lower  = 0;   // between -3 and -1, V
};

Thresholds thresholds_from_pulse(const Pulse& pulse);

struct DacFit {
    double step   = 0;   // V per code
    double offset = 0;   // threshold at code 0, V
    double worst_residual = 0;   // largest distance of a point from the line, V
};

DacFit fit_dac(const std::vector<int>& codes, const std::vector<double>& thresholds);

// The input ramps up and back down once. The threshold is the mean of the
// inputs at the two zero crossings of output, so a delay between input and
// output cancels. Anything but two crossings throws.
double ramp_threshold(const std::vector<double>& time, const std::vector<double>& input,
                      const std::vector<double>& output);
int    code_for_threshold(const DacFit& fit, double threshold, int lowest, int highest);


// ----------------------------------------------------------------------------
// Slicer aperture
// ----------------------------------------------------------------------------
// One data step: its arrival against the clock edge, s, and whether the
// slicer took it at that edge.
using ApertureTrial = std::pair<double, bool>;

// Midpoint between the earliest missed and the latest caught step. Steps
// that go either way may span at most band; a wider mixed span, or no
// caught or no missed step, throws.
double aperture_from_trials(std::vector<ApertureTrial> trials, double band);

// ----------------------------------------------------------------------------
// Eyes at the slicer inputs
// ----------------------------------------------------------------------------
struct EyeScan {
    std::array<double, 3> heights{};        // lower, middle, upper eye at the phase, V
    double              worst_height = 0;   // V
    double              width        = 0;   // UI
    std::vector<double> scan_heights;       // worst height per scanned phase, V
};

// Symbol k is sampled at first_symbol + k*unit_interval + delay (+ scanned
// offsets for the width). Symbols before skip are left out.
EyeScan measure_eyes(const std::vector<double>& time, const std::vector<double>& signal,
                     const std::vector<int>& symbols, double first_symbol, double unit_interval,
                     double delay, std::size_t skip, std::size_t phases);

// ----------------------------------------------------------------------------
// Word comparison at the 250 MHz outputs
// ----------------------------------------------------------------------------
// bits[line][word] as captured at each rising word-clock edge. Lines 0..63
// are msb0..msb63, 64..127 lsb0..lsb63, then the monitor lines.
struct Capture {
    std::vector<double>            edges;   // word-clock rising edges, s
    std::vector<std::vector<bool>> bits;
};

Capture capture_words(const Table& table, const std::vector<std::string>& lines,
                      const std::string& clock, double logic_threshold);

// Position of line index (0..63, or 0..7 for the monitor) in its word. Bits
// 0..2 of the index select the CML stages, bits 3..5 the CMOS stages, and a
// set flip means that stage's d1 (q1) carries the earlier symbol.
int line_position(int line, bool cml_flip, bool cmos_flip);

struct Comparison {
    long   latency          = 0;   // symbol index of msb0 in word 0
    bool   cml_flip         = false;
    bool   cmos_flip        = false;
    long   first_word       = 0;
    long   words            = 0;
    long   symbols_compared = 0;
    long   symbol_errors    = 0;
    long   bit_errors       = 0;
    double capture_delay    = 0;   // from the send time of the last symbol of a word to its edge, s
};

// Searches the latency and both stage flips for the fewest errors over whole
// words whose symbols were all sent at or after skip. Throws when no whole
// word fits or when the best alignment still has more than a quarter of
// its bits wrong.
Comparison compare_words(const Capture& capture, const std::vector<int>& symbols,
                         std::size_t skip, double first_symbol, double unit_interval);

struct MonitorComparison {
    long offset  = 0;   // monitor symbol index minus msb0's in the same word
    long words   = 0;
    long errors  = 0;
};

// The monitor's expected decision is (symbol >= level), symbols being -3,
// -1, 1 and 3. The latency of the data comparison fixes the words. With
// slicer X on the centre of a level, noise decides that level's symbols, and
// own_level leaves them out (0, no symbol, leaves none out).
MonitorComparison compare_monitor(const Capture& capture, const std::vector<int>& symbols,
                                  const Comparison& data, int level, int own_level = 0);

}  // namespace lane
