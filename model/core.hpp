// ============================================================================
// core.hpp   rx_core as seen from the link model
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <string>

namespace model {

// Sequencer states on rx_core's state output
enum CoreState { state_power = 0, state_term = 1, state_offset = 2, state_level = 3,
                 state_lock = 4, state_track = 5, state_fail = 6 };

const char* state_name(int state);

struct CoreInputs {
    bool          reset_n   = false;
    bool          vddd_good = false;
    bool          cm_ok     = false;
    bool          term_cmp  = false;
    std::uint64_t msb       = 0;
    std::uint64_t lsb       = 0;
    std::uint8_t  monitor   = 0;
    int           address   = 0;
    int           write_data = 0;
    bool          write     = false;
};

struct CoreOutputs {
    bool                 en         = false;
    bool                 cal        = false;
    int                  peaking    = 0;
    int                  term_code  = 0;   // binary, from term_gray
    std::array<unsigned, 4> ports{};       // U, M, L, X code ports, th_dac format
    int                  state      = 0;
    int                  fail_cause = 0;
    bool                 word_valid = false;
    int                  read_data  = 0;

    std::array<int, 4> codes() const;      // signed, decoded from the ports
};

class Core {
public:
    virtual ~Core() = default;
    virtual std::string kind() const = 0;
    virtual CoreOutputs outputs() const = 0;

    // One word clock period: inputs settle while the clock is low, then it rises
    virtual void clock(const CoreInputs& inputs) = 0;

    // Inputs settle with the clock held low and no edge
    virtual void hold(const CoreInputs& inputs) = 0;
};

std::unique_ptr<Core> make_rtl_core();

// Fixed codes, enabled and in TRACK from the first clock. It trains nothing,
// so it gives no training time and its codes do not follow the drift.
std::unique_ptr<Core> make_stub_core(const std::array<int, 4>& codes, int peaking, int term_code);

int gray_to_binary(int gray);

}  // namespace model
