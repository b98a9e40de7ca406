// ============================================================================
// core_rtl.cpp   Verilated rx_core
// ============================================================================
#include "core.hpp"

#include "Vrx_core.h"
#include "verilated.h"

namespace model {

namespace {

class RtlCore : public Core {
public:
    RtlCore() : top_(&context_)
    {
        top_.wordclk = 0;
        top_.rst_n   = 0;
        top_.eval();
    }

    ~RtlCore() override { top_.final(); }

    std::string kind() const override { return "rtl"; }

    CoreOutputs outputs() const override
    {
        CoreOutputs out;
        out.en         = top_.en;
        out.cal        = top_.cal;
        out.peaking    = top_.pk;
        out.term_code  = gray_to_binary(top_.term_gray);
        out.ports      = {top_.code_u, top_.code_m, top_.code_l, top_.code_x};
        out.state      = top_.state;
        out.fail_cause = top_.fail_cause;
        out.word_valid = top_.word_valid;
        out.read_data  = top_.rdata;
        return out;
    }

    void clock(const CoreInputs& in) override
    {
        hold(in);
        top_.wordclk = 1;
        top_.eval();
        context_.timeInc(1);
    }

    void hold(const CoreInputs& in) override
    {
        top_.wordclk   = 0;
        top_.rst_n     = in.reset_n;
        top_.vddd_good = in.vddd_good;
        top_.cm_ok     = in.cm_ok;
        top_.term_cmp  = in.term_cmp;
        top_.msb       = in.msb;
        top_.lsb       = in.lsb;
        top_.mon       = in.monitor;
        top_.addr      = static_cast<unsigned>(in.address) & 0x3f;
        top_.wdata     = static_cast<unsigned>(in.write_data) & 0xffff;
        top_.we        = in.write;
        top_.eval();
        context_.timeInc(1);
    }

private:
    VerilatedContext context_;
    Vrx_core         top_;
};

}  // namespace

std::unique_ptr<Core> make_rtl_core() { return std::make_unique<RtlCore>(); }

}  // namespace model
