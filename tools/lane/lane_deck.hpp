// ============================================================================
// lane_deck.hpp   deck pieces shared by the lane tools
// ============================================================================
#pragma once

#include "lane_spice.hpp"

#include <string>
#include <vector>

namespace lane {

extern const char* const done_marker;
extern const double deserialiser_ramp_start;
extern const double deserialiser_ramp_end;

struct LaneControls {
    int    rcode  = 8;
    int    pk     = 0;
    int    code_u = 0;
    int    code_m = 0;
    int    code_l = 0;
    int    code_x = 0;
    double phase  = 0;   // bench clock phase, s
};

// r3..r0 for a termination count: rx_term and term_cal turn on the
// gray-to-binary value of that code, so a count n is sent as n ^ (n >> 1).
int term_gray(int count);

// DC sources r0..r3 for a termination count, each high at vdd
std::string term_sources(int count);

// d0..d8 of a DAC code. With d8 set the threshold is -(magnitude + 1) steps.
std::vector<bool> code_bits(int code);

// DC sources for a code port set, e.g. prefix "du" gives du0..du8.
std::string code_sources(const std::string& prefix, int code);
std::string code_nets(const std::string& prefix);

std::string control_head();
std::string control_tail();
std::string parts_includes(const Setup& setup, bool channel);

// IP supplies, bench bias from its own supply, en high and cal low.
std::string supplies();

// vccd and vddd of the deserialiser, 0 V at the operating point, then ramped.
// Without breakpoints the ramps are behavioural sources behind zero-volt
// sources that carry the supply currents.
std::string deserialiser_supplies(bool without_breakpoints);

// msb0..msb63, lsb0..lsb63, mon0..mon7
std::vector<std::string> output_lines();

// The rx_lane instance xlane on the bench's net names, continuation lines
// included.
std::string lane_instance();

// The tx_pattern subckt of prbs_pwl with its PWL source rewritten as a
// behavioural source on the same corners, held at the last level after
// them. A PWL source sets a breakpoint at every corner, and a step that ends
// just short of one leaves a vanishing step to it. Throws on a text that is
// not one PWL source in a tx_pattern subckt.
std::string breakless_pattern(const std::string& pwl_text);

// Transmitter, channel, bench clock, controls, the rx_lane instance xlane,
// word-line loads and the divider start. The deck must include the pattern
// (subckt tx_pattern) and the parts.
std::string lane_stimulus(const Setup& setup, const CellChoice& cells, const LaneControls& controls);

}  // namespace lane
