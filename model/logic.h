// The loop's view of the control logic: synth_ctrl's pins
#pragma once

#include <cstdint>

namespace model {

struct LogicInputs {
    bool rst_n = false;
    bool ref_clk = false;
    bool fbdiv = false;
    bool pclk = false;
    bool presetn = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    std::uint8_t paddr = 0;
    std::uint32_t pwdata = 0;
    bool rcslow = false;
    bool vchi = false;
    bool vclo = false;
    int cnt = 0;
};

struct LogicOutputs {
    int trim = 0;
    int range = 0;
    int cap = 0;
    int unit = 0;
    int half = 0;
    int mod = 0;
    bool tapen = false;
    bool preset = false;
    bool hold = false;
    bool selsyn = false;
    bool pd = true;
    bool cnten = false;
    bool cntclr = true;
    bool locked = false;
    bool lol = false;
    bool lor = false;
    bool calfail = false;
    std::uint32_t prdata = 0;
};

class Logic {
  public:
    virtual ~Logic() = default;
    // Apply the inputs, settle the logic and return its outputs.
    virtual LogicOutputs eval(const LogicInputs& inputs) = 0;
};

}  // namespace model
