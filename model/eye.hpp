// ============================================================================
// eye.hpp   statistical eye and symbol error ratio estimate
// ============================================================================
#pragma once

#include "link.hpp"

#include <array>
#include <vector>

namespace model {

// ----------------------------------------------------------------------------
// Noise-free eyes
// ----------------------------------------------------------------------------
// Peak distortion over every pattern
std::array<double, 3> peak_distortion_heights(const Channel& channel);

// One period of PRBS7 through the channel, as the lane bench measures its eye
std::array<double, 3> prbs_heights(const Channel& channel);

// Bench clock phase (ps) with the widest worst peak-distortion eye, on a grid
// of steps per UI; the first of equal phases wins
double best_phase(const Parameters& parameters, const Condition& condition, int peaking,
                  int steps);

// ----------------------------------------------------------------------------
// Distribution of the intersymbol interference
// ----------------------------------------------------------------------------
// Equiprobable independent symbols on every tap but the cursor
struct Distribution {
    double              origin = 0;   // mV at bin 0
    double              bin    = 0;   // mV
    std::vector<double> probability;
};

Distribution isi_distribution(const std::vector<double>& taps, int first, double bin);

// Natural log of the upper Gaussian tail Q(z)
double log_q(double z);

// ----------------------------------------------------------------------------
// Statistical eye
// ----------------------------------------------------------------------------
// Jitter is taken as a seven-point Gauss-Hermite mixture of sampling instants,
// each with its own ISI distribution, and noise as Gaussian at the slicer.
class StatisticalEye {
public:
    StatisticalEye(const Channel& channel, double noise, double jitter);

    // ln P(input > threshold) and ln P(input < threshold) for a symbol of
    // level index (0 to 3) at a slicer
    double log_above(int slicer, int level, double threshold) const;
    double log_below(int slicer, int level, double threshold) const;

    // Vertical openings where both tails are at or below the target ratio
    std::array<double, 3> heights(double target) const;

    // log10 of the symbol error ratio with the given slicer thresholds
    // (lower, middle, upper, mV at the slicer input)
    double ser_log10(const std::array<double, 3>& thresholds) const;

private:
    struct Node {
        double       weight = 0;
        double       cursor = 0;
        Distribution isi;
    };

    Compression compression_;
    double      ctle_offset_ = 0;
    double      noise_       = 0;
    std::array<std::vector<Node>, slicer_count> nodes_;

    double log_tail(int slicer, int level, double threshold, bool above) const;
};

double log_sum(const std::vector<double>& logs);

}  // namespace model
