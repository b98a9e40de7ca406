// ============================================================================
// lane_bench.cpp   lane command bench, front end to 250 MHz words
// ============================================================================
#include "block_runs.hpp"
#include "hbt_report.hpp"
#include "model_runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace lane;

namespace {

// The deserialiser supplies ramp over the first 0.6 ns. Only whole words
// whose symbols were all sent after the settle time are compared. The
// dividers start in any phase, so a word may begin up to 63 symbols after
// the settle time. The default run of 344 symbols and an 88 UI tail (the
// words reach the outputs about 80 UI after their last symbol) then holds
// four whole words, 256 symbols, at any phase.
const double settle_time = 2e-9;

// ----------------------------------------------------------------------------
// Lane settings
// ----------------------------------------------------------------------------
struct LaneSettings : LaneControls {
    double sample_delay = 0;   // symbol start to sampling instant at the slicer inputs
    double first_symbol = 0.5e-9;
};

// Bench clock phase of the deck for a clock crossing at crossing after the
// start of a symbol at the transmitter
double bench_phase(const LaneSettings& settings, double crossing)
{
    double phase = settings.first_symbol + crossing - bench_edge / 2;
    return phase - std::floor(phase / unit_interval) * unit_interval;
}

// ----------------------------------------------------------------------------
// (a) rx_core trained on the link model
// ----------------------------------------------------------------------------
// The model's block runs at the corner's own condition alone, then the model
// with the Verilated rx_core, trained and without a drift run.
struct Trained {
    std::map<std::string, double> figures;

    double at(const std::string& name) const
    {
        auto found = figures.find(name);
        if (found == figures.end()) throw MeasureError("the model printed no " + name);
        return found->second;
    }
};

Trained train_on_model(Context& context)
{
    const Setup& setup = context.setup;
    const std::vector<DriftPoint> own = {{setup.temp, setup.vdd, setup.vcc}};

    auto sense = measure_term_sense(context, own);
    int rcode = term_search(sense.front());
    figure("term_search_code", rcode);

    FrontEndNominal front = measure_front_end_nominal(context, rcode);
    for (const auto& [pk, pulse] : front.pulses)
        figure("pulse_inner_eye_pk" + std::to_string(pk) + "_mv", pulse.inner_eye * 1e3);
    figure("slicer_input_cm_v", front.levels.common_mode);
    SlicerDac dac = measure_slicer_dac(context, own, {front.levels.common_mode});
    auto delays = measure_slicer_delay(context, own, {front.levels.common_mode});

    ParameterSet set = parameter_set(setup.corner, own, front, FrontEndDrift{}, dac, delays, sense);
    const ConditionFigures& c = set.conditions.front();
    figure("dac_step_mv", c.step[0]);
    figure("aperture_ps", set.aperture);
    figure("slicer_delay_ps", c.delay[0]);

    std::string parameters = setup.run_dir + "/model_parameters.txt";
    write_text(parameters, parameter_text(set, "# ESTIQ link model parameters at " + setup.corner +
                                                   ", own condition, written by lane_bench"));
    // the host sets the peaking code that the block runs rate best
    const int peaking = best_peaking(front.pulses);
    figure("host_peaking_code", peaking);
    std::string log = setup.run_dir + "/model.out";
    std::string command = context.options.model_tool + " --parameters " + parameters +
                          " --core rtl --no-drift --peaking " + std::to_string(peaking) + " > " + log + " 2>&1";
    int status = std::system(command.c_str());
    Trained trained;
    trained.figures = echoed(slurp(log));
    if (status != 0) throw MeasureError("the model did not train rx_core (" + log + ")");
    return trained;
}

// rx_core's settings from the model log of an earlier run at the same corner,
// for hand runs of the lane deck alone
Trained read_trained(const std::string& path)
{
    Trained trained;
    trained.figures = echoed(slurp(path));
    if (trained.figures.empty()) throw MeasureError("no figures in " + path);
    return trained;
}

// ----------------------------------------------------------------------------
// (b) first-cut codes on behavioural stand-ins
// ----------------------------------------------------------------------------
// A stand-in gives no model parameters, so a lane with stand-ins takes its
// thresholds and clock phase from its own pulse, DAC and aperture decks.
void first_cut(Context& context, LaneSettings& settings)
{
    // termination, pulse and peaking code
    settings.rcode = termination_code(context);

    FrontEnd front = measure_front_end(context, settings.rcode);
    for (std::size_t pk = 0; pk < front.pulses.size(); ++pk)
        figure("pulse_inner_eye_pk" + std::to_string(pk) + "_mv", front.pulses[pk].inner_eye * 1e3);
    const Pulse& pulse = front.pulses[front.pk];
    settings.pk = static_cast<int>(front.pk);
    figure("pulse_cursor_mv", pulse.cursor * 1e3);
    figure("pulse_dc_gain_mv", pulse.dc_gain * 1e3);
    figure("pulse_peak_delay_ps", pulse.peak_delay * 1e12);
    figure("slicer_input_cm_v", front.common_mode);

    // DAC step and aperture of the slicer
    DacFit dac = measure_dac(context, front.common_mode);
    figure("dac_step_mv", dac.step * 1e3);
    figure("dac_offset_mv", dac.offset * 1e3);
    figure("dac_residual_mv", dac.worst_residual * 1e3);
    double aperture = measure_aperture(context, front.common_mode);
    figure("aperture_ps", aperture * 1e12);

    // first-cut thresholds and clock phase
    Thresholds levels = thresholds_from_pulse(pulse);
    figure("threshold_u_mv", levels.upper * 1e3);
    figure("threshold_m_mv", levels.middle * 1e3);
    figure("threshold_l_mv", levels.lower * 1e3);
    settings.code_u = code_for_threshold(dac, levels.upper, code_lowest, code_highest);
    settings.code_m = code_for_threshold(dac, levels.middle, code_lowest, code_highest);
    settings.code_l = code_for_threshold(dac, levels.lower, code_lowest, code_highest);
    settings.code_x = settings.code_u;
    settings.sample_delay = pulse.peak_delay;
    settings.phase = bench_phase(settings, pulse.peak_delay - aperture);
}

// ----------------------------------------------------------------------------
// (c) the whole lane
// ----------------------------------------------------------------------------

double run_lane(Context& context, const LaneSettings& settings, bool without_breakpoints)
{
    const Setup& setup = context.setup;
    const Options& options = context.options;

    // pattern from the project's PRBS writer
    std::string pattern = setup.run_dir + "/tx_pattern.sp";
    std::string symbols_path = setup.run_dir + "/tx_symbols.txt";
    std::string command = options.prbs_tool + " --seed 127 --symbols " + std::to_string(options.symbols)
                        + " --ui 62.5p --edge 15p --delay " + fmt(settings.first_symbol)
                        + " --pwl " + pattern + " --symbol-list " + symbols_path + " > "
                        + setup.run_dir + "/prbs_pwl.log 2>&1";
    if (std::system(command.c_str()) != 0) throw MeasureError("prbs_pwl failed: " + command);
    if (without_breakpoints) write_text(pattern, breakless_pattern(slurp(pattern)));
    std::vector<int> symbols = read_symbols(symbols_path);
    if (static_cast<long>(symbols.size()) != options.symbols)
        throw MeasureError("prbs_pwl wrote " + std::to_string(symbols.size()) + " symbols");

    const double stop = settings.first_symbol + (options.symbols + options.tail_ui) * unit_interval;
    const auto lines = output_lines();
    const HbtReport hbt = plan_hbt_report(setup, context.cells, stop + stop_margin);

    std::ostringstream deck;
    deck << "receiver lane, PRBS7 PAM4 through pads and channel\n"
         << deck_includes(setup, context.cells, true)
         << parts_includes(setup, true)
         << ".include " << pattern << "\n"
         << supplies()
         << deserialiser_supplies(without_breakpoints)
         << lane_stimulus(setup, context.cells, settings);

    deck << ".option klu" << (options.lane_option.empty() ? "" : " " + options.lane_option) << "\n"
         << control_head()
         << "save v(xlane.slp) v(xlane.sln) vvcc#branch vvdd#branch vvccd#branch vvddd#branch v(wordclk)";
    for (const auto& line : lines) deck << " v(" << line << ")";
    deck << "\n" << hbt_report_saves(hbt)
         << "tran 25p " << fmt(stop + stop_margin) << " 0 " << fmt(options.lane_step) << "\n"
         << "rusage all\n" << hbt_report_measures(hbt)
         << "let slicer_p = v(xlane.slp)\n"
         << "let slicer_n = v(xlane.sln)\n"
         << "let supply_vcc = vvcc#branch\n"
         << "let supply_vdd = vvdd#branch\n"
         << "let supply_vccd = vvccd#branch\n"
         << "let supply_vddd = vvddd#branch\n"
         << "wrdata lane_analog.txt slicer_p slicer_n supply_vcc supply_vdd supply_vccd supply_vddd\n"
         << "linearize v(wordclk)";
    for (const auto& line : lines) deck << " v(" << line << ")";
    deck << "\nwrdata lane_words.txt v(wordclk)";
    for (const auto& line : lines) deck << " v(" << line << ")";
    deck << "\n" << control_tail();

    RunResult result = run(context, "lane.sp", deck.str());
    figure("lane_cpu_seconds", result.cpu_seconds);
    figure("simulated_ns", stop * 1e9);
    figure("lane_time_points", usage_value(result.log, "Transient timepoints"));
    figure("lane_rejected_points", usage_value(result.log, "Rejected timepoints"));
    figure("lane_newton_iterations", usage_value(result.log, "Transient iterations"));
    figure("lane_transient_seconds", usage_value(result.log, "Transient analysis time"));
    figure("lane_load_seconds", usage_value(result.log, "Transient load time"));

    // words at the 250 MHz outputs
    Table words = read_table(setup.run_dir + "/lane_words.txt");
    if (words.columns.size() != lines.size() + 2) throw MeasureError("lane_words.txt: wrong column count");
    Table named;
    named.names.push_back("time");
    named.names.push_back("wordclk");
    for (const auto& line : lines) named.names.push_back(line);
    named.columns = words.columns;
    Capture capture = capture_words(named, lines, "wordclk", setup.vdd / 2);
    const auto skip = static_cast<std::size_t>(std::ceil((settle_time - settings.first_symbol) / unit_interval));
    Comparison comparison = compare_words(capture, symbols, skip, settings.first_symbol, unit_interval);
    // slicer X on a threshold, or on the centre of the bottom or top level
    // (symbols -3, -1, 1, 3; 5 means none lies above X)
    int monitor_level = 3, own_level = 0;
    if (settings.code_x < settings.code_l)      { monitor_level = -1; own_level = -3; }
    else if (settings.code_x > settings.code_u) { monitor_level = 5; own_level = 3; }
    else if (settings.code_x == settings.code_m) monitor_level = 1;
    else if (settings.code_x == settings.code_l) monitor_level = -1;
    MonitorComparison monitor = compare_monitor(capture, symbols, comparison, monitor_level, own_level);

    figure("symbol_errors", comparison.symbol_errors);
    figure("symbols_compared", comparison.symbols_compared);
    figure("bit_errors", comparison.bit_errors);
    figure("words_compared", comparison.words);
    figure("latency_symbols", comparison.latency);
    figure("capture_delay_ui", comparison.capture_delay / unit_interval);
    figure("cml_d1_earlier", comparison.cml_flip);
    figure("cmos_q1_earlier", comparison.cmos_flip);
    figure("monitor_errors", monitor.errors);
    figure("monitor_level", monitor_level);
    figure("monitor_symbol_offset", monitor.offset);

    // eyes at the slicer inputs
    Table analog = read_table(setup.run_dir + "/lane_analog.txt");
    if (analog.columns.size() != 7) throw MeasureError("lane_analog.txt: expected 7 columns");
    std::vector<double> difference(analog.rows());
    for (std::size_t i = 0; i < analog.rows(); ++i) difference[i] = analog.columns[1][i] - analog.columns[2][i];
    EyeScan eyes = measure_eyes(analog.time(), difference, symbols, settings.first_symbol, unit_interval,
                                settings.sample_delay, skip, 64);
    figure("eye_height_mv", eyes.worst_height * 1e3);
    figure("eye_width_ui", eyes.width);
    figure("eye_lower_mv", eyes.heights[0] * 1e3);
    figure("eye_middle_mv", eyes.heights[1] * 1e3);
    figure("eye_upper_mv", eyes.heights[2] * 1e3);

    // energy over the compared symbols, IP supplies only
    std::vector<double> power(analog.rows());
    for (std::size_t i = 0; i < analog.rows(); ++i)
        power[i] = -(setup.vcc * (analog.columns[3][i] + analog.columns[5][i])
                     + setup.vdd * (analog.columns[4][i] + analog.columns[6][i]));
    double from = settings.first_symbol + (comparison.latency + 64 * comparison.first_word) * unit_interval
                + settings.sample_delay;
    double to = from + comparison.symbols_compared * unit_interval;
    from = std::max(from, analog.time().front());
    to = std::min(to, analog.time().back());
    double watts = average(analog.time(), power, from, to);
    figure("power_mw", watts * 1e3);
    figure("energy_pj_per_bit", watts / 32e9 * 1e12);

    report_hbts(setup, hbt, result.log);
    return eyes.worst_height * 1e3;
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------
void usage()
{
    std::cerr << "usage: lane_bench [--corner tt|slow|fast|cold] [--run-dir DIR]\n"
                 "                  [--behavioural CELL,CELL|all] [--prbs-pwl PATH]\n"
                 "                  [--symbols N] [--tail-ui N] [--max-step SECONDS] [--lane-step SECONDS] [--no-lane]\n"
                 "                  [--lane-option \"NAME=VALUE ...\"]\n"
                 "                  [--model PATH] [--trained MODEL_LOG] [--breakpoints]\n"
                 "  Under signoff the corner and folders come from SIGNOFF_*.\n";
}

struct Command {
    Options     options;
    std::string trained;
    bool        without_breakpoints = true;
};

Command parse(int argc, char** argv)
{
    Command parsed;
    Options& options = parsed.options;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw MeasureError("missing value after " + arg);
            return argv[++i];
        };
        if (arg == "--corner") options.corner = value();
        else if (arg == "--run-dir") options.run_dir = value();
        else if (arg == "--prbs-pwl") options.prbs_tool = value();
        else if (arg == "--model") options.model_tool = value();
        else if (arg == "--symbols") options.symbols = std::stol(value());
        else if (arg == "--tail-ui") options.tail_ui = std::stol(value());
        else if (arg == "--max-step") options.max_step = std::stod(value());
        else if (arg == "--lane-step") options.lane_step = std::stod(value());
        else if (arg == "--lane-option") options.lane_option = value();
        else if (arg == "--no-lane") options.lane = false;
        else if (arg == "--trained") parsed.trained = fs::absolute(value()).string();
        else if (arg == "--breakpoints") parsed.without_breakpoints = false;
        else if (arg == "--behavioural") {
            std::string list = value();
            if (list == "all") {
                for (const auto& cell : standin_cells()) options.behavioural.insert(cell.first);
            } else {
                std::istringstream in(list);
                std::string cell;
                while (std::getline(in, cell, ','))
                    if (!cell.empty()) options.behavioural.insert(cell);
            }
        } else if (arg == "--help" || arg == "-h") {
            usage();
            std::exit(0);
        } else {
            throw MeasureError("unknown option " + arg);
        }
    }
    if (options.symbols < 128) throw MeasureError("--symbols must be 128 or more");
    if (options.run_dir.empty()) options.run_dir = "build/lane/" + options.corner;
    return parsed;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Context context;
        const Command command = parse(argc, argv);
        context.options = command.options;
        context.setup   = make_setup(context.options.corner, context.options.run_dir);
        context.options.prbs_tool  = fs::absolute(context.options.prbs_tool).string();
        context.options.model_tool = fs::absolute(context.options.model_tool).string();
        write_spiceinit(context.setup);
        context.cells = choose_cells(context.setup, context.options.behavioural);

        std::string list;
        for (const auto& cell : context.cells.behavioural) list += " " + cell;
        if (!list.empty()) std::cerr << "behavioural stand-ins:" << list << "\n";
        figure("behavioural_cells", static_cast<double>(context.cells.behavioural.size()));

        std::optional<double> model_eye_height;
        LaneSettings settings;
        if (context.cells.behavioural.empty()) {
            Trained trained = command.trained.empty() ? train_on_model(context) : read_trained(command.trained);
            settings.rcode  = static_cast<int>(trained.at("term_code"));
            settings.pk     = static_cast<int>(trained.at("peaking_code"));
            settings.code_u = static_cast<int>(trained.at("code_upper"));
            settings.code_m = static_cast<int>(trained.at("code_middle"));
            settings.code_l = static_cast<int>(trained.at("code_lower"));
            settings.code_x = static_cast<int>(trained.at("code_monitor"));
            settings.phase  = bench_phase(settings, trained.at("phase_ps") * 1e-12);
            settings.sample_delay = trained.at("sample_instant_ps") * 1e-12;
            model_eye_height = trained.at("eye_height_mv");
            figure("training_us", trained.at("training_us"));
            figure("model_eye_height_mv", *model_eye_height);
        } else {
            first_cut(context, settings);
        }
        figure("termination_code", settings.rcode);
        figure("pk_code", settings.pk);
        figure("code_u", settings.code_u);
        figure("code_m", settings.code_m);
        figure("code_l", settings.code_l);
        figure("code_x", settings.code_x);
        figure("clock_phase_ps", settings.phase * 1e12);

        if (context.options.lane) {
            double lane_eye_height = run_lane(context, settings, command.without_breakpoints);
            if (model_eye_height) {
                if (!(lane_eye_height > 0)) throw MeasureError("the lane eye is closed, so the model is not compared");
                figure("eye_height_error_pct", 100 * std::fabs(*model_eye_height - lane_eye_height) / lane_eye_height);
            }
        }
        figure("cpu_seconds", context.cpu_seconds);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_bench: " << error.what() << "\n";
        return 1;
    }
}
