// ============================================================================
// mim_check.cpp   every cap_cmim of the netlists against MIM rules
// ============================================================================
#include <fstream>
#include <iostream>
#include <string>

#include "mim_rules.hpp"

namespace {

std::string micrometres(long long nanometres)
{
    return std::to_string(nanometres / 1000) + "." +
           std::to_string(1000 + nanometres % 1000).substr(1) + "u";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: mim_check NETLIST.sp...\n";
        return 2;
    }

    int devices = 0;
    int violations = 0;
    int errors = 0;
    for (int i = 1; i < argc; ++i) {
        std::ifstream input(argv[i]);
        if (!input) {
            std::cout << "ERROR " << argv[i] << ": cannot be read\n";
            ++errors;
            continue;
        }
        mim::Netlist netlist = mim::read_netlist(input, argv[i]);
        for (const mim::ParseError& error : netlist.errors) {
            std::cout << "ERROR " << error.file << ":" << error.line << ": " << error.reason << "\n";
            ++errors;
        }
        for (const mim::Device& device : netlist.devices) {
            ++devices;
            for (const std::string& rule : mim::broken_rules(device)) {
                double area = static_cast<double>(device.width_nm) * device.length_nm * 1e-6;
                std::cout << rule << " " << device.file << ":" << device.line << " " << device.name
                          << " w=" << micrometres(device.width_nm) << " l=" << micrometres(device.length_nm)
                          << " area " << area << " um2\n";
                ++violations;
            }
        }
    }

    std::cout << "mim_devices = " << devices << "\n";
    std::cout << "mim_violations = " << violations << "\n";
    std::cout << "mim_unreadable = " << errors << "\n";
    if (devices == 0) std::cout << "ERROR no cap_cmim found, nothing was checked\n";
    return (violations == 0 && errors == 0 && devices > 0) ? 0 : 1;
}
