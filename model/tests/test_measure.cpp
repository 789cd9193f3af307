// Known-answer tests of the loop model's measurements
#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "check.h"
#include "fit.h"

namespace {

const double pi = 3.14159265358979323846;
const double fref = 100e6;
const double tref = 1.0 / fref;

bool within(double measured, double expected, double tolerance) {
    return std::abs(measured - expected) <= tolerance * std::abs(expected);
}

void check_within(double measured, double expected, double tolerance, const std::string& what) {
    check(within(measured, expected, tolerance),
          what + ": " + std::to_string(measured) + " against " + std::to_string(expected) +
              " (tolerance " + std::to_string(100.0 * tolerance) + " %)");
}

void check_throws(const std::function<void()>& call, const std::string& what) {
    check_throws_of<std::invalid_argument>(call, what);
}

std::vector<double> white(std::size_t n, double sigma, std::uint64_t seed) {
    std::mt19937_64 engine(seed);
    std::normal_distribution<double> normal(0.0, sigma);
    std::vector<double> x(n);
    for (double& value : x) value = normal(engine);
    return x;
}

std::vector<double> sine(std::size_t n, double amplitude, double f_hz, double phase) {
    std::vector<double> x(n);
    for (std::size_t i = 0; i < n; ++i)
        x[i] = amplitude * std::sin(2.0 * pi * f_hz * static_cast<double>(i) / fref + phase);
    return x;
}

std::vector<double> sum(std::vector<double> a, const std::vector<double>& b) {
    for (std::size_t i = 0; i < a.size(); ++i) a[i] += b[i];
    return a;
}

std::vector<double> scaled(std::vector<double> x, double factor) {
    for (double& value : x) value *= factor;
    return x;
}

// FIR

void fir_three_equal_taps() {
    const std::vector<double> equal{1.0, 1.0, 1.0};
    const double rejection_db = -20.0 * std::log10(measure::fir_gain(equal, tref, fref / 2));
    check(std::abs(rejection_db - 20.0 * std::log10(3.0)) < 0.01,
          "equal taps at fREF/2 reject by " + std::to_string(rejection_db) + " dB, not 9.54");
    check(std::abs(measure::fir_gain(equal, tref, 0.0) - 1.0) < 1e-12, "equal taps at DC are not 1");
    check(std::abs(measure::fir_gain(equal, tref, fref) - 1.0) < 1e-9, "equal taps at fREF are not 1");
}

void fir_kaiser_weights() {
    const std::vector<double> weights = measure::kaiser_weights(3, 1.5);
    check(weights.size() == 3, "three taps expected");
    check(std::abs(weights[0] + weights[1] + weights[2] - 1.0) < 1e-12, "weights do not sum to one");
    check(std::abs(weights[0] - 0.274) < 0.001 && std::abs(weights[2] - 0.274) < 0.001,
          "outer weights are " + std::to_string(weights[0]) + ", " + std::to_string(weights[2]));
    check(std::abs(weights[1] - 0.452) < 0.001, "centre weight is " + std::to_string(weights[1]));

    // beta 0 is rectangular
    for (double weight : measure::kaiser_weights(5, 0.0))
        check(std::abs(weight - 0.2) < 1e-12, "beta 0 does not give equal weights");

    // the outer taps cancel at fREF/4, the centre one is left
    check(std::abs(measure::fir_gain(weights, tref, fref / 4) - weights[1]) < 1e-9,
          "Kaiser gain at fREF/4 is not the centre weight");
    check(std::abs(measure::fir_gain(weights, tref, fref / 2) - (1.0 - 2.0 * weights[1])) < 1e-9,
          "Kaiser gain at fREF/2 is not 1 - 2 w1");
}

// The 45 nm design's 35-tap filter, whose weights its paper prints as
// alpha0 = alpha34 = 0.0011, alpha1 = alpha33 = 0.0024, alpha17 = 0.0575 and a
// spread alpha17/alpha34 of 52.3 (Section III-C).
void fir_kaiser_bessel_35() {
    const std::vector<double> weights = measure::kaiser_weights(35, model::LINE_KAISER_BETA);
    check(weights.size() == 35, "35 taps expected");
    double total = 0.0;
    for (double weight : weights) total += weight;
    check(std::abs(total - 1.0) < 1e-12, "weights do not sum to one");
    for (int k = 0; k < 17; ++k)
        check(std::abs(weights[k] - weights[34 - k]) < 1e-15, "weights are not symmetric at " + std::to_string(k));
    check(std::abs(weights[0] - 0.0011) < 0.00005, "alpha0 is " + std::to_string(weights[0]));
    check(std::abs(weights[1] - 0.0024) < 0.00005, "alpha1 is " + std::to_string(weights[1]));
    check(std::abs(weights[17] - 0.0575) < 0.00005, "alpha17 is " + std::to_string(weights[17]));
    check(std::abs(weights[17] / weights[0] - 52.3) < 0.05, "spread is " + std::to_string(weights[17] / weights[0]));

    // a third more or less beta moves the spread far off
    for (double scale : {0.67, 1.33}) {
        const std::vector<double> other = measure::kaiser_weights(35, scale * model::LINE_KAISER_BETA);
        check(std::abs(other[17] / other[0] - 52.3) > 10, "spread does not follow beta");
    }
}

// PSD and jitter

void psd_white_level() {
    const double sigma = 1e-12;
    const std::vector<double> x = white(100000, sigma, 11);
    std::vector<double> freqs;
    const std::vector<double> psd = measure::welch_psd(x, fref, 1000, freqs);
    check(freqs.size() == 501 && psd.size() == 501, "a segment of 1000 gives 501 bins");
    check(std::abs(freqs[1] - 100e3) < 1e-6 && std::abs(freqs.back() - 50e6) < 1e-3,
          "bin spacing or last bin wrong");
    double level = 0.0;
    for (std::size_t k = 1; k + 1 < psd.size(); ++k) level += psd[k];
    level /= static_cast<double>(psd.size() - 2);
    check_within(level, 2.0 * sigma * sigma / fref, 0.03, "white one-sided level");

    // a static lag of 2.5 ns leaves every bin where it was
    std::vector<double> offset_x = x;
    for (double& value : offset_x) value += 2.5e-9;
    std::vector<double> offset_freqs;
    const std::vector<double> offset_psd = measure::welch_psd(offset_x, fref, 1000, offset_freqs);
    double worst = 0.0;
    for (std::size_t k = 0; k < psd.size(); ++k)
        worst = std::max(worst, std::abs(offset_psd[k] - psd[k]) / (2.0 * sigma * sigma / fref));
    check(worst < 1e-3, "a 2.5 ns offset moves a bin by " + std::to_string(worst) + " of the white level");
}

void psd_tone_position() {
    // 1 ps at 12.5 MHz, exactly bin 125 of a 1000-point segment
    const std::vector<double> x = sine(20000, 1e-12, 12.5e6, 0.3);
    std::vector<double> freqs;
    const std::vector<double> psd = measure::welch_psd(x, fref, 1000, freqs);
    std::size_t peak = 0;
    for (std::size_t k = 0; k < psd.size(); ++k)
        if (psd[k] > psd[peak]) peak = k;
    check(peak == 125, "tone found in bin " + std::to_string(peak) + ", not 125");
    check_within(measure::integrate_psd(freqs, psd, 10e6, 15e6), 0.5e-24, 0.01, "tone power");
}

void jitter_white_band() {
    const double sigma = 2e-12;
    const std::vector<double> x = white(120000, sigma, 7);
    const double full = measure::jitter_rms_s(x, fref, 10e3, 50e6);
    const double expected_full = sigma * std::sqrt((50e6 - 10e3) / 50e6);
    check_within(full, expected_full, 0.03, "white, 10 kHz to 50 MHz");

    // band edges between bins
    const double part = measure::jitter_rms_s(x, fref, 1.234e6, 9.876e6);
    const double expected_part = sigma * std::sqrt((9.876e6 - 1.234e6) / 50e6);
    check_within(part, expected_part, 0.03, "white, 1.234 to 9.876 MHz");

    // twice the amplitude must fall outside the tolerance
    const double doubled = measure::jitter_rms_s(scaled(x, 2.0), fref, 10e3, 50e6);
    check(!within(doubled, expected_full, 0.03), "a factor of 2 passed the 3 % tolerance");
    check_within(doubled, 2.0 * expected_full, 0.03, "doubled record");
}

void jitter_sine_in_band() {
    const double amplitude = 3e-12;
    const std::vector<double> x = sine(80000, amplitude, 2.34567e6, 1.0);
    check_within(measure::jitter_rms_s(x, fref, 10e3, 50e6), amplitude / std::sqrt(2.0), 0.03,
                 "sine at 2.35 MHz, 10 kHz to 50 MHz");
    check_within(measure::jitter_rms_s(x, fref, 1e6, 5e6), amplitude / std::sqrt(2.0), 0.03,
                 "sine at 2.35 MHz, 1 to 5 MHz");
}

void jitter_sine_out_of_band() {
    const double amplitude = 3e-12;
    const double rms = amplitude / std::sqrt(2.0);

    // above the band
    const std::vector<double> high = sine(80000, amplitude, 23.4567e6, 0.5);
    const double above = measure::jitter_rms_s(high, fref, 10e3, 10e6);
    check(above < 0.01 * rms, "sine at 23.5 MHz leaves " + std::to_string(above) + " s in 10 kHz to 10 MHz");

    // below the band, 20 bins under f_low
    const std::vector<double> low = sine(80000, amplitude, 51.234e3, 0.5);
    const double below = measure::jitter_rms_s(low, fref, 1e6, 50e6);
    check(below < 0.01 * rms, "sine at 51 kHz leaves " + std::to_string(below) + " s in 1 to 50 MHz");
}

// closed-loop response

std::vector<double> second_order_step(double zeta, double fn_hz, std::size_t n) {
    const double wn = 2.0 * pi * fn_hz;
    const double decay = zeta * wn;
    const double wd = wn * std::sqrt(1.0 - zeta * zeta);
    std::vector<double> y(n);
    for (std::size_t i = 0; i < n; ++i) {
        const double t = static_cast<double>(i) / fref;
        y[i] = 1.0 - std::exp(-decay * t) * (std::cos(wd * t) - decay / wd * std::sin(wd * t));
    }
    return y;
}

double second_order_bandwidth(double zeta, double fn_hz) {
    const double b = 1.0 + 2.0 * zeta * zeta;
    return fn_hz * std::sqrt(b + std::sqrt(b * b + 1.0));
}

double second_order_peaking(double zeta) {
    const double a = 4.0 * zeta * zeta;
    const double u = (std::sqrt(1.0 + 2.0 * a) - 1.0) / a;
    const double gain_squared = (1.0 + a * u) / ((1.0 - u) * (1.0 - u) + a * u);
    return 10.0 * std::log10(gain_squared);
}

void check_second_order(double zeta, double fn_hz) {
    const std::string label = "zeta " + std::to_string(zeta);
    const std::vector<double> y = second_order_step(zeta, fn_hz, 3000);
    const measure::Response response = measure::closed_loop(y, fref);
    const double bandwidth = second_order_bandwidth(zeta, fn_hz);
    const double peaking = second_order_peaking(zeta);
    check_within(response.bandwidth_hz, bandwidth, 0.02, label + " bandwidth");
    check_within(response.peaking_db, peaking, 0.02, label + " peaking");
    std::printf("    %s: bandwidth %.4f MHz (analytic %.4f), peaking %.4f dB (analytic %.4f)\n",
                label.c_str(), response.bandwidth_hz / 1e6, bandwidth / 1e6, response.peaking_db,
                peaking);

    // a negative step of 10 ps is the same loop
    const measure::Response negative = measure::closed_loop(scaled(y, -10e-12), fref);
    check(std::abs(negative.bandwidth_hz - response.bandwidth_hz) < 1e-6 * bandwidth,
          label + " changed with the step's sign and size");
    check(std::abs(negative.peaking_db - response.peaking_db) < 1e-9,
          label + " peaking changed with the step's sign and size");
}

void response_second_order_light() { check_second_order(0.4, 1.5e6); }

void response_second_order_damped() { check_second_order(0.8, 1.0e6); }

void response_first_order() {
    const double corner_hz = 2.5e6;
    std::vector<double> y(2000);
    for (std::size_t i = 0; i < y.size(); ++i)
        y[i] = 1.0 - std::exp(-2.0 * pi * corner_hz * static_cast<double>(i) / fref);
    const measure::Response response = measure::closed_loop(y, fref);
    check_within(response.bandwidth_hz, corner_hz, 0.02, "first-order bandwidth");
    check(response.peaking_db >= 0.0 && response.peaking_db < 0.01,
          "first-order peaking is " + std::to_string(response.peaking_db) + " dB");
    std::printf("    first order: bandwidth %.4f MHz (analytic %.4f), peaking %.4f dB\n",
                response.bandwidth_hz / 1e6, corner_hz / 1e6, response.peaking_db);

    // half the corner halves the bandwidth
    for (std::size_t i = 0; i < y.size(); ++i)
        y[i] = 1.0 - std::exp(-pi * corner_hz * static_cast<double>(i) / fref);
    check_within(measure::closed_loop(y, fref).bandwidth_hz, corner_hz / 2, 0.02,
                 "first-order bandwidth at half the corner");
}

// spurs

double sideband_dbc(double amplitude) { return 20.0 * std::log10(pi * 1e9 * amplitude); }

void check_spur(const std::vector<double>& x, double amplitude, const std::string& what) {
    const double measured = measure::spur_dbc(x, fref, 1e9, 100e3, 50e6);
    check(std::abs(measured - sideband_dbc(amplitude)) < 0.5,
          what + ": " + std::to_string(measured) + " dBc against " +
              std::to_string(sideband_dbc(amplitude)));
}

void spur_two_lines() {
    const std::size_t n = 100000;  // bins of 1 kHz

    // large line on a bin, small line above it, then the other way round
    check_spur(sum(sine(n, 5e-12, 12.5e6, 0.2), sine(n, 2e-12, 25e6, 1.1)), 5e-12,
               "5 ps at 12.5 MHz with 2 ps at 25 MHz");
    check_spur(sum(sine(n, 2e-12, 12.5e6, 0.2), sine(n, 5e-12, 25e6, 1.1)), 5e-12,
               "2 ps at 12.5 MHz with 5 ps at 25 MHz");

    // a smaller amplitude half a bin off, in both orders
    check_spur(sum(sine(n, 0.4e-12, 3.1235e6, 0.7), sine(n, 0.1e-12, 7.7e6, 2.0)), 0.4e-12,
               "0.4 ps at 3.1235 MHz with 0.1 ps at 7.7 MHz");
    check_spur(sum(sine(n, 0.1e-12, 3.1235e6, 0.7), sine(n, 0.4e-12, 7.7005e6, 2.0)), 0.4e-12,
               "0.1 ps at 3.1235 MHz with 0.4 ps at 7.7005 MHz");

    // 10 ps at 1 GHz is -30.06 dBc
    const double measured = measure::spur_dbc(sine(n, 10e-12, 25.0005e6, 0.0), fref, 1e9, 100e3, 50e6);
    check(std::abs(measured - (-30.06)) < 0.05, "10 ps line gives " + std::to_string(measured) + " dBc");
}

void check_spur_band(const std::vector<double>& x, double amplitude, const std::string& what) {
    const double measured = measure::spur_dbc(x, fref, 1e9, 100e3, 20e6);
    check(std::abs(measured - sideband_dbc(amplitude)) < 0.5,
          what + ": " + std::to_string(measured) + " dBc against " +
              std::to_string(sideband_dbc(amplitude)));
}

void spur_outside_band() {
    const std::size_t n = 100000;

    // a large line just above the band must not count by its skirt
    const std::vector<double> x = sum(sine(n, 5e-12, 20.002e6, 0.0), sine(n, 0.5e-12, 5e6, 0.0));
    check_spur_band(x, 0.5e-12, "0.5 ps at 5 MHz with 5 ps at 20.002 MHz, band to 20 MHz");
}

// XOR margin, hand-built edges

measure::Edges lagged_edges(int periods, const double (&rise_lag)[3], const double (&fall_lag)[3]) {
    measure::Edges edges;
    for (int i = 0; i < periods; ++i) {
        const double start = 50e-9 + i * tref;
        edges.ref_rise.push_back(start);
        edges.ref_fall.push_back(start + tref / 2);
    }
    for (int tap = 0; tap < 3; ++tap) {
        for (int i = -1; i <= periods; ++i) {
            const double start = 50e-9 + i * tref;
            edges.tap_rise[tap].push_back(start + rise_lag[tap]);
            edges.tap_fall[tap].push_back(start + tref / 2 + fall_lag[tap]);
        }
    }
    return edges;
}

void xor_margin_known_lags() {
    const double quarter = tref / 4;
    const double tolerance = 1e-15;

    const double centred[3] = {quarter, quarter, quarter};
    check(std::abs(measure::xor_margin_s(lagged_edges(10, centred, centred), tref) - quarter) < tolerance,
          "taps at quarter period do not give T/4");

    // the worst pair is found in either tap and either edge
    const double early_tap0[3] = {1e-9, quarter, quarter};
    const double early_tap2[3] = {quarter, quarter, 1e-9};
    check(std::abs(measure::xor_margin_s(lagged_edges(10, early_tap0, centred), tref) - 1e-9) < tolerance,
          "early tap0 rising edge missed");
    check(std::abs(measure::xor_margin_s(lagged_edges(10, centred, early_tap2), tref) - 1e-9) < tolerance,
          "early tap2 falling edge missed");
    const double late_tap0[3] = {4.2e-9, quarter, 2e-9};
    check(std::abs(measure::xor_margin_s(lagged_edges(10, late_tap0, centred), tref) - 0.8e-9) < tolerance,
          "late tap0 against 2 ns on tap2 gives the wrong least");
    const double late_tap2[3] = {2e-9, quarter, 4.2e-9};
    check(std::abs(measure::xor_margin_s(lagged_edges(10, late_tap2, centred), tref) - 0.8e-9) < tolerance,
          "late tap2 against 2 ns on tap0 gives the wrong least");

    // past either slope boundary
    const double before_ref[3] = {quarter, -0.3e-9, quarter};
    check(std::abs(measure::xor_margin_s(lagged_edges(10, before_ref, centred), tref) + 0.3e-9) < tolerance,
          "tap ahead of ref by 0.3 ns is not -0.3 ns");
    const double past_half[3] = {quarter, quarter, 5.4e-9};
    check(std::abs(measure::xor_margin_s(lagged_edges(10, past_half, centred), tref) + 0.4e-9) < tolerance,
          "tap2 rising 0.4 ns past half a period is not -0.4 ns");
    check(std::abs(measure::xor_margin_s(lagged_edges(10, centred, past_half), tref) + 0.4e-9) < tolerance,
          "tap2 falling 0.4 ns past half a period is not -0.4 ns");

    // one bad period among good ones
    measure::Edges edges = lagged_edges(10, centred, centred);
    edges.tap_rise[1][6] += 2.9e-9;
    check(std::abs(measure::xor_margin_s(edges, tref) + 0.4e-9) < tolerance,
          "a single late edge is missed");

    // a long line: a late outer tap sets the margin, on either end of the line
    for (int late : {0, 34}) {
        measure::Edges line = lagged_edges(10, centred, centred);
        line.tap_rise.resize(35);
        line.tap_fall.resize(35);
        for (int tap = 3; tap < 35; ++tap) {
            line.tap_rise[tap] = line.tap_rise[1];
            line.tap_fall[tap] = line.tap_fall[1];
        }
        for (double& edge : line.tap_rise[late]) edge += 2.2e-9;
        for (double& edge : line.tap_fall[34 - late]) edge -= 1.1e-9;
        check(std::abs(measure::xor_margin_s(line, tref) - 0.3e-9) < tolerance,
              "tap " + std::to_string(late) + " of 35 rising 2.2 ns late is not 0.3 ns");
    }

    // a missing edge pairs with the next period's and is far past the boundary
    edges = lagged_edges(10, centred, centred);
    edges.tap_fall[2].erase(edges.tap_fall[2].begin() + 5);
    check(measure::xor_margin_s(edges, tref) < -2e-9, "a missing edge is not caught");
}

// XOR margin over a fraction sweep of an ideal fractional-N delay line

struct Mash {
    std::uint32_t fraction, acc1, acc2 = 0, carry2_last = 0;
    explicit Mash(std::uint32_t frac) : fraction(frac), acc1(frac >> 1) {}
    int next() {
        const std::uint32_t sum1 = acc1 + fraction;
        const std::uint32_t carry1 = sum1 >> 16;
        acc1 = sum1 & 0xffffu;
        const std::uint32_t sum2 = acc2 + acc1;
        const std::uint32_t carry2 = sum2 >> 16;
        acc2 = sum2 & 0xffffu;
        const int y = static_cast<int>(carry1 + carry2) - static_cast<int>(carry2_last);
        carry2_last = carry2;
        return y;
    }
};

enum class Unit { design, always_n, always_n_plus_1 };

double ideal_line_margin(int n_int, std::uint32_t fraction, Unit choice, int periods) {
    const double alpha = fraction / 65536.0;
    const double tosc = tref / (n_int + alpha);
    int unit = n_int + (alpha < 0.5 ? 0 : 1);
    if (choice == Unit::always_n) unit = n_int;
    if (choice == Unit::always_n_plus_1) unit = n_int + 1;
    const auto half = static_cast<std::int64_t>(std::floor((n_int + alpha) / 2.0 + 0.5));

    // divider edges counted in oscillator cycles
    Mash mash(fraction);
    std::vector<std::int64_t> divider(periods + 4);
    std::int64_t cycle = 0;
    for (auto& edge : divider) {
        edge = cycle;
        cycle += n_int + mash.next();
    }

    measure::Edges edges;
    for (int tap = 0; tap < 3; ++tap) {
        for (std::int64_t edge : divider) {
            edges.tap_rise[tap].push_back(static_cast<double>(edge + tap * unit) * tosc);
            edges.tap_fall[tap].push_back(static_cast<double>(edge + tap * unit + half) * tosc);
        }
    }

    // reference a quarter period ahead of the centre tap's average lock point
    double offset = 0.0;
    for (int j = 0; j < periods; ++j) offset += edges.tap_rise[1][j] - j * tref;
    offset /= periods;
    for (int j = 2; j < periods - 2; ++j) {
        const double rise = j * tref + offset - tref / 4;
        edges.ref_rise.push_back(rise);
        edges.ref_fall.push_back(rise + tref / 2);
    }
    return measure::xor_margin_s(edges, tref);
}

std::vector<std::pair<int, std::uint32_t>> sweep_ratios() {
    std::vector<std::pair<int, std::uint32_t>> ratios;
    const std::uint32_t extra[] = {0x0001, 0x0ccd, 0x1999, 0x5555, 0x7fff, 0x8001, 0xaaab, 0xe666, 0xfae1, 0xffff};
    for (int n_int = 8; n_int <= 11; ++n_int) {
        for (std::uint32_t step = 0; step < 16; ++step) ratios.push_back({n_int, step * 4096});
        for (std::uint32_t fraction : extra) ratios.push_back({n_int, fraction});
    }
    ratios.push_back({12, 0});
    return ratios;
}

std::string ratio_text(int n_int, std::uint32_t fraction) {
    char text[32];
    std::snprintf(text, sizeof text, "%.5f", n_int + fraction / 65536.0);
    return text;
}

void xor_margin_design_unit() {
    double least = std::numeric_limits<double>::infinity();
    std::string where;
    bool named[3] = {false, false, false};
    for (const auto& [n_int, fraction] : sweep_ratios()) {
        const double margin = ideal_line_margin(n_int, fraction, Unit::design, 4096);
        if (margin < least) {
            least = margin;
            where = ratio_text(n_int, fraction);
        }
        check(margin > 0.0, "design unit past the slope boundary at " + ratio_text(n_int, fraction) +
                                ": " + std::to_string(margin * 1e12) + " ps");
        if (n_int + fraction / 65536.0 == 8.5) named[0] = true;
        if (n_int + fraction / 65536.0 == 9.5) named[1] = true;
        if (n_int + fraction / 65536.0 == 11.5) named[2] = true;
    }
    check(named[0] && named[1] && named[2], "sweep misses 8.5, 9.5 or 11.5");
    std::printf("    design unit: least margin %.1f ps at %s\n", least * 1e12, where.c_str());
    for (double ratio : {8.5, 9.5, 11.5}) {
        const int n_int = static_cast<int>(ratio);
        const auto fraction = static_cast<std::uint32_t>((ratio - n_int) * 65536);
        std::printf("    design unit at %.1f: %.1f ps\n", ratio,
                    ideal_line_margin(n_int, fraction, Unit::design, 4096) * 1e12);
    }
}

void check_wrong_unit(Unit choice, const char* label, bool breaks_high_fraction) {
    std::string broken;
    int count = 0;
    double least = std::numeric_limits<double>::infinity();
    std::string where;
    for (const auto& [n_int, fraction] : sweep_ratios()) {
        const double margin = ideal_line_margin(n_int, fraction, choice, 4096);
        if (margin < least) {
            least = margin;
            where = ratio_text(n_int, fraction);
        }
        if (margin >= 0.0) continue;
        ++count;
        if (count <= 8) broken += " " + ratio_text(n_int, fraction);
        const bool high = fraction >= 0x8000;
        check(high == breaks_high_fraction,
              std::string(label) + " breaks at " + ratio_text(n_int, fraction) + " on the wrong side of 0.5");
    }
    check(count > 0, std::string(label) + " finds no XOR past its slope boundary");
    std::printf("    %s: %d ratios past the boundary (%s%s), least %.1f ps at %s\n", label, count,
                broken.empty() ? "" : broken.substr(1).c_str(), count > 8 ? " ..." : "",
                least * 1e12, where.c_str());
}

void xor_margin_unit_always_n() { check_wrong_unit(Unit::always_n, "M = N_int", true); }

void xor_margin_unit_always_n_plus_1() {
    check_wrong_unit(Unit::always_n_plus_1, "M = N_int + 1", false);
}

// missing or garbled input

void bad_input() {
    std::vector<double> freqs;
    const std::vector<double> good = white(50000, 1e-12, 3);
    std::vector<double> garbled = good;
    garbled[1234] = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> infinite = good;
    infinite[7] = std::numeric_limits<double>::infinity();

    check_throws([&] { measure::welch_psd({}, fref, 1000, freqs); }, "welch_psd of an empty record");
    check_throws([&] { measure::welch_psd(garbled, fref, 1000, freqs); }, "welch_psd with a NaN");
    check_throws([&] { measure::welch_psd(infinite, fref, 1000, freqs); }, "welch_psd with an infinity");
    check_throws([&] { measure::welch_psd(good, 0.0, 1000, freqs); }, "welch_psd at fs 0");
    check_throws([&] { measure::welch_psd(good, -fref, 1000, freqs); }, "welch_psd at negative fs");
    check_throws([&] { measure::welch_psd(std::vector<double>(999, 0.0), fref, 1000, freqs); },
                 "welch_psd shorter than a segment");

    check_throws([&] { measure::jitter_rms_s({}, fref, 10e3, 50e6); }, "jitter of an empty record");
    check_throws([&] { measure::jitter_rms_s(garbled, fref, 10e3, 50e6); }, "jitter with a NaN");
    check_throws([&] { measure::jitter_rms_s(std::vector<double>(good.begin(), good.begin() + 39999), fref, 10e3, 50e6); },
                 "jitter record too short for 10 kHz");
    check_throws([&] { measure::jitter_rms_s(good, fref, 10e3, 60e6); }, "jitter band past fs/2");
    check_throws([&] { measure::jitter_rms_s(good, fref, 0.0, 50e6); }, "jitter band from DC");
    check_throws([&] { measure::jitter_rms_s(good, fref, 20e6, 10e6); }, "jitter band reversed");

    const std::vector<double> psd = measure::welch_psd(good, fref, 1000, freqs);
    check_throws([&] { measure::integrate_psd(freqs, psd, 1e6, 51e6); }, "band above the PSD");
    check_throws([&] { measure::integrate_psd(freqs, psd, -1e6, 1e6); }, "band below the PSD");
    check_throws([&] { measure::integrate_psd(freqs, std::vector<double>(psd.begin(), psd.end() - 1), 1e6, 2e6); },
                 "PSD and frequencies of unequal length");
    check_throws([&] { measure::integrate_psd({}, {}, 1e6, 2e6); }, "empty PSD");
    std::vector<double> nan_psd = psd;
    nan_psd[20] = std::numeric_limits<double>::quiet_NaN();
    check_throws([&] { measure::integrate_psd(freqs, nan_psd, 1e6, 2e6); }, "PSD with a NaN");

    const std::vector<double> settled = second_order_step(0.5, 1e6, 2000);
    check_throws([&] { measure::closed_loop({}, fref); }, "closed_loop of an empty record");
    std::vector<double> nan_step = settled;
    nan_step[100] = std::numeric_limits<double>::quiet_NaN();
    check_throws([&] { measure::closed_loop(nan_step, fref); }, "closed_loop with a NaN");
    check_throws([&] { measure::closed_loop(second_order_step(0.5, 1e6, 60), fref); },
                 "closed_loop before the response settles");
    std::vector<double> ramp(2000);
    for (std::size_t i = 0; i < ramp.size(); ++i) ramp[i] = static_cast<double>(i);
    check_throws([&] { measure::closed_loop(ramp, fref); }, "closed_loop of a ramp");
    check_throws([&] { measure::closed_loop(std::vector<double>(2000, 0.0), fref); }, "closed_loop of nothing");
    check_throws([&] { measure::closed_loop(std::vector<double>(2000, 1.0), fref); },
                 "closed_loop of an all-pass step, no -3 dB point");

    check_throws([&] { measure::spur_dbc({}, fref, 1e9, 100e3, 50e6); }, "spur of an empty record");
    check_throws([&] { measure::spur_dbc(garbled, fref, 1e9, 100e3, 50e6); }, "spur with a NaN");
    check_throws([&] { measure::spur_dbc(good, fref, 1e9, 10e3, 50e6); }, "spur record too short for 10 kHz");
    check_throws([&] { measure::spur_dbc(good, fref, 1e9, 100e3, 60e6); }, "spur band past fs/2");
    check_throws([&] { measure::spur_dbc(good, fref, 0.0, 100e3, 50e6); }, "spur without a carrier");
    check_throws([&] { measure::spur_dbc(std::vector<double>(50000, 1e-12), fref, 1e9, 100e3, 50e6); },
                 "spur of a constant record");

    check_throws([&] { measure::kaiser_weights(0, 1.5); }, "Kaiser with no taps");
    check_throws([&] { measure::kaiser_weights(3, -1.0); }, "Kaiser with negative beta");
    check_throws([&] { measure::fir_gain({}, tref, 1e6); }, "FIR with no taps");
    check_throws([&] { measure::fir_gain({1.0, -1.0}, tref, 1e6); }, "FIR summing to zero");

    const double centred[3] = {tref / 4, tref / 4, tref / 4};
    const measure::Edges edges = lagged_edges(10, centred, centred);
    check_throws([&] { measure::xor_margin_s(edges, 0.0); }, "xor margin with no period");
    measure::Edges uneven = edges;
    uneven.tap_fall.pop_back();
    check_throws([&] { measure::xor_margin_s(uneven, tref); }, "xor margin with a tap's falling edges left out");
    uneven.tap_rise.clear();
    uneven.tap_fall.clear();
    check_throws([&] { measure::xor_margin_s(uneven, tref); }, "xor margin with no tap");
    for (int tap = 0; tap < 3; ++tap) {
        measure::Edges broken = edges;
        std::swap(broken.tap_rise[tap][3], broken.tap_rise[tap][4]);
        check_throws([&] { measure::xor_margin_s(broken, tref); },
                     "unordered rising edges of tap" + std::to_string(tap));
        broken = edges;
        broken.tap_fall[tap].clear();
        check_throws([&] { measure::xor_margin_s(broken, tref); },
                     "no falling edges of tap" + std::to_string(tap));
        broken = edges;
        broken.tap_fall[tap][2] = std::numeric_limits<double>::quiet_NaN();
        check_throws([&] { measure::xor_margin_s(broken, tref); },
                     "NaN falling edge of tap" + std::to_string(tap));
    }
    measure::Edges broken = edges;
    std::swap(broken.ref_fall[0], broken.ref_fall[1]);
    check_throws([&] { measure::xor_margin_s(broken, tref); }, "unordered ref falling edges");
    broken = edges;
    broken.ref_rise[5] = broken.ref_rise[4];
    check_throws([&] { measure::xor_margin_s(broken, tref); }, "repeated ref rising edge");
    broken = edges;
    broken.ref_rise.clear();
    check_throws([&] { measure::xor_margin_s(broken, tref); }, "no ref rising edges");
    broken = edges;
    broken.tap_rise[1].resize(8);
    check_throws([&] { measure::xor_margin_s(broken, tref); }, "tap record ends before the reference's");
}

}  // namespace

int main() {
    run("fir_three_equal_taps", fir_three_equal_taps);
    run("fir_kaiser_weights", fir_kaiser_weights);
    run("fir_kaiser_bessel_35", fir_kaiser_bessel_35);
    run("psd_white_level", psd_white_level);
    run("psd_tone_position", psd_tone_position);
    run("jitter_white_band", jitter_white_band);
    run("jitter_sine_in_band", jitter_sine_in_band);
    run("jitter_sine_out_of_band", jitter_sine_out_of_band);
    run("response_second_order_light", response_second_order_light);
    run("response_second_order_damped", response_second_order_damped);
    run("response_first_order", response_first_order);
    run("spur_two_lines", spur_two_lines);
    run("spur_outside_band", spur_outside_band);
    run("xor_margin_known_lags", xor_margin_known_lags);
    run("xor_margin_design_unit", xor_margin_design_unit);
    run("xor_margin_unit_always_n", xor_margin_unit_always_n);
    run("xor_margin_unit_always_n_plus_1", xor_margin_unit_always_n_plus_1);
    run("bad_input", bad_input);
    return summary();
}
