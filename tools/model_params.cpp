// ============================================================================
// model_params.cpp   link model parameters from block runs
// ============================================================================
#include "model_runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

using namespace lane;

namespace {

struct Arguments {
    std::string corner = "tt";
    std::string run_dir;
    std::string output;
    std::string make_target;
    std::string model_tool;
    bool        check_transient = false;
};

void usage()
{
    std::cerr << "usage: model_params --corner tt|slow|fast|cold [--run-dir DIR] [--output FILE]\n"
                 "                    [--make-target NAME] [--check-transient] [--model PATH]\n"
                 "  Under signoff the corner and folders come from SIGNOFF_*. The file goes to\n"
                 "  model_parameters.txt in the run folder unless --output names one, and\n"
                 "  --model runs the link model with its drift run on it.\n";
}

Arguments parse(int argc, char** argv)
{
    Arguments arguments;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw MeasureError("missing value after " + arg);
            return argv[++i];
        };
        if (arg == "--corner") arguments.corner = value();
        else if (arg == "--run-dir") arguments.run_dir = value();
        else if (arg == "--output") arguments.output = value();
        else if (arg == "--make-target") arguments.make_target = value();
        else if (arg == "--check-transient") arguments.check_transient = true;
        else if (arg == "--model") arguments.model_tool = value();
        else if (arg == "--help" || arg == "-h") {
            usage();
            std::exit(0);
        } else {
            throw MeasureError("unknown option " + arg);
        }
    }
    if (arguments.run_dir.empty()) arguments.run_dir = "build/model_params/" + arguments.corner;
    return arguments;
}

// The model's figures go to the output after those of the block runs. A model
// that fails to train or leaves TRACK in the drift run fails the command. The
// host writes the peaking code that the block runs rate best, whose pulse the
// drift points were measured with.
void run_model(const std::string& tool, const std::string& parameters, const std::string& run_dir,
               int peaking)
{
    std::string log = run_dir + "/model.out";
    std::string command = tool + " --parameters " + parameters + " --core rtl --peaking " +
                          std::to_string(peaking) + " > " + log + " 2>&1";
    int status = std::system(command.c_str());
    std::string text = slurp(log);
    std::fputs(text.c_str(), stdout);
    std::fflush(stdout);
    if (status != 0) throw MeasureError("the link model failed on " + parameters);
}

// ----------------------------------------------------------------------------
// Transient check of the transformed pulse
// ----------------------------------------------------------------------------
// The block runs' transient deck sends one +3 symbol after a -3 run. Its
// response, less the -3 level and over six, is compared with the transformed
// pulse over the symbol and 24 UIs after it.
void check_transient(Context& context, int rcode, int peaking, const SampledPulse& pulse)
{
    const double pulse_start = 8 * unit_interval;
    const double before = context.cpu_seconds;
    FrontEnd front = measure_front_end(context, rcode);
    figure("check_cpu_seconds", context.cpu_seconds - before);
    context.cpu_seconds = before;

    Table table = read_table(context.setup.run_dir + "/pulse.txt");
    if (table.columns.size() != 9) throw MeasureError("pulse.txt: expected 9 columns");
    const Pulse& transient = front.pulses[peaking];
    const auto& signal = table.columns[1 + peaking];

    const double spacing = unit_interval / phases_per_ui;
    double worst = 0;
    for (std::size_t n = 0; n < pulse.samples.size() && n * spacing < 25 * unit_interval; ++n) {
        double measured = (interpolate(table.time(), signal, pulse_start + n * spacing) - transient.baseline) / 6;
        worst = std::max(worst, std::fabs(measured - pulse.samples[n]));
    }
    double cursor = pulse.samples[pulse.cursor];
    figure("check_cursor_transient_mv", transient.cursor * 1e3);
    figure("check_cursor_ac_mv", cursor * 1e3);
    figure("check_peak_delay_transient_ps", transient.peak_delay * 1e12);
    figure("check_peak_delay_ac_ps", pulse.cursor * spacing * 1e12);
    figure("check_dc_gain_transient_mv", transient.dc_gain * 1e3);
    figure("check_dc_gain_ac_mv", pulse.dc_gain * 1e3);
    figure("check_worst_difference_pct", 100 * worst / cursor);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Arguments arguments = parse(argc, argv);
        Context context;
        context.options.corner  = arguments.corner;
        context.options.run_dir = arguments.run_dir;
        context.setup = make_setup(arguments.corner, arguments.run_dir);
        write_spiceinit(context.setup);
        context.cells = choose_cells(context.setup, {});
        if (!context.cells.behavioural.empty())
            throw MeasureError("a circuit file is missing, and a stand-in gives no model parameters");

        const Setup& setup = context.setup;
        if (arguments.output.empty()) arguments.output = setup.run_dir + "/model_parameters.txt";
        if (!arguments.model_tool.empty())
            arguments.model_tool = std::filesystem::absolute(arguments.model_tool).string();
        auto points = drift_points(setup.vdd, setup.vcc, setup.temp);
        figure("drift_points", static_cast<double>(points.size()));

        // termination code that TERM picks
        auto sense = measure_term_sense(context, points);
        int rcode = term_search(sense.front());
        figure("termination_code", rcode);

        // pulses, noise and levels at the corner's own condition
        FrontEndNominal front = measure_front_end_nominal(context, rcode);
        for (const auto& [pk, pulse] : front.pulses)
            figure("pulse_inner_eye_pk" + std::to_string(pk) + "_mv", pulse.inner_eye * 1e3);
        const int peaking = best_peaking(front.pulses);
        const SampledPulse& pulse = front.pulses[peaking];
        figure("pk_code", peaking);
        figure("pulse_cursor_mv", pulse.samples[pulse.cursor] * 1e3);
        figure("pulse_cursor_ps", pulse.cursor * unit_interval / phases_per_ui * 1e12);
        figure("pulse_dc_gain_mv", pulse.dc_gain * 1e3);
        double sum = 0;
        for (double v : pulse.samples) sum += v;
        figure("pulse_sum_error_pct", 100 * (sum / phases_per_ui - pulse.dc_gain) / pulse.dc_gain);
        figure("cm_ok", front.cm_ok);

        // every other drift point
        FrontEndDrift drift = measure_front_end_drift(context, rcode, peaking, points);
        std::vector<LevelSweep> levels = {front.levels};
        levels.insert(levels.end(), drift.levels.begin(), drift.levels.end());
        std::vector<double> common_mode;
        for (const auto& sweep : levels) common_mode.push_back(sweep.common_mode);
        figure("slicer_input_cm_v", common_mode.front());

        SlicerDac dac = measure_slicer_dac(context, points, common_mode);
        auto delays = measure_slicer_delay(context, points, common_mode);

        ParameterSet set = parameter_set(setup.corner, points, front, drift, dac, delays, sense);

        // main figures at the corner's own condition
        const ConditionFigures& own = set.conditions.front();
        const char* names[4] = {"u", "m", "l", "x"};
        for (int s = 0; s < 4; ++s) {
            figure(std::string("offset_") + names[s] + "_mv", own.offset[s]);
            figure(std::string("gain_") + names[s], own.gain[s]);
            figure(std::string("delay_") + names[s] + "_ps", own.delay[s]);
        }
        figure("dac_step_mv", own.step[0]);
        figure("aperture_ps", set.aperture);
        for (int k = 0; k < 4; ++k)
            figure("compression_" + std::string(k < 2 ? "m" : "p") + std::to_string(std::abs(2 * k - 3)),
                   own.compression[k]);
        figure("ctle_offset_mv", own.ctle_offset);
        figure("noise_mv", set.noise);
        figure("jitter_ps", set.jitter);
        for (std::size_t i = 1; i < set.conditions.size(); ++i) {
            const ConditionFigures& c = set.conditions[i];
            std::printf("drift %g C %g V %g V: pulse_scale %.4f delay %.2f ps step %.4f mV offset %.3f mV term_code %d\n",
                        c.point.temperature, c.point.vdd, c.point.vcc, c.pulse_scale, c.delay[0], c.step[0],
                        c.offset[0], term_search(c.term_sense));
        }

        std::string generator = "# ESTIQ link model parameters at " + setup.corner + ", written by model_params";
        if (!arguments.make_target.empty()) generator += " (make " + arguments.make_target + ")";
        write_text(arguments.output, parameter_text(set, generator));

        if (arguments.check_transient) check_transient(context, rcode, peaking, pulse);
        figure("model_params_cpu_seconds", context.cpu_seconds);
        if (!arguments.model_tool.empty()) run_model(arguments.model_tool, arguments.output, setup.run_dir, peaking);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "model_params: " << error.what() << "\n";
        return 1;
    }
}
