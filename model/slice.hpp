// ============================================================================
// slice.hpp   link, deserialiser and rx_core on the word clock
// ============================================================================
#pragma once

#include "core.hpp"
#include "link.hpp"
#include "parameters.hpp"

#include <deque>

namespace model {

// The slicers decide a symbol about 135 UI before it reaches rx_core's pins
// and the capture edge, which rounds up to three word clocks. th_dac takes
// a new code into its local register on the word clock after rx_core's
// output register, so a code acts one word clock later again.
constexpr int deserialiser_words = 3;
constexpr int dac_register_words = 1;

class Slice {
public:
    Slice(const Parameters& parameters, Core& core, unsigned seed, double phase,
          int pipeline_words = deserialiser_words);

    void  set_condition(const Condition& condition) { link_.set_condition(condition); }
    Link& link() { return link_; }

    // host and supply inputs
    bool reset_n    = false;
    bool vddd_good  = false;
    int  address    = 0;
    int  write_data = 0;
    bool write      = false;

    bool counting = false;   // symbol errors and threshold error
    bool trace    = false;

    long   words                 = 0;
    long   symbols               = 0;
    long   symbol_errors         = 0;
    double worst_threshold_error = 0;   // mV
    double last_threshold_error  = 0;   // mV
    std::array<double, 3> worst_threshold_errors{};   // mV, eyes lower, middle, upper

    // One word clock of the link and rx_core
    void step();

    // The inputs change while the word clock stands still
    void hold();

private:
    const Parameters&  parameters_;
    Core&              core_;
    Link               link_;
    std::deque<Word>   pipeline_;
    std::array<unsigned, slicer_count> dac_register_{};

    CoreInputs inputs(const CoreOutputs& out, const Word& word) const;
};

}  // namespace model
