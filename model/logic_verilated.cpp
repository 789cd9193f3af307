// Verilated logic behind the Logic interface
#include "logic_verilated.h"

#include "Vmash11.h"
#include "Vsynth_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

class SynthCtrl : public Logic {
  public:
    SynthCtrl() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vsynth_ctrl>(context_.get())) {
        // The asynchronous resets act on a falling edge, so rst_n starts high.
        top_->rst_n = 1;
        top_->presetn = 1;
        top_->eval();
    }

    ~SynthCtrl() override { top_->final(); }

    LogicOutputs eval(const LogicInputs& in) override {
        top_->rst_n = in.rst_n;
        top_->ref_clk = in.ref_clk;
        top_->fbdiv = in.fbdiv;
        top_->pclk = in.pclk;
        top_->presetn = in.presetn;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = in.paddr;
        top_->pwdata = in.pwdata;
        top_->rcslow = in.rcslow;
        top_->vchi = in.vchi;
        top_->vclo = in.vclo;
        top_->cnt = static_cast<unsigned>(in.cnt) & 0xFFF;
        top_->eval();

        LogicOutputs out;
        out.trim = top_->trim;
        out.range = top_->range;
        out.cap = top_->cap;
        out.unit = top_->unit;
        out.half = top_->half;
        out.mod = top_->mod;
        out.tapen = top_->tapen;
        out.preset = top_->preset;
        out.hold = top_->hold;
        out.selsyn = top_->selsyn;
        out.pd = top_->pd;
        out.cnten = top_->cnten;
        out.cntclr = top_->cntclr;
        out.locked = top_->locked;
        out.lol = top_->lol;
        out.lor = top_->lor;
        out.calfail = top_->calfail;
        out.prdata = top_->prdata;
        return out;
    }

  private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsynth_ctrl> top_;
};

class Modulator : public Logic {
  public:
    explicit Modulator(const FixedCodes& codes)
        : codes_(codes), context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vmash11>(context_.get())) {
        top_->rst_n = 1;
        top_->n_int = codes.n_int;
        top_->frac = codes.frac;
        top_->dither_en = codes.dither;
        top_->eval();
    }

    ~Modulator() override { top_->final(); }

    LogicOutputs eval(const LogicInputs& in) override {
        const bool falling = clock_ && !in.ref_clk;
        clock_ = in.ref_clk;
        top_->rst_n = in.rst_n && falls_ >= codes_.release_falls;
        top_->clk = in.ref_clk;
        top_->eval();
        if (!in.rst_n) falls_ = 0;
        else if (falling) ++falls_;

        LogicOutputs out;
        out.trim = codes_.trim;
        out.range = codes_.range;
        out.cap = codes_.cap;
        out.unit = codes_.unit;
        out.half = codes_.half;
        out.mod = top_->mod;
        out.tapen = true;
        out.preset = false;
        // S2 stays open until the modulator leaves reset, as the loop closes then
        out.hold = !in.rst_n;
        out.selsyn = true;
        out.pd = false;
        out.cnten = false;
        out.cntclr = true;
        return out;
    }

  private:
    FixedCodes codes_;
    bool clock_ = false;
    int falls_ = 0;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vmash11> top_;
};

}  // namespace

std::unique_ptr<Logic> make_synth_ctrl() { return std::make_unique<SynthCtrl>(); }

std::unique_ptr<Logic> make_modulator(const FixedCodes& codes) { return std::make_unique<Modulator>(codes); }

}  // namespace model
