// ============================================================================
// core_stub.cpp   fixed-code stand-in for rx_core
// ============================================================================
#include "core.hpp"
#include "link.hpp"

namespace model {

namespace {

class StubCore : public Core {
public:
    StubCore(const std::array<int, 4>& codes, int peaking, int term_code)
    {
        outputs_.en        = true;
        outputs_.peaking   = peaking;
        outputs_.term_code = term_code;
        for (int s = 0; s < 4; ++s) outputs_.ports[s] = dac_port(codes[s]);
        outputs_.state     = state_track;
    }

    std::string kind() const override { return "stub"; }
    CoreOutputs outputs() const override { return outputs_; }
    void clock(const CoreInputs&) override {}
    void hold(const CoreInputs&) override {}

private:
    CoreOutputs outputs_;
};

}  // namespace

std::unique_ptr<Core> make_stub_core(const std::array<int, 4>& codes, int peaking, int term_code)
{
    return std::make_unique<StubCore>(codes, peaking, term_code);
}

const char* state_name(int state)
{
    switch (state) {
    case state_power:  return "POWER";
    case state_term:   return "TERM";
    case state_offset: return "OFFSET";
    case state_level:  return "LEVEL";
    case state_lock:   return "LOCK";
    case state_track:  return "TRACK";
    case state_fail:   return "FAIL";
    default:           return "unknown";
    }
}

int gray_to_binary(int gray)
{
    int binary = 0;
    for (; gray; gray >>= 1) binary ^= gray;
    return binary;
}

std::array<int, 4> CoreOutputs::codes() const
{
    std::array<int, 4> result{};
    for (int s = 0; s < 4; ++s) result[s] = dac_code(ports[s]);
    return result;
}

}  // namespace model
