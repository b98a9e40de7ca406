// ============================================================================
// model_runs.hpp   block runs that write the link model parameters
// ============================================================================
#pragma once

#include "block_runs.hpp"

#include <array>
#include <complex>
#include <map>
#include <string>
#include <vector>

namespace lane {

using Spectrum = std::vector<std::complex<double>>;

// ----------------------------------------------------------------------------
// Conditions of the drift table
// ----------------------------------------------------------------------------
struct DriftPoint {
    double temperature = 27;
    double vdd         = 1.2;
    double vcc         = 2.5;
};

constexpr double vdd_nominal = 1.2;
constexpr double vcc_nominal = 2.5;

// The corner's own condition first, then every other pair of the supplies
// (stepped 5 % of nominal, kept inside 0.95 to 1.05) at -20, 27 and 110 C.
std::vector<DriftPoint> drift_points(double vdd, double vcc, double temperature);

struct TemperatureRun {
    double                   temperature = 27;
    std::vector<std::size_t> points;   // indices into the drift points
};

// Drift points from first on, grouped by temperature in the order in which
// each temperature first appears. One ngspice run covers one group.
std::vector<TemperatureRun> temperature_runs(const std::vector<DriftPoint>& points, std::size_t first);

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------
constexpr int    phases_per_ui  = 16;
constexpr double frequency_step = 31.25e6;   // 32 ns window
constexpr int    frequency_bins = 1024;      // to 32 GHz
constexpr int    transform_size = 8192;      // 256 GHz sampling, 16 per UI

struct SampledPulse {
    int                 cursor = 0;      // index of the largest sample
    std::vector<double> samples;         // V per level unit, 16 per UI from the symbol start
    double              dc_gain   = 0;   // response at DC, V per level unit
    double              inner_eye = 0;   // peak-distortion height at the cursor, V
};

// Pulse of one transmitter symbol of one level unit (15 ps edges) from the
// transfer function on the grid k * frequency_step, k = 1..frequency_bins-1,
// with the DC value given apart. Samples run from the symbol start to
// tail_ui UIs past the cursor, in whole UIs.
SampledPulse pulse_from_response(double dc_response, const std::vector<double>& frequency,
                                 const Spectrum& response, int tail_ui);

// Peaking code of the largest inner eye; the lower code wins a tie.
int best_peaking(const std::map<int, SampledPulse>& pulses);

// Factor that best scales reference onto other, by least squares.
double fit_scale(const std::vector<double>& reference, const std::vector<double>& other);

// Width of a rectangle with the same area and energy as the impulse response,
// (integral h)^2 / integral h^2, from the one-sided transfer function.
double equivalent_width(const std::vector<double>& frequency, const Spectrum& response);

// Input at the one zero crossing of output over a sweep. No crossing or more
// than one throws.
double sweep_crossing(const std::vector<double>& input, const std::vector<double>& output);

struct LevelSweep {
    std::array<double, 4> compression{};   // levels -3, -1, +1, +3
    double                offset      = 0;   // output at level 0, V
    double                slope       = 0;   // V per level unit at level 0
    double                common_mode = 0;   // V at level 0
};

// From a DC sweep of the transmitter level over -3..+3 that holds -0.25,
// 0 and +0.25.
LevelSweep level_sweep(const std::vector<double>& level, const std::vector<double>& difference,
                       const std::vector<double>& common_mode);

// The code that a four-step binary search picks, keeping each trial while the
// sense is positive (termination high).
int term_search(const std::vector<double>& sense);

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------
using PerSlicer = std::array<double, 4>;

struct ConditionFigures {
    DriftPoint             point;
    double                 pulse_scale = 1;
    double                 ctle_offset = 0;     // mV
    std::array<double, 4>  compression{};
    PerSlicer              offset{};            // mV
    PerSlicer              step{};              // mV per code
    PerSlicer              gain{};
    PerSlicer              delay{};             // ps
    std::vector<double>    term_sense;          // mV, 16 codes
    double                 common_mode = 0;     // V, slicer inputs
};

struct ParameterSet {
    std::string                  corner;
    std::map<int, SampledPulse>  pulses;        // by peaking code
    double                       aperture = 0;  // ps
    bool                         cm_ok    = false;
    double                       noise    = 0;  // mV rms
    double                       jitter   = 0;  // ps rms
    std::vector<ConditionFigures> conditions;   // the corner's own first
};

std::string parameter_text(const ParameterSet& set, const std::string& generator_line);

// The bench clock is an ideal sine in every deck. The model takes the
// random jitter of a good laboratory synthesiser in its place.
constexpr double bench_clock_jitter_ps = 0.3;

struct FrontEndNominal;
struct FrontEndDrift;
struct SlicerDac;

// Parameter set from the block runs over points, the corner's own first.
// The drift runs cover the points after the first and may be empty when
// points holds the corner's own condition alone.
ParameterSet parameter_set(const std::string& corner, const std::vector<DriftPoint>& points,
                           const FrontEndNominal& front, const FrontEndDrift& drift, const SlicerDac& dac,
                           const std::vector<PerSlicer>& delays, const std::vector<std::vector<double>>& sense);

// ----------------------------------------------------------------------------
// Start by continuation
// ----------------------------------------------------------------------------
// ngspice's VBIC starts each npn13G2 junction from the card's nominal
// saturation current, so an operating point above about 65 C runs to NaN in
// the self-heating node, and at 27 C and -20 C some decks fail for a few mV
// more or less of input. Pass 1 runs the deck at 27 C and sweeps from a start
// near 26 C to the deck's temperature. Each sweep point starts from the one
// before, and wrnodev writes the last as .ic lines. Pass 2 runs the point at
// its temperature with those lines, and again as .nodeset lines for the AC,
// noise and DC analyses, which ignore .ic.
struct StartPoint {
    std::string conditions;   // control lines: supplies and sources of the point
    std::string analyses;     // control lines after them
};

// DC sweep of pass 1, in whole degrees and a step that divides the span
std::string continuation_sweep(double start, double temperature);

// .ic lines that wrnodev wrote at the end of a sweep to temperature, as
// .nodeset lines
std::string nodeset_lines(const std::string& written, double temperature);

// Pass 1 of all points in one run (stem_T_start.sp), then pass 2 of each point
// in its own run (stem_T_k.sp), because each needs its own .ic lines. Pass 1
// starts from the deck's last converged state as node sets where there is
// one. When it fails, each point runs pass 1 alone (stem_T_k_start.sp), and a
// start that fails is tried again from a lower start temperature. Returns the
// logs of pass 2.
std::vector<std::string> run_started(Context& context, const std::string& stem, const std::string& circuit,
                                     double temperature, const std::vector<StartPoint>& points);

// Pass 2 of point k of the last run_started of stem at temperature once more,
// with other analyses, in stem_T_k_tag.sp. Returns its log.
std::string run_again(Context& context, const std::string& stem, const std::string& circuit, double temperature,
                      std::size_t k, const StartPoint& point, const std::string& tag);

// Decks without npn13G2 need no start: all points of a temperature in one
// run at that temperature. A run that fails is run again with the start of
// run_started.
void run_direct(Context& context, const std::string& stem, const std::string& circuit, double temperature,
                const std::vector<StartPoint>& points);

// ----------------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------------
// term_cal code bits r0..r3 as PWL sources that count 0 to 15 in Gray code,
// one count per hold, each edge term_count_edge long and following vdd
constexpr double term_count_hold = 400e-9;
constexpr double term_count_edge = 0.4e-9;
constexpr double term_count_lead = 1e-9;   // read this long before the next count
std::string term_count_sources(double hold);

// Comparator input of each count, read term_count_lead before the next count.
// A run that stops short of the last count throws.
std::vector<double> term_count_samples(const std::vector<double>& time, const std::vector<double>& sense,
                                       double hold);

// term_cal comparator input per code, mV, one row per drift point
std::vector<std::vector<double>> measure_term_sense(Context& context,
                                                    const std::vector<DriftPoint>& points);

struct FrontEndNominal {
    std::map<int, SampledPulse> pulses;
    std::map<int, double>       noise;      // V rms at the slicer input, best peaking code alone
    LevelSweep                  levels;
    bool                        cm_ok = false;
};

FrontEndNominal measure_front_end_nominal(Context& context, int rcode);

struct FrontEndDrift {
    std::vector<LevelSweep>   levels;
    std::vector<SampledPulse> pulses;
};

// Drift points after the first, at one peaking code
FrontEndDrift measure_front_end_drift(Context& context, int rcode, int peaking,
                                      const std::vector<DriftPoint>& points);

struct SlicerDac {
    std::vector<PerSlicer> offset;   // V, per drift point
    std::vector<PerSlicer> step;     // V per code
    double                 aperture = 0;   // s, at the first point
};

// Codes -128 and +128, inputs at each point's common mode. One slicer stands
// for the four alike slicers, and every slicer takes its figures.
SlicerDac measure_slicer_dac(Context& context, const std::vector<DriftPoint>& points,
                             const std::vector<double>& common_mode);

// Bench clock crossing to the slicers' sampling instant, s, per drift point.
// The four slicers of the deck are alike and take one pooled instant.
std::vector<PerSlicer> measure_slicer_delay(Context& context, const std::vector<DriftPoint>& points,
                                            const std::vector<double>& common_mode);

}  // namespace lane
