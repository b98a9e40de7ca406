// ============================================================================
// model_main.cpp   link model run: training, eyes, drift and error ratio
// ============================================================================
#include "core.hpp"
#include "eye.hpp"
#include "link.hpp"
#include "parameters.hpp"
#include "slice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

using namespace model;

namespace {

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------
struct Options {
    std::string parameters;
    std::string core           = "rtl";
    unsigned    seed           = 1;
    double      sweep_us       = 100;   // one -20 to 110 C span
    double      settle_us      = 10;
    double      training_limit = 200;   // us
    int         pipeline_words = deserialiser_words;
    int         phase_steps    = 64;
    double      target_ratio   = 1e-12;
    GainDraw    gain_draw;              // seed 0 leaves the gains as read
    bool        gain_sigma_set = false;
    int         peaking        = -1;    // written to the peaking register after reset, -1 leaves it
    bool        drift          = true;
    bool        trace          = false;
};

void usage()
{
    std::cerr << "usage: model --parameters FILE [--core rtl|stub] [--seed N] [--sweep-us T]\n"
                 "             [--settle-us T] [--training-limit-us T] [--pipeline-words N]\n"
                 "             [--gain-seed N --gain-sigma PCT] [--peaking CODE] [--no-drift]\n"
                 "             [--trace]\n";
}

bool parse_options(int argc, char** argv, Options& options)
{
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "-h" || key == "--help") { usage(); std::exit(0); }
        if (key == "--trace") { options.trace = true; continue; }
        if (key == "--no-drift") { options.drift = false; continue; }
        if (i + 1 >= argc) {
            std::cerr << "model: " << key << " needs a value\n";
            return false;
        }
        std::string text = argv[++i];
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        bool numeric = end != text.c_str() && *end == '\0' && std::isfinite(value);

        if (key == "--parameters")              options.parameters = text;
        else if (key == "--core")               options.core = text;
        else if (key == "--gain-seed" || key == "--gain-sigma") {
            try {
                if (key == "--gain-seed") {
                    options.gain_draw.seed = parse_gain_seed(text);
                } else {
                    options.gain_draw.sigma = parse_gain_sigma(text);
                    options.gain_sigma_set  = true;
                }
            } catch (const ParameterError& error) {
                std::cerr << "model: " << key << ": " << error.what() << "\n";
                return false;
            }
        }
        else if (!numeric) {
            std::cerr << "model: bad value '" << text << "' for " << key << "\n";
            return false;
        }
        else if (key == "--seed" && value >= 1)              options.seed = static_cast<unsigned>(value);
        else if (key == "--sweep-us" && value > 0)           options.sweep_us = value;
        else if (key == "--settle-us" && value >= 0)         options.settle_us = value;
        else if (key == "--training-limit-us" && value > 0)  options.training_limit = value;
        else if (key == "--pipeline-words" && value >= 1)    options.pipeline_words = static_cast<int>(value);
        else if (key == "--peaking" && value >= 0 && value <= 3 && value == std::floor(value))
            options.peaking = static_cast<int>(value);
        else {
            std::cerr << "model: unknown option or bad value: " << key << " " << text << "\n";
            usage();
            return false;
        }
    }
    if (options.parameters.empty()) {
        std::cerr << "model: --parameters is needed\n";
        return false;
    }
    if ((options.gain_draw.seed > 0) != options.gain_sigma_set) {
        std::cerr << "model: --gain-seed and --gain-sigma go together\n";
        return false;
    }
    if (options.core != "rtl" && options.core != "stub") {
        std::cerr << "model: --core must be rtl or stub\n";
        return false;
    }
    return true;
}

void figure(const std::string& name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
}

void figure(const std::string& name, const std::string& value)
{
    std::printf("%s = %s\n", name.c_str(), value.c_str());
}

long words_for(double microseconds) { return std::lround(microseconds / word_period_us); }

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    if (!parse_options(argc, argv, options)) return 2;

    try {
        Parameters parameters = read_parameters(options.parameters);
        const Condition& nominal = parameters.nominal;
        if (options.drift && !parameters.has_drift())
            throw ParameterError(options.parameters + ": no drift table for the drift run (--no-drift trains alone)");

        // DAC gain mismatch, one factor per slicer kept through the drift run
        PerSlicer factors{1, 1, 1, 1};
        if (options.gain_draw.seed > 0) {
            factors = gain_factors(options.gain_draw);
            apply_gain_factors(parameters, factors);
        }

        figure("parameters", options.parameters + " (" + parameters.generator + ")");
        figure("corner", parameters.corner);
        figure("noise_mv_rms", parameters.noise, 3);
        figure("jitter_ps_rms", parameters.jitter, 3);
        if (options.gain_draw.seed > 0) {
            figure("gain_seed", options.gain_draw.seed, 0);
            figure("gain_sigma_pct", 100 * options.gain_draw.sigma, 3);
            figure("gain_factor_upper", factors[upper], 5);
            figure("gain_factor_middle", factors[middle], 5);
            figure("gain_factor_lower", factors[lower], 5);
            figure("gain_factor_monitor", factors[monitor], 5);
        }

        // rx_core and the bench clock phase
        int peaking = parameters.pulses.begin()->first;
        std::unique_ptr<Core> core;
        double phase = 0;
        if (options.core == "rtl") {
            core    = make_rtl_core();
            peaking = options.peaking >= 0 ? options.peaking : core->outputs().peaking;
            phase   = best_phase(parameters, nominal, peaking, options.phase_steps);
        } else {
            phase = best_phase(parameters, nominal, peaking, options.phase_steps);
            Channel channel = make_channel(parameters, nominal, peaking, phase);
            auto centres = channel.centres();
            std::array<int, 4> codes{};
            auto code_for = [&](int slicer, double level) {
                return static_cast<int>(std::lround((level - nominal.offset[slicer]) /
                                                    (nominal.gain[slicer] * nominal.step[slicer])));
            };
            codes[upper]  = code_for(upper, centres[2]);
            codes[middle] = code_for(middle, centres[1]);
            codes[lower]  = code_for(lower, centres[0]);
            const Taps& x = channel.taps[monitor];
            codes[monitor] = code_for(monitor, channel.compression(3 * x.cursor()) + channel.ctle_offset);
            int term = 0;
            for (int c = 1; c < term_codes; ++c)
                if (std::fabs(nominal.term_sense[c]) < std::fabs(nominal.term_sense[term])) term = c;
            core = make_stub_core(codes, peaking, term);
        }
        figure("core", core->kind());
        figure("phase_ps", phase, 2);

        Slice slice(parameters, *core, options.seed, phase, options.pipeline_words);
        slice.set_condition(nominal);
        slice.trace = options.trace;

        // reset and training
        for (int i = 0; i < 8; ++i) slice.step();
        slice.reset_n   = true;
        slice.vddd_good = true;
        long start = slice.words;

        // host writes the peaking register (address 1) once the reset
        // synchroniser has released the core, while POWER waits
        if (options.peaking >= 0 && core->kind() == "rtl") {
            for (int i = 0; i < 4; ++i) slice.step();
            slice.address    = 1;
            slice.write_data = options.peaking;
            slice.write      = true;
            slice.step();
            slice.write = false;
        }
        long limit = words_for(options.training_limit);
        while (core->outputs().state != state_track && core->outputs().state != state_fail &&
               slice.words - start < limit)
            slice.step();

        CoreOutputs trained = core->outputs();
        if (trained.state != state_track) {
            figure("training_state", state_name(trained.state));
            figure("fail_cause", trained.fail_cause, 0);
            std::cerr << "model: training did not reach TRACK within "
                      << options.training_limit << " us\n";
            return 1;
        }
        if (core->kind() == "rtl")
            figure("training_us", (slice.words - start) * word_period_us, 3);
        figure("peaking_code", trained.peaking, 0);
        figure("term_code", trained.term_code, 0);
        auto codes = trained.codes();
        figure("code_upper", codes[upper], 0);
        figure("code_middle", codes[middle], 0);
        figure("code_lower", codes[lower], 0);
        figure("code_monitor", codes[monitor], 0);

        // trained thresholds against their eye centres, signed
        const Channel& channel = slice.link().channel(trained.peaking);
        auto centres = channel.centres();
        figure("threshold_error_lower_mv", threshold(nominal, lower, codes[lower]) - centres[0], 2);
        figure("threshold_error_middle_mv", threshold(nominal, middle, codes[middle]) - centres[1], 2);
        figure("threshold_error_upper_mv", threshold(nominal, upper, codes[upper]) - centres[2], 2);

        // eyes at the trained point
        auto prbs = prbs_heights(channel);
        figure("eye_lower_mv", prbs[0], 2);
        figure("eye_middle_mv", prbs[1], 2);
        figure("eye_upper_mv", prbs[2], 2);
        figure("eye_height_mv", *std::min_element(prbs.begin(), prbs.end()), 2);

        // instant of slicer M after the start of its symbol at the transmitter
        double instant = sampling_instants(parameters.pulse(trained.peaking), parameters.unit_interval, phase,
                                           nominal.delay)[middle];
        figure("sample_instant_ps", instant, 2);

        StatisticalEye eye(channel, parameters.noise, parameters.jitter);
        auto stat = eye.heights(options.target_ratio);
        figure("stat_eye_lower_mv", stat[0], 2);
        figure("stat_eye_middle_mv", stat[1], 2);
        figure("stat_eye_upper_mv", stat[2], 2);
        std::array<double, 3> thresholds = {threshold(nominal, lower, codes[lower]),
                                            threshold(nominal, middle, codes[middle]),
                                            threshold(nominal, upper, codes[upper])};
        char basis[128];
        std::snprintf(basis, sizeof basis,
                      "estimate from the statistical eye at %.3f mV rms noise and %.3f ps rms jitter",
                      parameters.noise, parameters.jitter);
        figure("ser_basis", basis);
        figure("ser_log10", eye.ser_log10(thresholds), 2);

        if (!options.drift) return 0;

        // drift run
        slice.counting = true;
        double temperature = nominal.temperature;
        double rate        = 130.0 / options.sweep_us * word_period_us;   // C per word
        auto run_to = [&](double target, double vdd, double vcc) {
            while (true) {
                slice.set_condition(parameters.at(temperature, vdd, vcc));
                slice.step();
                if (core->outputs().state != state_track) return false;
                if (temperature == target) return true;
                temperature = temperature < target ? std::min(target, temperature + rate)
                                                   : std::max(target, temperature - rate);
            }
        };
        auto settle = [&](double vdd, double vcc) {
            for (long i = 0; i < words_for(options.settle_us); ++i) {
                slice.set_condition(parameters.at(temperature, vdd, vcc));
                slice.step();
                if (core->outputs().state != state_track) return false;
            }
            return true;
        };

        bool tracking = settle(nominal.vdd, nominal.vcc);
        auto settings = parameters.supply_settings();
        for (const auto& [vdd, vcc] : settings) {
            tracking = tracking && run_to(drift_temperatures.front(), vdd, vcc) &&
                       run_to(drift_temperatures.back(), vdd, vcc) &&
                       run_to(nominal.temperature, vdd, vcc);
            if (!tracking) break;
        }
        tracking = tracking && settle(nominal.vdd, nominal.vcc);

        figure("drift_supply_settings", static_cast<double>(settings.size()), 0);
        figure("drift_us", slice.symbols / word_symbols * word_period_us, 1);
        figure("drift_symbols", static_cast<double>(slice.symbols), 0);
        figure("drift_threshold_error_mv", slice.worst_threshold_error, 2);
        figure("drift_threshold_error_lower_mv", slice.worst_threshold_errors[0], 2);
        figure("drift_threshold_error_middle_mv", slice.worst_threshold_errors[1], 2);
        figure("drift_threshold_error_upper_mv", slice.worst_threshold_errors[2], 2);
        figure("drift_symbol_errors", static_cast<double>(slice.symbol_errors), 0);
        if (!tracking) {
            CoreOutputs out = core->outputs();
            figure("drift_state", state_name(out.state));
            figure("fail_cause", out.fail_cause, 0);
            std::cerr << "model: rx_core left TRACK during the drift run\n";
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 1;
    }
}
