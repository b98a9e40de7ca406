// ============================================================================
// logic_bench.cpp   rx_core cases around the link model
// ============================================================================
#include "core.hpp"
#include "eye.hpp"
#include "link.hpp"
#include "parameters.hpp"
#include "slice.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

// ----------------------------------------------------------------------------
// Sequencer facts of rx_core (word clocks of 4 ns)
// ----------------------------------------------------------------------------
constexpr long power_budget    = 500;
constexpr long offset_budget   = 1250;
constexpr long training_budget = 7500;   // 30 us, every budget up to TRACK
constexpr long reset_words     = 5;
constexpr long term_period     = 16384;

enum Cause {
    cause_none = 0, cause_vddd = 1, cause_cm = 2, cause_offset_range = 6, cause_level_range = 8,
    cause_level_span = 9
};

enum Register {
    register_code_upper = 0x09, register_trim_upper = 0x0D, register_level_top = 0x11,
    register_training = 0x1A
};

int sixteen_bits(int value) { return value >= 0x8000 ? value - 0x10000 : value; }

long words_for(double microseconds) { return std::lround(microseconds / word_period_us); }

std::string microseconds(long words)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f us", static_cast<double>(words) * word_period_us);
    return text;
}

// ----------------------------------------------------------------------------
// One case: a fresh rx_core and link, and its checks
// ----------------------------------------------------------------------------
class Case {
public:
    Case(const std::string& name, const Parameters& parameters, unsigned seed, bool trace)
        : name_(name), parameters_(parameters), core_(make_rtl_core())
    {
        int    peaking = core_->outputs().peaking;
        double phase   = best_phase(parameters_, parameters_.nominal, peaking, 64);
        slice_ = std::make_unique<Slice>(parameters_, *core_, seed, phase, deserialiser_words);
        slice_->set_condition(parameters_.nominal);
        slice_->trace = trace;
    }

    Slice&      slice() { return *slice_; }
    CoreOutputs out() const { return core_->outputs(); }
    const Parameters& parameters() const { return parameters_; }
    int         failures() const { return failures_; }

    void expect(bool passed, const std::string& check)
    {
        if (!passed) ++failures_;
        std::printf("  %s: %s %s\n", name_.c_str(), passed ? "pass" : "FAILED", check.c_str());
    }

    void note(const std::string& text) { std::printf("  %s: %s\n", name_.c_str(), text.c_str()); }

    // Reset from power-up with the word clock running, then release
    void start()
    {
        slice_->reset_n   = false;
        slice_->vddd_good = true;
        for (long i = 0; i < reset_words; ++i) slice_->step();
        slice_->reset_n = true;
    }

    // Steps until the state is reached or FAIL, within a limit; returns words
    long run_to(int state, long limit)
    {
        long start = slice_->words;
        while (slice_->words - start < limit) {
            int now = out().state;
            if (now == state || now == state_fail) break;
            slice_->step();
        }
        return slice_->words - start;
    }

    long run_to_end(long limit)
    {
        long start = slice_->words;
        while (slice_->words - start < limit && out().state != state_track &&
               out().state != state_fail)
            slice_->step();
        return slice_->words - start;
    }

    void run(long words)
    {
        for (long i = 0; i < words; ++i) slice_->step();
    }

    // The register addressed in one word clock is on rdata after its edge.
    // Codes are compared with the ports as they stood at that edge.
    int read(int address, CoreOutputs* before = nullptr)
    {
        slice_->address = address;
        if (before) *before = out();
        slice_->step();
        slice_->address = 0;
        return out().read_data;
    }

    bool ends_in(int cause) const { return out().state == state_fail && out().fail_cause == cause; }

    // X's medians and U's and L's own, codes relative to their trims
    std::string level_text()
    {
        std::ostringstream text;
        text << "levels: X top " << sixteen_bits(read(register_level_top)) << " bottom "
             << sixteen_bits(read(register_level_top + 1)) << ", U top "
             << sixteen_bits(read(register_level_top + 2)) << ", L bottom "
             << sixteen_bits(read(register_level_top + 3));
        return text.str();
    }

    std::string state_text() const
    {
        std::ostringstream text;
        CoreOutputs now = out();
        auto codes = now.codes();
        text << state_name(now.state) << " cause " << now.fail_cause << ", codes U " << codes[upper]
             << " M " << codes[middle] << " L " << codes[lower] << " X " << codes[monitor]
             << ", term " << now.term_code;
        return text.str();
    }

private:
    std::string            name_;
    Parameters             parameters_;
    std::unique_ptr<Core>  core_;
    std::unique_ptr<Slice> slice_;
    int                    failures_ = 0;
};

// Offset in codes that puts a slicer's threshold at zero input
double zero_code(const Condition& condition, int slicer)
{
    return -condition.offset[slicer] / (condition.gain[slicer] * condition.step[slicer]);
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
// A healthy link at another swing or seed must still train. The level
// loop's verdict in LEVEL once failed links whose median settled slowly.
void trains_at_swing(Case& c)
{
    c.start();
    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " after " + microseconds(words) + " at pulse scale " +
           std::to_string(c.parameters().nominal.pulse_scale));
    c.expect(c.out().state == state_track, "reaches TRACK");
    c.expect(words <= training_budget, "trains within the 30 us of the state budgets");
}

void train_tt(Case& c)
{
    c.start();
    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " after " + microseconds(words));
    c.expect(c.out().state == state_track, "reaches TRACK");
    c.expect(words <= training_budget, "trains within the 30 us of the state budgets");
    if (c.out().state != state_track) return;

    auto codes = c.out().codes();
    c.expect(codes[upper] > codes[middle] && codes[middle] > codes[lower], "codes in order U > M > L");

    CoreOutputs before;
    bool readback = true;
    for (int s = 0; s < slicer_count; ++s) {
        int value = sixteen_bits(c.read(register_code_upper + s, &before));
        readback &= value == before.codes()[s];
    }
    c.expect(readback, "CODE registers read the port codes back in two's complement");

    // The bench counts from the release of rst_n to the state output, three
    // word clocks more than the register (two synchroniser flops and the
    // state register).
    int training = c.read(register_training);
    c.expect(training == words - 3, "TRAINING register reads " + std::to_string(training) +
                                        " word clocks, the bench " + std::to_string(words));

    Slice& slice = c.slice();
    slice.counting = true;
    c.run(words_for(10));
    c.note(std::to_string(slice.symbols) + " symbols in TRACK, " +
           std::to_string(slice.symbol_errors) + " errors");
    c.expect(c.out().state == state_track && slice.symbol_errors == 0,
             "10 us of TRACK without a symbol error");
}

// A link that fails training: no FAIL before the cause expected
void ends_with(Case& c, int cause, const std::string& what)
{
    c.start();
    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " after " + microseconds(words));
    c.note(c.level_text());
    c.expect(c.ends_in(cause), what + " ends in FAIL with cause " + std::to_string(cause));
    c.expect(words <= training_budget, "FAIL within the 30 us of the state budgets");
}

void silent_transmitter(Case& c)
{
    c.slice().link().set_source(Source::silent);
    ends_with(c, cause_level_span, "no signal");
}

// One level at the slicers gives X no span, as a silent line does. Slicer X
// pairs with every eighth symbol, so it sees one level of the alternating
// pattern too.
void constant_symbol(Case& c)
{
    c.slice().link().set_source(Source::constant, -3);
    ends_with(c, cause_level_span, "the lowest symbol without end");
}

void two_levels(Case& c)
{
    c.slice().link().set_source(Source::alternating, 3);
    ends_with(c, cause_level_span, "outer levels in turn");
}

// Three times the swing puts the outer levels beyond the threshold DACs.
void level_beyond_range(Case& c)
{
    ends_with(c, cause_level_range, "levels beyond the DAC range");
}

void common_mode_out_of_range(Case& c)
{
    // two synchroniser clocks and the output register after release
    c.start();
    c.run(3);
    c.expect(c.out().en && c.out().state == state_power, "en high in POWER");
    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " after " + microseconds(words));
    c.expect(c.ends_in(cause_cm), "cm_ok low ends in FAIL with cause 2");
    c.expect(std::labs(words - power_budget) <= 8, "at the end of the POWER time-out");
}

void offset_beyond_trim(Case& c)
{
    const Condition& nominal = c.parameters().nominal;
    char text[64];
    std::snprintf(text, sizeof text, "offset of M %.1f mV, trim %.1f codes", nominal.offset[middle],
                  zero_code(nominal, middle));
    c.note(text);
    c.start();
    long to_offset = c.run_to(state_offset, training_budget);
    long in_offset = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " after " + microseconds(to_offset + in_offset));
    c.expect(c.ends_in(cause_offset_range), "trim at the end of its range ends in FAIL with cause 6");
    c.expect(in_offset < offset_budget, "FAIL at the end of the search, inside the OFFSET time-out");
}

void offset_duration(Case& c)
{
    c.start();
    c.run_to(state_offset, training_budget);
    c.expect(c.out().state == state_offset && c.out().cal, "OFFSET reached with cal high");
    long words = c.run_to(state_level, 2 * offset_budget);
    c.note("OFFSET took " + std::to_string(words) + " word clocks (" + microseconds(words) +
           ") against the time-out of " + std::to_string(offset_budget));
    c.expect(c.out().state == state_level, "OFFSET ends in LEVEL");
    c.expect(words < offset_budget, "OFFSET ends inside its time-out");

    // trims read in two's complement
    const Condition& nominal = c.parameters().nominal;
    const char* names[] = {"U", "M", "L", "X"};
    for (int s = 0; s < slicer_count; ++s) {
        int    trim     = sixteen_bits(c.read(register_trim_upper + s));
        double expected = zero_code(nominal, s);
        char   text[96];
        std::snprintf(text, sizeof text, "trim of %s %d within 1.5 codes of %.2f", names[s], trim,
                      expected);
        c.expect(std::fabs(trim - expected) <= 1.5, text);
    }
}

void track_ctle_drift(Case& c)
{
    c.start();
    long words = c.run_to_end(2 * training_budget);
    c.expect(c.out().state == state_track, "reaches TRACK");
    if (c.out().state != state_track) return;
    int term = c.out().term_code;

    // Over 100 us the CTLE offset rises 10 mV, falls 20 mV and returns.
    Slice&    slice   = c.slice();
    Condition drifted = c.parameters().nominal;
    double    base    = drifted.ctle_offset;
    long      span    = words_for(100);
    double    worst_m = 0;
    bool      tracking = true;
    slice.counting = true;
    for (long i = 0; i < span && tracking; ++i) {
        double x = static_cast<double>(i) / static_cast<double>(span);
        double delta = x < 0.25 ? 40 * x : x < 0.75 ? 10 - 40 * (x - 0.25) : -10 + 40 * (x - 0.75);
        drifted.ctle_offset = base + delta;
        slice.set_condition(drifted);
        slice.step();

        CoreOutputs now = c.out();
        tracking = now.state == state_track;
        double centre = slice.link().channel(now.peaking).centres()[1];
        double m = threshold(drifted, middle, now.codes()[middle]);
        worst_m = std::max(worst_m, std::fabs(m - centre));
    }
    char text[160];
    std::snprintf(text, sizeof text, "trained in %s, then %ld symbols, %ld errors, M at most %.2f mV "
                  "from the middle eye centre, U, M, L at most %.2f mV", microseconds(words).c_str(),
                  slice.symbols, slice.symbol_errors, worst_m, slice.worst_threshold_error);
    c.note(text);
    c.expect(tracking, "stays in TRACK for 100 us");
    c.expect(worst_m <= 10, "M within 10 mV of the middle eye centre");
    c.expect(slice.symbol_errors == 0, "no symbol errors");
    c.expect(c.out().term_code == term, "termination code kept through its probe");
}

void reset_in_level(Case& c)
{
    c.start();
    c.run_to(state_level, training_budget);
    c.run(words_for(4));
    c.expect(c.out().state == state_level, "4 us into LEVEL");

    // asserted between clock edges
    Slice& slice = c.slice();
    slice.reset_n = false;
    slice.hold();
    CoreOutputs held = c.out();
    auto codes = held.codes();
    c.expect(held.state == state_power && !held.en && !held.cal &&
                 codes == std::array<int, 4>{0, 0, 0, 0} && held.term_code == 8,
             "outputs at their reset values without a clock edge");
    c.run(reset_words);
    slice.reset_n = true;

    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " " + microseconds(words) + " after release");
    c.expect(c.out().state == state_track, "trains again to TRACK");
    c.expect(words <= training_budget, "within the 30 us of the state budgets");
}

void vddd_low(Case& c)
{
    c.slice().vddd_good = false;
    c.slice().reset_n   = false;
    c.run(reset_words);
    c.slice().reset_n = true;
    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " after " + microseconds(words));
    c.expect(c.ends_in(cause_vddd), "vddd_good low ends in FAIL with cause 1");
    c.expect(std::labs(words - power_budget) <= 8, "at the end of the POWER time-out");
}

void vddd_lost(Case& c)
{
    c.start();
    c.run_to_end(2 * training_budget);
    c.expect(c.out().state == state_track, "reaches TRACK");
    if (c.out().state != state_track) return;
    c.slice().vddd_good = false;
    long words = c.run_to(state_fail, 64);
    c.note(c.state_text() + " " + std::to_string(words) + " word clocks after vddd_good fell");
    c.expect(c.ends_in(cause_vddd), "loss of vddd_good in TRACK ends in FAIL with cause 1");
    c.expect(words <= 4, "within the synchroniser's delay");
}

void late_word_clock(Case& c)
{
    // Reset is asserted and released while the clock branch is still
    // unbiased, so no word clock edge arrives.
    Slice& slice = c.slice();
    slice.vddd_good = true;
    slice.reset_n   = false;
    slice.hold();
    slice.reset_n = true;
    slice.hold();
    CoreOutputs held = c.out();
    c.expect(held.state == state_power && !held.en && !held.cal && held.fail_cause == cause_none,
             "held in reset with en low while the word clock stands");

    c.run(1);
    c.expect(!c.out().en, "reset still held on the first edge");
    long words = c.run_to_end(2 * training_budget);
    c.note(c.state_text() + " " + microseconds(words) + " after the first edge");
    c.expect(c.out().state == state_track, "trains to TRACK once the word clock runs");
    c.expect(words <= training_budget, "within the 30 us of the state budgets");
}

// Last code at which term_cmp asks for a higher one, -1 if none
int term_crossing(const std::array<double, term_codes>& sense)
{
    int crossing = -1;
    for (int code = 0; code < term_codes; ++code)
        if (sense[code] > 0 && (code + 1 == term_codes || sense[code + 1] <= 0)) crossing = code;
    return crossing;
}

void term_from_file(Case& c)
{
    int expected = term_crossing(c.parameters().nominal.term_sense);    c.start();
    c.run_to(state_offset, training_budget);
    c.note("term_cmp crosses above code " + std::to_string(expected) + ", TERM ends at code " +
           std::to_string(c.out().term_code));
    c.expect(expected >= 0, "the parameter file's term_sense changes sign");
    c.expect(c.out().state == state_offset, "TERM ends in OFFSET");
    c.expect(c.out().term_code == expected, "termination code at the last code asking to rise");
}

// The replica moves two codes up in TRACK, as rsil does when it warms. Each
// probe moves the code by one step at most, so two probes reach it.
void term_tracking(Case& c)
{
    c.start();
    c.run_to_end(2 * training_budget);
    c.expect(c.out().state == state_track, "reaches TRACK");
    if (c.out().state != state_track) return;
    int trained = c.out().term_code;

    Condition warm = c.parameters().nominal;
    for (int code = 0; code < term_codes; ++code)
        warm.term_sense[code] = c.parameters().nominal.term_sense[std::max(code - 2, 0)];
    int expected = term_crossing(warm.term_sense);
    c.slice().set_condition(warm);

    int  previous = trained;
    bool single   = true;
    for (long i = 0; i < 2 * term_period + 512; ++i) {
        c.slice().step();
        int now = c.out().term_code;
        single &= std::abs(now - previous) <= 1;
        previous = now;
    }
    c.note("termination code " + std::to_string(trained) + " trained, " +
           std::to_string(c.out().term_code) + " after two probes, crossing at " +
           std::to_string(expected));
    c.expect(c.out().state == state_track, "stays in TRACK");
    c.expect(single, "every change of the termination code is one step");
    c.expect(c.out().term_code == expected, "termination code follows the replica in two probes");
}

// ----------------------------------------------------------------------------
// Case table
// ----------------------------------------------------------------------------
struct Entry {
    std::string                          name;
    unsigned                             seed;
    std::function<void(Parameters&)>     adjust;
    std::function<void(Case&)>           body;
};

std::vector<Entry> entries()
{
    auto keep = [](Parameters&) {};
    return {
        {"train_tt",                 1, keep, train_tt},
        {"silent_transmitter",       2, keep, silent_transmitter},
        {"constant_symbol",          3, keep, constant_symbol},
        {"two_levels",               4, keep, two_levels},
        {"common_mode_out_of_range", 5, [](Parameters& p) { p.cm_ok = false; },
         common_mode_out_of_range},
        {"offset_beyond_trim",       6,
         [](Parameters& p) { p.nominal.offset[middle] = 300 * p.nominal.gain[middle] * p.nominal.step[middle]; },
         offset_beyond_trim},
        {"offset_duration",          7, keep, offset_duration},
        {"track_ctle_drift",         8, keep, track_ctle_drift},
        {"reset_in_level",           9, keep, reset_in_level},
        {"vddd_low",                10, keep, vddd_low},
        {"vddd_lost",               11, keep, vddd_lost},
        {"late_word_clock",         12, keep, late_word_clock},
        {"term_from_file",          13, keep, term_from_file},
        {"term_tracking",           14, keep, term_tracking},
        {"level_beyond_range",      15, [](Parameters& p) { p.nominal.pulse_scale *= 3; },
         level_beyond_range},
        {"swing_0p8",               16, [](Parameters& p) { p.nominal.pulse_scale *= 0.8; }, trains_at_swing},
        {"swing_1p0_seed13",        13, keep, trains_at_swing},
        {"swing_1p15",              17, [](Parameters& p) { p.nominal.pulse_scale *= 1.15; }, trains_at_swing},
        {"swing_1p25",               1, [](Parameters& p) { p.nominal.pulse_scale *= 1.25; }, trains_at_swing},
        {"swing_1p4",               18, [](Parameters& p) { p.nominal.pulse_scale *= 1.4; }, trains_at_swing},
        {"swing_1p6",               19, [](Parameters& p) { p.nominal.pulse_scale *= 1.6; }, trains_at_swing},
    };
}

}  // namespace

int main(int argc, char** argv)
{
    std::string path;
    std::string only;
    bool        trace = false;
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "--trace") trace = true;
        else if (key == "--parameters" && i + 1 < argc) path = argv[++i];
        else if (key == "--case" && i + 1 < argc) only = argv[++i];
        else {
            std::cerr << "usage: logic_bench --parameters FILE [--case NAME] [--trace]\n";
            return 2;
        }
    }
    if (path.empty()) {
        std::cerr << "logic_bench: --parameters is needed\n";
        return 2;
    }

    try {
        Parameters parameters = read_parameters(path);
        std::printf("parameters: %s (%s)\n", path.c_str(), parameters.generator.c_str());

        int cases = 0, failures = 0;
        std::vector<std::pair<std::string, int>> results;
        for (const Entry& entry : entries()) {
            if (!only.empty() && entry.name != only) continue;
            Parameters adjusted = parameters;
            entry.adjust(adjusted);
            Case c(entry.name, adjusted, entry.seed, trace);
            entry.body(c);
            ++cases;
            failures += c.failures();
            results.emplace_back(entry.name, c.failures() > 0 ? 1 : 0);
        }
        if (cases == 0) {
            std::cerr << "logic_bench: no case named " << only << "\n";
            return 2;
        }

        for (const auto& [name, failed] : results) std::printf("case %s = %d\n", name.c_str(), failed);
        std::printf("cases = %d\n", cases);
        std::printf("failures = %d\n", failures);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
}
