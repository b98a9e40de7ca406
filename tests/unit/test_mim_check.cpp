// ============================================================================
// test_mim_check.cpp   MIM rule check on known netlists
// ============================================================================
#include <sys/wait.h>

#include <cstdlib>
#include <sstream>
#include <string>

#include "mim_rules.hpp"
#include "unit_check.hpp"

namespace {

mim::Netlist read(const std::string& text)
{
    std::istringstream input(text);
    return mim::read_netlist(input, "case.sp");
}

std::string rules_of(const std::string& line)
{
    mim::Netlist netlist = read(line + "\n");
    if (netlist.devices.size() != 1 || !netlist.errors.empty()) return "unread";
    std::string joined;
    for (const std::string& rule : mim::broken_rules(netlist.devices[0])) joined += rule + " ";
    return joined;
}

int run(const std::string& command)
{
    int status = std::system((command + " > /dev/null").c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

}  // namespace

int main(int argc, char** argv)
{
    std::string tool = argc > 1 ? argv[1] : "build/bin/mim_check";

    // sizes and suffixes
    long long nm = 0;
    unit::check(mim::parse_length_nm("1.14u", nm) && nm == 1140, "1.14u is 1140 nm");
    unit::check(mim::parse_length_nm("89um", nm) && nm == 89000, "letters after the scale");
    unit::check(mim::parse_length_nm("1.5e-6", nm) && nm == 1500, "plain exponent");
    unit::check(mim::parse_length_nm("1140n", nm) && nm == 1140, "nano suffix");
    unit::check(!mim::parse_length_nm("{wc}", nm), "expression is not a number");
    unit::check(!mim::parse_length_nm("2u5", nm), "digits after the scale");
    unit::check(!mim::parse_length_nm("-2u", nm), "negative size");

    // each rule alone, and its edge
    unit::check(rules_of("XC1 a b cap_cmim w=2u l=2u") == "", "legal square");
    unit::check(rules_of("XC1 a b cap_cmim w=0.8u l=0.8u") == "MIM.a MIM.f ", "0.8 um square");
    unit::check(rules_of("XC1 a b cap_cmim w=1.14u l=1.14u") == "MIM.f ", "1.14 um square is 1.2996 um2");
    unit::check(rules_of("XC1 a b cap_cmim w=1.13u l=5u") == "MIM.a ", "narrow in w");
    unit::check(rules_of("XC1 a b cap_cmim w=5u l=1.13u") == "MIM.a ", "narrow in l");
    unit::check(rules_of("XC1 a b cap_cmim w=75u l=75u") == "", "5625 um2 is allowed");
    unit::check(rules_of("XC1 a b cap_cmim w=75u l=75.01u") == "MIM.g ", "just over 5625 um2");
    unit::check(rules_of("XC1 a b cap_cmim w=89u l=89u") == "MIM.g ", "89 um square");

    // reading
    mim::Netlist joined = read("XCc a b\n+ cap_cmim w=89u\n+ l=89u ; 12 pF\n");
    unit::check(joined.devices.size() == 1 && joined.devices[0].line == 1 &&
                    joined.devices[0].length_nm == 89000,
                "continuation lines joined");
    unit::check(read("* XCc a b cap_cmim w=0.1u l=0.1u\n").devices.empty() &&
                    read("* XCc a b cap_cmim w=0.1u l=0.1u\n").errors.empty(),
                "comment line skipped");
    unit::check(read("R1 a b 1k ; not a cap_cmim\n").errors.empty(), "name in a trailing comment");
    unit::check(read("XC1 a b cap_cmim w=2u\n").errors.size() == 1, "missing l is unreadable");
    unit::check(read("XC1 a b cap_cmim w={wc} l=2u\n").errors.size() == 1, "expression is unreadable");
    unit::check(read("XC1 a b cap_cmim w=2u l=2u m=1.5\n").errors.size() == 1, "fractional multiplier");
    unit::check(read("XC1 a cap_cmim w=2u l=2u\n").errors.size() == 1, "one node only");
    unit::check(read("C1 a b cap_cmim w=2u l=2u\n").errors.size() == 1, "not an X instance");

    // the tool on a legal and an illegal netlist, and on nothing
    unit::check(run(tool + " tests/cases/mim_legal.sp") == 0, "legal netlist passes");
    unit::check(run(tool + " tests/cases/mim_illegal.sp") == 1, "illegal netlist fails");
    unit::check(run(tool + " tests/cases/mim_illegal.sp | grep -qx 'mim_violations = 4'") == 0,
                "four rules broken in the illegal netlist");
    unit::check(run(tool + " tests/cases/mim_legal.sp tests/cases/mim_illegal.sp") == 1,
                "one illegal file fails the set");
    unit::check(run(tool + " tests/cases/mim_unreadable.sp") == 1, "unreadable size fails");
    unit::check(run(tool + " tests/cases/no_such_file.sp") == 1, "missing file fails");
    unit::check(run(tool + " tests/cases/tx_symbols_seed127.txt") == 1, "no cap_cmim fails");

    return unit::summary("test_mim_check: ");
}
