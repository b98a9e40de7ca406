// ============================================================================
// mim_rules.cpp   cap_cmim sizes against the kit's MIM rules
// ============================================================================
#include "mim_rules.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace mim {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string strip_comment(const std::string& text)
{
    size_t cut = text.find_first_of(";$");
    return cut == std::string::npos ? text : text.substr(0, cut);
}

// "w = 2u" and "w=2u" read alike
std::vector<std::string> tokens(const std::string& text)
{
    std::string spaced;
    for (char c : text) {
        if (c == '=') spaced += " = ";
        else spaced += c;
    }
    std::istringstream stream(spaced);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) {
        if (word == "=" && !words.empty()) {
            std::string value;
            if (!(stream >> value)) value.clear();
            words.back() += "=" + value;
        } else {
            words.push_back(word);
        }
    }
    return words;
}

void read_instance(const std::string& text, const std::string& file, int line, Netlist& netlist)
{
    auto fail = [&](const std::string& reason) {
        netlist.errors.push_back({file, line, text, reason});
    };

    std::vector<std::string> words = tokens(lower(strip_comment(text)));
    if (words.empty() || words[0][0] != 'x') {
        fail("not a subcircuit instance");
        return;
    }

    // the model is the last word before the first parameter
    size_t first_parameter = words.size();
    for (size_t i = 1; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos) {
            first_parameter = i;
            break;
        }
    }
    if (first_parameter < 3 || words[first_parameter - 1] != "cap_cmim") {
        fail("cap_cmim is not the instance's model");
        return;
    }
    if (first_parameter != 4) {
        fail("cap_cmim takes two nodes");
        return;
    }

    Device device;
    device.file = file;
    device.line = line;
    device.name = tokens(strip_comment(text))[0];
    bool has_width = false;
    bool has_length = false;
    for (size_t i = first_parameter; i < words.size(); ++i) {
        size_t equals = words[i].find('=');
        if (equals == std::string::npos) {
            fail("word after the parameters: " + words[i]);
            return;
        }
        std::string key = words[i].substr(0, equals);
        std::string value = words[i].substr(equals + 1);
        if (key == "w" || key == "l") {
            long long nanometres = 0;
            if (!parse_length_nm(value, nanometres)) {
                fail("size is not a number: " + words[i]);
                return;
            }
            (key == "w" ? device.width_nm : device.length_nm) = nanometres;
            (key == "w" ? has_width : has_length) = true;
        } else if (key == "m") {
            char* end = nullptr;
            double count = std::strtod(value.c_str(), &end);
            if (value.empty() || *end != '\0' || count < 1 || count != std::floor(count)) {
                fail("multiplier is not a whole number: " + words[i]);
                return;
            }
        }
    }
    if (!has_width || !has_length) {
        fail("w and l must both be given");
        return;
    }
    netlist.devices.push_back(device);
}

}  // namespace

bool parse_length_nm(const std::string& text, long long& nanometres)
{
    std::string value = lower(text);
    const char* start = value.c_str();
    char* end = nullptr;
    double number = std::strtod(start, &end);
    if (end == start) return false;

    std::string suffix(end);
    double scale = 1.0;
    if (suffix.rfind("meg", 0) == 0) scale = 1e6, suffix.erase(0, 3);
    else if (suffix.rfind("mil", 0) == 0) scale = 25.4e-6, suffix.erase(0, 3);
    else if (!suffix.empty()) {
        switch (suffix[0]) {
        case 't': scale = 1e12; break;
        case 'g': scale = 1e9; break;
        case 'k': scale = 1e3; break;
        case 'm': scale = 1e-3; break;
        case 'u': scale = 1e-6; break;
        case 'n': scale = 1e-9; break;
        case 'p': scale = 1e-12; break;
        case 'f': scale = 1e-15; break;
        default: return false;
        }
        suffix.erase(0, 1);
    }
    // SPICE ignores letters after the scale (89um); anything else is garbage
    for (char c : suffix) {
        if (!std::isalpha(static_cast<unsigned char>(c))) return false;
    }

    double metres = number * scale;
    if (!std::isfinite(metres) || metres <= 0) return false;
    nanometres = std::llround(metres * 1e9);
    return nanometres > 0;
}

Netlist read_netlist(std::istream& input, const std::string& file)
{
    Netlist netlist;
    std::string statement;
    int statement_line = 0;
    int line_number = 0;

    auto finish = [&]() {
        if (!statement.empty() && lower(strip_comment(statement)).find("cap_cmim") != std::string::npos)
            read_instance(statement, file, statement_line, netlist);
        statement.clear();
    };

    std::string line;
    while (std::getline(input, line)) {
        ++line_number;
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        if (line[first] == '*') continue;
        if (line[first] == '+') {
            statement += " " + line.substr(first + 1);
            continue;
        }
        finish();
        statement = line;
        statement_line = line_number;
    }
    finish();
    return netlist;
}

std::vector<std::string> broken_rules(const Device& device)
{
    std::vector<std::string> rules;
    long long area = device.width_nm * device.length_nm;
    if (std::min(device.width_nm, device.length_nm) < min_width_nm) rules.push_back("MIM.a");
    if (area < min_area_nm2) rules.push_back("MIM.f");
    if (area > max_area_nm2) rules.push_back("MIM.g");
    return rules;
}

}  // namespace mim
