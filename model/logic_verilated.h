// synth_ctrl, and mash11 alone with fixed codes, as Verilated models
#pragma once

#include <memory>

#include "logic.h"

namespace model {

std::unique_ptr<Logic> make_synth_ctrl();

// Fixed band, trim, unit and half, loop closed, every tap on, and mod from
// mash11 alone, reset until rst_n rises (the transistor loop run's set-up).
struct FixedCodes {
    int trim = 0;
    int range = 0;
    int cap = 0;
    int unit = 0;
    int half = 0;
    int n_int = 10;
    int frac = 0;
    bool dither = false;
    // ref falling edges after rst_n rises for which mash11 stays in reset
    int release_falls = 0;
};

std::unique_ptr<Logic> make_modulator(const FixedCodes& codes);

}  // namespace model
