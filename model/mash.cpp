#include "mash.h"

#include <string>
#include <utility>

#include "fit.h"

namespace model {

namespace {

constexpr std::uint32_t MASK = 0xFFFF;

}  // namespace

Mash::Mash(int order, int frac) : order_(order), frac_(static_cast<std::uint32_t>(frac)) {
    if (order != 2 && order != 3) throw ModelError("the MASH order must be 2 or 3");
    if (frac < 0 || frac > static_cast<int>(MASK)) throw ModelError("the fraction must be 0 to 65535");
    acc_[0] = frac_ >> 1;
}

int Mash::step() {
    const std::uint32_t sum1 = acc_[0] + frac_;
    const std::uint32_t sum2 = acc_[1] + (sum1 & MASK);
    const int carry1 = static_cast<int>(sum1 >> 16);
    const int carry2 = static_cast<int>(sum2 >> 16);
    acc_[0] = sum1 & MASK;
    acc_[1] = sum2 & MASK;
    int y = carry1 + carry2 - carry2_last_;
    carry2_last_ = carry2;
    if (order_ == 3) {
        const std::uint32_t sum3 = acc_[2] + acc_[1];
        const int carry3 = static_cast<int>(sum3 >> 16);
        acc_[2] = sum3 & MASK;
        y += carry3 - 2 * carry3_last_ + carry3_before_;
        carry3_before_ = carry3_last_;
        carry3_last_ = carry3;
    }
    return y;
}

namespace {

class Mash111Ctrl : public Logic {
  public:
    Mash111Ctrl(std::unique_ptr<Logic> ctrl, int n_int, int frac)
        : ctrl_(std::move(ctrl)), n_int_(n_int), frac_(frac), mash_(3, frac) {}

    LogicOutputs eval(const LogicInputs& in) override {
        LogicOutputs out = ctrl_->eval(in);
        const bool rising = in.ref_clk && !clock_;
        const bool falling = !in.ref_clk && clock_;
        clock_ = in.ref_clk;
        if (!in.rst_n) {
            mash_ = Mash(3, frac_);
            y_ = word_ = out_word_ = 0;
            started_ = false;
            return out;
        }
        // mash11's y, its registered word, and synth_ctrl's register of it
        if (rising) y_ = mash_.step();
        if (falling) {
            out_word_ = word_;
            word_ = y_;
            started_ = true;
        }
        if (started_) out.mod = n_int_ + out_word_;
        return out;
    }

  private:
    std::unique_ptr<Logic> ctrl_;
    int n_int_;
    int frac_;
    Mash mash_;
    bool clock_ = false;
    bool started_ = false;
    int y_ = 0;
    int word_ = 0;
    int out_word_ = 0;
};

}  // namespace

std::unique_ptr<Logic> make_mash111_ctrl(std::unique_ptr<Logic> ctrl, int n_int, int frac) {
    return std::make_unique<Mash111Ctrl>(std::move(ctrl), n_int, frac);
}

}  // namespace model
