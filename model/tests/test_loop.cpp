// Known-answer tests of the loop model's blocks and fit reader
#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "blocks.h"
#include "check.h"
#include "fit.h"
#include "logic.h"
#include "loop.h"
#include "mash.h"

using namespace model;

namespace {

const double pi = 3.14159265358979323846;
std::string design_fit_path;

void check_near(double measured, double expected, double tolerance, const std::string& what) {
    char text[256];
    std::snprintf(text, sizeof text, "%s: %.12g against %.12g (tolerance %.3g)", what.c_str(), measured, expected,
                  tolerance);
    check(std::fabs(measured - expected) <= tolerance, text);
}

void check_throws(const std::function<void()>& call, const std::string& what, const std::string& mention = "") {
    check_throws_of<ModelError>(call, what, mention);
}

// A small fit with round numbers, independent of the design fit
Fit test_fit() {
    Fit fit;
    fit.corner = "test";
    fit.vdd = 1.8;
    fit.drive_v = 1.8;
    fit.temp_c = 27;
    fit.fref_hz = 1e8;
    fit.vmid = 0.45;
    fit.vlo = 0.36;
    fit.vhi = 0.54;
    for (int range = 0; range < RANGES; ++range) {
        fit.band_hz[range].assign(CAP_CODES, 1e9);
        fit.kvco_rel[range] = 0.08;
        fit.kvco_curv[range] = -0.05;
    }
    fit.band_hz[2][77] = 1.02e9;
    fit.tune_delay_s = 0;
    fit.tune_pole_hz = 1e12;
    fit.tune_curve_v = {0.1, 0.2, 0.3, 0.36, 0.45, 0.54, 0.6, 0.65, 0.7, 0.8, 1.0, 1.2};
    for (int point = 0; point < CURVE_POINTS; ++point) {
        const double dv = fit.tune_curve_v[point] - 0.45;
        fit.tune_curve_rel[point] = 1 + 0.08 * dv - 0.05 * dv * dv;
    }
    fit.mmd_delay_s = 0.25e-9;
    fit.mmd_load_edge = -1;
    fit.dline_setup_s = 0.06e-9;
    fit.dline_rise_s = 0.12e-9;
    fit.dline_fall_s = 0.12e-9;
    fit.xor_delay_s = 0.3e-9;
    fit.weights = {0.274, 0.452, 0.274};
    fit.tau_s = 1e-9;
    fit.c0_share = 1.0 / 7;
    fit.share_z = 0.4;
    fit.nonov_delay_s = 0.15e-9;
    fit.nonov_gap_s = 0.2e-9;
    fit.kpd_v_per_s = 0.4e9;
    fit.centre_v = 0.45;
    fit.pole_z = 0.4;
    fit.trim_code = 50;
    for (int code = 0; code < TRIM_CODES; ++code) fit.trim_law.push_back(0.5 + code / 100.0);
    fit.rccal_threshold = 1.005;
    fit.refdcc_delay_s = 0.3e-9;
    fit.refdcc_duty_in = {0.40, 0.45, 0.50, 0.55, 0.60};
    fit.refdcc_duty_out = {0.498, 0.499, 0.5, 0.501, 0.502};
    fit.droop_v_per_s = 0;
    return fit;
}

class FixedLogic : public Logic {
  public:
    explicit FixedLogic(const LogicOutputs& out) : out_(out) {}
    LogicOutputs eval(const LogicInputs&) override { return out_; }

  private:
    LogicOutputs out_;
};

LogicOutputs fixed_codes(int range, int cap, int mod, int half, int unit, bool tapen) {
    LogicOutputs out;
    out.trim = 50;
    out.range = range;
    out.cap = cap;
    out.mod = mod;
    out.half = half;
    out.unit = unit;
    out.tapen = tapen;
    out.pd = false;
    out.preset = false;
    out.hold = true;
    out.cntclr = true;
    return out;
}

// Loop with fixed codes, S2 held open and vctrl at vctrl from t = -prerun
std::unique_ptr<Loop> fixed_loop(const Fit& fit, const LogicOutputs& out, double vctrl, bool reference,
                                 double first_rise = 2e-9, LoopSettings settings = {}) {
    settings.pclk_hz = 0;
    settings.reference = reference;
    settings.refin_first_rise_s = first_rise;
    settings.prerun_s = 40e-9;
    settings.prerun_vctrl = vctrl;
    return std::make_unique<Loop>(fit, nullptr, 0, std::make_unique<FixedLogic>(out), settings);
}

bool contains(const std::vector<double>& times, double t, double tolerance) {
    const auto found = std::lower_bound(times.begin(), times.end(), t - tolerance);
    return found != times.end() && *found <= t + tolerance;
}

// oscillator

void oscillator_band_and_gain() {
    const Fit fit = test_fit();
    const Params params = params_of(fit);

    // f = band (1 + k1 dv + k2 dv^2), on both sides of vmid
    for (double dv : {0.2, -0.15}) {
        const double expected = 1.02e9 * (1 + 0.08 * dv - 0.05 * dv * dv);
        check_near(ring_frequency(params, 2, 77, 0.45 + dv), expected, 1e-6, "ring_frequency");
        Oscillator oscillator;
        oscillator.start(0, ring_frequency(params, 2, 77, 0.45 + dv));
        const int cycles = 100000;
        double t = 0;
        for (int n = 0; n < cycles; ++n) t = oscillator.edge(nullptr);
        check_near(cycles / t / expected, 1.0, 1e-10, "free-running frequency at dv " + std::to_string(dv));
    }

    // past vhi the measured curve's shape, here flattening above 0.7 V
    Fit flat = fit;
    for (int point = 9; point < CURVE_POINTS; ++point) flat.tune_curve_rel[point] = flat.tune_curve_rel[8];
    const Params saturating = params_of(flat);
    const double at_vhi = 1.02e9 * (1 + 0.08 * 0.09 - 0.05 * 0.09 * 0.09);
    const double shape = (1 + 0.08 * 0.25 - 0.05 * 0.25 * 0.25) / (1 + 0.08 * 0.09 - 0.05 * 0.09 * 0.09);
    check_near(ring_frequency(saturating, 2, 77, 0.9), at_vhi * shape, 1e-3, "ring_frequency past the curve's knee");
    check_near(ring_frequency(saturating, 2, 77, 1.5), at_vhi * shape, 1e-3, "ring_frequency past the curve's end");
    check_near(ring_frequency(saturating, 2, 77, 0.5), ring_frequency(params, 2, 77, 0.5), 1e-6,
               "ring_frequency inside the window");

    // a change within a cycle keeps the phase reached
    Oscillator oscillator;
    oscillator.start(0, 1e9);
    oscillator.set_frequency(0.37e-9, 2e9);
    check_near(oscillator.next_edge(), 0.37e-9 + 0.63 / 2e9, 1e-21, "edge after a change of frequency");

    // in the loop, with S2 open, counted at the reference grid
    auto loop = fixed_loop(fit, fixed_codes(2, 77, 10, 5, 2, true), 0.65, true);
    loop->run_until(2.1e-6);
    const auto& cycles = loop->grid_cycles();
    const double span = loop->grid_time(static_cast<long long>(cycles.size()) - 1) - loop->grid_time(10);
    const double measured = (cycles.back() - cycles[10]) / span;
    check_near(measured / (1.02e9 * (1 + 0.08 * 0.2 - 0.05 * 0.04)), 1.0, 1e-10, "loop oscillator at vctrl 0.65 V");
}

// divider

void divider_period_and_high_time() {
    Fit fit = test_fit();
    fit.dline_fall_s = 0.15e-9;
    auto loop = fixed_loop(fit, fixed_codes(0, 0, 11, 5, 2, true), 0.45, false);
    loop->run_until(1e-6);
    const double period = 1e-9;
    const auto& rises = loop->fbdiv_rises();
    const auto& falls = loop->fbdiv_falls();
    check(rises.size() > 50, "too few fbdiv cycles");
    for (std::size_t k = 1; k < rises.size(); ++k)
        check_near(rises[k] - rises[k - 1], 11 * period, 1e-15, "fbdiv period");
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        check(fall != falls.end(), "fbdiv never fell");
        if (fall != falls.end()) check_near(*fall - rises[k], 5 * period, 1e-15, "fbdiv high time");
    }
    const auto& tap_rises = loop->tap_rises()[0];
    const auto& tap_falls = loop->tap_falls()[0];
    for (std::size_t k = 1; k < tap_rises.size(); ++k)
        check_near(tap_rises[k] - tap_rises[k - 1], 11 * period, 1e-15, "tap0 period");
    const auto fall = std::upper_bound(tap_falls.begin(), tap_falls.end(), tap_rises[2]);
    check_near(*fall - tap_rises[2], 5 * period + 0.03e-9, 1e-15, "tap0 high time with a slower fall");

    // which word sets which cycle: load edge -1 samples on the edge before the
    // launching edge, load edge 3 on the third edge after it
    for (int load_edge : {-1, 3}) {
        Divider divider(load_edge, 10, 5);
        const int change = 37;
        std::vector<int> launches;
        for (int n = 1; n < 120; ++n)
            if (divider.edge(n < change ? 10 : 12, 5).rise) launches.push_back(n);
        for (std::size_t j = 1; j + 1 < launches.size(); ++j) {
            const int sample = load_edge < 0 ? launches[j] + load_edge : launches[j - 1] + load_edge;
            const int expected = sample < change ? 10 : 12;
            check(launches[j + 1] - launches[j] == expected,
                  "load edge " + std::to_string(load_edge) + ": cycle " + std::to_string(j) + " has " +
                      std::to_string(launches[j + 1] - launches[j]) + " edges, " + std::to_string(expected) +
                      " expected");
        }
    }
    check_throws([] {
        Divider divider(12, 10, 5);
        for (int n = 0; n < 30; ++n) divider.edge(10, 5);
    }, "load edge past the cycle");
    check_throws([] {
        Divider divider(-1, 10, 5);
        for (int n = 0; n < 30; ++n) divider.edge(16, 5);
    }, "modulus 16", "16");
    check_throws([] {
        Divider divider(-1, 10, 5);
        for (int n = 0; n < 30; ++n) divider.edge(7, 7);
    }, "high time as long as the cycle");
}

// delay line

void taps_lag_m_and_2m() {
    const Fit fit = test_fit();
    const double period = 1e-9;
    for (int unit = 0; unit <= 4; ++unit) {
        const int m = 8 + unit;
        auto loop = fixed_loop(fit, fixed_codes(0, 0, 13, 6, unit, true), 0.45, false);
        loop->run_until(1e-6);
        const auto& taps = loop->tap_rises();
        check(taps[2].size() > 40, "too few tap2 edges");
        for (std::size_t k = 3; k < taps[2].size(); ++k) {
            check(contains(taps[0], taps[2][k] - 2 * m * period, 1e-15), "tap2 is not 2M after tap0 at unit " +
                                                                              std::to_string(unit));
            check(contains(taps[1], taps[2][k] - m * period, 1e-15), "tap2 is not M after tap1 at unit " +
                                                                         std::to_string(unit));
        }
    }

    // tapen low puts the centre tap on all three
    auto loop = fixed_loop(fit, fixed_codes(0, 0, 13, 6, 2, false), 0.45, false);
    loop->run_until(1e-6);
    const auto& taps = loop->tap_rises();
    check(taps[0] == taps[1] && taps[2] == taps[1] && taps[1].size() > 40, "tapen low: taps differ from the centre");

    // retiming latency of tap0 after the launching edge, by setup time
    for (auto [setup, cycles] : {std::pair{0.06e-9, 1}, std::pair{0.8e-9, 2}, std::pair{-0.3e-9, 0}}) {
        Fit shifted = test_fit();
        shifted.dline_setup_s = setup;
        // a flop's output follows its sample, as in the line that captures on the falling edge
        if (setup < 0) shifted.dline_rise_s = shifted.dline_fall_s = 0.5e-9;
        auto retimed = fixed_loop(shifted, fixed_codes(0, 0, 13, 6, 2, true), 0.45, false);
        retimed->run_until(0.5e-6);
        const auto& fbdiv = retimed->fbdiv_rises();
        const auto& tap0 = retimed->tap_rises()[0];
        for (std::size_t k = 2; k + 2 < fbdiv.size(); ++k) {
            const double launch = fbdiv[k] - shifted.mmd_delay_s;
            check(contains(tap0, launch + cycles * period + shifted.dline_rise_s, 1e-15),
                  "setup " + std::to_string(setup * 1e9) + " ns: tap0 is not " + std::to_string(cycles) +
                      " cycles after the launching edge");
        }
    }
    Fit reaching = test_fit();
    reaching.dline_setup_s = -1.5e-9;
    check_throws([&] { fixed_loop(reaching, fixed_codes(0, 0, 13, 6, 2, true), 0.45, false)->run_until(1e-7); },
                 "a sample after the tap changes", "dline_setup_s");
}

// a line of 35 taps, in whole cycles and in thirds of a cycle

LoopSettings line_settings(int taps, int unit_thirds) {
    LoopSettings settings;
    settings.taps = taps;
    settings.line_weights.assign(static_cast<std::size_t>(taps), 1.0 / taps);
    settings.unit_thirds = unit_thirds;
    return settings;
}

void long_line_units() {
    const Fit fit = test_fit();
    const double period = 1e-9;

    // unit 2 is 10 cycles, so tap k trails tap0 by 10 k cycles
    auto whole = fixed_loop(fit, fixed_codes(0, 0, 13, 6, 2, true), 0.45, false, 2e-9, line_settings(35, 0));
    whole->run_until(2e-6);
    const auto& cycles = whole->tap_rises();
    check(cycles.size() == 35 && cycles[34].size() > 100, "too few tap34 edges");
    for (int tap : {1, 17, 34})
        for (std::size_t k = 2; k < cycles[tap].size(); ++k)
            check(contains(cycles[0], cycles[tap][k] - 10 * tap * period, 1e-15),
                  "tap " + std::to_string(tap) + " is not 10 k cycles after tap0");

    // 10 1/3 cycles a unit, whatever the logic's unit
    auto thirds = fixed_loop(fit, fixed_codes(0, 0, 13, 6, 4, true), 0.45, false, 2e-9, line_settings(35, 31));
    thirds->run_until(2e-6);
    const auto& taps = thirds->tap_rises();
    for (int tap : {1, 2, 3, 17, 34})
        for (std::size_t k = 2; k < taps[tap].size(); ++k)
            check(contains(taps[0], taps[tap][k] - tap * 31 * period / 3, 1e-15),
                  "tap " + std::to_string(tap) + " is not 10 1/3 k cycles after tap0");

    // tapen low puts the centre tap, a third of a cycle late, on every tap
    auto centred = fixed_loop(fit, fixed_codes(0, 0, 13, 6, 2, false), 0.45, false, 2e-9, line_settings(35, 31));
    centred->run_until(1e-6);
    const auto& centre = centred->tap_rises();
    for (int tap = 0; tap < 35; ++tap)
        check(centre[tap] == centre[17], "tapen low: tap " + std::to_string(tap) + " differs");
    check(contains(thirds->tap_rises()[17], centre[17][3], 1e-15), "tapen low: the centre tap moved");

    check_throws([&] { fixed_loop(fit, fixed_codes(0, 0, 13, 6, 2, true), 0.45, false, 2e-9, line_settings(4, 0)); },
                 "an even line", "odd");
    LoopSettings unweighted = line_settings(35, 0);
    unweighted.line_weights.pop_back();
    check_throws([&] { fixed_loop(fit, fixed_codes(0, 0, 13, 6, 2, true), 0.45, false, 2e-9, unweighted); },
                 "a weight short", "weight");
    check_throws([&] { fixed_loop(fit, fixed_codes(0, 0, 13, 6, 2, true), 0.45, false, 2e-9, line_settings(35, 60)); },
                 "a line longer than its history", "unit");
}

// the tuning gain scales the ring's offset from its band, not the band

void tuning_gain_scales_offset() {
    const Fit fit = test_fit();
    for (double gain : {1.0, 2.0, 0.5}) {
        LoopSettings settings;
        settings.tuning_gain = gain;
        auto loop = fixed_loop(fit, fixed_codes(2, 77, 10, 5, 2, true), 0.65, true, 2e-9, settings);
        loop->run_until(2.1e-6);
        const auto& cycles = loop->grid_cycles();
        const double span = loop->grid_time(static_cast<long long>(cycles.size()) - 1) - loop->grid_time(10);
        const double measured = (cycles.back() - cycles[10]) / span;
        const double expected = 1.02e9 * (1 + gain * (0.08 * 0.2 - 0.05 * 0.04));
        check_near(measured / expected, 1.0, 1e-10, "ring at vctrl 0.65 V with tuning gain " + std::to_string(gain));
    }
    LoopSettings settings;
    settings.tuning_gain = 0;
    check_throws([&] { fixed_loop(fit, fixed_codes(2, 77, 10, 5, 2, true), 0.65, true, 2e-9, settings); },
                 "a tuning gain of zero", "gain");
}

// MASH 1-1 and 1-1-1

// With M = 2^16 and s = frac/2 the first accumulator's seed, a MASH of order
// m gives M y - frac = s at the first step less the m-th difference of its
// last accumulator. So the m-fold running sum of M y - frac, less s from the
// first sum, is minus that accumulator exactly, and one sum more grows.
void mash_noise_shaping() {
    constexpr long long M = 65536;
    for (int order : {2, 3}) {
        for (int frac : {0x4000, 1, 12345, 0x8000, 65535}) {
            Mash mash(order, frac);
            long long first = 0, second = 0, third = 0, fourth = 0, total = 0;
            int low = 9, high = -9;
            bool exact = true;
            bool bounded_after = true;
            const int steps = 4 * 65536;
            for (int n = 0; n < steps; ++n) {
                const int y = mash.step();
                low = std::min(low, y);
                high = std::max(high, y);
                total += y;
                first += M * y - frac - (n == 0 ? frac / 2 : 0);
                second += first;
                third += second;
                fourth += third;
                const long long sum = order == 2 ? second : third;
                const long long next = order == 2 ? third : fourth;
                exact = exact && sum == -static_cast<long long>(mash.accumulator(order - 1));
                bounded_after = bounded_after && next > -M * 4 && next <= 0;
            }
            const std::string label = "order " + std::to_string(order) + " frac " + std::to_string(frac);
            check(exact, label + ": the running sum is not minus the last accumulator");
            check(!bounded_after || frac == 0 || frac == 0x8000, label + ": one sum more stays bounded");
            check_near(static_cast<double>(total) / steps, frac / 65536.0, 4.0 / steps, label + ": mean");
            check(order == 2 ? low >= -1 && high <= 2 : low >= -3 && high <= 4, label + ": output out of range");
        }
    }

    // order 2 follows mash11's seeded period-4 pattern at 0x4000 (its Icarus bench's sequence)
    Mash seeded(2, 0x4000);
    std::vector<int> pattern;
    for (int n = 0; n < 9; ++n) pattern.push_back(seeded.step());
    check(pattern == std::vector<int>{0, 1, -1, 2, -1, 1, -1, 2, -1}, "order 2 at 0x4000 is not mash11's pattern");

    // the third order reaches its full swing at an uneven fraction, the second order does not pass -1 to +2
    Mash third(3, 12345), second(2, 12345);
    int low3 = 9, high3 = -9, low2 = 9, high2 = -9;
    for (int n = 0; n < 65536; ++n) {
        const int y3 = third.step(), y2 = second.step();
        low3 = std::min(low3, y3);
        high3 = std::max(high3, y3);
        low2 = std::min(low2, y2);
        high2 = std::max(high2, y2);
    }
    check(low3 == -3 && high3 == 4, "MASH 1-1-1 swings " + std::to_string(low3) + " to " + std::to_string(high3));
    check(low2 == -1 && high2 == 2, "MASH 1-1 swings " + std::to_string(low2) + " to " + std::to_string(high2));
    check_throws([] { Mash(4, 100); }, "a fourth order", "order");
    check_throws([] { Mash(3, 65536); }, "a fraction out of range", "fraction");
}

// sampled detector

// Steady V1 at the end of ph1 with ref high for the first half period and tap
// k high for half a period from lag k. It holds for n <= d <= n + g and
// n + g < lag + d < T/2 + n, with d the XOR delay, n nonov's delay and g its gap.
double closed_form_v1(const Params& p, double tau, const std::array<double, TAPS>& lags,
                      const std::array<double, TAPS>& weights) {
    const double period = 1 / p.fref_hz;
    const double d = p.xor_delay_s;
    const double start = p.nonov_delay_s + p.nonov_gap_s;
    const double end = period / 2 + p.nonov_delay_s;
    const double c = p.c0_share;
    const double tau0 = c * tau;
    const double gamma = std::exp(-(end - start) / tau);
    const double alpha = std::exp(-(period / 2 + p.nonov_gap_s) / tau0);
    double beta = 0, delta = 0;
    for (int k = 0; k < TAPS; ++k) {
        const double lag = lags[k];
        delta += weights[k] * p.drive_v * (std::exp(-(end - lag - d) / tau) - gamma);
        const double tail = std::exp(-(start - d) / tau0);
        beta += weights[k] * p.drive_v *
                ((1 - std::exp(-lag / tau0)) * std::exp(-(period / 2 - lag) / tau0) * tail + (1 - tail));
    }
    return (gamma * c * beta + delta) / (1 - gamma * (c * alpha + 1 - c));
}

// The detector fed with those edges for sixty periods; V1 after the last ph1
double simulated_v1(const Params& p, double tau, const std::array<double, TAPS>& lags) {
    const double period = 1 / p.fref_hz;
    struct Step {
        double t;
        int order;
        int kind;
        int input;
        bool level;
    };
    std::vector<Step> steps;
    int order = 0;
    for (int n = 0; n < 60; ++n) {
        const double rise = n * period;
        const double fall = rise + period / 2;
        steps.push_back({rise + p.xor_delay_s, order++, 0, 0, true});
        steps.push_back({fall + p.xor_delay_s, order++, 0, 0, false});
        steps.push_back({Nonov::ph1_rise(p, rise), order++, 1, 0, false});
        steps.push_back({Nonov::ph1_fall(p, fall), order++, 2, 0, false});
        for (int k = 0; k < TAPS; ++k) {
            steps.push_back({rise + lags[k] + p.xor_delay_s, order++, 0, k + 1, true});
            steps.push_back({rise + lags[k] + period / 2 + p.xor_delay_s, order++, 0, k + 1, false});
        }
    }
    std::sort(steps.begin(), steps.end(),
              [](const Step& a, const Step& b) { return std::tie(a.t, a.order) < std::tie(b.t, b.order); });
    Detector detector(p);
    detector.set_tau(0, tau);
    for (const Step& step : steps) {
        if (step.kind == 0) detector.set_input(step.t, step.input, step.level);
        else if (step.kind == 1) detector.ph1_rise(step.t);
        else detector.ph1_fall(step.t, 0);
    }
    return detector.v1();
}

void detector_characteristic() {
    const Params p = params_of(test_fit());
    const double tau = 1e-9;
    const std::array<double, TAPS> kaiser = {0.274, 0.452, 0.274};
    const std::vector<std::array<double, TAPS>> cases = {
        {1.5e-9, 1.5e-9, 1.5e-9}, {2.5e-9, 2.5e-9, 2.5e-9}, {3.5e-9, 3.5e-9, 3.5e-9}, {2.2e-9, 2.5e-9, 3.1e-9}};
    for (const auto& lags : cases) {
        const double expected = closed_form_v1(p, tau, lags, kaiser);
        check_near(simulated_v1(p, tau, lags), expected, 1e-9, "V1 at lags " + std::to_string(lags[0] * 1e9) +
                                                                   ", " + std::to_string(lags[2] * 1e9) + " ns");

        // each of these slips must move the answer far past the tolerance
        const std::array<double, TAPS> mirrored = {5e-9 - lags[0], 5e-9 - lags[1], 5e-9 - lags[2]};
        check(std::fabs(closed_form_v1(p, 2 * tau, lags, kaiser) - expected) > 1e-3, "tau x2 is not distinguished");
        check(std::fabs(closed_form_v1(p, tau, mirrored, kaiser) - expected) > 1e-3 || lags[0] == 2.5e-9,
              "the falling slope is not distinguished");
    }
    // the drive's swing scales V1, and the supply does not
    Params half = p;
    half.drive_v = p.drive_v / 2;
    for (const auto& lags : cases)
        check_near(simulated_v1(half, tau, lags), closed_form_v1(p, tau, lags, kaiser) / 2, 1e-9,
                   "V1 with half the drive at lag " + std::to_string(lags[0] * 1e9) + " ns");
    half.vdd = 2 * p.vdd;
    check_near(simulated_v1(half, tau, cases[1]), closed_form_v1(p, tau, cases[1], kaiser) / 2, 1e-9,
               "V1 follows the drive, not vdd");

    const std::array<double, TAPS> uneven = {2.2e-9, 2.5e-9, 3.1e-9};
    check(std::fabs(closed_form_v1(p, tau, uneven, {0.452, 0.274, 0.274}) - closed_form_v1(p, tau, uneven, kaiser)) >
              1e-3,
          "swapped weights are not distinguished");

    // the slope is positive: a later tap raises V1
    const std::array<double, TAPS> quadrature = {2.5e-9, 2.5e-9, 2.5e-9};
    const std::array<double, TAPS> later = {2.51e-9, 2.51e-9, 2.51e-9};
    const double slope = (simulated_v1(p, tau, later) - simulated_v1(p, tau, quadrature)) / 10e-12;
    const double expected_slope =
        (closed_form_v1(p, tau, later, kaiser) - closed_form_v1(p, tau, quadrature, kaiser)) / 10e-12;
    check(slope > 0, "the detector's slope is negative at quadrature");
    check_near(slope / expected_slope, 1.0, 1e-5, "slope at quadrature");

    // the mssf_pole schedule: centre, DC gain, and the pole z + (1 - z)(1 - c) exp(-T_ph1 / tau)
    const DetectorFigures figures = detector_figures(p, tau);
    const std::array<double, TAPS> stepped = {2.6e-9, 2.6e-9, 2.6e-9};
    check_near(figures.centre_v, closed_form_v1(p, tau, quadrature, kaiser), 1e-9, "centre");
    check_near(figures.kpd_v_per_s,
               (closed_form_v1(p, tau, stepped, kaiser) - closed_form_v1(p, tau, quadrature, kaiser)) / 100e-12,
               1e-9 * 1e10, "K_PD");
    // The regression's last samples sit 1e-7 V from the final value, so rounding limits it to about 1e-9.
    const double gamma = std::exp(-(5e-9 - p.nonov_gap_s) / tau);
    check_near(figures.pole_z, p.share_z + (1 - p.share_z) * (1 - p.c0_share) * gamma, 1e-7, "pole");

    // the same characteristic through the loop's own event timing, S2 open
    Fit fit = test_fit();
    fit.band_hz[0][0] = 1e9;
    const LogicOutputs codes = fixed_codes(0, 0, 10, 5, 2, true);
    auto open = fixed_loop(fit, codes, 0.45, false);
    open->run_until(60e-9);
    const auto& open_taps = open->tap_rises()[1];
    const double lag = 2.2e-9;
    const double tap = *std::lower_bound(open_taps.begin(), open_taps.end(), 5e-9);
    auto loop = fixed_loop(fit, codes, 0.45, true, tap - lag - fit.refdcc_delay_s);
    loop->run_until(1e-6);
    const auto& rises = loop->ref_rises();
    const auto& taps = loop->tap_rises()[1];
    check_near(*std::lower_bound(taps.begin(), taps.end(), rises[50]) - rises[50], lag, 1e-15, "loop lag");
    check_near(loop->periods().back().v1, closed_form_v1(p, tau, {lag, lag, lag}, kaiser), 1e-9, "V1 in the loop");
}

// ring noise

void fft(std::vector<std::complex<double>>& data) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> step = std::polar(1.0, -2 * pi / static_cast<double>(length));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const auto even = data[start + k];
                const auto odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= step;
            }
        }
    }
}

// S_y of a free-running ring from its cycles: the Welch PSD (Hann, half overlap) of each
// cycle's fractional frequency, averaged over the bins within 25 % of each frequency, and
// the given spectrum averaged over the same bins
struct Measured {
    std::vector<double> measured;
    std::vector<double> expected;
};

Measured measured_sy(double f0, RingNoise noise, const std::function<double(double)>& given,
                     const std::vector<double>& at_hz) {
    Oscillator oscillator;
    oscillator.start(0, f0);
    const std::size_t count = 1 << 23;
    const std::size_t segment = 1 << 18;
    std::vector<double> y(count);
    double previous = 0;
    for (std::size_t n = 0; n < count; ++n) {
        const double t = oscillator.edge(&noise);
        y[n] = 1 / (f0 * (t - previous)) - 1;
        previous = t;
    }
    std::vector<double> window(segment), psd(segment / 2 + 1, 0.0);
    double window_power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * i / segment);
        window_power += window[i] * window[i];
    }
    int segments = 0;
    for (std::size_t start = segment; start + segment <= count; start += segment / 2) {
        double mean = 0;
        for (std::size_t i = 0; i < segment; ++i) mean += y[start + i] / segment;
        std::vector<std::complex<double>> data(segment);
        for (std::size_t i = 0; i < segment; ++i) data[i] = (y[start + i] - mean) * window[i];
        fft(data);
        for (std::size_t k = 0; k <= segment / 2; ++k) psd[k] += std::norm(data[k]);
        ++segments;
    }
    Measured result;
    for (double f : at_hz) {
        double sum = 0, expected = 0;
        int bins = 0;
        for (std::size_t k = 1; k < segment / 2; ++k) {
            const double bin = f0 * static_cast<double>(k) / segment;
            if (bin < f / 1.25 || bin > f * 1.25) continue;
            sum += 2 * psd[k] / (f0 * window_power * segments);
            expected += given(bin);
            ++bins;
        }
        result.measured.push_back(10 * std::log10(sum / bins));
        result.expected.push_back(10 * std::log10(expected / bins));
    }
    return result;
}

// white FM, flicker FM and a bias filtered at 30 kHz that stands 10 dB over the flicker there
double given_sy(double f) { return 2e-17 + 1.5e-7 / f + 3e-11 / (1 + (f / 30e3) * (f / 30e3)); }

void ring_noise_spectrum() {
    std::vector<double> grid, levels;
    for (int k = 0; k <= 15; ++k) {
        grid.push_back(1e4 * std::pow(10.0, k / 5.0));
        levels.push_back(given_sy(grid.back()));
    }
    const RingSpectrum spectrum = fit_ring_spectrum(grid, levels);
    check(spectrum.worst_db <= 1.0, "fit misses the grid by " + std::to_string(spectrum.worst_db) + " dB");
    for (int k = 0; k < 15; ++k) {
        const double between = 1e4 * std::pow(10.0, (k + 0.5) / 5.0);
        check_near(10 * std::log10(spectrum_sy(spectrum, between) / given_sy(between)), 0, 1.0,
                   "fitted S_y between grid points (dB)");
    }

    // synthesized at 250 MHz, where 2^23 cycles cover 10 kHz many times over
    const std::vector<double> at = {1e4, 3.16e4, 1e5, 3.16e5, 1e6, 3.16e6, 1e7};
    const Measured synthesized = measured_sy(250e6, RingNoise(spectrum, 11), given_sy, at);
    for (std::size_t k = 0; k < at.size(); ++k)
        check_near(synthesized.measured[k], synthesized.expected[k], 1.0,
                   "synthesized S_y at " + std::to_string(at[k]) + " Hz (dB)");

    // a spectrum 3 dB higher must be told apart
    std::vector<double> doubled = levels;
    for (double& level : doubled) level *= 2;
    const Measured louder = measured_sy(250e6, RingNoise(fit_ring_spectrum(grid, doubled), 12), given_sy, at);
    for (std::size_t k = 0; k < at.size(); ++k)
        check(louder.measured[k] - louder.expected[k] > 2, "a 3 dB louder spectrum is not distinguished at " +
                                                              std::to_string(at[k]) + " Hz");

    // what the fit refuses
    check_throws([&] { fit_ring_spectrum({1e4, 1e5, 1e6}, {1e-12, 1e-13, 1e-14}); }, "too few points", "frequencies");
    std::vector<double> falling = grid;
    std::swap(falling[3], falling[4]);
    check_throws([&] { fit_ring_spectrum(falling, levels); }, "frequencies out of order", "rise");
    std::vector<double> negative = levels;
    negative[5] = -1e-15;
    check_throws([&] { fit_ring_spectrum(grid, negative); }, "negative level", "positive");
    std::vector<double> zigzag = levels;
    for (std::size_t k = 0; k < zigzag.size(); k += 2) zigzag[k] *= 10;
    check_throws([&] { fit_ring_spectrum(grid, zigzag); }, "a spectrum no sum of processes follows", "1 dB");

    // silent without noise
    Oscillator oscillator;
    oscillator.start(0, 1e9);
    double t = 0;
    for (int n = 0; n < 1000; ++n) t = oscillator.edge(nullptr);
    check_near(t, 1000e-9, 1e-18, "noiseless edges");
}

// fit reader

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream lines(text);
    std::string current, result;
    while (std::getline(lines, current)) {
        if (current.rfind(key + " =", 0) == 0) {
            if (!line.empty()) result += line + "\n";
        } else {
            result += current + "\n";
        }
    }
    return result;
}

void tuning_port_step() {
    const double delay = 2e-9, tau = 4.5e-9, t0 = 10e-9;
    TuningPort port(delay, tau);
    port.reset(0, 0.45);
    port.set(t0, 0.47);
    check_near(port.at(t0 + delay / 2), 0.45, 1e-12, "no change inside the delay");
    check_near(port.at(t0 + delay + tau), 0.45 + 0.02 * (1 - std::exp(-1.0)), 1e-12, "one time constant in");
    port.advance(t0 + delay + tau);
    port.set(t0 + 3 * tau, 0.45);
    const double back = 0.45 + 0.02 * (1 - std::exp(-3.0));
    check_near(port.at(t0 + 3 * tau + delay), back, 1e-12, "second change waits for its own delay");
    check_near(port.at(t0 + 3 * tau + delay + tau), 0.45 + (back - 0.45) * std::exp(-1.0), 1e-12,
               "second change relaxes with the same pole");
    check_near(port.at(1), 0.45, 1e-9, "settles at the last value");
    check_throws([&] { port.set(t0, 0.46); }, "set out of time order", "order");
    check_throws([&] { port.at(0); }, "read before the committed time", "committed");
    check_throws([] { TuningPort(-1e-9, 1e-9); }, "negative delay", "negative");

    // a slow part: each pole carries its own share of the step
    const double slow = 20e-9, share = 0.15;
    TuningPort two(delay, tau, slow, share);
    two.reset(0, 0.45);
    two.set(t0, 0.47);
    check_near(two.at(t0 + delay / 2), 0.45, 1e-12, "two poles: no change inside the delay");
    for (double after : {tau, 3 * tau, slow, 3 * slow}) {
        const double expected = 0.45 + 0.02 * ((1 - share) * (1 - std::exp(-after / tau)) +
                                               share * (1 - std::exp(-after / slow)));
        check_near(two.at(t0 + delay + after), expected, 1e-12, "two poles, " + std::to_string(after * 1e9) + " ns in");
    }
    TuningPort one(delay, tau);
    one.reset(0, 0.45);
    one.set(t0, 0.47);
    check(one.at(t0 + delay + 3 * tau) - two.at(t0 + delay + 3 * tau) > 0.02 * share / 4,
          "the slow part is not distinguished from one pole");
    check(!two.passes_at_once(), "a port with a slow part does not pass at once");
    check_throws([] { TuningPort(1e-9, 1e-9, 10e-9, 1.0); }, "slow share of one", "share");
    check_throws([] { TuningPort(1e-9, 1e-9, -10e-9, 0.1); }, "negative slow pole", "negative");

    TuningPort direct;
    direct.reset(0, 0.4);
    direct.set(1e-9, 0.5);
    check(direct.passes_at_once(), "a port with no delay and no pole passes vctrl at once");
    check_near(direct.at(1e-9), 0.5, 1e-15, "a port with no delay and no pole");
}

void fit_reader() {
    const std::string text = read_text(design_fit_path);
    check(!text.empty(), "cannot read " + design_fit_path);
    const Fit fit = parse_fit(text, "design");
    check(fit.trim_code == 50 && fit.mmd_load_edge == -1 && fit.band_hz[3].size() == 256, "design fit fields");
    check_near(fit.band_hz[0][0], 1.06e9, 1, "band_hz.0 at cap 0");
    check(fit.edge_jitter_s.has_value(), "noise keys not read");

    check_throws([&] { parse_fit(replace_line(text, "tau_s", ""), "fit"); }, "missing key", "tau_s");
    check_throws([&] { parse_fit(replace_line(text, "tune_pole_hz", ""), "fit"); }, "missing port key", "tune_pole_hz");
    check_throws([&] { parse_fit(replace_line(text, "tune_delay_s", "tune_delay_s = -1e-9"), "fit"); },
                 "negative port delay", "tune_delay_s");
    check_near(fit.drive_v, fit.vdd, 0, "a fit without drive_v drives rail to rail");
    check(fit.tune_slow_share == 0, "a fit without tune_slow_share has a port of one pole");
    const Fit swung = parse_fit(text + "drive_v = 1.1\ntune_slow_pole_hz = 8e6\ntune_slow_share = 0.12\n", "fit");
    check_near(swung.drive_v, 1.1, 0, "drive_v");
    check_near(params_of(swung).tune_slow_tau_s, 1 / (2 * std::acos(-1.0) * 8e6), 1e-18, "tune_slow_pole_hz");
    check_throws([&] { parse_fit(text + "drive_v = 2.5\n", "fit"); }, "drive past vdd", "drive_v");
    check_throws([&] { parse_fit(text + "tune_slow_share = 0.2\n", "fit"); }, "slow share without its pole",
                 "tune_slow_pole_hz");
    check_throws([&] { parse_fit(text + "tau_extra = 1\n", "fit"); }, "unknown key", "tau_extra");
    check_throws([&] { parse_fit(text + "vmid = 0.45\n", "fit"); }, "repeated key", "vmid");
    check_throws([&] { parse_fit(replace_line(text, "vmid", "vmid = 0.45x"), "fit"); }, "garbled number", "0.45x");
    check_throws([&] { parse_fit(replace_line(text, "xor_delay_s", "xor_delay_s = nan"), "fit"); }, "nan", "nan");
    check_throws([&] { parse_fit(replace_line(text, "trim_code", "trim_code = 50.5"), "fit"); }, "integer", "50.5");
    check_throws([&] { parse_fit(replace_line(text, "weights", "weights = 0.274 0.452"), "fit"); }, "short list",
                 "weights");
    check_throws([&] { parse_fit(replace_line(text, "corner", "corner tt"), "fit"); }, "line without =");
    check_throws([&] { parse_fit(replace_line(text, "weights", "weights = 0.3 0.452 0.274"), "fit"); },
                 "weights not summing to 1");
    check_throws([] { read_fit("build/model/nokit_missing_fit.txt"); }, "missing file");

    // a fit without the noise keys still reads; a noisy run then needs them
    std::string quiet = text;
    for (const char* key : {"ring_fm_hz", "ring_fm_local_sy", "ring_fm_shared_sy", "detector_noise_v",
                            "hold_noise_v", "edge_jitter_s"})
        quiet = replace_line(quiet, key, "");
    const Fit silent = parse_fit(quiet, "quiet");
    require_noise_keys(silent, parse_noise("none"));
    check_throws([&] { require_noise_keys(silent, parse_noise("ring")); }, "ring noise without its keys",
                 "ring_fm_hz");

    // the ring's spectrum keys
    check(fit.ring_fm_hz.size() == 16 && fit.ring_fm_shared_sy.size() == 16, "ring spectrum keys not read");
    const Params with_spectrum = params_of(fit);
    check_near(with_spectrum.ring_fm_sy[0], fit.ring_fm_local_sy[0] + fit.ring_fm_shared_sy[0], 1e-30,
               "the model's ring spectrum is the sum of the two parts");
    check_throws([&] { parse_fit(replace_line(text, "ring_fm_shared_sy", ""), "fit"); }, "one spectrum key missing",
                 "ring_fm_hz");
    const std::string local_line = "ring_fm_local_sy = 3.17e-16 3.17e-16 3.17e-16 3.17e-16 3.17e-16 3.17e-16 "
                                   "3.17e-16 3.17e-16 3.17e-16 3.17e-16 3.17e-16 3.17e-16 3.17e-16 3.17e-16 "
                                   "3.17e-16";
    check_throws([&] { parse_fit(replace_line(text, "ring_fm_local_sy", local_line), "fit"); },
                 "a spectrum one value short", "one value per frequency");
    check_throws([&] { parse_fit(replace_line(text, "ring_fm_local_sy", local_line + " 3.17e-1x"), "fit"); },
                 "a garbled spectrum value", "3.17e-1x");
    check_throws([&] { parse_fit(replace_line(text, "ring_fm_local_sy", local_line + " -1e-16"), "fit"); },
                 "a negative spectrum value", "negative");
    check_throws([&] { parse_fit(replace_line(text, "ring_fm_hz", "ring_fm_hz = 1e4 1e5 1e5 1e6 1e7 2e7 3e7 4e7 "
                                                                  "5e7 6e7 7e7 8e7 9e7 1e8 2e8 3e8"), "fit"); },
                 "frequencies that do not rise", "rise");
    check_throws([] { parse_noise("thermal"); }, "unknown noise source", "thermal");

    // a lock bench's fit holds the gain of one range and no droop
    std::string single = replace_line(replace_line(text, "kvco_rel.0", ""), "kvco_curv.0", "");
    single = replace_line(single, "droop_v_per_s", "");
    const Params one_range = params_of(parse_fit(single, "single"));
    ring_frequency(one_range, 1, 0, fit.vmid);
    check_throws([&] { ring_frequency(one_range, 0, 0, fit.vmid); }, "a range without its gain", "kvco_rel.0");
    check_throws([&] { parse_fit(replace_line(text, "kvco_curv.2", ""), "fit"); }, "kvco_rel without kvco_curv",
                 "kvco_curv.2");
    std::string gainless = text;
    for (int range = 0; range < RANGES; ++range)
        for (const char* key : {"kvco_rel.", "kvco_curv."})
            gainless = replace_line(gainless, key + std::to_string(range), "");
    check_throws([&] { parse_fit(gainless, "fit"); }, "no range with a gain", "kvco_rel");
}

// counter and duty table

void counter_and_duty() {
    Counter counter;
    counter.set_clear(false);
    for (int n = 0; n < 500; ++n) counter.edge(n >= 10 && n < 110);
    check(counter.value() == 100, "counter: " + std::to_string(counter.value()) + " edges, 100 expected");
    counter.set_clear(true);
    check(counter.value() == 0, "counter not cleared");
    counter.set_clear(false);
    for (int n = 0; n < 5000; ++n) counter.edge(true);
    check(counter.value() == (4998 & COUNT_MASK), "counter does not wrap at 12 bits");

    const Params p = params_of(test_fit());
    check_near(corrected_duty(p, 0.425), 0.4985, 1e-12, "duty between points");
    check_near(corrected_duty(p, 0.6), 0.502, 1e-12, "duty at the end");
    check_throws([&] { corrected_duty(p, 0.35); }, "duty below the table");
}

}  // namespace

int main(int argc, char** argv) {
    design_fit_path = argc > 1 ? argv[1] : "tests/cases/model/fit_tt_design.txt";
    run("oscillator_band_and_gain", oscillator_band_and_gain);
    run("divider_period_and_high_time", divider_period_and_high_time);
    run("taps_lag_m_and_2m", taps_lag_m_and_2m);
    run("long_line_units", long_line_units);
    run("tuning_gain_scales_offset", tuning_gain_scales_offset);
    run("mash_noise_shaping", mash_noise_shaping);
    run("detector_characteristic", detector_characteristic);
    run("ring_noise_spectrum", ring_noise_spectrum);
    run("tuning_port_step", tuning_port_step);
    run("fit_reader", fit_reader);
    run("counter_and_duty", counter_and_duty);
    return summary();
}
