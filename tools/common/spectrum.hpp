// ============================================================================
// spectrum.hpp   FFT and band-limited inverse transforms
// ============================================================================
#pragma once

#include <complex>
#include <vector>

namespace spectrum {

using Complex = std::complex<double>;

// In-place radix-2 FFT. The size must be a power of two. The inverse carries
// the 1/N factor, so inverse(forward(x)) == x.
bool fft(std::vector<Complex>& data, bool inverse);

// Real waveform from a one-sided spectrum on the grid k * step (k = 0..K-1),
// where bin k holds the continuous Fourier transform X(k * step) in V/Hz.
// The result is sampled at n / (size * step) for n = 0..size-1, with size a
// power of two of at least 2K. Content beyond the grid is taken as zero.
bool inverse_real(const std::vector<Complex>& one_sided, double step, size_t size,
                  std::vector<double>& waveform);

// Fourier transform of a trapezoidal pulse of the given height, starting its
// rise at start, with linear edges and a width measured at half height.
Complex trapezoid_spectrum(double frequency, double height, double start,
                           double edge, double width);

// Linear interpolation of a uniformly sampled waveform (sample n at n * period).
double sample_at(const std::vector<double>& waveform, double period, double time);

}  // namespace spectrum
