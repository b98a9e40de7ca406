// ============================================================================
// lane_spice.cpp   corners, deck assembly and ngspice runs
// ============================================================================
#include "lane_spice.hpp"

#include "lane_measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace lane {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

void spill(const std::string& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    if (!out) throw MeasureError("cannot write " + path);
    out << text;
    if (!out) throw MeasureError("cannot write " + path);
}

std::string require_env(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value) throw MeasureError(std::string("environment variable ") + name + " is not set");
    return value;
}

double env_number(const char* name)
{
    std::string text = require_env(name);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (errno != 0 || end == text.c_str() || *end != '\0')
        throw MeasureError(std::string(name) + " is not a number: " + text);
    return value;
}

struct HandCorner {
    const char* name;
    const char* mos;
    const char* rest;
    const char* diode;
    double      vdd, vcc, temp, vcm_far;
};

// corner table of the project's hand runs
const HandCorner hand_corners[] = {
    {"tt",   "mos_tt", "typ", "dio_tt", 1.20, 2.500,  27, 0.9},
    {"slow", "mos_ss", "wcs", "dio_ss", 1.14, 2.375, 110, 1.5},
    {"fast", "mos_ff", "bcs", "dio_ff", 1.26, 2.625, -20, 0.3},
    {"cold", "mos_ss", "wcs", "dio_ss", 1.14, 2.375, -20, 0.3},
};

// Logical lines of a netlist: continuations joined, comments removed,
// spaces around = closed up.
std::vector<std::string> logical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string raw;
    while (std::getline(in, raw)) {
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::size_t cut = raw.find(';');
        if (cut != std::string::npos) raw.erase(cut);
        cut = raw.find(" $ ");
        if (cut != std::string::npos) raw.erase(cut);
        std::size_t start = raw.find_first_not_of(" \t");
        if (start == std::string::npos) continue;
        raw.erase(0, start);
        if (raw[0] == '*') continue;
        if (raw[0] == '+') {
            if (!lines.empty()) lines.back() += " " + raw.substr(1);
            continue;
        }
        lines.push_back(raw);
    }
    for (auto& line : lines) {
        std::string packed;
        for (std::size_t i = 0; i < line.size(); ++i) {
            if (line[i] == '=') {
                while (!packed.empty() && (packed.back() == ' ' || packed.back() == '\t')) packed.pop_back();
                packed += '=';
                while (i + 1 < line.size() && (line[i + 1] == ' ' || line[i + 1] == '\t')) ++i;
            } else {
                packed += line[i];
            }
        }
        line = packed;
    }
    return lines;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

}  // namespace

std::string slurp(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw MeasureError("cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}


// ----------------------------------------------------------------------------
// Setup
// ----------------------------------------------------------------------------
Setup make_setup(const std::string& hand_corner, const std::string& hand_run_dir)
{
    Setup setup;
    setup.root = fs::current_path().string();
    if (!fs::exists(setup.root + "/circuits/rx_lane.sp"))
        throw MeasureError("run from the project root: circuits/rx_lane.sp not found");
    setup.pdk_root = require_env("PDK_ROOT");

    if (std::getenv("SIGNOFF_CORNER")) {
        setup.signoff = true;
        setup.corner  = require_env("SIGNOFF_CORNER");
        setup.vdd     = env_number("SIGNOFF_VDD");
        setup.vcc     = env_number("SIGNOFF_VCC");
        setup.temp    = env_number("SIGNOFF_TEMP");
        setup.vcm_far = env_number("SIGNOFF_VCM_FAR");
        setup.header  = fs::absolute(require_env("SIGNOFF_HEADER")).string();
        setup.netlist = fs::absolute(require_env("SIGNOFF_NETLIST")).string();
        setup.run_dir = fs::absolute(require_env("SIGNOFF_DIR")).string();
        if (!fs::exists(setup.header)) throw MeasureError("no header file " + setup.header);
        if (!fs::exists(setup.netlist)) throw MeasureError("no netlist file " + setup.netlist);
        fs::create_directories(setup.run_dir);
        return setup;
    }

    const HandCorner* found = nullptr;
    for (const auto& c : hand_corners)
        if (hand_corner == c.name) found = &c;
    if (!found) throw MeasureError("unknown corner " + hand_corner);

    setup.corner  = found->name;
    setup.vdd     = found->vdd;
    setup.vcc     = found->vcc;
    setup.temp    = found->temp;
    setup.vcm_far = found->vcm_far;
    setup.run_dir = fs::absolute(hand_run_dir).string();
    fs::create_directories(setup.run_dir);

    std::string models = setup.pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::string rest = found->rest;
    std::ostringstream header;
    header << "* hand-run header, corner " << found->name << "\n"
           << ".lib " << models << "cornerMOSlv.lib " << found->mos << "\n"
           << ".lib " << models << "cornerMOShv.lib " << found->mos << "\n"
           << ".lib " << models << "cornerRES.lib res_" << rest << "\n"
           << ".lib " << models << "cornerCAP.lib cap_" << rest << "\n"
           << ".lib " << models << "cornerHBT.lib hbt_" << rest << "\n"
           << ".lib " << models << "cornerDIO.lib " << found->diode << "\n"
           << ".temp " << format_number(found->temp) << "\n"
           << ".option seed=1\n"
           << ".param vdd=" << format_number(found->vdd) << "\n"
           << ".param vcc=" << format_number(found->vcc) << "\n"
           << ".param vcm_far=" << format_number(found->vcm_far) << "\n";
    setup.header = setup.run_dir + "/header.spice";
    spill(setup.header, header.str());
    return setup;
}

void write_spiceinit(const Setup& setup)
{
    std::string osdi = setup.pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    std::ostringstream init;
    for (const char* name : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"})
        init << "osdi '" << osdi << name << "'\n";
    init << "set num_threads=1\n";
    spill(setup.run_dir + "/.spiceinit", init.str());
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------
const std::map<std::string, std::string>& standin_cells()
{
    static const std::map<std::string, std::string> cells = {
        {"rx_pad",      "circuits/frontend/rx_pad.sp"},
        {"rx_frontend", "circuits/frontend/rx_frontend.sp"},
        {"rx_bias",     "circuits/bias/rx_bias.sp"},
        {"slicer",      "circuits/slicer/slicer.sp"},
        {"clk_buf",     "circuits/clock/clk_buf.sp"},
        {"cml_div2",    "circuits/clock/cml_div2.sp"},
        {"cml_clkbuf",  "circuits/clock/cml_clkbuf.sp"},
        {"therm_dec",   "circuits/deser/therm_dec.sp"},
        {"cml_demux2",  "circuits/deser/cml_demux2.sp"},
        {"cml2cmos",    "circuits/deser/cml2cmos.sp"},
        {"cmos_demux2", "circuits/deser/cmos_demux2.sp"},
        {"cmos_div2",   "circuits/deser/cmos_div2.sp"},
    };
    return cells;
}

namespace {

// leaf cells below the two parents that the lane includes itself
const std::map<std::string, std::vector<std::string>> parent_leaves = {
    {"rx_frontend", {"circuits/frontend/rx_term.sp", "circuits/frontend/cm_shifter.sp",
                     "circuits/frontend/ctle.sp"}},
    {"slicer",      {"circuits/slicer/th_dac.sp"}},
};

const std::set<std::string> parent_files = {
    "circuits/rx_lane.sp", "circuits/frontend/rx_frontend.sp", "circuits/slicer/slicer.sp",
};

}  // namespace

CellChoice choose_cells(const Setup& setup, const std::set<std::string>& force)
{
    CellChoice choice;
    if (setup.signoff) {
        if (!force.empty()) throw MeasureError("a sign-off run takes every cell as transistors");
        return choice;
    }
    for (const auto& name : force) {
        if (!standin_cells().count(name)) throw MeasureError("no stand-in for cell " + name);
        choice.behavioural.insert(name);
    }
    for (const auto& [name, file] : standin_cells()) {
        bool missing = !fs::exists(setup.root + "/" + file);
        auto leaves = parent_leaves.find(name);
        if (leaves != parent_leaves.end())
            for (const auto& leaf : leaves->second)
                missing = missing || !fs::exists(setup.root + "/" + leaf);
        if (missing) choice.behavioural.insert(name);
    }
    return choice;
}

std::string drop_subckts(const std::string& text, const std::set<std::string>& drop)
{
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    bool skipping = false;
    while (std::getline(in, line)) {
        auto words = split(line);
        std::string first = words.empty() ? "" : lower(words[0]);
        if (!skipping && first == ".subckt" && words.size() > 1 && drop.count(lower(words[1]))) {
            skipping = true;
            continue;
        }
        if (skipping) {
            if (first == ".ends") skipping = false;
            continue;
        }
        out << line << "\n";
    }
    if (skipping) throw MeasureError("netlist ends inside a .subckt");
    return out.str();
}

std::string deck_includes(const Setup& setup, const CellChoice& choice, bool with_lane)
{
    std::string text;
    if (setup.signoff) {
        text = slurp(setup.netlist);
    } else {
        std::vector<std::string> files;
        for (const char* group : {"frontend", "slicer", "clock", "deser", "bias"}) {
            fs::path folder = fs::path(setup.root) / "circuits" / group;
            if (!fs::exists(folder)) continue;
            for (const auto& entry : fs::directory_iterator(folder)) {
                if (entry.path().extension() != ".sp") continue;
                std::string relative = std::string("circuits/") + group + "/" + entry.path().filename().string();
                if (parent_files.count(relative)) continue;
                files.push_back(entry.path().string());
            }
        }
        std::sort(files.begin(), files.end());
        for (const auto& file : files) text += slurp(file) + "\n";
    }
    spill(setup.run_dir + "/cells.sp", drop_subckts(text, choice.behavioural));

    std::ostringstream deck;
    deck << ".include " << setup.header << "\n"
         << ".include " << setup.run_dir << "/cells.sp\n";
    for (const auto& name : choice.behavioural)
        deck << ".include " << setup.root << "/benches/behavioural/" << name << ".sp\n";
    if (!choice.behavioural.count("rx_frontend"))
        deck << ".include " << setup.root << "/circuits/frontend/rx_frontend.sp\n";
    if (!choice.behavioural.count("slicer"))
        deck << ".include " << setup.root << "/circuits/slicer/slicer.sp\n";
    if (with_lane) deck << ".include " << setup.root << "/circuits/rx_lane.sp\n";
    return deck.str();
}

// ----------------------------------------------------------------------------
// ngspice
// ----------------------------------------------------------------------------
std::string format_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

RunResult run_ngspice(const Setup& setup, const std::string& deck, const std::string& marker)
{
    std::string log_path = setup.run_dir + "/" + deck + ".log";
    pid_t child = fork();
    if (child < 0) throw MeasureError("fork failed");
    if (child == 0) {
        if (chdir(setup.run_dir.c_str()) != 0) _exit(126);
        int fd = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0) _exit(126);
        dup2(fd, 1);
        dup2(fd, 2);
        close(fd);
        execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }

    int status = 0;
    struct rusage usage{};
    if (wait4(child, &status, 0, &usage) < 0) throw MeasureError("wait for ngspice failed");

    RunResult result;
    result.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6
                       + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.log = slurp(log_path);

    auto fail = [&](const std::string& why) {
        std::string tail = result.log.size() > 2000 ? result.log.substr(result.log.size() - 2000) : result.log;
        throw MeasureError("ngspice " + deck + ": " + why + "\n" + tail);
    };
    if (result.status != 0) fail("exit status " + std::to_string(result.status));
    for (const char* bad : {"Timestep too small", "simulation(s) aborted", "Error: ", "ERROR"})
        if (result.log.find(bad) != std::string::npos) fail(std::string("log reports '") + bad + "'");

    // A transient operating point is ngspice's fallback when every stepping
    // method failed, and the state it reaches is no start for a bench.
    if (result.log.find("Transient op started") != std::string::npos)
        fail("the operating point fell back to a transient operating point");
    if (result.log.find(marker) == std::string::npos) fail("the deck did not finish");
    return result;
}

// ----------------------------------------------------------------------------
// ASCII raw
// ----------------------------------------------------------------------------
RawData read_raw(const std::string& path)
{
    std::istringstream in(slurp(path));
    std::string line;
    long count = -1, points = -1;
    RawData raw;

    while (std::getline(in, line)) {
        if (line.rfind("No. Variables:", 0) == 0) count = std::atol(line.substr(14).c_str());
        if (line.rfind("No. Points:", 0) == 0) points = std::atol(line.substr(11).c_str());
        if (line.rfind("Binary:", 0) == 0) throw MeasureError(path + ": raw file is binary");
        if (line.rfind("Variables:", 0) == 0) {
            if (count <= 0) throw MeasureError(path + ": no variable count");
            for (long i = 0; i < count; ++i) {
                if (!std::getline(in, line)) throw MeasureError(path + ": variable list cut short");
                auto words = split(line);
                if (words.size() < 3 || std::atol(words[0].c_str()) != i)
                    throw MeasureError(path + ": garbled variable line '" + line + "'");
                std::string name = lower(words[1]);
                if (name.size() > 3 && name.rfind("v(", 0) == 0 && name.back() == ')')
                    name = name.substr(2, name.size() - 3);
                raw.names.push_back(name);
            }
        }
        if (line.rfind("Values:", 0) == 0) break;
    }
    if (raw.names.empty()) throw MeasureError(path + ": no variables");
    if (points <= 0) throw MeasureError(path + ": no point count");

    std::string word;
    for (long p = 0; p < points; ++p) {
        if (!(in >> word) || std::atol(word.c_str()) != p)
            throw MeasureError(path + ": point " + std::to_string(p) + " missing");
        std::vector<double> values;
        for (std::size_t v = 0; v < raw.names.size(); ++v) {
            if (!(in >> word)) throw MeasureError(path + ": values cut short");
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (errno != 0 || *end != '\0') throw MeasureError(path + ": unreadable value '" + word + "'");
            values.push_back(value);
        }
        raw.points.push_back(std::move(values));
    }
    if (in >> word) throw MeasureError(path + ": more values than points");
    return raw;
}

std::map<std::string, double> read_raw_point(const std::string& path)
{
    RawData raw = read_raw(path);
    std::map<std::string, double> values;
    for (std::size_t v = 0; v < raw.names.size(); ++v) values[raw.names[v]] = raw.points.front()[v];
    return values;
}

// ----------------------------------------------------------------------------
// Hierarchy
// ----------------------------------------------------------------------------
std::vector<HbtInstance> find_hbts(const std::string& netlist_text, const std::string& top_line,
                                   const std::string& hbt_cell)
{
    struct Definition {
        std::vector<std::string>              ports;
        std::vector<std::vector<std::string>> instances;
    };
    std::map<std::string, Definition> definitions;

    Definition* current = nullptr;
    for (const auto& line : logical_lines(netlist_text)) {
        auto words = split(line);
        std::string first = lower(words[0]);
        if (first == ".subckt") {
            if (words.size() < 2) throw MeasureError("garbled .subckt line: " + line);
            Definition definition;
            for (std::size_t i = 2; i < words.size(); ++i) {
                std::string word = lower(words[i]);
                if (word == "params:" || word.find('=') != std::string::npos) break;
                definition.ports.push_back(word);
            }
            current = &(definitions[lower(words[1])] = definition);
        } else if (first == ".ends") {
            current = nullptr;
        } else if (current && first[0] == 'x') {
            std::vector<std::string> instance;
            for (const auto& word : words) {
                std::string w = lower(word);
                if (w == "params:" || w.find('=') != std::string::npos) break;
                instance.push_back(w);
            }
            current->instances.push_back(instance);
        }
    }

    std::vector<HbtInstance> found;
    const std::string target = lower(hbt_cell);

    std::function<void(const std::vector<std::string>&, const std::string&,
                       const std::map<std::string, std::string>&, int)> expand;
    expand = [&](const std::vector<std::string>& instance, const std::string& prefix,
                 const std::map<std::string, std::string>& outer, int depth) {
        if (depth > 20) throw MeasureError("netlist hierarchy too deep");
        if (instance.size() < 2) return;
        const std::string& cell = instance.back();
        std::vector<std::string> nets(instance.begin() + 1, instance.end() - 1);
        for (auto& net : nets) {
            auto mapped = outer.find(net);
            if (mapped != outer.end()) net = mapped->second;
            else if (net != "0" && net != "gnd") net = prefix + net;
        }
        std::string name = prefix + instance.front();
        if (cell == target) {
            if (nets.size() < 3) throw MeasureError("HBT instance with fewer than three nets: " + name);
            found.push_back({name, nets[0], nets[1], nets[2]});
            return;
        }
        auto definition = definitions.find(cell);
        if (definition == definitions.end()) return;
        if (definition->second.ports.size() != nets.size())
            throw MeasureError("instance " + name + " has " + std::to_string(nets.size())
                               + " nets, cell " + cell + " has " + std::to_string(definition->second.ports.size()));
        std::map<std::string, std::string> inner;
        for (std::size_t i = 0; i < nets.size(); ++i) inner[definition->second.ports[i]] = nets[i];
        for (const auto& child : definition->second.instances)
            expand(child, name + ".", inner, depth + 1);
    };

    auto top_lines = logical_lines(top_line);
    if (top_lines.size() != 1) throw MeasureError("the top instance must be one logical line");
    std::vector<std::string> top;
    for (const auto& word : split(top_lines.front())) {
        std::string w = lower(word);
        if (w == "params:" || w.find('=') != std::string::npos) break;
        top.push_back(w);
    }
    expand(top, "", {}, 0);
    return found;
}

}  // namespace lane
