// MASH modulators in C++, for the porting comparison's MASH 1-1-1
#pragma once

#include <cstdint>
#include <memory>

#include "logic.h"

namespace model {

// A MASH 1-1 (order 2, the same arithmetic as rtl/mash11.sv without dither)
// or MASH 1-1-1 (order 3) of 16-bit accumulators. The first accumulator
// starts at half the fraction, as mash11 is seeded, and the others at zero.
class Mash {
  public:
    Mash(int order, int frac);

    // one reference edge: the next output, -1 to +2 for order 2 and -3 to +4 for order 3
    int step();
    std::uint32_t accumulator(int stage) const { return acc_[stage]; }

  private:
    int order_;
    std::uint32_t frac_;
    std::uint32_t acc_[3] = {0, 0, 0};
    int carry2_last_ = 0;
    int carry3_last_ = 0;
    int carry3_before_ = 0;
};

// synth_ctrl with its modulus word replaced by n_int plus a MASH 1-1-1's
// output, stepped on ref's rising edges from reset release and registered
// twice on falling edges as mash11's word is. The fraction is the one that the
// case writes over APB, taken from reset release on, and the freeze on loss of
// reference does not reach it.
std::unique_ptr<Logic> make_mash111_ctrl(std::unique_ptr<Logic> ctrl, int n_int, int frac);

}  // namespace model
