// ============================================================================
// mismatch_main.cpp   link model over DAC gain mismatch draws
// ============================================================================
#include "parameters.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------
struct Options {
    std::string model      = "build/bin/model";
    std::string parameters;
    std::string limits;
    std::string run_dir    = "build/model_mismatch";
    std::string sigma_text;
    int         draws      = 20;
};

void usage()
{
    std::cerr << "usage: model_mismatch --parameters FILE --limits FILE --gain-sigma PCT\n"
                 "                      [--draws N] [--model PATH] [--run-dir DIR]\n"
                 "  runs the model with training and its drift run once for each gain\n"
                 "  seed 1 to N and prints the trained threshold errors and drift figures.\n";
}

bool parse_options(int argc, char** argv, Options& options)
{
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "-h" || key == "--help") { usage(); std::exit(0); }
        if (i + 1 >= argc) {
            std::cerr << "model_mismatch: " << key << " needs a value\n";
            return false;
        }
        std::string value = argv[++i];
        if (key == "--model")           options.model = value;
        else if (key == "--parameters") options.parameters = value;
        else if (key == "--limits")     options.limits = value;
        else if (key == "--run-dir")    options.run_dir = value;
        else if (key == "--gain-sigma") options.sigma_text = value;
        else if (key == "--draws") {
            char* end = nullptr;
            long count = std::strtol(value.c_str(), &end, 10);
            if (end == value.c_str() || *end != '\0' || count < 1 || count > 1000) {
                std::cerr << "model_mismatch: --draws takes a whole number from 1 to 1000\n";
                return false;
            }
            options.draws = static_cast<int>(count);
        } else {
            std::cerr << "model_mismatch: unknown option " << key << "\n";
            usage();
            return false;
        }
    }
    if (options.parameters.empty() || options.limits.empty() || options.sigma_text.empty()) {
        std::cerr << "model_mismatch: --parameters, --limits and --gain-sigma are needed\n";
        return false;
    }
    try {
        model::parse_gain_sigma(options.sigma_text);
    } catch (const model::ParameterError& error) {
        std::cerr << "model_mismatch: " << error.what() << "\n";
        return false;
    }
    return true;
}

struct CannotRun : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw CannotRun(path + ": cannot read");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

// ----------------------------------------------------------------------------
// Specification rows of the model
// ----------------------------------------------------------------------------
// The bounds are read from the locked limits file, each by its figure.
struct Limits {
    double drift_threshold = 0;   // mV
    double drift_errors    = 0;
    double training        = 0;   // us
};

Limits read_limits(const std::string& path)
{
    std::map<std::string, double> bound;
    std::string figure;
    std::istringstream lines(slurp(path));
    for (std::string line; std::getline(lines, line);) {
        line = trim(line.substr(0, line.find('#')));
        if (line == "[[spec]]") { figure.clear(); continue; }
        std::size_t equals = line.find('=');
        if (equals == std::string::npos) continue;
        std::string key   = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (key == "figure" && value.size() >= 2 && value.front() == '"' && value.back() == '"')
            figure = value.substr(1, value.size() - 2);
        if (key == "max" && !figure.empty()) {
            char* end = nullptr;
            double number = std::strtod(value.c_str(), &end);
            if (end == value.c_str() || *end != '\0')
                throw CannotRun(path + ": max of " + figure + " is not a number");
            bound[figure] = number;
        }
    }
    auto find = [&](const std::string& name) {
        auto found = bound.find(name);
        if (found == bound.end()) throw CannotRun(path + ": no row with a max on " + name);
        return found->second;
    };
    Limits limits;
    limits.drift_threshold = find("model.drift_threshold_error_mv");
    limits.drift_errors    = find("model.drift_symbol_errors");
    limits.training        = find("model.training_us");
    return limits;
}

// ----------------------------------------------------------------------------
// One draw
// ----------------------------------------------------------------------------
// Every line the model prints on its standard output is `name = value`; any
// other line voids the draw.
std::map<std::string, std::string> read_figures(const std::string& path)
{
    std::map<std::string, std::string> figures;
    std::istringstream lines(slurp(path));
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        if (trim(line).empty()) continue;
        std::size_t equals = line.find(" = ");
        std::string name   = equals == std::string::npos ? "" : trim(line.substr(0, equals));
        if (name.empty() || name.find(' ') != std::string::npos)
            throw CannotRun(path + ":" + std::to_string(number) + ": unparsed line '" + line + "'");
        figures[name] = trim(line.substr(equals + 3));
    }
    return figures;
}

struct Draw {
    unsigned seed = 0;
    std::map<std::string, std::string> figures;
    std::vector<std::string> misses;

    bool has(const std::string& name) const { return figures.count(name) > 0; }

    double number(const std::string& name, const std::string& path) const
    {
        auto found = figures.find(name);
        if (found == figures.end()) throw CannotRun(path + ": no figure " + name);
        char* end = nullptr;
        double value = std::strtod(found->second.c_str(), &end);
        if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
            throw CannotRun(path + ": " + name + " = '" + found->second + "' is not a number");
        return value;
    }
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

Draw run_draw(const Options& options, unsigned seed, const Limits& limits)
{
    std::string stem   = options.run_dir + "/draw_" + std::to_string(seed);
    std::string output = stem + ".out";
    std::string errors = stem + ".err";
    std::string command = options.model + " --parameters " + options.parameters + " --gain-seed " +
                          std::to_string(seed) + " --gain-sigma " + options.sigma_text + " > " + output +
                          " 2> " + errors;
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status))
        throw CannotRun("draw " + std::to_string(seed) + ": the model did not exit (" + errors + ")");
    int code = WEXITSTATUS(status);

    Draw draw;
    draw.seed    = seed;
    draw.figures = read_figures(output);
    for (const char* name : {"gain_factor_upper", "gain_factor_middle", "gain_factor_lower", "gain_factor_monitor"})
        draw.number(name, output);

    // The model exits 1 when training ends short of TRACK or the core leaves
    // TRACK in the drift run, and prints the state and cause first. Any other
    // failure is a run that could not run.
    if (code == 1 && draw.has("training_state")) {
        draw.misses.push_back("training ended in " + draw.figures["training_state"] + " with cause " +
                              draw.figures["fail_cause"]);
        return draw;
    }
    if (code == 1 && draw.has("drift_state"))
        draw.misses.push_back("left TRACK in the drift run for " + draw.figures["drift_state"] +
                              " with cause " + draw.figures["fail_cause"]);
    else if (code != 0)
        throw CannotRun("draw " + std::to_string(seed) + ": the model exited " + std::to_string(code) +
                        ": " + trim(slurp(errors)));

    for (const char* name : {"threshold_error_upper_mv", "threshold_error_middle_mv", "threshold_error_lower_mv",
                             "training_us", "drift_threshold_error_mv", "drift_threshold_error_upper_mv",
                             "drift_threshold_error_middle_mv", "drift_threshold_error_lower_mv",
                             "drift_symbol_errors"})
        draw.number(name, output);
    if (draw.number("training_us", output) > limits.training)
        draw.misses.push_back("training_us " + draw.figures["training_us"] + " over " +
                              format("%g", limits.training));
    if (draw.number("drift_threshold_error_mv", output) > limits.drift_threshold)
        draw.misses.push_back("drift_threshold_error_mv " + draw.figures["drift_threshold_error_mv"] +
                              " over " + format("%g", limits.drift_threshold));
    if (draw.number("drift_symbol_errors", output) > limits.drift_errors)
        draw.misses.push_back("drift_symbol_errors " + draw.figures["drift_symbol_errors"] + " over " +
                              format("%g", limits.drift_errors));
    return draw;
}

std::string cell(const Draw& draw, const std::string& name, const char* pattern)
{
    if (!draw.has(name)) return "-";
    return format(pattern, std::strtod(draw.figures.at(name).c_str(), nullptr));
}

// Trained errors are signed, drift errors the largest distance of each
// slicer over the drift run.
void print_header()
{
    std::printf("\n%4s  %-31s  %-20s  %8s  %-27s  %6s  %s\n", "", "gain factor", "trained error (mV)", "",
                "drift error (mV)", "drift", "");
    std::printf("%4s  %7s %7s %7s %7s  %6s %6s %6s  %8s  %6s %6s %6s %6s  %6s  %s\n", "draw", "U", "M", "L", "X",
                "U", "M", "L", "train us", "U", "M", "L", "worst", "errors", "result");
}

void print_row(const Draw& draw)
{
    std::printf("%4u  %7s %7s %7s %7s  %6s %6s %6s  %8s  %6s %6s %6s %6s  %6s  %s\n", draw.seed,
                cell(draw, "gain_factor_upper", "%.4f").c_str(), cell(draw, "gain_factor_middle", "%.4f").c_str(),
                cell(draw, "gain_factor_lower", "%.4f").c_str(), cell(draw, "gain_factor_monitor", "%.4f").c_str(),
                cell(draw, "threshold_error_upper_mv", "%.2f").c_str(),
                cell(draw, "threshold_error_middle_mv", "%.2f").c_str(),
                cell(draw, "threshold_error_lower_mv", "%.2f").c_str(), cell(draw, "training_us", "%.3f").c_str(),
                cell(draw, "drift_threshold_error_upper_mv", "%.2f").c_str(),
                cell(draw, "drift_threshold_error_middle_mv", "%.2f").c_str(),
                cell(draw, "drift_threshold_error_lower_mv", "%.2f").c_str(),
                cell(draw, "drift_threshold_error_mv", "%.2f").c_str(), cell(draw, "drift_symbol_errors", "%.0f").c_str(),
                draw.misses.empty() ? "met" : "miss");
    std::fflush(stdout);
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    if (!parse_options(argc, argv, options)) return 2;

    std::vector<Draw> draws;
    std::vector<std::string> voided;
    try {
        Limits limits = read_limits(options.limits);
        std::filesystem::create_directories(options.run_dir);
        std::printf("gain_sigma_pct = %s\n", options.sigma_text.c_str());
        std::printf("mismatch_draws = %d\n", options.draws);
        std::printf("parameters = %s\n", options.parameters.c_str());

        // one model run per draw
        print_header();
        for (int seed = 1; seed <= options.draws; ++seed) {
            try {
                draws.push_back(run_draw(options, static_cast<unsigned>(seed), limits));
                print_row(draws.back());
            } catch (const CannotRun& error) {
                voided.push_back(error.what());
                std::printf("%4d  not run\n", seed);
                std::fflush(stdout);
            }
        }
        std::printf("\n");
    } catch (const std::exception& error) {
        std::cerr << "model_mismatch: " << error.what() << "\n";
        return 1;
    }

    // worst of each
    auto worst = [&](const std::string& name, bool magnitude) {
        std::optional<double> result;
        for (const Draw& draw : draws) {
            if (!draw.has(name)) continue;
            double value = std::strtod(draw.figures.at(name).c_str(), nullptr);
            if (magnitude) value = std::fabs(value);
            if (!result || value > *result) result = value;
        }
        return result;
    };
    const std::vector<std::pair<std::string, bool>> columns = {
        {"threshold_error_upper_mv", true}, {"threshold_error_middle_mv", true}, {"threshold_error_lower_mv", true},
        {"training_us", false},             {"drift_threshold_error_upper_mv", false},
        {"drift_threshold_error_middle_mv", false}, {"drift_threshold_error_lower_mv", false},
        {"drift_threshold_error_mv", false}, {"drift_symbol_errors", false}};
    for (const auto& [name, magnitude] : columns) {
        auto value = worst(name, magnitude);
        if (value) std::printf("worst_%s = %.3f\n", name.c_str(), *value);
        else std::printf("worst_%s = none\n", name.c_str());
    }

    // misses and voided draws
    int missed = 0;
    for (const Draw& draw : draws) {
        for (const std::string& miss : draw.misses) std::printf("miss: draw %u: %s\n", draw.seed, miss.c_str());
        missed += !draw.misses.empty();
    }
    std::printf("mismatch_missed_draws = %d\n", missed);
    for (const std::string& reason : voided) std::printf("not run: %s\n", reason.c_str());
    std::printf("mismatch_not_run = %zu\n", voided.size());
    return voided.empty() ? 0 : 1;
}
