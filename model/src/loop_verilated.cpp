#include "loop_verilated.hpp"

#include "Vtisane_logic.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>

namespace tisane {

struct VerilatedLogic::Model {
    VerilatedContext context;
    Vtisane_logic top{&context};
};

// rst_n starts high, so the model's first evaluation in reset makes a falling edge for the
// asynchronous resets
VerilatedLogic::VerilatedLogic() : model_(std::make_unique<Model>())
{
    model_->top.rst_n = 1;
    model_->top.eval();
}

VerilatedLogic::~VerilatedLogic()
{
    model_->top.final();
}

LogicOutputs VerilatedLogic::evaluate(const LogicInputs& inputs, double t)
{
    auto& top = model_->top;
    model_->context.time(static_cast<std::uint64_t>(std::max(0.0, std::round(t * 1e12))));

    // Data settles before the clocks move, as it would at a real edge
    top.rst_n = inputs.rst_n;
    top.cfg_we = inputs.cfg_we;
    top.cfg_addr = static_cast<std::uint8_t>(inputs.cfg_addr & 3);
    top.cfg_wdata = static_cast<std::uint8_t>(inputs.cfg_wdata & 0xff);
    top.early = inputs.early;
    top.late = inputs.late;
    top.eval();

    top.ref_clk = inputs.ref_clk;
    top.div_clk = inputs.div_clk;
    top.eval();

    LogicOutputs outputs;
    outputs.band = top.band;
    outputs.ratio = top.ratio;
    outputs.icp = top.icp;
    outputs.pump_en = top.pump_en;
    outputs.vc_hold = top.vc_hold;
    outputs.power_down = top.power_down;
    outputs.lock = top.lock;
    outputs.precharge = top.precharge;
    outputs.cfg_rdata = top.cfg_rdata;
    return outputs;
}

}  // namespace tisane
