// ============================================================================
// lane_deck.cpp   deck pieces shared by the lane tools
// ============================================================================
#include "lane_deck.hpp"

#include "lane_measure.hpp"

#include <algorithm>
#include <cstdlib>
#include <sstream>
#include <vector>

namespace lane {

const char* const done_marker = "lane_deck_done";
const double deserialiser_ramp_start = 100e-12;
const double deserialiser_ramp_end   = 600e-12;

int term_gray(int count)
{
    if (count < 0 || count > 15) throw MeasureError("termination count out of range");
    return count ^ (count >> 1);
}

std::string term_sources(int count)
{
    std::ostringstream text;
    int gray = term_gray(count);
    for (int b = 0; b < 4; ++b)
        text << "vr" << b << "  r" << b << "  0  dc " << (((gray >> b) & 1) ? "{vdd}" : "0") << "\n";
    return text.str();
}

std::vector<bool> code_bits(int code)
{
    if (code < -256 || code > 255) throw MeasureError("DAC code out of range");
    int magnitude = code >= 0 ? code : -code - 1;
    std::vector<bool> bits;
    for (int b = 0; b < 8; ++b) bits.push_back((magnitude >> b) & 1);
    bits.push_back(code < 0);
    return bits;
}

std::string code_sources(const std::string& prefix, int code)
{
    std::ostringstream text;
    auto bits = code_bits(code);
    for (int b = 0; b < 9; ++b)
        text << "v" << prefix << b << "  " << prefix << b << "  0  dc " << (bits[b] ? "{vdd}" : "0") << "\n";
    return text.str();
}

std::string code_nets(const std::string& prefix)
{
    std::string nets;
    for (int b = 0; b < 9; ++b) nets += prefix + std::to_string(b) + " ";
    return nets;
}

std::string control_head()
{
    return ".control\n"
           "set num_threads=1\n"
           "set wr_singlescale\n"
           "set wr_vecnames\n"
           "option numdgt=9\n";
}

std::string control_tail()
{
    return std::string("echo ") + done_marker + "\n.endc\n.end\n";
}

std::string parts_includes(const Setup& setup, bool channel)
{
    std::ostringstream text;
    text << ".include " << setup.root << "/benches/parts/tx_driver.sp\n"
         << ".include " << setup.root << "/benches/parts/clk_source.sp\n"
         << ".include " << setup.root << "/benches/parts/bench_bias.sp\n";
    if (channel) text << ".include " << setup.root << "/benches/parts/channel.sp\n";
    return text.str();
}

std::string supplies()
{
    return "* Emitter nodes above switched-off pairs float at the operating point.\n"
           "* A 10 Gohm shunt on every node holds them.\n"
           ".option rshunt=1e10\n"
           "vvcc    vcc    0  dc {vcc}\n"
           "vvdd    vdd    0  dc {vdd}\n"
           "vbench  vbench 0  dc {vdd}\n"
           "xbench  iref   rcal  vbench  0  bench_bias\n"
           "ven     en     0  dc {vdd}\n"
           "vcal    cal    0  dc 0\n";
}

std::string deserialiser_supplies(bool without_breakpoints)
{
    const std::string start = format_number(deserialiser_ramp_start);
    const std::string end   = format_number(deserialiser_ramp_end);
    auto ramp = [&](const std::string& net, const std::string& level) {
        if (!without_breakpoints)
            return "v" + net + "   " + net + "   0  pwl(0 0 " + start + " 0 " + end + " {" + level + "})\n";
        return "v" + net + "   " + net + "   " + net + "_ramp  dc 0\n"
             + "b" + net + "   " + net + "_ramp  0  v = pwl(time, 0, 0, " + start + ", 0, " + end + ", {"
             + level + "}, 1, {" + level + "})\n";
    };
    return "* The deserialiser rests unpowered at the operating point, where it is a\n"
           "* diode network with no latch to decide, and its supplies ramp up after.\n"
           + ramp("vccd", "vcc") + ramp("vddd", "vdd");
}

std::vector<std::string> output_lines()
{
    std::vector<std::string> lines;
    for (int i = 0; i < 64; ++i) lines.push_back("msb" + std::to_string(i));
    for (int i = 0; i < 64; ++i) lines.push_back("lsb" + std::to_string(i));
    for (int i = 0; i < 8; ++i) lines.push_back("mon" + std::to_string(i));
    return lines;
}

std::string lane_instance()
{
    const auto lines = output_lines();
    std::ostringstream text;
    text << "xlane  padp padn cinp cinn iref en cal pk0 pk1 r0 r1 r2 r3\n+ "
         << code_nets("du") << code_nets("dm") << "\n+ " << code_nets("dl") << code_nets("dx")
         << "\n+ cm_ok wordclk vcc vdd vccd vddd 0\n";
    for (std::size_t i = 0; i < lines.size(); i += 16) {
        text << "+";
        for (std::size_t j = i; j < std::min(lines.size(), i + 16); ++j) text << " " << lines[j];
        text << "\n";
    }
    text << "+ rx_lane\n";
    return text.str();
}

std::string breakless_pattern(const std::string& pwl_text)
{
    std::istringstream in(pwl_text);
    std::ostringstream out;
    std::string line;
    std::vector<std::string> numbers;
    bool inside = false, found = false, closed = false;

    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (!inside && first == "vlevel") {
            if (found) throw MeasureError("pattern: more than one vlevel source");
            if (line.find("pwl(") == std::string::npos) throw MeasureError("pattern: vlevel is not a PWL source");
            inside = found = true;
            std::istringstream rest(line.substr(line.find("pwl(") + 4));
            std::string word;
            while (rest >> word) numbers.push_back(word);
            continue;
        }
        if (inside) {
            if (first != "+") throw MeasureError("pattern: PWL source ends without ')'");
            std::string word;
            while (words >> word) {
                if (word == ")") {
                    inside = false;
                    closed = true;
                    break;
                }
                numbers.push_back(word);
            }
            if (!inside) {
                if (numbers.size() < 4 || numbers.size() % 2 != 0)
                    throw MeasureError("pattern: the PWL source has no whole pairs");
                out << "blevel level vss v = pwl(time,\n";
                for (std::size_t i = 0; i < numbers.size(); i += 2)
                    out << "+ " << numbers[i] << ", " << numbers[i + 1] << ",\n";
                // pwl() goes on along its last segment, so the level is held
                out << "+ 1, " << numbers.back() << ")\n";
            }
            continue;
        }
        out << line << "\n";
    }
    if (!found || !closed) throw MeasureError("pattern: no complete vlevel PWL source");
    for (const auto& number : numbers) {
        char* end = nullptr;
        std::strtod(number.c_str(), &end);
        if (end == number.c_str() || *end != '\0') throw MeasureError("pattern: '" + number + "' is no number");
    }
    return out.str();
}

std::string lane_stimulus(const Setup& setup, const CellChoice& cells, const LaneControls& controls)
{
    const auto lines = output_lines();
    std::ostringstream deck;
    deck << "xtx   txp txn 0  tx_driver\n"
         << "xch   txp txn padp padn  channel\n"
         << "xck   cinp cinn 0  clk_sine phase=" << format_number(controls.phase) << "\n";
    deck << term_sources(controls.rcode)
         << "vpk0  pk0  0  dc " << ((controls.pk & 1) ? "{vdd}" : "0") << "\n"
         << "vpk1  pk1  0  dc " << ((controls.pk & 2) ? "{vdd}" : "0") << "\n"
         << code_sources("du", controls.code_u) << code_sources("dm", controls.code_m)
         << code_sources("dl", controls.code_l) << code_sources("dx", controls.code_x);

    deck << lane_instance();

    // next-stage loads of the word lines
    for (const auto& line : lines) deck << "cl" << line << "  " << line << "  0  8f\n";
    deck << "clwordclk  wordclk  0  8f\n";

    return deck.str();
}

}  // namespace lane
