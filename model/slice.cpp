// ============================================================================
// slice.cpp   link, deserialiser and rx_core on the word clock
// ============================================================================
#include "slice.hpp"

#include <algorithm>
#include <cstdio>

namespace model {

Slice::Slice(const Parameters& parameters, Core& core, unsigned seed, double phase,
             int pipeline_words)
    : parameters_(parameters), core_(core), link_(parameters, seed),
      pipeline_(static_cast<std::size_t>(pipeline_words))
{
    link_.set_phase(phase);
}

CoreInputs Slice::inputs(const CoreOutputs& out, const Word& word) const
{
    CoreInputs in;
    in.reset_n   = reset_n;
    in.vddd_good = vddd_good;
    in.cm_ok     = parameters_.cm_ok && out.en;
    in.term_cmp  = link_.term_cmp(out.term_code);
    in.msb       = word.msb;
    in.lsb       = word.lsb;
    in.monitor   = word.monitor;
    in.address    = address;
    in.write_data = write_data;
    in.write      = write;
    return in;
}

void Slice::step()
{
    CoreOutputs out = core_.outputs();

    Controls controls;
    controls.ports   = dac_register_;
    controls.en      = out.en;
    controls.cal     = out.cal;
    controls.peaking = out.peaking;
    dac_register_    = out.ports;
    Word word = link_.next_word(controls);

    if (counting) {
        for (int k = 0; k < word_symbols; ++k)
            if (word.decided[k] != word.sent[k]) ++symbol_errors;
        symbols += word_symbols;

        std::array<int, slicer_count> live{};
        for (int s = 0; s < slicer_count; ++s) live[s] = dac_code(controls.ports[s]);
        auto errors = threshold_errors(link_.condition(), link_.channel(out.peaking), live);
        for (int e = 0; e < 3; ++e) worst_threshold_errors[e] = std::max(worst_threshold_errors[e], errors[e]);
        last_threshold_error  = *std::max_element(errors.begin(), errors.end());
        worst_threshold_error = std::max(worst_threshold_error, last_threshold_error);
    }

    pipeline_.push_back(word);
    Word delivered = pipeline_.front();
    pipeline_.pop_front();

    core_.clock(inputs(out, delivered));
    ++words;

    CoreOutputs now = core_.outputs();
    if (trace && now.state != out.state) {
        auto codes = now.codes();
        std::fprintf(stderr, "word %ld  %s -> %s  cause %d  codes U %d M %d L %d X %d  term %d\n",
                     words, state_name(out.state), state_name(now.state), now.fail_cause,
                     codes[upper], codes[middle], codes[lower], codes[monitor], now.term_code);
    }
}

void Slice::hold()
{
    CoreOutputs out = core_.outputs();
    core_.hold(inputs(out, pipeline_.back()));
}

}  // namespace model
