// ============================================================================
// lane_spice.hpp   corners, deck assembly and ngspice runs
// ============================================================================
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace lane {

// ----------------------------------------------------------------------------
// Corner and run folder
// ----------------------------------------------------------------------------
struct Setup {
    std::string corner;
    double      vdd      = 1.2;
    double      vcc      = 2.5;
    double      temp     = 27;
    double      vcm_far  = 0.9;
    std::string header;          // SPICE file with .lib, .temp, .option seed, .param
    std::string netlist;         // leaf cells, empty for a hand run
    std::string run_dir;
    std::string root;            // project root
    std::string pdk_root;
    bool        signoff  = false;
};

// Reads SIGNOFF_* when SIGNOFF_CORNER is set, else makes a hand-run setup for
// the named corner and writes its header into run_dir.
Setup make_setup(const std::string& hand_corner, const std::string& hand_run_dir);

// Writes .spiceinit with the kit's OSDI lines and one thread.
void write_spiceinit(const Setup& setup);

// ----------------------------------------------------------------------------
// Leaf cells and stand-ins
// ----------------------------------------------------------------------------
// Cells that have a behavioural stand-in, with the circuit file of each.
const std::map<std::string, std::string>& standin_cells();

struct CellChoice {
    std::set<std::string> behavioural;   // cells taken from benches/behavioural
};

// In a sign-off run every cell is transistors. In a hand run a cell whose
// circuit file is missing is taken behavioural, and force adds more.
CellChoice choose_cells(const Setup& setup, const std::set<std::string>& force);

// Writes cells.sp into the run folder (the leaf netlist without the cells
// taken behavioural) and returns the .include lines of a deck: header, cells,
// stand-ins and the parents that the deck needs.
std::string deck_includes(const Setup& setup, const CellChoice& choice, bool with_lane);

// Removes the .subckt blocks named in drop from a netlist text.
std::string drop_subckts(const std::string& text, const std::set<std::string>& drop);

// Whole text of a file; throws when it cannot be read.
std::string slurp(const std::string& path);


// ----------------------------------------------------------------------------
// ngspice
// ----------------------------------------------------------------------------
struct RunResult {
    int    status      = -1;
    double cpu_seconds = 0;
    std::string log;
};

// Runs ngspice -b on deck inside the run folder. Throws when ngspice fails,
// reports an error, or does not print the deck's done marker.
RunResult run_ngspice(const Setup& setup, const std::string& deck, const std::string& marker);

std::string format_number(double value);

// ----------------------------------------------------------------------------
// ASCII raw files and the HBT instances of a netlist
// ----------------------------------------------------------------------------
struct RawData {
    std::vector<std::string>         names;    // node names without v( )
    std::vector<std::vector<double>> points;   // one row per point, in names' order
};

// Every point of an ASCII raw file
RawData read_raw(const std::string& path);

// Values of the first point of an ASCII raw file, by lower-case vector name.
std::map<std::string, double> read_raw_point(const std::string& path);

struct HbtInstance {
    std::string name;        // flat instance name, e.g. xlane.xsu.xq1
    std::string collector;   // flat net names
    std::string base;
    std::string emitter;
};

// Flattens the netlist below one top instance line and lists every
// instance of the cell hbt_cell (case-insensitive).
std::vector<HbtInstance> find_hbts(const std::string& netlist_text, const std::string& top_line,
                                   const std::string& hbt_cell);

}  // namespace lane
