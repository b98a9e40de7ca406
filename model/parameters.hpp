// ============================================================================
// parameters.hpp   link model parameter file
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

// The parameter file is plain text with one `key value...` line per entry and
// `#` comments. Its first line is a comment that names the generator, for
// example `# written by model_params from the block runs at tt`. Slicers are
// listed in the order U, M, L, X and the levels in the order -3, -1, +1, +3.
//
//   key            values                          unit
//   corner         NAME
//   temperature    T                               C, the corner's own
//   supplies       VDD VCC                         V, the corner's own
//   ui             T                               ps
//   pulse          PK CURSOR v0 v1 ...             mV per level unit
//   delay          U M L X                         ps
//   aperture       T                               ps
//   compression    c-3 c-1 c+1 c+3                 ratio
//   ctle_offset    V                               mV
//   offset         U M L X                         mV
//   step           U M L X                         mV per code
//   gain           U M L X                         ratio
//   term_sense     s0 .. s15                       mV
//   cm_ok          0 or 1
//   noise          SIGMA                           mV rms
//   jitter         SIGMA                           ps rms
//   drift          T VDD VCC QUANTITY values...
//
// pulse is the differential response at the slicer inputs to one transmitter
// symbol of one level unit for CTLE peaking code PK, sampled 16 times per UI
// from the start of that symbol at the transmitter. CURSOR is the index of
// the main cursor sample. One line per peaking code that the logic may use.
//
// delay runs from the rising bench clock edge to each slicer's sampling
// instant, and aperture is the width of the window over which a slicer
// averages its input around that instant.
//
// compression is the ratio of the CTLE's settled output at each level to the
// linear response, and ctle_offset the CTLE's own output offset, which the
// offset trim cannot see because the CTLE is off during it.
//
// A slicer trips when its input exceeds offset + gain * step * code.
//
// term_sense is the term_cal comparator input (replica against rcal) at each
// termination code, and term_cmp is high while it is positive.
//
// noise is the total at each slicer input and jitter that of the bench clock,
// both Gaussian.
//
// drift gives the quantities pulse_scale, ctle_offset, compression, offset,
// step, gain, delay and term_sense at other temperatures and supplies. Each
// supply pair listed must appear at -20, 27 and 110 C (the corner's own
// condition is taken from the keys above and is not repeated), and every
// supply must lie within 0.95 to 1.05 of nominal. pulse_scale multiplies the
// pulse response; its shape is taken as fixed. A file without drift lines
// holds the corner's own condition alone, which serves training but no drift
// run.

namespace model {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum Slicer { upper = 0, middle = 1, lower = 2, monitor = 3 };

constexpr int    slicer_count     = 4;
constexpr int    level_count      = 4;
constexpr int    phases_per_ui    = 16;
constexpr int    term_codes       = 16;
constexpr double vdd_nominal      = 1.2;
constexpr double vcc_nominal      = 2.5;
constexpr std::array<int, 4> levels = {-3, -1, 1, 3};
constexpr std::array<double, 3> drift_temperatures = {-20.0, 27.0, 110.0};

using PerSlicer = std::array<double, slicer_count>;
using PerLevel  = std::array<double, level_count>;

struct Pulse {
    int                 cursor = 0;
    std::vector<double> samples;   // mV per level unit, 16 per UI
};

// Quantities that drift with temperature and supplies
struct Condition {
    double    temperature = 27;
    double    vdd         = vdd_nominal;
    double    vcc         = vcc_nominal;
    double    pulse_scale = 1;
    double    ctle_offset = 0;
    PerLevel  compression{};
    PerSlicer offset{};
    PerSlicer step{};
    PerSlicer gain{};
    PerSlicer delay{};
    std::array<double, term_codes> term_sense{};
};

struct Parameters {
    std::string          generator;
    std::string          corner;
    double               unit_interval = 0;   // ps
    std::map<int, Pulse> pulses;               // by peaking code
    double               aperture = 0;         // ps
    bool                 cm_ok    = false;
    double               noise    = 0;         // mV rms
    double               jitter   = 0;         // ps rms
    Condition            nominal;              // at the corner's own condition
    std::vector<Condition> drift;              // every condition, nominal included

    const Pulse& pulse(int peaking) const;

    bool has_drift() const { return drift.size() > 1; }

    // Supply pairs of the drift table, the corner's own first
    std::vector<std::pair<double, double>> supply_settings() const;

    // Linear in temperature between the table's points at one supply pair
    Condition at(double temperature, double vdd, double vcc) const;
};

Parameters parse_parameters(const std::string& text, const std::string& origin);
Parameters read_parameters(const std::string& path);

// ----------------------------------------------------------------------------
// DAC gain mismatch draw
// ----------------------------------------------------------------------------
// Each slicer's gain is multiplied by 1 + sigma * g at every condition. The
// deviates g come in the order U, M, L, X from std::mt19937_64 seeded with
// the seed, one Box-Muller pair of 53-bit uniforms each (cosine branch), so
// a seed gives the same factors with every standard library.
struct GainDraw {
    unsigned seed  = 0;   // 1 or more
    double   sigma = 0;   // relative
};

constexpr double gain_sigma_limit = 10;   // %, keeps every factor positive

PerSlicer gain_factors(const GainDraw& draw);
void      apply_gain_factors(Parameters& parameters, const PerSlicer& factors);

// Option values: a whole number from 1, and a sigma in % from 0 to
// gain_sigma_limit. Anything else throws ParameterError.
unsigned parse_gain_seed(const std::string& text);
double   parse_gain_sigma(const std::string& text);

}  // namespace model
