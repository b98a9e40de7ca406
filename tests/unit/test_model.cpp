// ============================================================================
// test_model.cpp   tests of the link model
// ============================================================================
#include "../../model/core.hpp"
#include "../../model/eye.hpp"
#include "../../model/link.hpp"
#include "../../model/parameters.hpp"
#include "unit_check.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

using unit::check;
using unit::near;

void rejects(const std::string& text, const std::string& name)
{
    bool thrown = false;
    try {
        parse_parameters(text, name);
    } catch (const ParameterError& error) {
        thrown = true;
    }
    check(thrown, "rejects " + name);
}

// Replaces the first line that starts with key
std::string with_line(const std::string& text, const std::string& key, const std::string& line)
{
    std::istringstream in(text);
    std::ostringstream out;
    bool done = false;
    for (std::string row; std::getline(in, row);) {
        if (!done && row.compare(0, key.size() + 1, key + " ") == 0) {
            if (!line.empty()) out << line << "\n";
            done = true;
        } else {
            out << row << "\n";
        }
    }
    return out.str();
}

// Parameters of a pulse given as one value per UI, flat over each UI
Parameters flat_parameters(const std::vector<double>& per_ui, int cursor_ui)
{
    Parameters p;
    p.generator     = "test";
    p.corner        = "nokit";
    p.unit_interval = 64;
    Pulse pulse;
    for (double v : per_ui)
        for (int i = 0; i < phases_per_ui; ++i) pulse.samples.push_back(v);
    pulse.cursor = cursor_ui * phases_per_ui + phases_per_ui / 2;
    p.pulses[0] = pulse;
    p.nominal.compression = {1, 1, 1, 1};
    p.nominal.step        = {1, 1, 1, 1};
    p.nominal.gain        = {1, 1, 1, 1};
    p.drift.push_back(p.nominal);
    return p;
}

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------
void test_parameters(const std::string& cases)
{
    std::ifstream file(cases + "/model_tt_seed.txt");
    std::ostringstream buffer;
    buffer << file.rdbuf();
    std::string text = buffer.str();
    check(!text.empty(), "seed parameter file readable");

    Parameters p = parse_parameters(text, "seed");
    check(p.corner == "tt", "corner read");
    near(p.unit_interval, 62.5, 1e-12, "unit interval read");
    near(p.nominal.offset[lower], 1, 1e-12, "offset of L read");
    near(p.nominal.gain[middle], 1.02, 1e-12, "gain of M read");
    near(p.noise, 1.5, 1e-12, "noise read");
    check(p.pulse(0).samples.size() == 80 && p.pulse(0).cursor == 24, "pulse read");
    check(p.supply_settings().size() == 3, "three supply pairs");
    check(p.drift.size() == 9, "nine drift conditions");

    // midway between 27 and 110 C at nominal supplies: offset 3 -> 4, scale 1 -> 0.94
    Condition c = p.at(68.5, 1.2, 2.5);
    near(c.offset[upper], 3.5, 1e-9, "offset interpolated in temperature");
    near(c.pulse_scale, 0.97, 1e-9, "pulse scale interpolated");
    near(p.at(-40, 1.2, 2.5).ctle_offset, -1, 1e-9, "clamped below -20 C");
    near(p.at(-20, 1.14, 2.375).offset[middle], -3.5, 1e-9, "supply pair selected");

    // garbled and missing inputs
    rejects("", "empty file");
    rejects(text.substr(text.find('\n') + 1), "no generator line");
    rejects(with_line(text, "noise", ""), "missing noise");
    rejects(with_line(text, "jitter", ""), "missing jitter");
    rejects(with_line(text, "pulse", ""), "missing pulse");
    rejects(with_line(text, "noise", "noise 1.5 mV"), "unit word after a value");
    rejects(with_line(text, "noise", "noise one"), "word for a number");
    rejects(with_line(text, "offset", "offset 3 -2 1"), "three slicer offsets");
    rejects(with_line(text, "step", "step 1.6 1.6 1.6 -1.6"), "negative DAC step");
    rejects(with_line(text, "corner", "corner tt\ncorner tt"), "repeated key");
    rejects(with_line(text, "corner", "corner tt\nbandwidth 8"), "unknown key");
    rejects(with_line(text, "supplies", "supplies 1.32 2.5"), "vdd 10 % high");
    rejects(with_line(text, "temperature", "temperature 60"), "corner temperature off the table");
    rejects(with_line(text, "pulse", "pulse 0 24 1 2 3"), "pulse shorter than two UIs");
    std::string ones;
    for (int i = 0; i < 32; ++i) ones += " 1";
    rejects(with_line(text, "pulse", "pulse 0 40" + ones), "cursor outside the pulse");
    rejects(with_line(text, "pulse", "pulse 0 4" + ones + " 1"), "pulse of a part UI");
    rejects(with_line(text, "drift  110 1.26", ""), "drift lacks a quantity at one condition");
    rejects(text + "drift 60 1.2 2.5 pulse_scale 1\n", "drift at an untabled temperature");
    rejects(text + "drift 27 1.2 2.5 pulse_scale 1\n", "drift repeats the corner condition");
    rejects(text + "drift -20 1.2 2.5 pulse_scale 1\n", "drift quantity repeated");

    // the corner's own condition alone
    std::string own;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("drift", 0) != 0) own += line + "\n";
    Parameters alone = parse_parameters(own, "own condition");
    check(!alone.has_drift() && alone.drift.size() == 1, "a file without drift lines holds one condition");
    check(p.has_drift(), "the seed file has a drift table");
    near(alone.at(27, 1.2, 2.5).offset[upper], 3, 1e-9, "own condition read back");
    rejects(own + "drift -20 1.2 2.5 pulse_scale 1\n", "a drift table of one quantity");
}

// ----------------------------------------------------------------------------
// DAC gain mismatch draw
// ----------------------------------------------------------------------------
void test_gain_draw(const std::string& cases)
{
    using unit::throws;

    // reproducible by seed
    PerSlicer first = gain_factors({7, 0.03});
    check(first == gain_factors({7, 0.03}), "a seed draws the same factors again");
    check(first != gain_factors({8, 0.03}), "another seed draws other factors");
    PerSlicer pinned = gain_factors({1, 0.0162});
    near(pinned[upper], 1.005686078464498, 1e-12, "seed 1 at 1.62 %, factor of U");
    near(pinned[middle], 1.017592307550176, 1e-12, "seed 1 at 1.62 %, factor of M");
    near(pinned[lower], 1.012784858172990, 1e-12, "seed 1 at 1.62 %, factor of L");
    near(pinned[monitor], 1.016313124570748, 1e-12, "seed 1 at 1.62 %, factor of X");

    // sigma 0 keeps the gains as read
    Parameters read = read_parameters(cases + "/model_tt_seed.txt");
    PerSlicer unity = gain_factors({5, 0});
    check(unity == PerSlicer{1, 1, 1, 1}, "sigma 0 draws unit factors");
    Parameters kept = read;
    apply_gain_factors(kept, unity);
    bool same = kept.nominal.gain == read.nominal.gain && kept.drift.size() == read.drift.size();
    for (std::size_t i = 0; same && i < kept.drift.size(); ++i) same = kept.drift[i].gain == read.drift[i].gain;
    check(same, "sigma 0 leaves every condition's gains as read");

    // one factor per slicer at every condition
    Parameters drawn = read;
    const PerSlicer factors = {1.01, 0.99, 1.02, 0.98};
    apply_gain_factors(drawn, factors);
    bool scaled = true;
    for (std::size_t i = 0; i < drawn.drift.size(); ++i)
        for (int s = 0; s < slicer_count; ++s)
            scaled = scaled && std::fabs(drawn.drift[i].gain[s] - factors[s] * read.drift[i].gain[s]) < 1e-12;
    check(scaled, "every drift condition scaled by the slicer's own factor");
    near(drawn.nominal.gain[middle], 1.02 * 0.99, 1e-12, "nominal gain of M scaled");
    near(drawn.at(68.5, 1.2, 2.5).gain[lower], 1.02 * read.at(68.5, 1.2, 2.5).gain[lower], 1e-12,
         "interpolated gain scaled");
    near(threshold(drawn.nominal, upper, 100) - drawn.nominal.offset[upper],
         1.01 * (threshold(read.nominal, upper, 100) - read.nominal.offset[upper]), 1e-9,
         "drawn gain scales the DAC span, not the offset");

    // spread over many seeds
    double sum = 0, squares = 0;
    int count = 0;
    for (unsigned seed = 1; seed <= 4000; ++seed)
        for (double factor : gain_factors({seed, 0.02})) {
            sum += factor - 1;
            squares += (factor - 1) * (factor - 1);
            ++count;
        }
    double mean  = sum / count;
    double sigma = std::sqrt(squares / count - mean * mean);
    near(mean, 0, 0.001, "draws centred on the nominal gain");
    near(sigma, 0.02, 0.0008, "draws spread by the sigma");

    // option values
    check(parse_gain_seed("20") == 20, "seed 20 read");
    near(parse_gain_sigma("1.62"), 0.0162, 1e-15, "sigma read in %");
    near(parse_gain_sigma("0"), 0, 0, "sigma 0 read");
    for (std::string text : {"", "0", "-3", "2.5", "7x", "x7", " 7", "1e3", "9999999999"})
        throws<ParameterError>([&] { parse_gain_seed(text); }, "rejects gain seed '" + text + "'");
    for (std::string text : {"", "-1", "1.5%", "abc", "nan", "inf", "10.5", "1,5"})
        throws<ParameterError>([&] { parse_gain_sigma(text); }, "rejects gain sigma '" + text + "'");
    throws<ParameterError>([] { gain_factors({0, 0.01}); }, "rejects a draw without a seed");
    throws<ParameterError>([] { gain_factors({1, 0.2}); }, "rejects a sigma over 10 %");
}

// ----------------------------------------------------------------------------
// Pulse with a known ISI sum
// ----------------------------------------------------------------------------
void test_pulse()
{
    // precursor 5, cursor 60, postcursors 12, -4 and 2 mV per level unit
    Parameters p = flat_parameters({0, 5, 60, 12, -4, 2, 0, 0}, 2);
    Taps taps = sample_taps(p.pulse(0), 1.0, p.unit_interval, 0.0, 2 * 64 + 32);
    near(taps.cursor(), 60, 1e-9, "cursor of a flat pulse");
    near(taps.isi_bound(), 3 * (5 + 12 + 4 + 2), 1e-9, "peak distortion of a known pulse");
    near(taps.value[static_cast<std::size_t>(-taps.first - 1)], 5, 1e-9, "first precursor");
    near(taps.value[static_cast<std::size_t>(-taps.first + 1)], 12, 1e-9, "first postcursor");
    near(taps.value[static_cast<std::size_t>(-taps.first + 2)], -4, 1e-9, "postcursor sign kept");
    near(dc_gain(p.pulse(0)), 75, 1e-9, "settled gain is the sum over UIs");

    Taps scaled = sample_taps(p.pulse(0), 0.5, p.unit_interval, 0.0, 2 * 64 + 32);
    near(scaled.cursor(), 30, 1e-9, "pulse scale applied");

    // aperture: a 16 ps window on a 0 -> 60 ramp averages to its centre
    Parameters ramp = flat_parameters({0, 0, 0, 0}, 1);
    for (int i = 0; i < phases_per_ui; ++i) ramp.pulses[0].samples[16 + i] = 60.0 * i / 16;
    near(pulse_at(ramp.pulse(0), 64, 16, 64 + 32), 30, 1e-9, "aperture average on a ramp");
    near(pulse_at(ramp.pulse(0), 64, 0, 64 + 32), 30, 1e-9, "no aperture on a ramp");

    // slope on the ramp: 60 mV over 64 ps
    Taps sloped = sample_taps(ramp.pulse(0), 1.0, 64, 0, 64 + 32);
    near(sloped.slope[static_cast<std::size_t>(-sloped.first)], 60.0 / 64, 1e-9, "slope per ps");

    // noise-free eyes: 2 * 60 - 2 * 69 per eye, closed by 18 mV
    p.nominal.delay = {0, 0, 0, 0};
    Channel channel = make_channel(p, p.nominal, 0, 32);
    auto heights = peak_distortion_heights(channel);
    for (int e = 0; e < 3; ++e) near(heights[e], 2 * 60 - 2 * 69, 1e-9, "peak distortion eye");
    auto prbs = prbs_heights(channel);
    for (int e = 0; e < 3; ++e)
        check(prbs[e] >= heights[e] - 1e-9 && prbs[e] <= 2 * 60, "PRBS eye inside the bounds");

    // a cursor-only pulse gives the full spacing in the PRBS eye
    Parameters clean = flat_parameters({0, 50, 0, 0}, 1);
    clean.nominal.delay = {0, 0, 0, 0};
    auto clean_eyes = prbs_heights(make_channel(clean, clean.nominal, 0, 32));
    for (int e = 0; e < 3; ++e) near(clean_eyes[e], 100, 1e-9, "PRBS eye of a clean pulse");
}

// ----------------------------------------------------------------------------
// Worst and best choices, unequal values in both orders
// ----------------------------------------------------------------------------
void test_worst()
{
    Parameters p = flat_parameters({0, 50, 0, 0}, 1);
    p.nominal.delay = {0, 0, 0, 0};

    // compression of one outer level closes its own eye only
    p.nominal.compression = {0.8, 1, 1, 1};
    auto low = peak_distortion_heights(make_channel(p, p.nominal, 0, 32));
    p.nominal.compression = {1, 1, 1, 0.8};
    auto high = peak_distortion_heights(make_channel(p, p.nominal, 0, 32));
    near(low[0], 100 - 30, 1e-9, "lower eye compressed");
    near(low[2], 100, 1e-9, "upper eye untouched");
    near(high[2], 100 - 30, 1e-9, "upper eye compressed");
    near(high[0], 100, 1e-9, "lower eye untouched");

    // best phase lies where the pulse is flat, early or late in the UI
    Parameters early = flat_parameters({0, 0, 0, 0}, 1);
    Parameters late  = flat_parameters({0, 0, 0, 0}, 1);
    for (int i = 0; i < phases_per_ui; ++i) {
        early.pulses[0].samples[16 + i] = i < 5 ? 50 : 20;
        late.pulses[0].samples[16 + i]  = i > 10 ? 50 : 20;
    }
    early.nominal.delay = late.nominal.delay = {0, 0, 0, 0};
    double early_phase = best_phase(early, early.nominal, 0, 64);
    double late_phase  = best_phase(late, late.nominal, 0, 64);
    check(early_phase < 16, "best phase early in the UI");
    check(late_phase >= 44, "best phase late in the UI");

    // threshold error takes the worst slicer, either one
    Condition c = p.nominal;
    c.compression = {1, 1, 1, 1};
    Channel channel = make_channel(flat_parameters({0, 50, 0, 0}, 1), c, 0, 32);
    std::array<int, 4> codes = {100 + 3, 0, -100 - 5, 0};
    near(threshold_error(c, channel, codes), 5, 1e-9, "lower slicer is the worse");
    codes = {100 + 5, 0, -100 - 3, 0};
    near(threshold_error(c, channel, codes), 5, 1e-9, "upper slicer is the worse");
    codes = {100, -4, -100, 0};
    near(threshold_error(c, channel, codes), 4, 1e-9, "middle slicer is the worse");
    codes = {100 + 2, 1, -100 - 3, 0};
    auto errors = threshold_errors(c, channel, codes);
    near(errors[0], 3, 1e-9, "error of L against the lower eye");
    near(errors[1], 1, 1e-9, "error of M against the middle eye");
    near(errors[2], 2, 1e-9, "error of U against the upper eye");
}

// ----------------------------------------------------------------------------
// Slicer DAC line
// ----------------------------------------------------------------------------
void test_dac()
{
    Condition c;
    c.offset = {3, -2, 1, -4};
    c.step   = {1.6, 1.5, 1.7, 1.6};
    c.gain   = {1.0, 1.02, 0.98, 1.01};
    near(threshold(c, upper, 0), 3, 1e-12, "DAC at code 0 is the offset");
    near(threshold(c, upper, 255), 3 + 1.6 * 255, 1e-9, "DAC at the top code");
    near(threshold(c, middle, -256), -2 - 1.02 * 1.5 * 256, 1e-9, "DAC at the bottom code");
    near(threshold(c, lower, 10) - threshold(c, lower, 9), 0.98 * 1.7, 1e-12, "one DAC step");
    check(threshold(c, monitor, 1) > threshold(c, monitor, 0), "DAC rises with code");

    // th_dac port: d8 is the sign, d[7:0] = code[7:0] xor {8{d8}}
    const std::vector<std::pair<int, unsigned>> ports = {
        {-256, 0x1ff}, {-1, 0x100}, {0, 0x000}, {1, 0x001}, {255, 0x0ff}};
    for (const auto& [code, port] : ports) {
        check(dac_port(code) == port, "code " + std::to_string(code) + " to its port");
        check(dac_code(port) == code, "port of code " + std::to_string(code) + " back to it");
    }
    check(dac_code(0x1fe) == -255 && dac_port(-2) == 0x101, "codes next to the ends");

    // in calibration every slicer sees zero: trips between codes 2 and 3 for U
    Parameters p = flat_parameters({0, 50, 0, 0}, 1);
    p.nominal.offset = {-4.0, 0.5, 0.5, 0.5};
    p.nominal.step   = {1.6, 1.6, 1.6, 1.6};
    p.nominal.delay  = {0, 0, 0, 0};
    p.drift          = {p.nominal};
    Link link(p, 1);
    Controls controls;
    controls.en    = true;
    controls.cal   = true;
    // L forced low, so LSB is NOT t3
    controls.ports = {dac_port(2), dac_port(255), dac_port(-256), dac_port(0)};
    Word word = link.next_word(controls);
    check(word.lsb == 0, "U below zero input gives LSB low");
    controls.ports[upper] = dac_port(3);
    word = link.next_word(controls);
    check(word.lsb == ~std::uint64_t{0}, "U above zero input gives LSB high");
    check(word.msb == 0, "M at its top code gives MSB low");
}

// ----------------------------------------------------------------------------
// PRBS7, Gray mapping and the word
// ----------------------------------------------------------------------------
void test_link()
{
    Prbs7 prbs;
    std::vector<int> bits;
    for (int i = 0; i < 400; ++i) bits.push_back(prbs.next());
    bool relation = true, periodic = true;
    int ones = 0;
    for (std::size_t n = 7; n < bits.size(); ++n) relation &= bits[n] == (bits[n - 6] ^ bits[n - 7]);
    for (std::size_t n = 0; n + 127 < bits.size(); ++n) periodic &= bits[n] == bits[n + 127];
    for (int i = 0; i < 127; ++i) ones += bits[static_cast<std::size_t>(i)];
    check(relation, "PRBS7 obeys b[n] = b[n-6] xor b[n-7]");
    check(periodic, "PRBS7 period 127");
    check(ones == 64, "PRBS7 has 64 ones in 127");

    bool gray = true;
    for (int level : levels) {
        bool t1 = level > -2, t2 = level > 0, t3 = level > 2;
        gray &= gray_level(thermometer_msb(t1, t2, t3), thermometer_lsb(t1, t2, t3)) == level;
        gray &= gray_level(level_msb(level), level_lsb(level)) == level;
    }
    check(gray, "thermometer and Gray mapping agree");
    check(gray_to_binary(0b1100) == 8 && gray_to_binary(0b0100) == 7, "Gray to binary");

    // noise-free link with thresholds at the eye centres
    Parameters p = flat_parameters({0, 50, 10, 0}, 1);
    p.nominal.delay = {0, 0, 0, 0};
    p.drift         = {p.nominal};
    Link link(p, 1);
    link.set_phase(32);
    Controls controls;
    controls.en    = true;
    controls.ports = {dac_port(100), dac_port(0), dac_port(-100), dac_port(150)};
    bool order = true;
    long errors = 0;
    for (int w = 0; w < 8; ++w) {
        Word word = link.next_word(controls);
        for (int k = 0; k < word_symbols; ++k) {
            errors += word.decided[k] != word.sent[k];
            order &= ((word.msb >> k) & 1) == level_msb(word.sent[k]);
            order &= ((word.lsb >> k) & 1) == level_lsb(word.sent[k]);
        }
    }
    check(errors == 0, "open eye, no symbol errors");
    check(order, "msb and lsb bit k carry symbol k");

    // monitor just below the +3 level of a clean pulse
    Parameters q = flat_parameters({0, 50, 0, 0}, 1);
    q.nominal.delay = {0, 0, 0, 0};
    q.drift         = {q.nominal};
    Link clean(q, 1);
    clean.set_phase(32);
    controls.ports = {dac_port(100), dac_port(0), dac_port(-100), dac_port(149)};
    bool monitor_kept = true;
    for (int w = 0; w < 4; ++w) {
        Word word = clean.next_word(controls);
        for (int j = 0; j < 8; ++j)
            monitor_kept &= (((word.monitor >> j) & 1) != 0) == (word.sent[8 * j] == 3);
    }
    check(monitor_kept, "monitor bit j is the decision of symbol 8j");

    // termination comparator follows the sign of its sense
    Parameters t = flat_parameters({0, 50, 0, 0}, 1);
    for (int code = 0; code < term_codes; ++code) t.nominal.term_sense[code] = 30 - 8 * code;
    t.drift = {t.nominal};
    Link terminated(t, 1);
    check(terminated.term_cmp(3) && !terminated.term_cmp(4), "term_cmp changes sign at its crossing");
}

// ----------------------------------------------------------------------------
// Statistical eye of a known Gaussian
// ----------------------------------------------------------------------------
void test_statistics()
{
    near(std::exp(log_q(0)), 0.5, 1e-12, "Q(0)");
    near(std::log10(std::exp(log_q(7.034484))), -12, 1e-4, "Q(7.03) is 1e-12");
    near(log_q(25 - 1e-9), log_q(25 + 1e-9), 1e-6, "tail continuous where the series takes over");
    near(log_q(40) / std::log(10.0), -349.4, 0.2, "deep tail without underflow");

    // cursor only, 40 mV, noise 2 mV: heights 2 * 40 - 2 * 7.034 * 2
    Parameters p = flat_parameters({0, 40, 0, 0}, 1);
    p.nominal.delay = {0, 0, 0, 0};
    Channel channel = make_channel(p, p.nominal, 0, 32);
    StatisticalEye eye(channel, 2.0, 0.0);
    auto heights = eye.heights(1e-12);
    for (int e = 0; e < 3; ++e) near(heights[e], 80 - 4 * 7.034484, 0.01, "Gaussian eye at 1e-12");

    // SER with thresholds at the centres: (2 + 2 + 1 + 1) Q(40 / 2) / 4
    double expected = std::log10(1.5) + log_q(20.0) / std::log(10.0);
    near(eye.ser_log10({-80, 0, 80}), expected, 1e-3, "SER of a Gaussian eye");

    // a threshold 10 mV off raises the ratio by the closer tail
    double shifted = eye.ser_log10({-80, 10, 80});
    double closer  = std::log10(0.25) + log_q(15.0) / std::log(10.0);
    near(shifted, closer, 0.01, "SER set by the offset threshold");

    // ISI distribution: one tap of 10 mV spreads over four equal lines
    Distribution d = isi_distribution({10, 40}, -1, 0.5);
    double sum = 0, mean = 0, second = 0;
    for (std::size_t b = 0; b < d.probability.size(); ++b) {
        double x = d.origin + d.bin * static_cast<double>(b);
        sum    += d.probability[b];
        mean   += x * d.probability[b];
        second += x * x * d.probability[b];
    }
    near(sum, 1, 1e-12, "ISI distribution sums to one");
    near(mean, 0, 1e-9, "ISI distribution centred");
    near(second, 100 * 5, 1e-6, "ISI variance 5 h^2");

    // jitter widens nothing on a flat pulse and closes a sloped one
    StatisticalEye jittered(channel, 2.0, 3.0);
    near(jittered.heights(1e-12)[1], heights[1], 0.01, "jitter on a flat pulse");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string cases = "tests/cases";
    for (int i = 1; i + 1 < argc; ++i)
        if (std::string(argv[i]) == "--cases") cases = argv[i + 1];

    try {
        test_parameters(cases);
        test_gain_draw(cases);
        test_pulse();
        test_worst();
        test_dac();
        test_link();
        test_statistics();
    } catch (const std::exception& error) {
        std::cout << "FAIL unexpected exception: " << error.what() << "\n";
        ++unit::failed;
    }

    return unit::summary("test_model: ");
}
