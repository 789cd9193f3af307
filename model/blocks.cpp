// Fitted behaviour of the analog blocks
#include "blocks.h"

#include <algorithm>
#include <cmath>
#include <string>
#include <tuple>

namespace model {

namespace {

constexpr double PI = 3.14159265358979323846;

}  // namespace

// normal deviates

double Gaussian::uniform() {
    return (static_cast<double>(engine_() >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

double Gaussian::operator()() {
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double u, v, s;
    do {
        u = 2 * uniform() - 1;
        v = 2 * uniform() - 1;
        s = u * u + v * v;
    } while (s >= 1 || s == 0);
    const double scale = std::sqrt(-2 * std::log(s) / s);
    spare_ = v * scale;
    has_spare_ = true;
    return u * scale;
}

// ring noise

RingNoise::RingNoise(const RingSpectrum& spectrum, std::uint64_t seed)
    : enabled_(true), white_sy_(spectrum.white_sy), gaussian_(seed) {
    for (const FirstOrder& process : spectrum.processes) {
        corners_hz_.push_back(process.corner_hz);
        sigma_.push_back(std::sqrt(process.variance));
        state_.push_back(sigma_.back() * gaussian_());
    }
    decay_.assign(corners_hz_.size(), 0.0);
}

void RingNoise::cycle(double f, double& delay_s, double& offset) {
    delay_s = 0;
    offset = 0;
    if (!enabled_) return;
    const double period = 1 / f;
    // per-cycle period jitter of white FM: sigma^2 = S_y / (2 f)
    delay_s = std::sqrt(white_sy_ / (2 * f)) * gaussian_();

    // The decay factors follow the period only when it moves by more than
    // 0.1 %, which keeps exp() out of most cycles.
    if (std::fabs(period - decay_period_) > 1e-3 * period) {
        decay_period_ = period;
        for (std::size_t k = 0; k < corners_hz_.size(); ++k)
            decay_[k] = std::exp(-2 * PI * corners_hz_[k] * period);
    }
    for (std::size_t k = 0; k < corners_hz_.size(); ++k) {
        const double a = decay_[k];
        state_[k] = a * state_[k] + std::sqrt(1 - a * a) * sigma_[k] * gaussian_();
        offset += state_[k];
    }
}

// oscillator

void Oscillator::start(double t, double f_nominal) {
    running_ = true;
    t_phase_ = t;
    phase_ = 0;
    offset_ = 0;
    nominal_ = f_nominal;
    frequency_ = f_nominal;
    if (!(f_nominal > 0)) throw ModelError("the ring would start at a frequency that is not positive");
}

void Oscillator::stop() { running_ = false; }

void Oscillator::set_frequency(double t, double f_nominal) {
    if (!(f_nominal > 0)) throw ModelError("the ring frequency is not positive at this control voltage");
    if (running_) {
        phase_ += (t - t_phase_) * frequency_;
        t_phase_ = t;
    }
    nominal_ = f_nominal;
    frequency_ = nominal_ * (1 + offset_);
}

double Oscillator::next_edge() const {
    return t_phase_ + std::max(0.0, 1 - phase_) / frequency_;
}

double Oscillator::edge(RingNoise* noise) {
    const double t = next_edge();
    ++edges_;
    t_phase_ = t;
    phase_ = 0;
    if (noise && noise->enabled()) {
        double delay = 0;
        noise->cycle(nominal_, delay, offset_);
        frequency_ = nominal_ * (1 + offset_);
        phase_ = -delay * frequency_;
    }
    return t;
}

double Oscillator::cycles_at(double t) const {
    if (!running_) return static_cast<double>(edges_) + phase_;
    return static_cast<double>(edges_) + phase_ + (t - t_phase_) * frequency_;
}

namespace {

// measured tuning curve, held flat past its ends
double curve_at(const Params& params, double vctrl) {
    const auto& v = params.tune_curve_v;
    const auto& rel = params.tune_curve_rel;
    if (vctrl <= v.front()) return rel.front();
    for (int point = 1; point < CURVE_POINTS; ++point)
        if (vctrl <= v[point])
            return rel[point - 1] + (rel[point] - rel[point - 1]) * (vctrl - v[point - 1]) / (v[point] - v[point - 1]);
    return rel.back();
}

}  // namespace

// Inside vlo to vhi the ring follows its range's own gain terms. A phase
// step drives vctrl far past vhi, where the V-to-I pair runs out of tail
// current, so outside the window the measured curve's shape carries on from
// the window's edge.
double ring_frequency(const Params& params, int range, int cap, double vctrl) {
    if (range < 0 || range >= RANGES || cap < 0 || cap >= CAP_CODES)
        throw ModelError("band code out of range");
    if (std::isnan(params.kvco_rel[range]))
        throw ModelError("the fit has no kvco_rel." + std::to_string(range) + " for the range the loop entered");
    const double edge = std::clamp(vctrl, params.vlo, params.vhi);
    const double dv = edge - params.vmid;
    double relative = 1 + params.kvco_rel[range] * dv + params.kvco_curv[range] * dv * dv;
    if (vctrl != edge) relative *= curve_at(params, vctrl) / curve_at(params, edge);
    return params.band_hz[range][cap] * relative;
}

// tuning port

TuningPort::TuningPort(double delay_s, double tau_s, double slow_tau_s, double slow_share) {
    set_response(delay_s, tau_s, slow_tau_s, slow_share);
}

void TuningPort::set_response(double delay_s, double tau_s, double slow_tau_s, double slow_share) {
    if (!(delay_s >= 0 && tau_s >= 0 && slow_tau_s >= 0))
        throw ModelError("the tuning port's delay and time constants must not be negative");
    if (!(slow_share >= 0 && slow_share < 1)) throw ModelError("the tuning port's slow share must lie in [0, 1)");
    delay_s_ = delay_s;
    tau_s_ = tau_s;
    slow_tau_s_ = slow_tau_s;
    slow_share_ = slow_share;
}

void TuningPort::reset(double t, double vctrl) {
    t_state_ = last_set_ = t;
    output_ = slow_output_ = input_ = vctrl;
    pending_.clear();
}

void TuningPort::set(double t, double vctrl) {
    if (t < last_set_) throw ModelError("the tuning port was set out of time order");
    last_set_ = t;
    if (!pending_.empty() && pending_.back().first == t + delay_s_) pending_.back().second = vctrl;
    else pending_.emplace_back(t + delay_s_, vctrl);
}

namespace {

double relax(double output, double input, double elapsed, double tau) {
    if (tau == 0) return input;
    return input + (output - input) * std::exp(-elapsed / tau);
}

}  // namespace

double TuningPort::at(double t) const {
    if (t < t_state_) throw ModelError("the tuning port was read before its committed time");
    double time = t_state_, output = output_, slow = slow_output_, input = input_;
    for (const auto& [arrival, value] : pending_) {
        if (arrival > t) break;
        output = relax(output, input, arrival - time, tau_s_);
        slow = relax(slow, input, arrival - time, slow_tau_s_);
        time = arrival;
        input = value;
    }
    output = relax(output, input, t - time, tau_s_);
    slow = relax(slow, input, t - time, slow_tau_s_);
    return (1 - slow_share_) * output + slow_share_ * slow;
}

void TuningPort::advance(double t) {
    while (!pending_.empty() && pending_.front().first <= t) {
        const auto [arrival, value] = pending_.front();
        pending_.pop_front();
        output_ = relax(output_, input_, arrival - t_state_, tau_s_);
        slow_output_ = relax(slow_output_, input_, arrival - t_state_, slow_tau_s_);
        t_state_ = arrival;
        input_ = value;
    }
}

// divider

Divider::Divider(int load_edge, int length, int half)
    : load_edge_(load_edge), length_(length), next_(length), high_(half) {
    set_state(0, length, length, half);
}

void Divider::set_state(int position, int length, int next_length, int half) {
    if (length < MOD_MIN || length > MOD_MAX || next_length < MOD_MIN || next_length > MOD_MAX)
        throw ModelError("divider modulus out of range");
    if (half < 1 || half >= length) throw ModelError("divider high time does not fit its cycle");
    position_ = position;
    length_ = length;
    next_ = next_length;
    high_ = half;
}

Divider::Step Divider::edge(int mod, int half) {
    Step step;
    ++position_;
    const int sample = load_edge_ >= 1 ? load_edge_ : length_ + load_edge_;
    if (sample < 1 || sample > length_)
        throw ModelError("the divider's load edge " + std::to_string(load_edge_) + " lies outside a cycle of " +
                         std::to_string(length_));
    if (position_ == sample) {
        if (mod < MOD_MIN || mod > MOD_MAX) throw ModelError("modulus word " + std::to_string(mod) + " out of range");
        next_ = mod;
    }
    if (position_ == length_) {
        step.rise = true;
        position_ = 0;
        length_ = next_;
        if (half < 1 || half >= length_)
            throw ModelError("divider high time " + std::to_string(half) + " does not fit a cycle of " +
                             std::to_string(length_));
        high_ = half;
    } else if (position_ == high_) {
        step.fall = true;
    }
    return step;
}

// delay line

DelayLine::DelayLine(int taps) : taps_(static_cast<std::size_t>(taps)), lags_(static_cast<std::size_t>(taps)) {
    if (taps < 1 || taps > MAX_TAPS || taps % 2 == 0)
        throw ModelError("the delay line takes an odd count of taps from 1 to " + std::to_string(MAX_TAPS));
}

void DelayLine::set_unit_thirds(int thirds) {
    const int longest = (count() - 1) * thirds / 3;
    if (thirds < 0 || longest >= static_cast<int>(SIZE)) throw ModelError("the delay line's unit is out of range");
    unit_thirds_ = thirds;
}

const std::vector<bool>& DelayLine::edge(bool sample, int unit, bool tapen) {
    const unsigned whole = 8 + static_cast<unsigned>(std::min(unit, 4));
    const unsigned thirds = unit_thirds_ ? static_cast<unsigned>(unit_thirds_) : 3 * whole;
    const unsigned centre = static_cast<unsigned>(count() - 1) / 2;
    index_ = (index_ + 1) % SIZE;
    history_[index_] = sample;
    for (unsigned tap = 0; tap < taps_.size(); ++tap) {
        const unsigned delay = (tapen ? tap : centre) * thirds;
        taps_[tap] = history_[(index_ + SIZE - delay / 3) % SIZE];
        lags_[tap] = static_cast<int>(delay % 3);
    }
    return taps_;
}

// detector

Detector::Detector(const Params& params, const std::vector<double>& line_weights)
    : params_(params),
      tau_s_(params.tau_by_code[0]),
      v0_(params.vmid),
      v1_(params.vmid),
      vctrl_(params.vmid),
      line_weights_(line_weights),
      inputs_(1 + (line_weights.empty() ? TAPS : line_weights.size())) {}

void Detector::set_params(double t, const Params& params) {
    advance(t);
    params_ = params;
}

void Detector::set_tau(double t, double tau_s) {
    if (!(tau_s > 0)) throw ModelError("the detector's tau is not positive");
    advance(t);
    tau_s_ = tau_s;
}

double Detector::drive() const {
    double sum = 0;
    if (line_weights_.empty()) {
        for (int tap = 0; tap < TAPS; ++tap)
            if (inputs_[0] != inputs_[tap + 1]) sum += params_.weights[tap];
    } else {
        for (std::size_t tap = 0; tap < line_weights_.size(); ++tap)
            if (inputs_[0] != inputs_[tap + 1]) sum += line_weights_[tap];
    }
    return params_.drive_v * sum;
}

void Detector::advance(double t) {
    const double dt = t - t_;
    if (dt <= 0) return;
    const double target = drive();
    if (s1_) {
        v0_ = target + (v0_ - target) * std::exp(-dt / tau_s_);
        v1_ = v0_;
    } else {
        v0_ = target + (v0_ - target) * std::exp(-dt / (tau_s_ * params_.c0_share));
    }
    if (hold_) {
        if (std::isnan(params_.droop_v_per_s)) throw ModelError("the fit has no droop_v_per_s, and hold is set");
        vctrl_ += params_.droop_v_per_s * dt;
    }
    if (preset_) v1_ = vctrl_ = params_.vmid;
    t_ = t;
}

void Detector::set_input(double t, int input, bool level) {
    if (input < 0 || input >= static_cast<int>(inputs_.size())) throw ModelError("the detector has no such input");
    advance(t);
    inputs_[input] = level;
}

void Detector::ph1_rise(double t) {
    advance(t);
    if (preset_) return;
    const double shared = params_.c0_share * v0_ + (1 - params_.c0_share) * v1_;
    v0_ = v1_ = shared;
    s1_ = true;
}

void Detector::ph1_fall(double t, double noise_v) {
    advance(t);
    if (!s1_) return;
    s1_ = false;
    v1_ += noise_v;
}

void Detector::ph2_rise(double t, double noise_v) {
    advance(t);
    if (preset_ || hold_) return;
    vctrl_ = params_.share_z * vctrl_ + (1 - params_.share_z) * v1_ + noise_v;
    v1_ = vctrl_;
}

void Detector::set_preset(double t, bool on) {
    advance(t);
    preset_ = on;
    if (on) {
        s1_ = false;
        v1_ = vctrl_ = params_.vmid;
    }
}

void Detector::set_hold(double t, bool on) {
    advance(t);
    hold_ = on;
}

void Detector::set_state(double v0, double v1, double vctrl) {
    v0_ = v0;
    v1_ = v1;
    vctrl_ = vctrl;
}

// counter

void Counter::edge(bool cnten) {
    if (!clear_ && second_) count_ = (count_ + 1) & COUNT_MASK;
    second_ = first_;
    first_ = cnten;
}

void Counter::set_clear(bool clear) {
    clear_ = clear;
    if (clear) count_ = 0;
}

// detector self-check

void fit_pole(const std::vector<double>& samples, double& pole, double& final_value) {
    const std::size_t pairs = samples.size() - 1;
    if (samples.size() < 6) throw ModelError("too few samples for a pole");
    double mean_x = 0, mean_y = 0;
    for (std::size_t i = 0; i < pairs; ++i) {
        mean_x += samples[i];
        mean_y += samples[i + 1];
    }
    mean_x /= pairs;
    mean_y /= pairs;
    double sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < pairs; ++i) {
        sxx += (samples[i] - mean_x) * (samples[i] - mean_x);
        sxy += (samples[i] - mean_x) * (samples[i + 1] - mean_y);
    }
    if (!(sxx > 0)) throw ModelError("the step response does not move");
    pole = sxy / sxx;
    if (!(pole > 0 && pole < 1)) throw ModelError("the pole fit gives z = " + std::to_string(pole));
    const double offset = mean_y - pole * mean_x;
    final_value = offset / (1 - pole);
}

DetectorFigures detector_figures(const Params& params, double tau_s) {
    // the mssf_pole bench's schedule, from its first ref edge
    const double period = 1 / params.fref_hz;
    constexpr int PERIODS = 50;
    constexpr int STEP_PERIOD = 30;
    constexpr int SETTLED = 5;
    constexpr int FIT = 15;
    constexpr double STEP = 100e-12;
    const double preset_end = 39e-9;
    const double sample_offset = 4.5e-9;

    enum Kind { INPUT, PH1_RISE, PH1_FALL, PH2_RISE, PRESET_OFF, SAMPLE };
    struct Event {
        double t;
        int order;
        Kind kind;
        int input;
        bool level;
    };
    std::vector<Event> events;
    int order = 0;
    auto add = [&](double t, Kind kind, int input = 0, bool level = false) {
        events.push_back({t, order++, kind, input, level});
    };
    const double d = params.xor_delay_s;
    for (int n = 0; n <= PERIODS; ++n) {
        const double rise = n * period;
        const double fall = rise + period / 2;
        add(rise + d, INPUT, 0, true);
        add(fall + d, INPUT, 0, false);
        add(Nonov::ph1_rise(params, rise), PH1_RISE);
        add(Nonov::ph1_fall(params, fall), PH1_FALL);
        add(Nonov::ph2_rise(params, fall), PH2_RISE);
        const double tap = rise + period / 4 + (n >= STEP_PERIOD ? STEP : 0.0);
        for (int input = 1; input <= TAPS; ++input) {
            add(tap + d, INPUT, input, true);
            add(tap + period / 2 + d, INPUT, input, false);
        }
        if (n < PERIODS) add(rise + sample_offset, SAMPLE);
    }
    add(preset_end, PRESET_OFF);
    std::sort(events.begin(), events.end(),
              [](const Event& a, const Event& b) { return std::tie(a.t, a.order) < std::tie(b.t, b.order); });

    Detector detector(params);
    detector.set_tau(0, tau_s);
    detector.set_preset(0, true);
    std::vector<double> samples;
    for (const Event& event : events) {
        switch (event.kind) {
            case INPUT: detector.set_input(event.t, event.input, event.level); break;
            case PH1_RISE: detector.ph1_rise(event.t); break;
            case PH1_FALL: detector.ph1_fall(event.t, 0); break;
            case PH2_RISE: detector.ph2_rise(event.t, 0); break;
            case PRESET_OFF: detector.set_preset(event.t, false); break;
            case SAMPLE:
                detector.advance(event.t);
                samples.push_back(detector.vctrl());
                break;
        }
    }

    double centre = 0;
    for (int n = STEP_PERIOD - SETTLED; n < STEP_PERIOD; ++n) centre += samples[n] / SETTLED;
    DetectorFigures figures{};
    double final_value = 0;
    fit_pole(std::vector<double>(samples.begin() + STEP_PERIOD, samples.begin() + STEP_PERIOD + FIT), figures.pole_z,
             final_value);
    figures.centre_v = centre;
    figures.kpd_v_per_s = (final_value - centre) / STEP;
    return figures;
}

}  // namespace model
