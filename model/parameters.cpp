// ============================================================================
// parameters.cpp   parameter file parser and drift interpolation
// ============================================================================
#include "parameters.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <random>
#include <set>
#include <sstream>

namespace model {

namespace {

struct Line {
    int                      number = 0;
    std::string              key;
    std::vector<std::string> words;
};

class Reader {
public:
    Reader(const std::string& origin, const Line& line) : origin_(origin), line_(line) {}

    [[noreturn]] void fail(const std::string& message) const
    {
        throw ParameterError(origin_ + ":" + std::to_string(line_.number) + ": " + line_.key +
                             ": " + message);
    }

    void expect_count(std::size_t count) const
    {
        if (line_.words.size() != count)
            fail("expected " + std::to_string(count) + " values, got " +
                 std::to_string(line_.words.size()));
    }

    double number(std::size_t index) const
    {
        if (index >= line_.words.size()) fail("missing value " + std::to_string(index + 1));
        const std::string& text = line_.words[index];
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (errno != 0 || end == text.c_str() || *end != '\0' || !std::isfinite(value))
            fail("'" + text + "' is not a number");
        return value;
    }

    int integer(std::size_t index) const
    {
        double value = number(index);
        if (value != std::floor(value) || std::fabs(value) > 1e6)
            fail("'" + line_.words[index] + "' is not an integer");
        return static_cast<int>(value);
    }

    template <std::size_t N>
    std::array<double, N> numbers(std::size_t first) const
    {
        if (line_.words.size() != first + N)
            fail("expected " + std::to_string(N) + " values, got " +
                 std::to_string(line_.words.size() - std::min(first, line_.words.size())));
        std::array<double, N> values{};
        for (std::size_t i = 0; i < N; ++i) values[i] = number(first + i);
        return values;
    }

private:
    const std::string& origin_;
    const Line&        line_;
};

std::vector<Line> split_lines(const std::string& text)
{
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        std::string content = raw.substr(0, raw.find('#'));
        std::istringstream words(content);
        Line line;
        line.number = number;
        if (!(words >> line.key)) continue;
        for (std::string word; words >> word;) line.words.push_back(word);
        lines.push_back(line);
    }
    return lines;
}

bool same(double a, double b) { return std::fabs(a - b) < 1e-6 * std::max(1.0, std::fabs(a)); }

bool same_condition(const Condition& a, double temperature, double vdd, double vcc)
{
    return same(a.temperature, temperature) && same(a.vdd, vdd) && same(a.vcc, vcc);
}

// Drift quantities in the order a condition must hold them
const std::vector<std::string> drift_quantities = {
    "pulse_scale", "ctle_offset", "compression", "offset", "step", "gain", "delay", "term_sense"};

void set_quantity(Condition& condition, const std::string& quantity, const Reader& reader,
                  std::size_t first)
{
    if (quantity == "pulse_scale") {
        condition.pulse_scale = reader.numbers<1>(first)[0];
        if (condition.pulse_scale <= 0) reader.fail("pulse_scale must be positive");
    } else if (quantity == "ctle_offset") {
        condition.ctle_offset = reader.numbers<1>(first)[0];
    } else if (quantity == "compression") {
        condition.compression = reader.numbers<level_count>(first);
        for (double c : condition.compression)
            if (c <= 0 || c > 1.5) reader.fail("compression ratio out of 0 to 1.5");
    } else if (quantity == "offset") {
        condition.offset = reader.numbers<slicer_count>(first);
    } else if (quantity == "step") {
        condition.step = reader.numbers<slicer_count>(first);
        for (double s : condition.step)
            if (s <= 0) reader.fail("DAC steps must be positive");
    } else if (quantity == "gain") {
        condition.gain = reader.numbers<slicer_count>(first);
        for (double g : condition.gain)
            if (g <= 0) reader.fail("gains must be positive");
    } else if (quantity == "delay") {
        condition.delay = reader.numbers<slicer_count>(first);
    } else if (quantity == "term_sense") {
        condition.term_sense = reader.numbers<term_codes>(first);
    } else {
        reader.fail("unknown quantity '" + quantity + "'");
    }
}

void check_supplies(const Reader& reader, double vdd, double vcc)
{
    auto inside = [](double ratio) { return ratio >= 0.95 - 1e-9 && ratio <= 1.05 + 1e-9; };
    if (!inside(vdd / vdd_nominal)) reader.fail("vdd outside 0.95 to 1.05 of 1.2 V");
    if (!inside(vcc / vcc_nominal)) reader.fail("vcc outside 0.95 to 1.05 of 2.5 V");
}

}  // namespace

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------
Parameters parse_parameters(const std::string& text, const std::string& origin)
{
    Parameters parameters;

    // generator line
    std::string first = text.substr(0, text.find('\n'));
    std::size_t by = first.find("written by ");
    if (first.empty() || first[0] != '#' || by == std::string::npos)
        throw ParameterError(origin + ":1: the first line must name the generator "
                                      "('# ... written by NAME')");
    parameters.generator = first.substr(by + 11);
    while (!parameters.generator.empty() && std::isspace(static_cast<unsigned char>(parameters.generator.back())))
        parameters.generator.pop_back();
    if (parameters.generator.empty()) throw ParameterError(origin + ":1: empty generator name");

    std::set<std::string> seen;
    std::map<std::string, std::set<std::string>> drift_seen;   // condition -> quantities
    std::map<std::string, Condition>             drift_by_name;
    std::vector<std::string>                     drift_order;
    Condition& nominal = parameters.nominal;

    for (const Line& line : split_lines(text)) {
        Reader reader(origin, line);
        const std::string& key = line.key;

        if (key == "drift") {
            double temperature = reader.number(0);
            double vdd         = reader.number(1);
            double vcc         = reader.number(2);
            if (line.words.size() < 4) reader.fail("missing quantity name");
            check_supplies(reader, vdd, vcc);
            if (std::none_of(drift_temperatures.begin(), drift_temperatures.end(),
                             [&](double t) { return same(t, temperature); }))
                reader.fail("temperature must be -20, 27 or 110 C");
            std::ostringstream name;
            name << temperature << " " << vdd << " " << vcc;
            if (!drift_by_name.count(name.str())) {
                Condition condition;
                condition.temperature = temperature;
                condition.vdd         = vdd;
                condition.vcc         = vcc;
                drift_by_name[name.str()] = condition;
                drift_order.push_back(name.str());
            }
            const std::string& quantity = line.words[3];
            if (!drift_seen[name.str()].insert(quantity).second)
                reader.fail("quantity '" + quantity + "' repeated at " + name.str());
            set_quantity(drift_by_name[name.str()], quantity, reader, 4);
            continue;
        }

        if (key != "pulse" && !seen.insert(key).second) reader.fail("repeated key");

        if (key == "corner") {
            reader.expect_count(1);
            parameters.corner = line.words[0];
        } else if (key == "temperature") {
            nominal.temperature = reader.numbers<1>(0)[0];
        } else if (key == "supplies") {
            auto supplies = reader.numbers<2>(0);
            nominal.vdd = supplies[0];
            nominal.vcc = supplies[1];
            check_supplies(reader, nominal.vdd, nominal.vcc);
        } else if (key == "ui") {
            parameters.unit_interval = reader.numbers<1>(0)[0];
            if (parameters.unit_interval <= 0) reader.fail("must be positive");
        } else if (key == "pulse") {
            int peaking = reader.integer(0);
            Pulse pulse;
            pulse.cursor = reader.integer(1);
            for (std::size_t i = 2; i < line.words.size(); ++i)
                pulse.samples.push_back(reader.number(i));
            if (peaking < 0 || peaking > 3) reader.fail("peaking code must be 0 to 3");
            if (pulse.samples.size() < 2 * phases_per_ui || pulse.samples.size() % phases_per_ui)
                reader.fail("needs a whole number of UIs of 16 samples, two at least");
            if (pulse.cursor < 0 || pulse.cursor >= static_cast<int>(pulse.samples.size()))
                reader.fail("cursor index outside the samples");
            if (!parameters.pulses.emplace(peaking, pulse).second)
                reader.fail("peaking code " + std::to_string(peaking) + " repeated");
        } else if (key == "aperture") {
            parameters.aperture = reader.numbers<1>(0)[0];
            if (parameters.aperture < 0) reader.fail("must not be negative");
        } else if (key == "cm_ok") {
            reader.expect_count(1);
            int value = reader.integer(0);
            if (value != 0 && value != 1) reader.fail("must be 0 or 1");
            parameters.cm_ok = value == 1;
        } else if (key == "noise") {
            parameters.noise = reader.numbers<1>(0)[0];
            if (parameters.noise < 0) reader.fail("must not be negative");
        } else if (key == "jitter") {
            parameters.jitter = reader.numbers<1>(0)[0];
            if (parameters.jitter < 0) reader.fail("must not be negative");
        } else if (std::find(drift_quantities.begin(), drift_quantities.end(), key) !=
                       drift_quantities.end() &&
                   key != "pulse_scale") {
            set_quantity(nominal, key, reader, 0);
        } else {
            reader.fail("unknown key");
        }
    }

    // completeness
    const std::vector<std::string> required = {
        "corner", "temperature", "supplies", "ui", "delay", "aperture", "compression",
        "ctle_offset", "offset", "step", "gain", "term_sense", "cm_ok", "noise", "jitter"};
    for (const auto& key : required)
        if (!seen.count(key)) throw ParameterError(origin + ": missing key '" + key + "'");
    if (parameters.pulses.empty()) throw ParameterError(origin + ": missing key 'pulse'");
    if (std::none_of(drift_temperatures.begin(), drift_temperatures.end(),
                     [&](double t) { return same(t, nominal.temperature); }))
        throw ParameterError(origin + ": the corner temperature must be -20, 27 or 110 C");

    // drift table
    parameters.drift.push_back(nominal);
    for (const auto& name : drift_order) {
        for (const auto& quantity : drift_quantities)
            if (!drift_seen[name].count(quantity))
                throw ParameterError(origin + ": drift at " + name + " lacks '" + quantity + "'");
        const Condition& condition = drift_by_name[name];
        if (same_condition(nominal, condition.temperature, condition.vdd, condition.vcc))
            throw ParameterError(origin + ": drift repeats the corner's own condition " + name);
        parameters.drift.push_back(condition);
    }
    if (!parameters.has_drift()) return parameters;
    for (const auto& [vdd, vcc] : parameters.supply_settings())
        for (double temperature : drift_temperatures)
            if (std::none_of(parameters.drift.begin(), parameters.drift.end(),
                             [&](const Condition& c) {
                                 return same_condition(c, temperature, vdd, vcc);
                             })) {
                std::ostringstream message;
                message << origin << ": drift lacks " << temperature << " C at vdd " << vdd
                        << " V, vcc " << vcc << " V";
                throw ParameterError(message.str());
            }
    return parameters;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw ParameterError(path + ": cannot read");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path);
}

// ----------------------------------------------------------------------------
// Access
// ----------------------------------------------------------------------------
const Pulse& Parameters::pulse(int peaking) const
{
    auto found = pulses.find(peaking);
    if (found == pulses.end())
        throw ParameterError("no pulse response for peaking code " + std::to_string(peaking));
    return found->second;
}

std::vector<std::pair<double, double>> Parameters::supply_settings() const
{
    std::vector<std::pair<double, double>> settings;
    for (const Condition& condition : drift) {
        bool known = std::any_of(settings.begin(), settings.end(), [&](const auto& s) {
            return same(s.first, condition.vdd) && same(s.second, condition.vcc);
        });
        if (!known) settings.emplace_back(condition.vdd, condition.vcc);
    }
    return settings;
}

Condition Parameters::at(double temperature, double vdd, double vcc) const
{
    std::vector<const Condition*> points;
    for (const Condition& condition : drift)
        if (same(condition.vdd, vdd) && same(condition.vcc, vcc)) points.push_back(&condition);
    if (points.empty()) throw ParameterError("no drift table at the requested supplies");
    std::sort(points.begin(), points.end(),
              [](const Condition* a, const Condition* b) { return a->temperature < b->temperature; });

    // bracketing points, clamped at the ends
    temperature = std::clamp(temperature, points.front()->temperature, points.back()->temperature);
    std::size_t i = 0;
    while (i + 2 < points.size() && temperature > points[i + 1]->temperature) ++i;
    const Condition& a = *points[i];
    const Condition& b = *points[std::min(i + 1, points.size() - 1)];
    double span = b.temperature - a.temperature;
    double w    = span > 0 ? (temperature - a.temperature) / span : 0.0;
    auto mix    = [w](double x, double y) { return x + w * (y - x); };

    Condition result = a;
    result.temperature = temperature;
    result.pulse_scale = mix(a.pulse_scale, b.pulse_scale);
    result.ctle_offset = mix(a.ctle_offset, b.ctle_offset);
    for (int k = 0; k < level_count; ++k) result.compression[k] = mix(a.compression[k], b.compression[k]);
    for (int s = 0; s < slicer_count; ++s) {
        result.offset[s] = mix(a.offset[s], b.offset[s]);
        result.step[s]   = mix(a.step[s], b.step[s]);
        result.gain[s]   = mix(a.gain[s], b.gain[s]);
        result.delay[s]  = mix(a.delay[s], b.delay[s]);
    }
    for (int c = 0; c < term_codes; ++c) result.term_sense[c] = mix(a.term_sense[c], b.term_sense[c]);
    return result;
}

// ----------------------------------------------------------------------------
// DAC gain mismatch draw
// ----------------------------------------------------------------------------
PerSlicer gain_factors(const GainDraw& draw)
{
    if (draw.seed < 1) throw ParameterError("gain draw: the seed must be 1 or more");
    if (!(draw.sigma >= 0 && draw.sigma <= gain_sigma_limit / 100))
        throw ParameterError("gain draw: sigma outside 0 to 10 %");

    std::mt19937_64 random(draw.seed);
    auto uniform = [&random] { return static_cast<double>(random() >> 11) * 0x1.0p-53; };
    PerSlicer factors{};
    for (double& factor : factors) {
        double u1 = 1.0 - uniform();   // (0, 1], so the logarithm stays finite
        double u2 = uniform();
        double g  = std::sqrt(-2 * std::log(u1)) * std::cos(2 * M_PI * u2);
        factor    = 1 + draw.sigma * g;
        if (factor <= 0) throw ParameterError("gain draw: a factor is not positive");
    }
    return factors;
}

void apply_gain_factors(Parameters& parameters, const PerSlicer& factors)
{
    for (int s = 0; s < slicer_count; ++s) {
        parameters.nominal.gain[s] *= factors[s];
        for (Condition& condition : parameters.drift) condition.gain[s] *= factors[s];
    }
}

unsigned parse_gain_seed(const std::string& text)
{
    std::size_t used = 0;
    bool digits = !text.empty() &&
                  std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    unsigned long value = 0;
    if (digits && text.size() <= 9) value = std::stoul(text, &used);
    if (!digits || used != text.size() || value < 1)
        throw ParameterError("gain seed '" + text + "' is not a whole number from 1 to 999999999");
    return static_cast<unsigned>(value);
}

double parse_gain_sigma(const std::string& text)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || errno != 0 || end == text.c_str() || *end != '\0' || !std::isfinite(value) ||
        value < 0 || value > gain_sigma_limit)
        throw ParameterError("gain sigma '" + text + "' is not a number of % from 0 to 10");
    return value / 100;
}

}  // namespace model
