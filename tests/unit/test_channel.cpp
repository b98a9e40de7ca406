// ============================================================================
// test_channel.cpp   channel netlist against ngspice and its FFT
// ============================================================================
#include "plot_columns.hpp"
#include "spectrum.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

using spectrum::Complex;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------
constexpr double target_loss      = 8.0;      // dB at 8 GHz
constexpr double loss_tolerance   = 0.3;
constexpr double frequency_step   = 25e6;     // .ac grid for the FFT
constexpr int    frequency_bins   = 4001;     // to 100 GHz
constexpr size_t fft_size         = 65536;    // 0.61 ps per sample
constexpr double unit_interval    = 62.5e-12;
constexpr double pulse_edge       = 15e-12;
constexpr double pulse_start      = 100e-12;
constexpr double pulse_height     = 1.0;      // differential, open circuit
constexpr double cursor_tolerance = 0.02;     // of the peak
constexpr double shape_tolerance  = 0.03;     // worst point, of the peak

struct Options {
    std::string channel   = "benches/parts/channel.sp";
    std::string generator = "build/channel_gen";
    std::string ngspice   = "ngspice";
};

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& name, const std::string& detail)
{
    std::cout << (condition ? "PASS " : "FAIL ") << name << ": " << detail << "\n";
    (condition ? passed : failed)++;
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

std::string absolute(const std::string& path)
{
    if (!path.empty() && path[0] == '/') return path;
    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer)) return path;
    return std::string(buffer) + "/" + path;
}

bool file_exists(const std::string& path)
{
    return static_cast<bool>(std::ifstream(path));
}

int run(const std::string& command)
{
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

// ----------------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------------
// Both decks drive 1 V differential from 50 ohm per side into 50 ohm per
// side, so the transfer H = v(outp) - v(outn) is half of SDD21.
std::string ports(const std::string& channel, const std::string& source_p,
                  const std::string& source_n)
{
    return ".include " + channel + "\n"
           "vsourcep sourcep 0 " + source_p + "\n"
           "vsourcen sourcen 0 " + source_n + "\n"
           "rportp sourcep inp 50\n"
           "rportn sourcen inn 50\n"
           "xchannel inp inn outp outn channel\n"
           "rloadp outp 0 50\n"
           "rloadn outn 0 50\n";
}

bool write_ac_deck(const std::string& path, const std::string& channel)
{
    std::ofstream deck(path);
    deck << "test_channel ac\n"
         << ports(channel, "dc 0 ac 0.5", "dc 0 ac 0.5 180")
         << ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
         << "ac lin " << frequency_bins << " 0 " << (frequency_bins - 1) * frequency_step << "\n"
         << "let hr = real(v(outp) - v(outn))\n"
            "let hi = imag(v(outp) - v(outn))\n"
            "wrdata ac.txt hr hi\n"
            ".endc\n"
            ".end\n";
    return static_cast<bool>(deck);
}

bool write_tran_deck(const std::string& path, const std::string& channel)
{
    char pulse[160];
    double half = pulse_height / 2;
    std::ofstream deck(path);
    deck << "test_channel tran\n";
    std::snprintf(pulse, sizeof pulse, "pulse(0 %g %g %g %g %g 1)", half, pulse_start,
                  pulse_edge, pulse_edge, unit_interval - pulse_edge);
    std::string source_p = pulse;
    std::snprintf(pulse, sizeof pulse, "pulse(0 %g %g %g %g %g 1)", -half, pulse_start,
                  pulse_edge, pulse_edge, unit_interval - pulse_edge);
    deck << ports(channel, source_p, pulse)
         << ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "tran 0.25p 3n 0 0.25p\n"
            "let pulse = v(outp) - v(outn)\n"
            "wrdata tran.txt pulse\n"
            ".endc\n"
            ".end\n";
    return static_cast<bool>(deck);
}

// Runs a deck and reads its table. Any ngspice error, a missing table or a
// garbled one fails.
bool simulate(const Options& options, const std::string& folder, const std::string& deck,
              const std::string& table_name, size_t columns, plot::Table& table,
              std::string& error)
{
    std::string table_path = folder + "/" + table_name;
    std::remove(table_path.c_str());
    std::string command = "cd '" + folder + "' && '" + options.ngspice + "' -b " + deck
                        + " > " + deck + ".log 2>&1";
    int code = run(command);
    if (code != 0) {
        error = "ngspice exit " + std::to_string(code) + ", see " + folder + "/" + deck + ".log";
        return false;
    }
    return plot::read_columns(table_path, columns, table, error);
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------
void check_loss(const plot::Table& ac)
{
    size_t bin = static_cast<size_t>(std::lround(8e9 / frequency_step));
    const auto& row = ac.rows[bin];
    double loss = -20 * std::log10(2 * std::hypot(row[1], row[2]));
    check(std::fabs(row[0] - 8e9) < 1 && std::fabs(loss - target_loss) <= loss_tolerance,
          "sdd21_8g", format("%.3f dB loss at %.3g Hz, limit 8 +- 0.3 dB", loss, row[0]));

    double dc = -20 * std::log10(2 * std::hypot(ac.rows[0][1], ac.rows[0][2]));
    check(dc > 0.5 && dc < 1.5, "sdd21_dc", format("%.3f dB loss at DC, about 1 dB", dc));

    // monotonic to 16 GHz
    size_t last = static_cast<size_t>(std::lround(16e9 / frequency_step));
    double worst_rise = -1e9, previous = 1e9;
    for (size_t k = 0; k <= last; ++k) {
        double magnitude = std::hypot(ac.rows[k][1], ac.rows[k][2]);
        if (k > 0) worst_rise = std::max(worst_rise, 20 * std::log10(magnitude / previous));
        previous = magnitude;
    }
    check(worst_rise < 0, "sdd21_monotonic",
          format("largest step %.4f dB per 25 MHz to 16 GHz, must be negative", worst_rise));
}

void check_pulse(const plot::Table& ac, const plot::Table& tran)
{
    // FFT of H times the pulse spectrum
    std::vector<Complex> product(ac.rows.size());
    for (size_t k = 0; k < ac.rows.size(); ++k) {
        double  f = ac.rows[k][0];
        Complex h(ac.rows[k][1], ac.rows[k][2]);
        product[k] = h * spectrum::trapezoid_spectrum(f, pulse_height, pulse_start, pulse_edge,
                                                      unit_interval);
    }
    std::vector<double> expected;
    bool transformed = spectrum::inverse_real(product, frequency_step, fft_size, expected);
    check(transformed, "pulse_fft", "inverse FFT of the .ac transfer");
    if (!transformed) return;
    double period = 1 / (frequency_step * static_cast<double>(fft_size));

    // transient peak and cursors
    std::vector<double> time = tran.column(0), pulse = tran.column(1);
    size_t peak_index = 0;
    for (size_t i = 1; i < pulse.size(); ++i)
        if (pulse[i] > pulse[peak_index]) peak_index = i;
    double peak      = pulse[peak_index];
    double peak_time = time[peak_index];

    auto transient_at = [&](double t) {
        for (size_t i = 1; i < time.size(); ++i)
            if (time[i] >= t) {
                double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
                return pulse[i - 1] + fraction * (pulse[i] - pulse[i - 1]);
            }
        return pulse.back();
    };

    double fft_peak = spectrum::sample_at(expected, period, peak_time);
    check(peak > 0.1 && std::fabs(fft_peak - peak) <= cursor_tolerance * peak, "pulse_peak",
          format("transient %.4f V at %.1f ps, FFT %.4f V", peak, peak_time * 1e12, fft_peak));

    for (int cursor = -1; cursor <= 4; ++cursor) {
        if (cursor == 0) continue;
        double t          = peak_time + cursor * unit_interval;
        double transient  = transient_at(t);
        double fft_value  = spectrum::sample_at(expected, period, t);
        double difference = (transient - fft_value) / peak;
        check(std::fabs(difference) <= cursor_tolerance, "pulse_cursor_" + std::to_string(cursor),
              format("transient %.4f, FFT %.4f of the peak, difference %.4f", transient / peak,
                     fft_value / peak, difference));
    }

    double worst = 0;
    for (size_t i = 0; i < time.size(); ++i)
        worst = std::max(worst, std::fabs(pulse[i] - spectrum::sample_at(expected, period, time[i])));
    check(worst <= shape_tolerance * peak, "pulse_shape",
          format("worst difference %.4f of the peak over 3 ns", worst / peak));
}

// ----------------------------------------------------------------------------
// Transforms with known answers
// ----------------------------------------------------------------------------
void check_transforms()
{
    const double pi = 3.14159265358979323846;
    double period = 1 / (frequency_step * static_cast<double>(fft_size));

    // Gaussian exp(-pi ((t - t0) / tau)^2) has the spectrum tau exp(-pi (f tau)^2)
    double tau = 20e-12, centre = 1e-9;
    std::vector<Complex> gaussian(frequency_bins);
    for (int k = 0; k < frequency_bins; ++k) {
        double f = k * frequency_step;
        gaussian[k] = tau * std::exp(-pi * f * f * tau * tau)
                    * std::polar(1.0, -2 * pi * f * centre);
    }
    std::vector<double> waveform;
    bool done = spectrum::inverse_real(gaussian, frequency_step, fft_size, waveform);
    double top   = done ? spectrum::sample_at(waveform, period, centre) : 0;
    double flank = done ? spectrum::sample_at(waveform, period, centre + tau) : 0;
    double early = done ? spectrum::sample_at(waveform, period, centre - 5 * tau) : 1;
    check(done && std::fabs(top - 1) < 2e-3 && std::fabs(flank - std::exp(-pi)) < 2e-3
              && std::fabs(early) < 1e-3,
          "fft_gaussian", format("%.5f at the centre, %.5f one width late (%.5f)", top, flank,
                                 std::exp(-pi)));

    // the trapezoid comes back where and as tall as it was put
    std::vector<Complex> pulse(frequency_bins);
    for (int k = 0; k < frequency_bins; ++k)
        pulse[k] = spectrum::trapezoid_spectrum(k * frequency_step, 1.0, pulse_start, pulse_edge,
                                                unit_interval);
    done = spectrum::inverse_real(pulse, frequency_step, fft_size, waveform);
    double before = done ? spectrum::sample_at(waveform, period, pulse_start - 10e-12) : 1;
    double rising = done ? spectrum::sample_at(waveform, period, pulse_start + pulse_edge / 2) : 0;
    double middle = done ? spectrum::sample_at(waveform, period, pulse_start + pulse_edge
                                                                  + 10e-12) : 0;
    double after  = done ? spectrum::sample_at(waveform, period,
                                               pulse_start + unit_interval + pulse_edge + 10e-12)
                         : 1;
    check(done && std::fabs(before) < 0.02 && std::fabs(rising - 0.5) < 0.02
              && std::fabs(middle - 1) < 0.02 && std::fabs(after) < 0.02,
          "fft_trapezoid", format("%.3f mid-rise, %.3f on top, %.3f after", rising, middle, after));
}

// ----------------------------------------------------------------------------
// Bad inputs
// ----------------------------------------------------------------------------
void check_bad_inputs(const Options& options, const std::string& folder)
{
    plot::Table table;
    std::string error;

    check(!plot::read_columns(folder + "/absent.txt", 2, table, error), "reader_missing", error);

    { std::ofstream garbled(folder + "/garbled.txt"); garbled << "1 2\n3 4x\n"; }
    check(!plot::read_columns(folder + "/garbled.txt", 2, table, error), "reader_garbled", error);

    { std::ofstream ragged(folder + "/ragged.txt"); ragged << "1 2 3\n4 5\n"; }
    check(!plot::read_columns(folder + "/ragged.txt", 2, table, error), "reader_ragged", error);

    // missing and cut channel netlists
    write_ac_deck(folder + "/missing.sp", folder + "/absent_channel.sp");
    check(!simulate(options, folder, "missing.sp", "ac.txt", 3, table, error),
          "channel_missing", error);

    {
        std::ifstream whole(options.channel);
        std::stringstream text;
        text << whole.rdbuf();
        std::string content = text.str();
        std::ofstream cut(folder + "/cut_channel.sp");
        cut << content.substr(0, content.size() / 2);
    }
    write_ac_deck(folder + "/cut.sp", folder + "/cut_channel.sp");
    check(!simulate(options, folder, "cut.sp", "ac.txt", 3, table, error), "channel_cut", error);

    // generator options
    if (!file_exists(options.generator)) {
        check(false, "generator", "not found: " + options.generator);
        return;
    }
    const char* bad[][2] = {{"--loss", "eight"}, {"--sections", "2.5"}, {"--skin-share", "1.5"},
                            {"--frequency", "8Q"}, {"--bogus", "1"}};
    for (auto& option : bad) {
        std::string command = "'" + options.generator + "' " + option[0] + " " + option[1]
                            + " --output '" + folder + "/bad.sp' > /dev/null 2>&1";
        int code = run(command);
        check(code != 0 && !file_exists(folder + "/bad.sp"),
              std::string("generator_rejects ") + option[0] + " " + option[1],
              "exit " + std::to_string(code));
    }

    // the committed netlist is the generator's default output
    std::string regenerated = folder + "/channel.sp";
    int code = run("'" + options.generator + "' --output '" + regenerated + "' > /dev/null");
    std::ifstream a(options.channel), b(regenerated);
    std::stringstream text_a, text_b;
    text_a << a.rdbuf();
    text_b << b.rdbuf();
    check(code == 0 && !text_b.str().empty() && text_a.str() == text_b.str(),
          "generator_reproduces", "default output against " + options.channel);
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string key = argv[i];
        if (key == "--channel")        options.channel = argv[i + 1];
        else if (key == "--generator") options.generator = argv[i + 1];
        else if (key == "--ngspice")   options.ngspice = argv[i + 1];
        else {
            std::cerr << "usage: test_channel [--channel FILE] [--generator BIN] [--ngspice BIN]\n";
            std::cout << "0 passed, 1 failed\n";
            return 1;
        }
    }
    if (argc % 2 == 0) {
        std::cerr << "test_channel: option without a value\n";
        std::cout << "0 passed, 1 failed\n";
        return 1;
    }
    options.channel   = absolute(options.channel);
    options.generator = absolute(options.generator);

    char folder_template[] = "/tmp/test_channel.XXXXXX";
    if (!mkdtemp(folder_template)) {
        std::cerr << "test_channel: no temporary folder\n";
        std::cout << "0 passed, 1 failed\n";
        return 1;
    }
    std::string folder = folder_template;

    check_transforms();

    // ngspice runs
    plot::Table ac, tran;
    std::string error;
    bool ac_ok = write_ac_deck(folder + "/ac.sp", options.channel)
              && simulate(options, folder, "ac.sp", "ac.txt", 3, ac, error);
    check(ac_ok && ac.rows.size() == static_cast<size_t>(frequency_bins), "ac_run",
          ac_ok ? std::to_string(ac.rows.size()) + " frequencies" : error);
    bool tran_ok = write_tran_deck(folder + "/tran.sp", options.channel)
                && simulate(options, folder, "tran.sp", "tran.txt", 2, tran, error);
    check(tran_ok && tran.rows.size() > 1000, "tran_run",
          tran_ok ? std::to_string(tran.rows.size()) + " time points" : error);

    if (ac_ok && ac.rows.size() == static_cast<size_t>(frequency_bins)) {
        check_loss(ac);
        if (tran_ok) check_pulse(ac, tran);
    }
    check_bad_inputs(options, folder);

    if (failed == 0) std::system(("rm -rf '" + folder + "'").c_str());
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
