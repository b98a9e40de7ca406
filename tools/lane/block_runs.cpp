// ============================================================================
// block_runs.cpp   block decks that feed the lane and the link model
// ============================================================================
#include "block_runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace lane {

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    if (!out) throw MeasureError("cannot write " + path);
    out << text;
    if (!out) throw MeasureError("cannot write " + path);
}

std::string fmt(double value)
{
    return format_number(value);
}

// Reads `name = value` lines that a deck echoed into its log.
std::map<std::string, double> echoed(const std::string& log)
{
    std::map<std::string, double> values;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string name, equals, number;
        if (!(words >> name >> equals >> number) || equals != "=") continue;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (end != number.c_str() && *end == '\0') values[name] = value;
    }
    return values;
}

// Value of a line "Label text = number" that `rusage all` printed.
double usage_value(const std::string& log, const std::string& label)
{
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind(label + " = ", 0) != 0) continue;
        std::string number = line.substr(label.size() + 3);
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (end == number.c_str()) break;
        return value;
    }
    throw MeasureError("the lane log has no line '" + label + " = number'");
}

RunResult run(Context& context, const std::string& deck_name, const std::string& deck)
{
    write_text(context.setup.run_dir + "/" + deck_name, deck);
    RunResult result = run_ngspice(context.setup, deck_name, done_marker);
    context.cpu_seconds += result.cpu_seconds;
    return result;
}

// tx_pattern of the pulse: -3 until pulse_symbol, one +3, -3 until
// high_symbol, then +3 to the end.
std::string pulse_pattern(long pulse_symbol, long high_symbol, long total)
{
    std::ostringstream text;
    text << ".subckt tx_pattern level vss\n"
         << "vlevel  level  vss  pwl(0 -3";
    auto step = [&](long symbol, double from, double to) {
        double start = symbol * unit_interval;
        text << "\n+ " << fmt(start) << " " << fmt(from) << " " << fmt(start + bench_edge) << " " << fmt(to);
    };
    step(pulse_symbol, -3, 3);
    step(pulse_symbol + 1, 3, -3);
    step(high_symbol, -3, 3);
    text << "\n+ " << fmt((total + 16) * unit_interval) << " 3)\n.ends tx_pattern\n";
    return text.str();
}

// ----------------------------------------------------------------------------
// Termination code
// ----------------------------------------------------------------------------
int termination_code(Context& context)
{
    if (context.cells.behavioural.count("rx_frontend")) return 8;

    std::ostringstream deck;
    deck << "termination code sweep\n"
         << deck_includes(context.setup, context.cells, false)
         << "vvcc  vcc  0  dc {vcc}\n"
         << "vvdd  vdd  0  dc {vdd}\n"
         << "vfar  far  0  dc {vcm_far}\n";
    for (int code = 0; code < 16; ++code) {
        std::string c = std::to_string(code);
        for (int b = 0; b < 4; ++b)
            deck << "vr" << c << "_" << b << "  r" << c << "_" << b << "  0  dc "
                 << (((term_gray(code) >> b) & 1) ? "{vdd}" : "0") << "\n";
        deck << "xterm" << c << "  p" << c << " n" << c << " r" << c << "_0 r" << c << "_1 r" << c
             << "_2 r" << c << "_3 vcc vdd 0  rx_term\n"
             << "rfarp" << c << "  p" << c << "  far  100k\n"
             << "rfarn" << c << "  n" << c << "  far  100k\n"
             << "idiff" << c << "  n" << c << "  p" << c << "  dc 1m\n";
    }
    deck << control_head() << "op\n";
    for (int code = 0; code < 16; ++code) {
        std::string c = std::to_string(code);
        deck << "let term" << c << " = (v(p" << c << ")-v(n" << c << "))/1m\n"
             << "echo term" << c << " = $&term" << c << "\n";
    }
    deck << control_tail();

    auto result = run(context, "termination.sp", deck.str());
    auto values = echoed(result.log);
    int best = -1;
    double best_error = 1e9;
    for (int code = 0; code < 16; ++code) {
        auto found = values.find("term" + std::to_string(code));
        if (found == values.end()) throw MeasureError("termination deck printed no value for code " + std::to_string(code));
        double error = std::fabs(found->second - 100.0);
        if (error < best_error) { best_error = error; best = code; }
    }
    figure("termination_ohm", values["term" + std::to_string(best)]);
    return best;
}

// ----------------------------------------------------------------------------
// (a) pulse responses at the slicer inputs, one front end per pk code
// ----------------------------------------------------------------------------
// The preamp of the slicer stands in for each of the four slicer inputs, so
// the sixteen loads cost a fraction of whole slicers.
const char* slicer_input_load =
    ".subckt slicer_input inp inn ibias vcc vss\n"
    "xqp   prn  inp  pep  vss  npn13G2 Nx=2\n"
    "xqn   prp  inn  pen  vss  npn13G2 Nx=2\n"
    "xre   pep  pen  vss  rppd w=2u l=7.66u\n"
    "xrlp  vcc  prp  vss  rppd w=4u l=4.44u\n"
    "xrln  vcc  prn  vss  rppd w=4u l=4.44u\n"
    "xrsp  pep  ptp  vss  rppd w=2u l=4.28u\n"
    "xrsn  pen  ptn  vss  rppd w=2u l=4.28u\n"
    "xmtp  ptp  ibias vss vss sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u\n"
    "xmtn  ptn  ibias vss vss sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u\n"
    "cwp   prp  vss  10f\n"
    "cwn   prn  vss  10f\n"
    ".ends slicer_input\n";

FrontEnd measure_front_end(Context& context, int rcode)
{
    const long pulse_symbol = 8, high_symbol = 56, total = 76;
    write_text(context.setup.run_dir + "/pulse_pattern.sp", pulse_pattern(pulse_symbol, high_symbol, total));

    std::ostringstream deck;
    deck << "front-end pulse response per peaking code\n"
         << deck_includes(context.setup, context.cells, false)
         << parts_includes(context.setup, true)
         << ".include " << context.setup.run_dir << "/pulse_pattern.sp\n"
         << slicer_input_load
         << supplies()
         << "xbias  iref en vref ib_clk ib_data ib_dac vcc vdd 0  rx_bias\n"
         << term_sources(rcode)
         << "vhi  hi  0  dc {vdd}\n"
         << "vlo  lo  0  dc 0\n";
    for (int pk = 0; pk < 4; ++pk) {
        std::string p = std::to_string(pk);
        deck << "xtx" << p << "  tp" << p << " tn" << p << " 0  tx_driver\n"
             << "xch" << p << "  tp" << p << " tn" << p << " padp" << p << " padn" << p << "  channel\n"
             << "xpadp" << p << "  padp" << p << " vcc 0  rx_pad\n"
             << "xpadn" << p << "  padn" << p << " vcc 0  rx_pad\n"
             << "xfe" << p << "  padp" << p << " padn" << p << " op" << p << " on" << p
             << " r0 r1 r2 r3 vref ib_data en cal cmok" << p << " " << ((pk & 1) ? "hi" : "lo") << " "
             << ((pk & 2) ? "hi" : "lo") << " vcc vdd 0  rx_frontend\n"
             << "cwp" << p << "  op" << p << "  0  20f\n"
             << "cwn" << p << "  on" << p << "  0  20f\n";
        for (int s = 0; s < 4; ++s)
            deck << "xload" << p << "_" << s << "  op" << p << " on" << p << " ib_data vcc 0  slicer_input\n";
    }
    deck << control_head()
         << "save v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3)\n"
         << "tran 10p " << fmt(total * unit_interval + stop_margin) << " 0 " << fmt(context.options.max_step) << "\n";
    for (int pk = 0; pk < 4; ++pk) {
        std::string p = std::to_string(pk);
        deck << "let diff" << p << " = v(op" << p << ")-v(on" << p << ")\n"
             << "let cm" << p << " = (v(op" << p << ")+v(on" << p << "))/2\n";
    }
    deck << "wrdata pulse.txt diff0 diff1 diff2 diff3 cm0 cm1 cm2 cm3\n" << control_tail();

    run(context, "pulse.sp", deck.str());
    Table table = read_table(context.setup.run_dir + "/pulse.txt");
    if (table.columns.size() != 9) throw MeasureError("pulse.txt: expected 9 columns");

    FrontEnd front;
    for (int pk = 0; pk < 4; ++pk)
        front.pulses.push_back(analyse_pulse(table.time(), table.columns[1 + pk],
                                             pulse_symbol * unit_interval, unit_interval,
                                             high_symbol * unit_interval, 3, 24));
    front.pk = best_pulse(front.pulses);
    front.common_mode = average(table.time(), table.columns[5 + front.pk],
                                table.time().front(), table.time().back());
    return front;
}

// ----------------------------------------------------------------------------
// (b) slicer decks
// ----------------------------------------------------------------------------
// The slicers sit on one clk_buf with a first divider as its other load, as
// in the lane. Each output drives a follower pair like a decoder input.
const char* decoder_input_load =
    ".subckt decoder_input inp inn vcc vss\n"
    "xqp  vcc  inp  ep  vss  npn13G2 Nx=2\n"
    "xqn  vcc  inn  en  vss  npn13G2 Nx=2\n"
    "isp  ep   vss  0.3m\n"
    "isn  en   vss  0.3m\n"
    "cwp  inp  vss  10f\n"
    "cwn  inn  vss  10f\n"
    ".ends decoder_input\n";

std::string slicer_group(const std::string& tag, const std::vector<int>& codes,
                         const std::vector<std::string>& data_p, const std::vector<std::string>& data_n,
                         const std::string& clock = "clk_sine phase=0 freq=16G", bool divider = true)
{
    std::ostringstream text;
    std::string ckp = "ck" + tag + "p", ckn = "ck" + tag + "n";
    text << "xsrc" << tag << "  cin" << tag << "p cin" << tag << "n 0  " << clock << "\n"
         << "xclk" << tag << "  cin" << tag << "p cin" << tag << "n " << ckp << " " << ckn
         << " ib_clk vcc 0  clk_buf\n";
    if (divider)
        text << "xdiv" << tag << "  " << ckn << " " << ckp << " dq" << tag << "p dq" << tag
             << "n ib_clk vcc 0  cml_div2 units=15\n";
    for (std::size_t s = 0; s < 4; ++s) {
        std::string id = tag + "_" + std::to_string(s);
        text << code_sources("c" + id + "_", codes[s])
             << "xs" << id << "  " << data_p[s] << " " << data_n[s] << " " << ckp << " " << ckn
             << " o" << id << "p o" << id << "n " << code_nets("c" + id + "_")
             << "ib_data vcc vdd 0  slicer\n";
    }
    for (std::size_t s = 0; s < 4; ++s) {
        std::string id = tag + "_" + std::to_string(s);
        text << "xin" << id << "  o" << id << "p o" << id << "n vcc 0  decoder_input\n";
    }
    return text.str();
}

std::string slicer_bench_head(Context& context, const std::string& title, const std::string& supply_lines)
{
    std::ostringstream deck;
    deck << title << "\n"
         << deck_includes(context.setup, context.cells, false)
         << parts_includes(context.setup, false)
         << decoder_input_load
         << supply_lines
         << "xbias  iref en vref ib_clk ib_data ib_dac vcc vdd 0  rx_bias\n";
    return deck.str();
}

// The slicers sit on the aperture deck's clk_buf with the bench clock held
// still. The first divider is left out: with a still clock one of its
// latches holds a decision, and with the keep-alive bleeds in place its
// operating point failed. The clock is idle, so its load does not matter.
// The held clock's only edge lies far beyond the run, because an edge at its
// start failed with a vanishing step at slow. The input ramps up and back down, and each
// threshold is the mean of the inputs at which the slicer's preamp output
// (nets prp, prn) crosses zero on the two ramps, which cancels the preamp's
// delay.
const char* const held_clock      = "clk_source phase=0.4m freq=1k";
const double      held_clock_step = 10e-12;

DacFit measure_dac(Context& context, double common_mode)
{
    const std::vector<int> codes = {-192, -64, 64, 192};
    const double half = 0.42, start = 0.2e-9, ramp = 2e-9;
    const double stop = start + 2 * ramp;

    std::ostringstream deck;
    deck << slicer_bench_head(context, "slicer threshold against DAC code", supplies())
         << "vinp  sinp  0  pwl(0 " << fmt(common_mode - half / 2) << " " << fmt(start) << " "
         << fmt(common_mode - half / 2) << " " << fmt(start + ramp) << " " << fmt(common_mode + half / 2)
         << " " << fmt(stop) << " " << fmt(common_mode - half / 2) << ")\n"
         << "binn  sinn  0  v = " << fmt(2 * common_mode) << " - v(sinp)\n"
         << "rinp  sinp  inp  50\n"
         << "rinn  sinn  inn  50\n"
         << slicer_group("a", codes, {"inp", "inp", "inp", "inp"}, {"inn", "inn", "inn", "inn"}, held_clock, false)
         << control_head()
         << "tran 10p " << fmt(stop + stop_margin) << " 0 " << fmt(held_clock_step) << "\n"
         << "let input = v(inp)-v(inn)\n";
    std::string columns = " input";
    for (std::size_t s = 0; s < codes.size(); ++s) {
        std::string id = std::to_string(s);
        deck << "let pre" << id << " = v(xsa_" << id << ".prp)-v(xsa_" << id << ".prn)\n";
        columns += " pre" + id;
    }
    deck << "wrdata dac.txt" << columns << "\n" << control_tail();

    run(context, "dac.sp", deck.str());
    Table table = read_table(context.setup.run_dir + "/dac.txt");
    if (table.columns.size() != 2 + codes.size()) throw MeasureError("dac.txt: wrong column count");

    std::vector<double> thresholds;
    for (std::size_t s = 0; s < codes.size(); ++s) {
        double threshold = ramp_threshold(table.time(), table.columns[1], table.columns[2 + s]);
        thresholds.push_back(threshold);
        figure("threshold_code_" + std::string(codes[s] < 0 ? "m" : "p") + std::to_string(std::abs(codes[s])) + "_mv",
               threshold * 1e3);
    }
    return fit_dac(codes, thresholds);
}

// ----------------------------------------------------------------------------
// Aperture: data steps at staggered times against the bench clock
// ----------------------------------------------------------------------------
// One bench clock, clk_buf, divider load and four slicers, as in the lane.
// Each slicer sees a step every fourth clock, each step a little later
// against its clock edge than the one before. Returns the delay from the
// bench clock crossing to the latest step that still reaches the decision.
double measure_aperture(Context& context, double common_mode)
{
    const int steps = 16, slicers = 4, period = 4;
    const double first_offset = -10e-12, spacing = 1e-12, half = 0.075;
    auto crossing = [](long edge) { return bench_edge / 2 + edge * unit_interval; };
    const long last_edge = period * steps + 2;
    const double stop = crossing(last_edge);

    std::ostringstream deck;
    deck << slicer_bench_head(context, "slicer aperture against the bench clock", supplies());
    std::vector<std::string> data_p, data_n;
    for (int s = 0; s < slicers; ++s) {
        std::string id = std::to_string(s);
        std::ostringstream p, n;
        double level = -half;
        p << "vstp" << id << "  sp" << id << "  0  pwl(0 " << fmt(common_mode + level);
        n << "vstn" << id << "  sn" << id << "  0  pwl(0 " << fmt(common_mode - level);
        for (int m = 1; m <= steps; ++m) {
            double at = crossing(period * m) + first_offset + spacing * (s * steps + m - 1);
            double from = at - bench_edge / 2, to = at + bench_edge / 2;
            p << " " << fmt(from) << " " << fmt(common_mode + level) << " " << fmt(to) << " " << fmt(common_mode - level);
            n << " " << fmt(from) << " " << fmt(common_mode - level) << " " << fmt(to) << " " << fmt(common_mode + level);
            level = -level;
        }
        deck << p.str() << ")\n" << n.str() << ")\n"
             << "rstp" << id << "  sp" << id << "  dp" << id << "  50\n"
             << "rstn" << id << "  sn" << id << "  dn" << id << "  50\n";
        data_p.push_back("dp" + id);
        data_n.push_back("dn" + id);
    }
    deck << slicer_group("a", {0, 0, 0, 0}, data_p, data_n)
         << control_head() << "save v(ckap) v(ckan)";
    for (int s = 0; s < slicers; ++s)
        deck << " v(dp" << s << ") v(dn" << s << ") v(oa_" << s << "p) v(oa_" << s << "n)";
    deck << "\ntran 10p " << fmt(stop + stop_margin) << " 0 " << fmt(context.options.max_step) << "\n"
         << "let clock = v(ckap)-v(ckan)\n";
    std::string columns = " clock";
    for (int s = 0; s < slicers; ++s) {
        std::string id = std::to_string(s);
        deck << "let in" << id << " = v(dp" << id << ")-v(dn" << id << ")\n"
             << "let out" << id << " = v(oa_" << id << "p)-v(oa_" << id << "n)\n";
        columns += " in" + id + " out" + id;
    }
    deck << "wrdata aperture.txt" << columns << "\n" << control_tail();

    run(context, "aperture.sp", deck.str());
    Table table = read_table(context.setup.run_dir + "/aperture.txt");
    if (table.columns.size() != 2 + 2 * slicers) throw MeasureError("aperture.txt: wrong column count");

    // slicer clock edges that belong to bench edges: the first one after each
    auto edges = crossings(table.time(), table.columns[1], 0.0, +1);
    auto slicer_edge = [&](long edge) {
        auto next = std::upper_bound(edges.begin(), edges.end(), crossing(edge));
        if (next == edges.end()) throw MeasureError("aperture: too few clock edges at the slicers");
        return *next;
    };

    std::vector<ApertureTrial> trials;
    for (int s = 0; s < slicers; ++s) {
        const auto& input  = table.columns[2 + 2 * s];
        const auto& output = table.columns[3 + 2 * s];
        auto arrivals = crossings(table.time(), input, 0.0, 0);
        if (arrivals.size() != static_cast<std::size_t>(steps))
            throw MeasureError("aperture: a data input did not cross once per step");
        for (int m = 1; m <= steps; ++m) {
            bool rising = m % 2 == 1;
            double judged = interpolate(table.time(), output, slicer_edge(period * m + 1) + 2e-12);
            bool caught = rising ? judged > 0 : judged < 0;
            trials.push_back({arrivals[m - 1] - crossing(period * m), caught});
        }
    }
    return aperture_from_trials(trials, aperture_band);
}


}  // namespace lane
