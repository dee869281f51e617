// Control logic as the loop model sees it: the ports of tisane_logic
#pragma once

namespace tisane {

struct LogicInputs {
    bool ref_clk = false;
    bool rst_n = false;
    bool cfg_we = false;
    int cfg_addr = 0;
    int cfg_wdata = 0;
    bool div_clk = false;
    bool early = false;
    bool late = false;
};

// Values held in reset
struct LogicOutputs {
    int band = 0;
    int ratio = 2;
    int icp = 8;
    bool pump_en = false;
    bool vc_hold = true;
    bool power_down = true;
    bool lock = false;
    bool precharge = true;
    int cfg_rdata = 0;
};

class Logic {
public:
    virtual ~Logic() = default;

    // Settles the logic on new inputs at time t (s) and returns its outputs
    virtual LogicOutputs evaluate(const LogicInputs& inputs, double t) = 0;
};

// Fixed codes and no logic, for the loop's own tests and the transistor comparison
class StaticLogic : public Logic {
public:
    explicit StaticLogic(const LogicOutputs& codes) : codes_(codes) {}

    LogicOutputs evaluate(const LogicInputs&, double) override { return codes_; }

private:
    LogicOutputs codes_;
};

// Closed loop: pump on, hold off, bias on
inline LogicOutputs closed_loop_codes(int band, int ratio_code, int icp_code = 8)
{
    LogicOutputs codes;
    codes.band = band;
    codes.ratio = ratio_code;
    codes.icp = icp_code;
    codes.pump_en = true;
    codes.vc_hold = false;
    codes.power_down = false;
    codes.precharge = false;
    return codes;
}

}  // namespace tisane
