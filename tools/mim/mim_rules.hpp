// ============================================================================
// mim_rules.hpp   cap_cmim sizes against the kit's MIM rules
// ============================================================================
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace mim {

// ----------------------------------------------------------------------------
// Rules
// ----------------------------------------------------------------------------
// MIM.a, MIM.f and MIM.g of the SG13G2 rule deck, in nm and nm squared so
// that an edge case such as 1.14 um square (1.2996 um2) is compared exactly.
constexpr long long min_width_nm   = 1140;
constexpr long long min_area_nm2   = 1300000LL;
constexpr long long max_area_nm2   = 5625000000LL;

struct Device {
    std::string file;
    int         line = 0;
    std::string name;
    long long   width_nm  = 0;
    long long   length_nm = 0;
};

// A line that names cap_cmim but could not be read as a sized instance
struct ParseError {
    std::string file;
    int         line = 0;
    std::string text;
    std::string reason;
};

struct Netlist {
    std::vector<Device>     devices;
    std::vector<ParseError> errors;
};

// Reads every cap_cmim instance of one SPICE file, continuation lines joined
Netlist read_netlist(std::istream& input, const std::string& file);

// Rule names broken by one device, empty when it is legal
std::vector<std::string> broken_rules(const Device& device);

// A SPICE number with its scale suffix, in nm; false when it is not a number
bool parse_length_nm(const std::string& text, long long& nanometres);

}  // namespace mim
