// ============================================================================
// test_prbs.cpp   PRBS7 Gray PAM4 pattern writer checks
// ============================================================================
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& name, const std::string& detail)
{
    std::cout << (condition ? "PASS " : "FAIL ") << name << ": " << detail << "\n";
    (condition ? passed : failed)++;
}

int run(const std::string& command)
{
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

// ----------------------------------------------------------------------------
// Reference
// ----------------------------------------------------------------------------
// b[n] = b[n-6] xor b[n-7]; the seed's bit 6 is b[-7] and bit 0 is b[-1].
std::vector<int> reference_bits(unsigned seed, size_t count)
{
    std::vector<int> history;
    for (int bit = 6; bit >= 0; --bit) history.push_back((seed >> bit) & 1);
    for (size_t n = 0; n < count; ++n) {
        size_t at = history.size();
        history.push_back(history[at - 6] ^ history[at - 7]);
    }
    return std::vector<int>(history.begin() + 7, history.end());
}

int gray(int msb, int lsb)
{
    if (msb == 0 && lsb == 0) return -3;
    if (msb == 0 && lsb == 1) return -1;
    if (msb == 1 && lsb == 1) return 1;
    return 3;
}

// ----------------------------------------------------------------------------
// Tool output
// ----------------------------------------------------------------------------
bool read_symbols(const std::string& path, std::vector<int>& symbols)
{
    std::ifstream input(path);
    if (!input) return false;
    symbols.clear();
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty()) continue;
        char* end   = nullptr;
        long  value = std::strtol(line.c_str(), &end, 10);
        if (*end != '\0' || (value != -3 && value != -1 && value != 1 && value != 3)) return false;
        symbols.push_back(static_cast<int>(value));
    }
    return !symbols.empty();
}

bool read_pwl(const std::string& path, std::vector<std::pair<double, double>>& points)
{
    std::ifstream input(path);
    if (!input) return false;
    points.clear();
    std::string line;
    bool inside = false, closed = false;
    while (std::getline(input, line)) {
        if (line.find("pwl(") != std::string::npos) { inside = true; continue; }
        if (!inside) continue;
        if (line.rfind("+ )", 0) == 0) { closed = true; break; }
        if (line.rfind("+ ", 0) != 0) return false;
        std::istringstream fields(line.substr(2));
        double time = 0, value = 0;
        while (fields >> time >> value) points.emplace_back(time, value);
        if (!fields.eof()) return false;
    }
    for (size_t i = 1; i < points.size(); ++i)
        if (points[i].first <= points[i - 1].first) return false;
    return closed && !points.empty();
}

double pwl_at(const std::vector<std::pair<double, double>>& points, double time)
{
    if (time <= points.front().first) return points.front().second;
    for (size_t i = 1; i < points.size(); ++i)
        if (points[i].first >= time) {
            double fraction = (time - points[i - 1].first) / (points[i].first - points[i - 1].first);
            return points[i - 1].second + fraction * (points[i].second - points[i - 1].second);
        }
    return points.back().second;
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------
void check_sequence(const std::string& tool, const std::string& folder, unsigned seed)
{
    std::string tag = "seed " + std::to_string(seed);
    std::string pwl = folder + "/pattern.sp", list = folder + "/symbols.txt";
    std::remove(pwl.c_str());
    std::remove(list.c_str());
    int code = run("'" + tool + "' --seed " + std::to_string(seed) + " --symbols 300 --pwl '" + pwl
                   + "' --symbol-list '" + list + "'");
    std::vector<int> symbols;
    bool read = code == 0 && read_symbols(list, symbols) && symbols.size() == 300;
    check(read, "symbol_list " + tag, "exit " + std::to_string(code) + ", "
                                      + std::to_string(symbols.size()) + " symbols");
    if (!read) return;

    std::vector<int> bits = reference_bits(seed, 600);
    int mismatches = 0;
    for (size_t k = 0; k < symbols.size(); ++k)
        if (symbols[k] != gray(bits[2 * k], bits[2 * k + 1])) ++mismatches;
    check(mismatches == 0, "gray_mapping " + tag, std::to_string(mismatches) + " mismatches");

    // period of the symbols is 127, and no shorter one divides it
    bool repeats = true;
    for (size_t k = 0; k + 127 < symbols.size(); ++k) repeats &= symbols[k] == symbols[k + 127];
    int shortest = 0;
    for (int period = 1; period <= 127 && shortest == 0; ++period) {
        bool same = true;
        for (size_t k = 0; k + period < symbols.size() && same; ++k)
            same = symbols[k] == symbols[k + period];
        if (same) shortest = period;
    }
    check(repeats && shortest == 127, "period " + tag,
          "shortest symbol period " + std::to_string(shortest));

    int ones = 0;
    for (int k = 0; k < 127; ++k) ones += bits[k];
    check(ones == 64, "ones " + tag, std::to_string(ones) + " ones in 127 bits");

    // waveform levels at symbol centres, and mid-edge on a transition
    std::vector<std::pair<double, double>> points;
    bool parsed = read_pwl(pwl, points);
    check(parsed, "pwl_parse " + tag, std::to_string(points.size()) + " points");
    if (!parsed) return;
    int wrong = 0, edge_wrong = 0;
    const double unit = 62.5e-12, edge = 15e-12;
    for (size_t k = 0; k < symbols.size(); ++k) {
        double level = pwl_at(points, k * unit + edge + (unit - edge) / 2);
        if (std::fabs(level - symbols[k]) > 1e-9) ++wrong;
        if (k > 0 && symbols[k] != symbols[k - 1]) {
            double middle = pwl_at(points, k * unit + edge / 2);
            if (std::fabs(middle - 0.5 * (symbols[k] + symbols[k - 1])) > 1e-6) ++edge_wrong;
        }
    }
    check(wrong == 0 && edge_wrong == 0, "pwl_levels " + tag,
          std::to_string(wrong) + " wrong levels, " + std::to_string(edge_wrong) + " wrong edges");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string tool = "build/prbs_pwl", cases = "tests/cases";
    for (int i = 1; i < argc; i += 2) {
        std::string key = argv[i];
        if (i + 1 < argc && key == "--tool")       tool = argv[i + 1];
        else if (i + 1 < argc && key == "--cases") cases = argv[i + 1];
        else {
            std::cerr << "usage: test_prbs [--tool BIN] [--cases DIR]\n";
            std::cout << "0 passed, 1 failed\n";
            return 1;
        }
    }

    char folder_template[] = "/tmp/test_prbs.XXXXXX";
    if (!mkdtemp(folder_template)) {
        std::cout << "0 passed, 1 failed\n";
        return 1;
    }
    std::string folder = folder_template;

    // reference itself, known answer for the all-ones seed
    std::vector<int> bits = reference_bits(0x7f, 14);
    std::string text;
    for (int bit : bits) text += static_cast<char>('0' + bit);
    check(text == "00000010000011", "reference_known", "first bits " + text);

    check_sequence(tool, folder, 0x7f);
    check_sequence(tool, folder, 0x2b);
    check_sequence(tool, folder, 0x01);

    // known first symbols for the all-ones seed: 00 00 00 10 00 00 11
    {
        std::string list = folder + "/known.txt";
        run("'" + tool + "' --seed 127 --symbols 7 --pwl '" + folder + "/known.sp' --symbol-list '"
            + list + "'");
        std::vector<int> symbols;
        bool read = read_symbols(list, symbols);
        std::vector<int> expected = {-3, -3, -3, 3, -3, -3, 1};
        check(read && symbols == expected, "known_symbols", "seed 127 starts -3 -3 -3 3 -3 -3 1");
    }

    // unit interval option
    {
        std::string pwl = folder + "/fast.sp", list = folder + "/fast.txt";
        int code = run("'" + tool + "' --seed 5 --symbols 40 --ui 50p --edge 12p --delay 100p --pwl '"
                       + pwl + "' --symbol-list '" + list + "'");
        std::vector<int> symbols;
        std::vector<std::pair<double, double>> points;
        bool read = code == 0 && read_symbols(list, symbols) && read_pwl(pwl, points);
        int wrong = 0;
        for (size_t k = 1; read && k < symbols.size(); ++k)
            if (std::fabs(pwl_at(points, 100e-12 + k * 50e-12 + 31e-12) - symbols[k]) > 1e-9) ++wrong;
        check(read && wrong == 0, "unit_interval_50p", std::to_string(wrong) + " wrong levels");
    }

    // committed pattern for the benches is the tool's output
    {
        std::string pwl = folder + "/tx_pattern_seed127.sp", list = folder + "/tx_symbols_seed127.txt";
        int code = run("'" + tool + "' --seed 127 --symbols 640 --ui 62.5p --edge 15p --delay 0 --pwl '"
                       + pwl + "' --symbol-list '" + list + "'");
        bool same = code == 0;
        for (const char* name : {"/tx_pattern_seed127.sp", "/tx_symbols_seed127.txt"}) {
            std::ifstream committed(cases + name), fresh(folder + name);
            std::stringstream a, b;
            a << committed.rdbuf();
            b << fresh.rdbuf();
            same = same && committed && !a.str().empty() && a.str() == b.str();
        }
        check(same, "committed_case", cases + "/tx_pattern_seed127.sp and its symbol list");
    }

    // bad inputs
    const char* bad[] = {"--seed 0", "--seed 128", "--seed seven", "--symbols -4", "--symbols 1e3x",
                         "--ui 62.5q", "--edge 70p", "--bogus 1", "--seed"};
    for (const char* option : bad) {
        std::string pwl = folder + "/bad.sp";
        std::remove(pwl.c_str());
        int code = run("'" + tool + "' " + option + " --pwl '" + pwl + "' --symbol-list '" + folder
                       + "/bad.txt' > /dev/null 2>&1");
        std::ifstream written(pwl);
        check(code != 0 && !written, std::string("rejects ") + option, "exit " + std::to_string(code));
    }
    {
        int code = run("'" + tool + "' --pwl /nonexistent/folder/p.sp --symbol-list '" + folder
                       + "/x.txt' > /dev/null 2>&1");
        check(code != 0, "unwritable_output", "exit " + std::to_string(code));
    }

    if (failed == 0) std::system(("rm -rf '" + folder + "'").c_str());
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
