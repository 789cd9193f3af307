// Event-driven loop around the control logic
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace model {

namespace {

constexpr double NEVER = std::numeric_limits<double>::infinity();

}  // namespace

NoiseSources parse_noise(const std::string& text) {
    NoiseSources noise;
    if (text == "none") return noise;
    if (text == "all") return {true, true, true, true};
    std::istringstream words(text);
    std::string word;
    bool any = false;
    while (std::getline(words, word, ',')) {
        any = true;
        if (word == "ring") noise.ring = true;
        else if (word == "detector") noise.detector = true;
        else if (word == "hold") noise.hold = true;
        else if (word == "edges") noise.edges = true;
        else throw ModelError("unknown noise source '" + word + "'");
    }
    if (!any) throw ModelError("noise= needs all, none or a list of ring, detector, hold, edges");
    return noise;
}

void require_noise_keys(const Fit& fit, const NoiseSources& noise) {
    auto need = [&](const std::optional<double>& value, const char* key) {
        if (!value) throw ModelError("the fit has no " + std::string(key) + ", which this noise needs");
    };
    if (noise.ring && fit.ring_fm_hz.empty())
        throw ModelError("the fit has no ring_fm_hz, ring_fm_local_sy and ring_fm_shared_sy, which this noise needs");
    if (noise.detector) need(fit.detector_noise_v, "detector_noise_v");
    if (noise.hold) need(fit.hold_noise_v, "hold_noise_v");
    if (noise.edges) need(fit.edge_jitter_s, "edge_jitter_s");
}

Loop::Loop(const Fit& fit, const Fit* fit2, double ramp_s, std::unique_ptr<Logic> logic, const LoopSettings& settings)
    : params_(params_of(fit)),
      params_first_(params_),
      params_second_(params_),
      settings_(settings),
      logic_(std::move(logic)),
      now_(-settings.prerun_s),
      divider_(params_.mmd_load_edge, 10, 5),
      delay_line_(settings.taps),
      detector_(params_, settings.line_weights),
      detector_noise_(4 * settings.seed + 2),
      hold_noise_(4 * settings.seed + 3),
      edge_noise_(4 * settings.seed + 4) {
    require_noise_keys(fit, settings.noise);
    if (fit2) {
        if (!(ramp_s > 0)) throw ModelError("--fit2 needs a positive --ramp-us");
        if (fit2->fref_hz != fit.fref_hz) throw ModelError("the two fits have different reference frequencies");
        require_noise_keys(*fit2, settings.noise);
        params_second_ = params_of(*fit2);
        ramp_ = true;
        ramp_s_ = ramp_s;
    }
    if (settings.noise.ring)
        ring_noise_ = RingNoise(fit_ring_spectrum(params_.ring_fm_hz, params_.ring_fm_sy), 4 * settings.seed + 1);
    if (settings.prerun_s < 0) throw ModelError("the pre-run cannot be negative");
    if (settings.line_weights.empty() ? settings.taps != TAPS
                                      : static_cast<int>(settings.line_weights.size()) != settings.taps)
        throw ModelError("the delay line needs one weight per tap");
    if (settings.unit_thirds) delay_line_.set_unit_thirds(settings.unit_thirds);
    if (!(settings.tuning_gain > 0)) throw ModelError("the tuning gain must be positive");
    taps_.assign(static_cast<std::size_t>(settings.taps), false);
    tap_rises_.resize(taps_.size());
    tap_falls_.resize(taps_.size());
    duty_ = settings.refin_duty;
    ref_high_s_ = corrected_duty(params_, duty_) / params_.fref_hz;

    // Every flop starts at zero, reset synchronizer outputs too, so the
    // resets they drive would never see a falling edge. A few clocks with
    // rst_n high set the synchronizers first.
    inputs_.rst_n = true;
    inputs_.presetn = true;
    for (int cycle = 0; cycle < 3; ++cycle) {
        for (bool level : {true, false}) {
            inputs_.ref_clk = inputs_.fbdiv = inputs_.pclk = level;
            logic_->eval(inputs_);
        }
    }
    inputs_.rst_n = false;
    inputs_.presetn = false;
    outputs_ = logic_->eval(inputs_);

    divider_ = Divider(params_.mmd_load_edge, outputs_.mod, outputs_.half);
    detector_.set_tau(now_, params_.tau_by_code.at(outputs_.trim));
    if (settings.prerun_s > 0)
        detector_.set_state(settings.prerun_vctrl, settings.prerun_vctrl, settings.prerun_vctrl);
    detector_.set_preset(now_, outputs_.preset);
    detector_.set_hold(now_, outputs_.hold);
    counter_.set_clear(outputs_.cntclr);
    tuning_ = TuningPort(params_.tune_delay_s, params_.tune_tau_s, params_.tune_slow_tau_s, params_.tune_slow_share);
    if (!outputs_.pd) start_oscillator(now_);

    schedule(0, Kind::RESET);
    if (settings.reference) {
        schedule(refin_rise_time(0), Kind::REFIN_RISE, 0);
        schedule(grid_time(0), Kind::PROBE, 0);
    }
    if (settings.pclk_hz > 0) schedule(settings.pclk_first_rise_s, Kind::PCLK_RISE);
}

void Loop::write_register(std::uint8_t address, std::uint32_t data) { writes_.push_back({address, data}); }

void Loop::stop_reference(bool level) {
    stop_pending_ = true;
    stop_level_ = level;
}

void Loop::shift_reference(long long from_period, double delta_s) {
    shift_from_ = from_period;
    shift_s_ = delta_s;
}

double Loop::refin_rise_time(long long index) const {
    const double period = 1 / params_first_.fref_hz;
    double t = settings_.refin_first_rise_s + index * period;
    if (shift_from_ >= 0 && index >= shift_from_) t += shift_s_;
    return t;
}

double Loop::grid_time(long long index) const {
    return settings_.refin_first_rise_s + index / params_first_.fref_hz + params_first_.refdcc_delay_s;
}

long long Loop::grid_index_after(double t) const {
    return static_cast<long long>(std::ceil((t - grid_time(0)) * params_first_.fref_hz - 1e-9));
}

double Loop::first_rise(const std::string& flag, double since) const {
    for (const auto& change : status_changes_)
        if (change.flag == flag && change.level && change.t >= since) return change.t;
    return -1;
}

void Loop::schedule(double t, Kind kind, long long index, bool level) {
    queue_.push(Event{std::max(t, now_), order_++, kind, index, level});
}

bool Loop::run_until(double t_end, const std::function<bool()>& stop) {
    for (;;) {
        const double t_event = queue_.empty() ? NEVER : queue_.top().t;
        const double t_edge = oscillator_.running() ? oscillator_.next_edge() : NEVER;
        if (std::min(t_event, t_edge) > t_end) {
            now_ = std::max(now_, t_end);
            return false;
        }
        if (t_edge <= t_event) {
            oscillator_edge();
        } else {
            const Event event = queue_.top();
            queue_.pop();
            now_ = event.t;
            handle(event);
        }
        if (stop && stop()) return true;
    }
}

void Loop::evaluate(double t) {
    const LogicOutputs before = outputs_;
    outputs_ = logic_->eval(inputs_);
    apply(t, before);
}

void Loop::apply(double t, const LogicOutputs& before) {
    const LogicOutputs& after = outputs_;
    if (after.trim != before.trim) {
        if (after.trim < 0 || after.trim >= TRIM_CODES) throw ModelError("trim code out of range");
        detector_.set_tau(t, params_.tau_by_code[after.trim]);
    }
    if (after.preset != before.preset) detector_.set_preset(t, after.preset);
    if (after.hold != before.hold) {
        detector_.set_hold(t, after.hold);
        if (after.hold) {
            ph2_ = false;
        } else if (!ref_ && !ph1_ && !ph2_ && !ph2_pending_) {
            // ph2 waits only for hold when ref is already low
            ph2_pending_ = true;
            schedule(t + params_.nonov_delay_s, Kind::PH2_RISE);
        }
    }
    if (after.cntclr != before.cntclr) {
        counter_.set_clear(after.cntclr);
        inputs_.cnt = counter_.value();
    }
    if (after.pd != before.pd) {
        if (after.pd) oscillator_.stop();
        else start_oscillator(t);
    }
    if (after.range != before.range || after.cap != before.cap || after.preset != before.preset ||
        after.hold != before.hold)
        update_frequency(t);

    auto note = [&](const char* flag, bool was, bool is) {
        if (was != is) status_changes_.push_back({t, flag, is});
    };
    note("locked", before.locked, after.locked);
    note("lol", before.lol, after.lol);
    note("lor", before.lor, after.lor);
    note("calfail", before.calfail, after.calfail);
}

void Loop::update_frequency(double t) {
    detector_.advance(t);
    tuning_.set(t, detector_.vctrl());
    if (oscillator_.running())
        oscillator_.set_frequency(t, ring_hz(ring_control(t)));
}

void Loop::start_oscillator(double t) {
    detector_.advance(t);
    tuning_.reset(t, detector_.vctrl());
    oscillator_.start(t, ring_hz(detector_.vctrl()));
}

// The frequency holds between updates, so the port is read halfway to the
// edge that the present frequency gives, which leaves an error of second
// order in the cycle over the port's time constant.
double Loop::ring_control(double t) {
    if (tuning_.passes_at_once()) return detector_.vctrl();
    tuning_.advance(t);
    return tuning_.at((t + oscillator_.next_edge()) / 2);
}

// A tuning gain other than one scales the ring's offset from its band's
// frequency at vmid, to move the loop's bandwidth.
double Loop::ring_hz(double vctrl) const {
    const double f = ring_frequency(params_, outputs_.range, outputs_.cap, vctrl);
    if (settings_.tuning_gain == 1) return f;
    const double band = params_.band_hz[outputs_.range][outputs_.cap];
    return band + settings_.tuning_gain * (f - band);
}

void Loop::update_params(double t) {
    if (!ramp_) return;
    const double weight = std::clamp(t / ramp_s_, 0.0, 1.0);
    params_ = blend(params_first_, params_second_, weight);
    detector_.set_params(t, params_);
    detector_.set_tau(t, params_.tau_by_code[outputs_.trim]);
    tuning_.set_response(params_.tune_delay_s, params_.tune_tau_s, params_.tune_slow_tau_s, params_.tune_slow_share);
    ref_high_s_ = corrected_duty(params_, duty_) / params_first_.fref_hz;
    update_frequency(t);
}

bool Loop::fbdiv_at(double t) const {
    bool level = false;
    for (const auto& [time, value] : fbdiv_changes_) {
        if (time > t) break;
        level = value;
    }
    return level;
}

double Loop::jitter() {
    if (!settings_.noise.edges) return 0;
    return params_.edge_jitter_s * edge_noise_();
}

void Loop::oscillator_edge() {
    const double t = oscillator_.edge(settings_.noise.ring ? &ring_noise_ : nullptr);
    now_ = t;

    // the tuning port moves the frequency between vctrl's own changes
    if (!tuning_.passes_at_once() && !detector_.hold())
        oscillator_.set_frequency(t, ring_hz(ring_control(t)));

    // hold-node droop, taken once per cycle
    if (detector_.hold()) update_frequency(t);

    // divider
    const Divider::Step step = divider_.edge(outputs_.mod, outputs_.half);
    if (step.rise || step.fall) {
        const double change = t + params_.mmd_delay_s;
        fbdiv_changes_.emplace_back(change, step.rise);
        (step.rise ? fbdiv_rises_ : fbdiv_falls_).push_back(change);
        schedule(change, Kind::FBDIV, 0, step.rise);
    }
    while (fbdiv_changes_.size() > 4) fbdiv_changes_.pop_front();

    // delay line
    // A negative setup time samples fbdiv after this edge, so the sample
    // waits for its own event, by which time fbdiv's change is scheduled.
    dline_clocks_.emplace_back(t, t - params_.dline_setup_s);
    schedule(t - params_.dline_setup_s, Kind::DLINE_CLOCK);

    // counter
    counter_.edge(outputs_.cnten);
    inputs_.cnt = counter_.value();
}

void Loop::dline_clock() {
    const auto [clock, sample] = dline_clocks_.front();
    dline_clocks_.pop_front();
    const auto& taps = delay_line_.edge(fbdiv_at(sample), outputs_.unit, outputs_.tapen);
    const auto& lags = delay_line_.lags();
    for (std::size_t tap = 0; tap < taps.size(); ++tap) {
        if (taps[tap] == taps_[tap]) continue;
        taps_[tap] = taps[tap];
        // a tap on a later ring phase, at the present cycle's frequency
        const double phase = lags[tap] ? lags[tap] / (3 * oscillator_.frequency()) : 0.0;
        const double edge =
            clock + phase + (taps[tap] ? params_.dline_rise_s : params_.dline_fall_s) + jitter();
        if (edge < sample) throw ModelError("a tap changes before its flop samples fbdiv: -dline_setup_s exceeds the clock to output delay");
        (taps[tap] ? tap_rises_ : tap_falls_)[tap].push_back(edge);
        schedule(edge + params_.xor_delay_s, Kind::XOR_INPUT, static_cast<long long>(tap) + 1, taps[tap]);
    }
}

void Loop::apb_step() {
    switch (bus_phase_) {
        case 0:
            if (writes_.empty() || !inputs_.presetn) break;
            inputs_.psel = true;
            inputs_.pwrite = true;
            inputs_.penable = false;
            inputs_.paddr = writes_.front().address;
            inputs_.pwdata = writes_.front().data;
            bus_phase_ = 1;
            break;
        case 1:
            inputs_.penable = true;
            bus_phase_ = 2;
            break;
        default:
            inputs_.psel = false;
            inputs_.penable = false;
            inputs_.pwrite = false;
            writes_.pop_front();
            bus_phase_ = 0;
            break;
    }
}

void Loop::handle(const Event& event) {
    const double t = event.t;
    const Params& p = params_;
    switch (event.kind) {
        case Kind::RESET:
            inputs_.rst_n = true;
            inputs_.presetn = true;
            evaluate(t);
            break;

        // refdcc regenerates ref from refin's rising edge alone
        case Kind::REFIN_RISE:
            refin_edges_.push_back(t);
            if (stop_pending_ && stop_level_) {
                stop_pending_ = false;
                stopped_ = true;
                stop_time_ = t;
            } else {
                schedule(t + duty_ / params_first_.fref_hz, Kind::REFIN_FALL, event.index);
            }
            schedule(t + p.refdcc_delay_s, Kind::REF_RISE, event.index);
            break;
        case Kind::REFIN_FALL:
            refin_edges_.push_back(t);
            if (stop_pending_ && !stop_level_) {
                stop_pending_ = false;
                stopped_ = true;
                stop_time_ = t;
            } else {
                schedule(refin_rise_time(event.index + 1), Kind::REFIN_RISE, event.index + 1);
            }
            break;

        case Kind::REF_RISE:
            update_params(t);
            ref_ = true;
            inputs_.ref_clk = true;
            evaluate(t);
            detector_.advance(t);
            ref_rises_.push_back(t);
            ref_cycles_.push_back(oscillator_.cycles_at(t));
            periods_.push_back({t, detector_.vctrl(), detector_.v1(), outputs_.range, outputs_.cap, outputs_.trim,
                                outputs_.mod, outputs_.tapen, outputs_.preset, outputs_.hold, outputs_.locked});
            schedule(t + ref_high_s_, Kind::REF_FALL);
            schedule(t + p.xor_delay_s, Kind::XOR_INPUT, 0, true);
            schedule(Nonov::ph2_fall(p, t), Kind::PH2_FALL);
            schedule(Nonov::ph1_rise(p, t), Kind::PH1_RISE);
            break;
        case Kind::REF_FALL:
            ref_ = false;
            inputs_.ref_clk = false;
            evaluate(t);
            ref_falls_.push_back(t);
            schedule(t + p.xor_delay_s, Kind::XOR_INPUT, 0, false);
            schedule(Nonov::ph1_fall(p, t), Kind::PH1_FALL);
            ph2_pending_ = true;
            schedule(Nonov::ph2_rise(p, t), Kind::PH2_RISE);
            break;

        // sampling phases, comparators and the replica
        case Kind::PH1_RISE:
            ph1_ = true;
            detector_.ph1_rise(t);
            inputs_.vchi = detector_.vctrl() > p.vhi;
            inputs_.vclo = detector_.vctrl() < p.vlo;
            break;
        case Kind::PH1_FALL:
            ph1_ = false;
            detector_.ph1_fall(t, settings_.noise.detector ? p.detector_noise_v * detector_noise_() : 0.0);
            break;
        case Kind::PH2_RISE:
            ph2_pending_ = false;
            if (outputs_.hold || ref_) break;
            ph2_ = true;
            detector_.ph2_rise(t, settings_.noise.hold ? p.hold_noise_v * hold_noise_() : 0.0);
            inputs_.rcslow = p.tau_by_code[outputs_.trim] > p.rccal_tau_s;
            update_frequency(t);
            break;
        case Kind::PH2_FALL:
            ph2_ = false;
            break;

        case Kind::FBDIV:
            inputs_.fbdiv = event.level;
            evaluate(t);
            break;
        case Kind::XOR_INPUT:
            detector_.set_input(t, static_cast<int>(event.index), event.level);
            break;
        case Kind::DLINE_CLOCK:
            dline_clock();
            break;

        case Kind::PCLK_RISE:
            inputs_.pclk = true;
            evaluate(t);
            schedule(t + 0.5 / settings_.pclk_hz, Kind::PCLK_FALL);
            break;
        case Kind::PCLK_FALL:
            inputs_.pclk = false;
            apb_step();
            evaluate(t);
            schedule(t + 0.5 / settings_.pclk_hz, Kind::PCLK_RISE);
            break;

        case Kind::PROBE:
            grid_cycles_.push_back(oscillator_.cycles_at(t));
            schedule(grid_time(event.index + 1), Kind::PROBE, event.index + 1);
            break;
    }
}

}  // namespace model
