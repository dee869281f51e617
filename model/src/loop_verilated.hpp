// tisane_logic through Verilator
#pragma once

#include "loop_logic.hpp"

#include <memory>

namespace tisane {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;
    VerilatedLogic(const VerilatedLogic&) = delete;
    VerilatedLogic& operator=(const VerilatedLogic&) = delete;

    LogicOutputs evaluate(const LogicInputs& inputs, double t) override;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace tisane
