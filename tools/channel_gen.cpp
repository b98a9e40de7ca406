// ============================================================================
// channel_gen.cpp   coupled RLGC channel netlist generator
// ============================================================================
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------
struct Parameters {
    int         sections         = 16;
    double      impedance        = 50.0;       // odd-mode, per side
    double      ladder_delay     = 100e-12;    // lossy ladder, odd mode
    double      line_delay       = 180e-12;    // lossless T line behind the ladder
    double      dc_loss          = 1.0;        // dB of SDD21 at DC
    double      target_loss      = 8.0;        // dB of SDD21 at target_frequency
    double      target_frequency = 8e9;
    double      skin_share       = 0.65;       // part of the AC loss from skin effect
    double      coupling_l       = 0.10;       // mutual inductance coefficient
    double      coupling_c       = 0.10;       // coupling over ground capacitance
    double      package_l        = 0.45e-9;    // package trace, per side
    double      package_c        = 0.18e-12;   // package trace, per side, split in two
    double      package_k        = 0.15;
    std::string output           = "channel.sp";
    std::string table;                         // optional SDD21 table
};

// skin and dielectric branch corners
const std::vector<double> skin_corners       = {0.3e9, 1.5e9, 7.5e9, 37.5e9};
const std::vector<double> dielectric_corners = {1e9, 5e9, 25e9, 125e9};

// ----------------------------------------------------------------------------
// Element values of one side, totals over the ladder
// ----------------------------------------------------------------------------
struct Ladder {
    double              resistance  = 0;   // DC, per side
    double              inductance  = 0;   // outer, per side
    double              capacitance = 0;   // to ground, per side
    double              coupling    = 0;   // between sides
    std::vector<double> skin_r, skin_l;    // parallel R-L branches in series
    std::vector<double> diel_r, diel_c;    // series R-C branches to ground
};

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------
bool parse_value(const std::string& text, double& value)
{
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    if (errno != 0 || end == text.c_str()) return false;
    std::string suffix(end);
    double scale = 1.0;
    if (suffix == "f")        scale = 1e-15;
    else if (suffix == "p")   scale = 1e-12;
    else if (suffix == "n")   scale = 1e-9;
    else if (suffix == "u")   scale = 1e-6;
    else if (suffix == "m")   scale = 1e-3;
    else if (suffix == "k")   scale = 1e3;
    else if (suffix == "meg") scale = 1e6;
    else if (suffix == "G" || suffix == "g") scale = 1e9;
    else if (!suffix.empty()) return false;
    value *= scale;
    return std::isfinite(value);
}

void usage()
{
    std::cerr <<
        "usage: channel_gen [options]\n"
        "  --sections N        ladder sections (4 to 64)\n"
        "  --impedance Z       odd-mode impedance per side, ohm\n"
        "  --ladder-delay T    delay of the lossy ladder\n"
        "  --line-delay T      delay of the lossless line behind it\n"
        "  --dc-loss DB        SDD21 loss at DC\n"
        "  --loss DB           SDD21 loss at the target frequency\n"
        "  --frequency F       target frequency\n"
        "  --skin-share X      part of the AC loss from skin effect (0 to 1)\n"
        "  --coupling-l K      mutual inductance coefficient\n"
        "  --coupling-c X      coupling capacitance over ground capacitance\n"
        "  --package-l L       package inductance per side\n"
        "  --package-c C       package capacitance per side\n"
        "  --package-k K       package mutual inductance coefficient\n"
        "  --output FILE       netlist to write\n"
        "  --table FILE        SDD21 table to write (f, dB, phase)\n";
}

bool parse_options(int argc, char** argv, Parameters& p)
{
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "-h" || key == "--help") { usage(); std::exit(0); }
        if (i + 1 >= argc) {
            std::cerr << "channel_gen: " << key << " needs a value\n";
            return false;
        }
        std::string text = argv[++i];
        if (key == "--output") { p.output = text; continue; }
        if (key == "--table")  { p.table  = text; continue; }

        double value = 0.0;
        if (!parse_value(text, value)) {
            std::cerr << "channel_gen: bad value '" << text << "' for " << key << "\n";
            return false;
        }
        if (key == "--sections") {
            if (value != std::floor(value) || value < 4 || value > 64) {
                std::cerr << "channel_gen: sections must be a whole number from 4 to 64\n";
                return false;
            }
            p.sections = static_cast<int>(value);
        }
        else if (key == "--impedance")    p.impedance = value;
        else if (key == "--ladder-delay") p.ladder_delay = value;
        else if (key == "--line-delay")   p.line_delay = value;
        else if (key == "--dc-loss")      p.dc_loss = value;
        else if (key == "--loss")         p.target_loss = value;
        else if (key == "--frequency")    p.target_frequency = value;
        else if (key == "--skin-share")   p.skin_share = value;
        else if (key == "--coupling-l")   p.coupling_l = value;
        else if (key == "--coupling-c")   p.coupling_c = value;
        else if (key == "--package-l")    p.package_l = value;
        else if (key == "--package-c")    p.package_c = value;
        else if (key == "--package-k")    p.package_k = value;
        else {
            std::cerr << "channel_gen: unknown option " << key << "\n";
            usage();
            return false;
        }
    }

    bool valid = p.impedance > 0 && p.ladder_delay > 0 && p.line_delay >= 0
              && p.dc_loss > 0 && p.target_loss > p.dc_loss && p.target_frequency > 0
              && p.skin_share >= 0 && p.skin_share <= 1
              && p.coupling_l >= 0 && p.coupling_l < 0.5 && p.coupling_c >= 0
              && p.package_l >= 0 && p.package_c >= 0
              && p.package_k >= 0 && p.package_k < 0.5;
    if (!valid) std::cerr << "channel_gen: parameter out of range\n";
    return valid;
}

// ----------------------------------------------------------------------------
// Branch strengths
// ----------------------------------------------------------------------------
// A branch's real part rises from zero to its strength around its corner.
// Strengths growing as corner^exponent over corners a factor of 5 apart follow
// f^exponent within 10 % from 2 to 40 GHz, and every branch is monotonic, so
// the sum is too.
std::vector<double> branch_strengths(const std::vector<double>& corners, double exponent)
{
    std::vector<double> strength;
    for (double corner : corners) strength.push_back(std::pow(corner / 1e9, exponent));
    return strength;
}

// ----------------------------------------------------------------------------
// Odd-mode ABCD model of the netlist
// ----------------------------------------------------------------------------
struct Abcd {
    Complex a{1}, b{0}, c{0}, d{1};
};

Abcd operator*(const Abcd& x, const Abcd& y)
{
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d,
            x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

Abcd series(Complex z) { return {1.0, z, 0.0, 1.0}; }
Abcd shunt(Complex y)  { return {1.0, 0.0, y, 1.0}; }

Complex section_impedance(const Ladder& ladder, const Parameters& p, double omega)
{
    double  n = p.sections;
    Complex z(ladder.resistance / n, omega * ladder.inductance * (1 - p.coupling_l) / n);
    for (size_t k = 0; k < ladder.skin_r.size(); ++k) {
        Complex r = ladder.skin_r[k] / n;
        Complex l(0, omega * ladder.skin_l[k] / n);
        z += r * l / (r + l);
    }
    return z;
}

Complex section_admittance(const Ladder& ladder, const Parameters& p, double omega)
{
    double  n = p.sections;
    Complex y(0, omega * (ladder.capacitance + 2 * ladder.coupling) / n);
    for (size_t k = 0; k < ladder.diel_r.size(); ++k) {
        Complex z(ladder.diel_r[k] * n, -n / (omega * ladder.diel_c[k]));
        y += 1.0 / z;
    }
    return y;
}

Complex sdd21(const Ladder& ladder, const Parameters& p, double frequency)
{
    double omega = 2 * pi * std::max(frequency, 1.0);
    Complex zs = section_impedance(ladder, p, omega);
    Complex yp = section_admittance(ladder, p, omega);

    Abcd total = shunt(yp * 0.5);
    for (int s = 0; s < p.sections; ++s) {
        total = total * series(zs);
        total = total * shunt(s + 1 < p.sections ? yp : yp * 0.5);
    }

    double  beta_l = omega * p.line_delay;
    Abcd    line{std::cos(beta_l), Complex(0, p.impedance * std::sin(beta_l)),
                 Complex(0, std::sin(beta_l) / p.impedance), std::cos(beta_l)};
    total = total * line;

    Complex cp(0, omega * p.package_c / 2);
    total = total * shunt(cp);
    total = total * series(Complex(0, omega * p.package_l * (1 - p.package_k)));
    total = total * shunt(cp);

    double z0 = p.impedance;
    return 2.0 / (total.a + total.b / z0 + total.c * z0 + total.d);
}

double loss_db(const Ladder& ladder, const Parameters& p, double frequency)
{
    return -20 * std::log10(std::abs(sdd21(ladder, p, frequency)));
}

// ----------------------------------------------------------------------------
// Fit
// ----------------------------------------------------------------------------
// The skin and dielectric strengths scale together until the target loss is
// met, and the ground capacitance follows so that the odd-mode impedance at
// the target frequency stays at its value despite the dielectric branches.
bool build_ladder(const Parameters& p, Ladder& ladder, std::string& error)
{
    std::vector<double> skin_shape = branch_strengths(skin_corners, 0.5);
    std::vector<double> diel_shape = branch_strengths(dielectric_corners, 1.0);

    double z0 = p.impedance;
    ladder.resistance = 2 * z0 * (std::pow(10.0, p.dc_loss / 20) - 1);
    double odd_l = z0 * p.ladder_delay;
    double odd_c = p.ladder_delay / z0;
    ladder.inductance = odd_l / (1 - p.coupling_l);

    // AC loss in nepers at the target frequency split between R and G
    double f0       = p.target_frequency;
    double ac_loss  = (p.target_loss - p.dc_loss) / 8.686;
    double skin_at  = 0, diel_at = 0;
    for (size_t k = 0; k < skin_corners.size(); ++k) {
        double x = f0 / skin_corners[k];
        skin_at += skin_shape[k] * x * x / (1 + x * x);
    }
    for (size_t k = 0; k < dielectric_corners.size(); ++k) {
        double x = f0 / dielectric_corners[k];
        diel_at += diel_shape[k] * x * x / (1 + x * x);
    }

    double scale = 1.0, capacitance_scale = 1.0;
    auto assign = [&]() {
        double skin_ohm    = scale * p.skin_share * ac_loss * 2 * z0 / skin_at;
        double diel_siemen = scale * (1 - p.skin_share) * ac_loss * 2 / z0 / diel_at;
        ladder.skin_r.clear(); ladder.skin_l.clear();
        ladder.diel_r.clear(); ladder.diel_c.clear();
        for (size_t k = 0; k < skin_corners.size(); ++k) {
            double r = skin_ohm * skin_shape[k];
            ladder.skin_r.push_back(r);
            ladder.skin_l.push_back(r / (2 * pi * skin_corners[k]));
        }
        for (size_t k = 0; k < dielectric_corners.size(); ++k) {
            double g = diel_siemen * diel_shape[k];
            ladder.diel_r.push_back(1 / g);
            ladder.diel_c.push_back(g / (2 * pi * dielectric_corners[k]));
        }
        double odd = odd_c * capacitance_scale;
        ladder.capacitance = odd / (1 + 2 * p.coupling_c);
        ladder.coupling    = ladder.capacitance * p.coupling_c;
    };

    for (int iteration = 0; iteration < 40; ++iteration) {
        assign();
        double omega = 2 * pi * f0;
        Complex zs = section_impedance(ladder, p, omega);
        Complex yp = section_admittance(ladder, p, omega);
        double  zline = std::abs(std::sqrt(zs / yp));
        capacitance_scale *= std::pow(zline / z0, 2.0 * 0.8);

        assign();
        double loss = loss_db(ladder, p, f0);
        double step = (p.target_loss - p.dc_loss) / (loss - p.dc_loss);
        scale *= 1 + 0.9 * (step - 1);
        if (std::fabs(loss - p.target_loss) < 1e-4 && std::fabs(zline / z0 - 1) < 1e-4) break;
    }
    assign();
    if (!(ladder.capacitance > 0) || std::fabs(loss_db(ladder, p, f0) - p.target_loss) > 0.01) {
        error = "fit did not converge";
        return false;
    }
    return true;
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------
std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string pad(const std::string& text, size_t width)
{
    return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

void element(std::ostream& out, const std::string& name, const std::string& a,
             const std::string& b, const std::string& value)
{
    out << pad(name, 14) << pad(a, 10) << pad(b, 10) << value << "\n";
}

void write_netlist(std::ostream& out, const Parameters& p, const Ladder& ladder,
                   const std::string& command)
{
    std::string rule(76, '=');
    std::string dash(76, '-');
    std::string file_name = p.output.substr(p.output.find_last_of('/') + 1);
    double n = p.sections;

    char figures[160];
    std::snprintf(figures, sizeof figures,
                  "* SDD21 %.2f dB at DC, %.2f dB at %g GHz and %.2f dB at 16 GHz in the\n",
                  -loss_db(ladder, p, 0), -loss_db(ladder, p, p.target_frequency),
                  p.target_frequency / 1e9, -loss_db(ladder, p, 16e9));
    out << "* " << rule << "\n"
        << "* " << file_name << "   generated coupled RLGC channel, do not edit\n"
        << "* " << rule << "\n"
        << "* Generated by tools/channel_gen.cpp with\n"
        << "*   " << command << "\n"
        << figures
        << "* generator's own odd-mode model of this netlist. The ladder holds the\n"
        << "* loss with little delay, and the lossless lines behind it the rest.\n"
        << "\n"
        << ".subckt channel inp inn outp outn\n";

    const char* side_names[2] = {"p", "n"};
    for (int side = 0; side < 2; ++side) {
        std::string s = side_names[side];
        out << "\n* " << dash << "\n* ladder, side " << s << "\n* " << dash << "\n";
        for (int k = 0; k < p.sections; ++k) {
            std::string index = std::to_string(k);
            std::string from  = k == 0 ? "in" + s : "node" + s + index;
            std::string to    = "node" + s + std::to_string(k + 1);
            if (k + 1 == p.sections) to = "ladder" + s;
            std::string mid   = "series" + s + index;
            std::string outer = "outer" + s + index;

            out << "* section " << k << "\n";
            element(out, "r" + s + index, from, mid, number(ladder.resistance / n));
            element(out, "l" + s + index, mid, outer, number(ladder.inductance / n));
            std::string at = outer;
            for (size_t b = 0; b < ladder.skin_r.size(); ++b) {
                std::string next = b + 1 == ladder.skin_r.size()
                                 ? to : "skin" + s + index + "_" + std::to_string(b + 1);
                std::string tag = s + index + "_" + std::to_string(b);
                element(out, "rskin" + tag, at, next, number(ladder.skin_r[b] / n));
                element(out, "lskin" + tag, at, next, number(ladder.skin_l[b] / n));
                at = next;
            }
            double share = k + 1 == p.sections ? 0.5 : 1.0;
            if (k == 0) {
                element(out, "cin" + s, from, "0", number(0.5 * ladder.capacitance / n));
                for (size_t b = 0; b < ladder.diel_r.size(); ++b) {
                    std::string tag = s + "in_" + std::to_string(b);
                    std::string inner = "loss" + tag;
                    element(out, "rloss" + tag, from, inner, number(ladder.diel_r[b] * n / 0.5));
                    element(out, "closs" + tag, inner, "0", number(0.5 * ladder.diel_c[b] / n));
                }
            }
            element(out, "c" + s + index, to, "0", number(share * ladder.capacitance / n));
            for (size_t b = 0; b < ladder.diel_r.size(); ++b) {
                std::string tag = s + index + "_" + std::to_string(b);
                std::string inner = "loss" + tag;
                element(out, "rloss" + tag, to, inner, number(ladder.diel_r[b] * n / share));
                element(out, "closs" + tag, inner, "0", number(share * ladder.diel_c[b] / n));
            }
        }
    }

    out << "\n* " << dash << "\n* coupling between the sides\n* " << dash << "\n";
    for (int k = 0; k < p.sections; ++k) {
        std::string index = std::to_string(k);
        std::string to_p = k + 1 == p.sections ? "ladderp" : "nodep" + std::to_string(k + 1);
        std::string to_n = k + 1 == p.sections ? "laddern" : "noden" + std::to_string(k + 1);
        out << pad("k" + index, 14) << pad("lp" + index, 10) << pad("ln" + index, 10)
            << number(p.coupling_l) << "\n";
        double share = k + 1 == p.sections ? 0.5 : 1.0;
        if (k == 0) element(out, "cmin", "inp", "inn", number(0.5 * ladder.coupling / n));
        element(out, "cm" + index, to_p, to_n, number(share * ladder.coupling / n));
    }

    out << "\n* " << dash << "\n* lossless delay\n* " << dash << "\n";
    std::string line = "z0=" + number(p.impedance) + " td=" + number(p.line_delay) + " rel=10";
    out << pad("tlinep", 14) << "ladderp 0 linep 0 " << line << "\n"
        << pad("tlinen", 14) << "laddern 0 linen 0 " << line << "\n";

    out << "\n* " << dash << "\n* package\n* " << dash << "\n";
    element(out, "cballp", "linep", "0", number(p.package_c / 2));
    element(out, "cballn", "linen", "0", number(p.package_c / 2));
    element(out, "lpackagep", "linep", "outp", number(p.package_l));
    element(out, "lpackagen", "linen", "outn", number(p.package_l));
    out << pad("kpackage", 14) << pad("lpackagep", 10) << pad("lpackagen", 10)
        << number(p.package_k) << "\n";
    element(out, "cdiep", "outp", "0", number(p.package_c / 2));
    element(out, "cdien", "outn", "0", number(p.package_c / 2));

    out << "\n.ends channel\n";
}

}  // namespace

int main(int argc, char** argv)
{
    Parameters p;
    if (!parse_options(argc, argv, p)) return 2;

    // the recorded command leaves out the file names, so a rerun compares equal
    std::string command = "channel_gen";
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if ((key == "--output" || key == "--table") && i + 1 < argc) { ++i; continue; }
        command += " " + key;
    }

    Ladder ladder;
    std::string error;
    if (!build_ladder(p, ladder, error)) {
        std::cerr << "channel_gen: " << error << "\n";
        return 1;
    }

    // monotonic loss to twice the target frequency
    double previous = loss_db(ladder, p, 0);
    for (int j = 1; j <= 400; ++j) {
        double f    = 2 * p.target_frequency * j / 400;
        double loss = loss_db(ladder, p, f);
        if (loss < previous - 1e-3) {
            std::cerr << "channel_gen: loss not monotonic near " << f / 1e9 << " GHz\n";
            return 1;
        }
        previous = loss;
    }

    std::ofstream out(p.output);
    if (!out) {
        std::cerr << "channel_gen: cannot write " << p.output << "\n";
        return 1;
    }
    write_netlist(out, p, ladder, command);
    out.close();
    if (!out) {
        std::cerr << "channel_gen: write failed on " << p.output << "\n";
        return 1;
    }

    if (!p.table.empty()) {
        std::ofstream table(p.table);
        for (int j = 0; j <= 400; ++j) {
            double  f = 20e9 * j / 400;
            Complex s = sdd21(ladder, p, f);
            table << number(f) << " " << number(20 * std::log10(std::abs(s))) << " "
                  << number(std::arg(s)) << "\n";
        }
        if (!table) {
            std::cerr << "channel_gen: write failed on " << p.table << "\n";
            return 1;
        }
    }

    std::printf("sdd21_dc = %.4f\nsdd21_target = %.4f\nsdd21_16g = %.4f\n",
                -loss_db(ladder, p, 0), -loss_db(ladder, p, p.target_frequency),
                -loss_db(ladder, p, 16e9));
    return 0;
}
