// ============================================================================
// prbs_pwl.cpp   PRBS7 Gray PAM4 PWL pattern writer
// ============================================================================
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------
struct Options {
    unsigned    seed        = 0x7f;
    long        symbols     = 560;
    double      unit        = 62.5e-12;   // unit interval
    double      edge        = 15e-12;     // 0 to 100 % ramp
    double      delay       = 0.0;        // start of the first symbol
    std::string name        = "tx_pattern";
    std::string pwl_path    = "tx_pattern.sp";
    std::string symbol_path = "tx_symbols.txt";
};

bool parse_number(const std::string& text, double& value)
{
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    if (errno != 0 || end == text.c_str()) return false;
    std::string suffix(end);
    if (suffix == "p")       value *= 1e-12;
    else if (suffix == "n")  value *= 1e-9;
    else if (suffix == "ps") value *= 1e-12;
    else if (!suffix.empty()) return false;
    return std::isfinite(value);
}

bool parse_integer(const std::string& text, long& value)
{
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtol(text.c_str(), &end, 0);
    return errno == 0 && *end == '\0';
}

void usage()
{
    std::cerr << "usage: prbs_pwl [--seed N] [--symbols N] [--ui T] [--edge T] [--delay T]\n"
                 "                [--name SUBCKT] [--pwl FILE] [--symbol-list FILE]\n"
                 "  times in seconds or with a p/n suffix (62.5p)\n";
}

bool parse_options(int argc, char** argv, Options& options)
{
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "-h" || key == "--help") { usage(); std::exit(0); }
        if (i + 1 >= argc) {
            std::cerr << "prbs_pwl: " << key << " needs a value\n";
            return false;
        }
        std::string text = argv[++i];
        long   integer = 0;
        double number  = 0.0;
        if (key == "--seed") {
            if (!parse_integer(text, integer) || integer < 1 || integer > 127) {
                std::cerr << "prbs_pwl: seed must be 1 to 127, got '" << text << "'\n";
                return false;
            }
            options.seed = static_cast<unsigned>(integer);
        } else if (key == "--symbols") {
            if (!parse_integer(text, integer) || integer < 1 || integer > 10000000) {
                std::cerr << "prbs_pwl: bad symbol count '" << text << "'\n";
                return false;
            }
            options.symbols = integer;
        } else if (key == "--ui" || key == "--edge" || key == "--delay") {
            if (!parse_number(text, number) || number < 0.0) {
                std::cerr << "prbs_pwl: bad time '" << text << "' for " << key << "\n";
                return false;
            }
            if (key == "--ui")        options.unit  = number;
            else if (key == "--edge") options.edge  = number;
            else                      options.delay = number;
        } else if (key == "--name") {
            options.name = text;
        } else if (key == "--pwl") {
            options.pwl_path = text;
        } else if (key == "--symbol-list") {
            options.symbol_path = text;
        } else {
            std::cerr << "prbs_pwl: unknown option " << key << "\n";
            usage();
            return false;
        }
    }
    if (options.unit <= 0.0 || options.edge <= 0.0 || options.edge >= options.unit) {
        std::cerr << "prbs_pwl: the edge must be shorter than the unit interval\n";
        return false;
    }
    return true;
}

// ----------------------------------------------------------------------------
// PRBS7 and Gray mapping
// ----------------------------------------------------------------------------
// The stream obeys b[n] = b[n-6] xor b[n-7] with the seed as the seven bits
// before the first one, the same relation as the receiver's checker.
class Prbs7 {
public:
    explicit Prbs7(unsigned seed) : state_(seed & 0x7f) {}

    int next()
    {
        int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
        state_  = ((state_ << 1) | static_cast<unsigned>(bit)) & 0x7f;
        return bit;
    }

private:
    unsigned state_;
};

int gray_level(int msb, int lsb)
{
    static const int level[4] = {-3, -1, 3, 1};   // 00 01 10 11
    return level[(msb << 1) | lsb];
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    if (!parse_options(argc, argv, options)) return 2;

    // symbols
    Prbs7 prbs(options.seed);
    std::vector<int> levels(static_cast<size_t>(options.symbols));
    for (int& level : levels) {
        int msb = prbs.next();
        int lsb = prbs.next();
        level   = gray_level(msb, lsb);
    }

    // symbol list
    std::ofstream list(options.symbol_path);
    if (!list) {
        std::cerr << "prbs_pwl: cannot write " << options.symbol_path << "\n";
        return 1;
    }
    for (int level : levels) list << level << "\n";
    list.close();
    if (!list) {
        std::cerr << "prbs_pwl: write failed on " << options.symbol_path << "\n";
        return 1;
    }

    // PWL fragment
    std::ofstream pwl(options.pwl_path);
    if (!pwl) {
        std::cerr << "prbs_pwl: cannot write " << options.pwl_path << "\n";
        return 1;
    }
    std::string banner(76, '=');
    std::string file_name = options.pwl_path.substr(options.pwl_path.find_last_of('/') + 1);
    pwl << "* " << banner << "\n"
        << "* " << file_name << "   PRBS7 Gray PAM4 pattern, seed " << options.seed << "\n"
        << "* " << banner << "\n"
        << "* Written by prbs_pwl. Levels are symbols (-3, -1, +1, +3 V) that\n"
        << "* tx_driver scales. The edge into symbol k starts at delay + k * ui.\n"
        << "* symbols " << options.symbols << "   ui " << options.unit * 1e12
        << " ps   edge " << options.edge * 1e12 << " ps   delay " << options.delay * 1e12 << " ps\n"
        << ".subckt " << options.name << " level vss\n"
        << "vlevel level vss pwl(\n";

    char line[96];
    std::snprintf(line, sizeof line, "+ %.6e %d\n", 0.0, levels[0]);
    pwl << line;
    for (size_t k = 1; k < levels.size(); ++k) {
        if (levels[k] == levels[k - 1]) continue;
        double start = options.delay + static_cast<double>(k) * options.unit;
        std::snprintf(line, sizeof line, "+ %.6e %d %.6e %d\n",
                      start, levels[k - 1], start + options.edge, levels[k]);
        pwl << line;
    }
    pwl << "+ )\n"
        << ".ends " << options.name << "\n";
    pwl.close();
    if (!pwl) {
        std::cerr << "prbs_pwl: write failed on " << options.pwl_path << "\n";
        return 1;
    }
    return 0;
}
