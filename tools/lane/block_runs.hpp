// ============================================================================
// block_runs.hpp   block decks that feed the lane and the link model
// ============================================================================
#pragma once

#include "lane_deck.hpp"
#include "lane_measure.hpp"
#include "lane_spice.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace lane {

// ----------------------------------------------------------------------------
// Constants of the bench
// ----------------------------------------------------------------------------
constexpr double unit_interval = 62.5e-12;
constexpr double bench_edge    = 15e-12;

// Every run stops a little past a round time. A run whose last step fell a
// rounding error short of the stop time failed there with a vanishing step.
constexpr double stop_margin   = 3.7e-12;

// Steps that reach the slicer within a few ps of its trip point may go
// either way, because the latch keeps a trace of its last decision.
constexpr double aperture_band = 3e-12;
constexpr int    code_lowest   = -256;
constexpr int    code_highest  = 255;

struct Options {
    std::string           corner      = "tt";
    std::string           run_dir;
    std::set<std::string> behavioural;
    std::string           prbs_tool   = "build/bin/prbs_pwl";
    std::string           model_tool  = "build/bin/model";
    long                  symbols     = 344;
    long                  tail_ui     = 88;
    double                max_step    = 2e-12;   // block decks
    // Largest step of the lane deck. 4 ps holds at fast only without source
    // breakpoints (failure log 7.27); 5 ps stopped with the PWL sources (7.10)
    // and has not been run without them.
    double                lane_step   = 4e-12;
    std::string           lane_option;           // extra .option text for the lane deck
    bool                  lane        = true;
};

struct Context {
    Setup      setup;
    CellChoice cells;
    Options    options;
    double     cpu_seconds = 0;

    // last start file that each deck's pass 1 wrote in this run, by deck stem
    std::map<std::string, std::string> start_seeds;
};

void                          figure(const std::string& name, double value);
void                          write_text(const std::string& path, const std::string& text);
std::string                   fmt(double value);

// `name = value` lines that a deck echoed into its log
std::map<std::string, double> echoed(const std::string& log);

// Value of a line "Label text = number" that `rusage all` printed
double                        usage_value(const std::string& log, const std::string& label);

RunResult run(Context& context, const std::string& deck_name, const std::string& deck);

// ----------------------------------------------------------------------------
// Block runs
// ----------------------------------------------------------------------------
// Termination code whose differential resistance at DC is nearest 100 ohm
int termination_code(Context& context);

struct FrontEnd {
    std::vector<Pulse> pulses;        // one per peaking code
    std::size_t        pk = 0;
    double             common_mode = 0;
};

// Follower pair that loads each slicer output like a decoder input
extern const char* decoder_input_load;

// Title, cells, bench parts, decoder loads, the given supplies and rx_bias of a slicer deck
std::string slicer_bench_head(Context& context, const std::string& title, const std::string& supply_lines);

// Pulse responses at the slicer inputs, one loaded front end per peaking code
FrontEnd measure_front_end(Context& context, int rcode);

// Threshold against DAC code, four slicers in the lane's clock group
DacFit measure_dac(Context& context, double common_mode);

// Delay from the bench clock crossing to the latest data step that still
// reaches the decision
double measure_aperture(Context& context, double common_mode);

}  // namespace lane
