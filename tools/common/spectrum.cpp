// ============================================================================
// spectrum.cpp   FFT and band-limited inverse transforms
// ============================================================================
#include "spectrum.hpp"

#include <cmath>

namespace spectrum {

namespace {
constexpr double pi = 3.14159265358979323846;

double sinc(double x)
{
    if (std::fabs(x) < 1e-12) return 1.0;
    return std::sin(pi * x) / (pi * x);
}
}  // namespace

bool fft(std::vector<Complex>& data, bool inverse)
{
    size_t size = data.size();
    if (size < 2 || (size & (size - 1)) != 0) return false;

    // bit reversal
    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    // butterflies
    for (size_t length = 2; length <= size; length <<= 1) {
        double  angle = 2 * pi / static_cast<double>(length) * (inverse ? 1 : -1);
        Complex root(std::cos(angle), std::sin(angle));
        for (size_t block = 0; block < size; block += length) {
            Complex twiddle(1.0, 0.0);
            for (size_t k = 0; k < length / 2; ++k) {
                Complex even = data[block + k];
                Complex odd  = data[block + k + length / 2] * twiddle;
                data[block + k]              = even + odd;
                data[block + k + length / 2] = even - odd;
                twiddle *= root;
            }
        }
    }

    if (inverse)
        for (Complex& value : data) value /= static_cast<double>(size);
    return true;
}

bool inverse_real(const std::vector<Complex>& one_sided, double step, size_t size,
                  std::vector<double>& waveform)
{
    size_t bins = one_sided.size();
    if (bins < 2 || step <= 0 || size < 2 * bins) return false;

    // Hermitian fill, then x(t) = step * sum X(f) exp(j 2 pi f t)
    std::vector<Complex> data(size, Complex(0.0, 0.0));
    data[0] = Complex(one_sided[0].real(), 0.0);
    for (size_t k = 1; k < bins; ++k) {
        data[k]        = one_sided[k];
        data[size - k] = std::conj(one_sided[k]);
    }
    if (!fft(data, true)) return false;

    waveform.resize(size);
    double scale = step * static_cast<double>(size);
    for (size_t n = 0; n < size; ++n) waveform[n] = data[n].real() * scale;
    return true;
}

Complex trapezoid_spectrum(double frequency, double height, double start,
                           double edge, double width)
{
    // a box of the half-height width convolved with a box of the edge length
    double  centre = start + edge / 2 + width / 2;
    double  magnitude = height * width * sinc(frequency * width) * sinc(frequency * edge);
    double  phase = -2 * pi * frequency * centre;
    return magnitude * Complex(std::cos(phase), std::sin(phase));
}

double sample_at(const std::vector<double>& waveform, double period, double time)
{
    if (waveform.empty()) return 0.0;
    double position = time / period;
    if (position <= 0) return waveform.front();
    size_t index = static_cast<size_t>(position);
    if (index + 1 >= waveform.size()) return waveform.back();
    double fraction = position - static_cast<double>(index);
    return waveform[index] * (1 - fraction) + waveform[index + 1] * fraction;
}

}  // namespace spectrum
