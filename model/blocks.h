// Fitted behaviour of the analog blocks: ring, divider, delay line, sampled detector, counter
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <utility>
#include <random>
#include <vector>

#include "fit.h"
#include "ring_spectrum.h"

namespace model {

constexpr int MOD_MIN = 7;
constexpr int MOD_MAX = 15;
constexpr int COUNT_MASK = 0xFFF;

// Standard normal deviates from a seeded generator (polar method), so that a
// seed gives the same run with any standard library.
class Gaussian {
  public:
    explicit Gaussian(std::uint64_t seed = 1) : engine_(seed) {}
    double operator()();

  private:
    double uniform();

    std::mt19937_64 engine_;
    bool has_spare_ = false;
    double spare_ = 0;
};

// Ring phase noise as a per-cycle perturbation. White FM delays each edge by
// an independent amount, and the spectrum's first-order processes add a slowly
// varying fractional frequency offset.
class RingNoise {
  public:
    RingNoise() = default;
    RingNoise(const RingSpectrum& spectrum, std::uint64_t seed);

    bool enabled() const { return enabled_; }

    // Draw the next cycle at nominal frequency f: the edge delay (s) and the
    // fractional frequency offset that holds for that cycle.
    void cycle(double f, double& delay_s, double& offset);

  private:
    bool enabled_ = false;
    double white_sy_ = 0;
    std::vector<double> corners_hz_;
    std::vector<double> sigma_;
    std::vector<double> state_;
    std::vector<double> decay_;
    double decay_period_ = 0;
    Gaussian gaussian_;
};

// Oscillator phase, integrated exactly between frequency changes. The rising
// edge comes when the phase reaches a whole cycle.
class Oscillator {
  public:
    void start(double t, double f_nominal);
    void stop();
    bool running() const { return running_; }

    // change the nominal frequency at t, keeping the phase
    void set_frequency(double t, double f_nominal);
    double next_edge() const;

    // move to the next edge and draw the noise of the cycle that it starts
    double edge(RingNoise* noise);

    // cycles since start, including the fraction at t
    double cycles_at(double t) const;
    double frequency() const { return frequency_; }
    double nominal() const { return nominal_; }
    long long edges() const { return edges_; }

  private:
    bool running_ = false;
    double t_phase_ = 0;
    double phase_ = 0;
    long long edges_ = 0;
    double nominal_ = 0;
    double offset_ = 0;
    double frequency_ = 0;
};

// Ring frequency at a band and control voltage
double ring_frequency(const Params& params, int range, int cap, double vctrl);

// Tuning port: the control voltage that sets the ring's frequency follows
// vctrl through a pure delay and then one pole, except for slow_share of it,
// which follows through a slower pole. With the delay and both poles at zero
// it is vctrl itself.
class TuningPort {
  public:
    TuningPort() = default;
    TuningPort(double delay_s, double tau_s, double slow_tau_s = 0, double slow_share = 0);

    bool passes_at_once() const { return delay_s_ == 0 && tau_s_ == 0 && (slow_share_ == 0 || slow_tau_s_ == 0); }
    // new delay and time constants for the changes set from now on
    void set_response(double delay_s, double tau_s, double slow_tau_s = 0, double slow_share = 0);

    // settled at vctrl from t on, with no change pending
    void reset(double t, double vctrl);
    // vctrl takes a new value at t; times must not fall
    void set(double t, double vctrl);
    // the port's output at t, with every change set so far
    double at(double t) const;
    // forget the changes that reached the pole before t
    void advance(double t);

  private:
    double delay_s_ = 0;
    double tau_s_ = 0;
    double slow_tau_s_ = 0;
    double slow_share_ = 0;
    double t_state_ = 0;
    double output_ = 0;
    double slow_output_ = 0;
    double input_ = 0;
    double last_set_ = 0;
    std::deque<std::pair<double, double>> pending_;
};

// Multi-modulus divider. load_edge >= 1 samples mod on that edge after the
// launching edge; load_edge <= 0 counts back from the edge that ends the
// cycle (0 is that edge, -1 the one before). Either way the word sets the
// length of the cycle that the next launching edge starts.
class Divider {
  public:
    Divider(int load_edge, int length, int half);

    struct Step {
        bool rise = false;
        bool fall = false;
    };

    Step edge(int mod, int half);
    void set_state(int position, int length, int next_length, int half);
    int length() const { return length_; }
    int position() const { return position_; }

  private:
    int load_edge_;
    int position_ = 0;
    int length_;
    int next_;
    int high_;
};

// Delay line: tap0 is fbdiv retimed on the oscillator, and tap k follows by
// k units of M cycles. With tapen low, every tap carries the centre tap.
// Lines longer than three taps can take units in thirds of a cycle, where a
// tap whose delay is not a whole number of cycles changes that many thirds
// of a cycle after its edge, as the 45 nm design's line clocked on three
// ring phases does.
class DelayLine {
  public:
    explicit DelayLine(int taps = TAPS);

    int count() const { return static_cast<int>(taps_.size()); }
    // unit in thirds of a cycle from now on, or 0 for the logic's whole-cycle unit
    void set_unit_thirds(int thirds);
    const std::vector<bool>& edge(bool sample, int unit, bool tapen);
    const std::vector<bool>& taps() const { return taps_; }
    // thirds of a cycle by which each tap's change trails the edge
    const std::vector<int>& lags() const { return lags_; }

  private:
    static constexpr unsigned SIZE = 512;
    std::array<std::uint8_t, SIZE> history_{};
    unsigned index_ = 0;
    int unit_thirds_ = 0;
    std::vector<bool> taps_;
    std::vector<int> lags_;
};

// nonov's phases from ref's edges
struct Nonov {
    static double ph1_rise(const Params& p, double ref_rise) { return ref_rise + p.nonov_delay_s + p.nonov_gap_s; }
    static double ph1_fall(const Params& p, double ref_fall) { return ref_fall + p.nonov_delay_s; }
    static double ph2_rise(const Params& p, double ref_fall) { return ref_fall + p.nonov_delay_s + p.nonov_gap_s; }
    static double ph2_fall(const Params& p, double ref_rise) { return ref_rise + p.nonov_delay_s; }
};

// XOR bank, combiner and MSSF. The sum node C0 follows the weighted XOR drive
// through R_eq, and while S1 is closed C0 and C1 follow it together. S2
// shares C1 with C2 at the start of ph2.
class Detector {
  public:
    // line_weights, if given, replace the fit's three weights, one per tap
    explicit Detector(const Params& params, const std::vector<double>& line_weights = {});

    void set_params(double t, const Params& params);
    void set_tau(double t, double tau_s);
    void advance(double t);

    // input 0 is ref, inputs 1 to 3 are taps 0 to 2, as the XORs see them
    void set_input(double t, int input, bool level);
    void ph1_rise(double t);
    void ph1_fall(double t, double noise_v);
    void ph2_rise(double t, double noise_v);
    void set_preset(double t, bool on);
    void set_hold(double t, bool on);

    void set_state(double v0, double v1, double vctrl);
    double v0() const { return v0_; }
    double v1() const { return v1_; }
    double vctrl() const { return vctrl_; }
    double drive() const;
    bool hold() const { return hold_; }
    bool preset() const { return preset_; }

  private:
    Params params_;
    double tau_s_;
    double t_ = 0;
    double v0_;
    double v1_;
    double vctrl_;
    bool s1_ = false;
    bool preset_ = false;
    bool hold_ = false;
    std::vector<double> line_weights_;
    std::vector<bool> inputs_;
};

// vcocnt: cnten passes two oscillator flops, and the count is cleared while
// cntclr is high
class Counter {
  public:
    void edge(bool cnten);
    void set_clear(bool clear);
    int value() const { return count_; }

  private:
    bool clear_ = true;
    bool first_ = false;
    bool second_ = false;
    int count_ = 0;
};

// Figures of the mssf_pole bench, rerun on the detector: all taps at
// quadrature behind a 50 % ref, a 100 ps tap step, the pole regressed on
// vctrl sampled late in ph1.
struct DetectorFigures {
    double centre_v;
    double kpd_v_per_s;
    double pole_z;
};

DetectorFigures detector_figures(const Params& params, double tau_s);

// Regressed pole and final value of a sampled first-order step response
void fit_pole(const std::vector<double>& samples, double& pole, double& final_value);

}  // namespace model
