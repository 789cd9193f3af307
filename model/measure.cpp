#include "measure.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdint>
#include <limits>
#include <stdexcept>
#include <string>

namespace measure {

namespace {

using Complex = std::complex<double>;

const double pi = 3.14159265358979323846;

void fail(const std::string& what) { throw std::invalid_argument(what); }

void require_finite(const std::vector<double>& values, const char* name) {
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            fail(std::string(name) + ": sample " + std::to_string(i) + " is not finite");
}

void require_rate(double fs) {
    if (!std::isfinite(fs) || fs <= 0.0) fail("sample rate must be positive and finite");
}

std::size_t next_power_of_two(std::size_t n) {
    std::size_t size = 1;
    while (size < n) size <<= 1;
    return size;
}

// in-place radix-2 FFT, size a power of two
void fft_radix2(std::vector<Complex>& data, bool inverse) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    // twiddles of the largest stage, taken with a stride by the smaller ones
    std::vector<Complex> twiddle(n / 2);
    const double sign = inverse ? 2.0 : -2.0;
    for (std::size_t k = 0; k < n / 2; ++k)
        twiddle[k] = std::polar(1.0, sign * pi * static_cast<double>(k) / static_cast<double>(n));

    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::size_t stride = n / length;
        for (std::size_t start = 0; start < n; start += length) {
            for (std::size_t k = 0; k < length / 2; ++k) {
                const Complex even = data[start + k];
                const Complex odd = data[start + k + length / 2] * twiddle[k * stride];
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
            }
        }
    }
    if (inverse)
        for (auto& value : data) value /= static_cast<double>(n);
}

// DFT of any length: radix 2 where it can, Bluestein's chirp otherwise
class Transform {
public:
    explicit Transform(std::size_t n) : n_(n) {
        if (n_ == 0) fail("transform of length zero");
        if (next_power_of_two(n_) == n_) return;
        size_ = next_power_of_two(2 * n_ - 1);
        chirp_.resize(n_);
        const std::uint64_t wrap = 2 * static_cast<std::uint64_t>(n_);

        // k^2 is reduced modulo 2n before the angle is formed, to keep the phase exact at large k
        for (std::size_t k = 0; k < n_; ++k) {
            const std::uint64_t square = (static_cast<std::uint64_t>(k) * k) % wrap;
            chirp_[k] = std::polar(1.0, -pi * static_cast<double>(square) / static_cast<double>(n_));
        }
        kernel_.assign(size_, Complex(0.0, 0.0));
        kernel_[0] = std::conj(chirp_[0]);
        for (std::size_t k = 1; k < n_; ++k) {
            kernel_[k] = std::conj(chirp_[k]);
            kernel_[size_ - k] = std::conj(chirp_[k]);
        }
        fft_radix2(kernel_, false);
    }

    std::vector<Complex> operator()(const std::vector<double>& input) const {
        if (input.size() != n_) fail("transform input has the wrong length");
        if (chirp_.empty()) {
            std::vector<Complex> data(input.begin(), input.end());
            fft_radix2(data, false);
            return data;
        }
        std::vector<Complex> data(size_, Complex(0.0, 0.0));
        for (std::size_t k = 0; k < n_; ++k) data[k] = input[k] * chirp_[k];
        fft_radix2(data, false);
        for (std::size_t k = 0; k < size_; ++k) data[k] *= kernel_[k];
        fft_radix2(data, true);
        std::vector<Complex> result(n_);
        for (std::size_t k = 0; k < n_; ++k) result[k] = data[k] * chirp_[k];
        return result;
    }

private:
    std::size_t n_;
    std::size_t size_ = 0;
    std::vector<Complex> chirp_;
    std::vector<Complex> kernel_;
};

std::vector<double> hann(std::size_t n) {
    std::vector<double> window(n);
    for (std::size_t i = 0; i < n; ++i)
        window[i] = 0.5 - 0.5 * std::cos(2.0 * pi * static_cast<double>(i) / static_cast<double>(n));
    return window;
}

// five-term flat-top, scalloping loss under 0.01 dB
std::vector<double> flat_top(std::size_t n) {
    const double a[5] = {0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368};
    std::vector<double> window(n);
    for (std::size_t i = 0; i < n; ++i) {
        const double x = 2.0 * pi * static_cast<double>(i) / static_cast<double>(n);
        window[i] = a[0] - a[1] * std::cos(x) + a[2] * std::cos(2 * x) - a[3] * std::cos(3 * x) +
                    a[4] * std::cos(4 * x);
    }
    return window;
}

double mean(const std::vector<double>& values, std::size_t start, std::size_t count) {
    double sum = 0.0;
    for (std::size_t i = 0; i < count; ++i) sum += values[start + i];
    return sum / static_cast<double>(count);
}

double interpolate(double x0, double y0, double x1, double y1, double x) {
    if (x1 == x0) return y0;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

void require_ordered(const std::vector<double>& times, const std::string& name) {
    if (times.empty()) fail(name + " has no edges");
    require_finite(times, name.c_str());
    for (std::size_t i = 1; i < times.size(); ++i)
        if (times[i] <= times[i - 1])
            fail(name + " is not in increasing order at edge " + std::to_string(i));
}

// Each reference edge takes the first tap edge at or after a quarter period before it. The window
// is centred on the lock point (a quarter-period lag), so a tap edge of the previous period, about
// three quarters of a period earlier, is never taken, and a negative margin is the distance past
// the nearer slope boundary, down to -T/4.
double least_margin(const std::vector<double>& ref, const std::vector<double>& tap,
                    double period_s, const std::string& name) {
    double least = std::numeric_limits<double>::infinity();
    for (double edge : ref) {
        const auto paired = std::lower_bound(tap.begin(), tap.end(), edge - 0.25 * period_s);
        if (paired == tap.end())
            fail(name + " has no edge for the reference edge at " + std::to_string(edge) + " s");
        const double lag = *paired - edge;
        least = std::min(least, std::min(lag, 0.5 * period_s - lag));
    }
    return least;
}

}  // namespace

std::vector<double> welch_psd(const std::vector<double>& x, double fs, std::size_t segment,
                              std::vector<double>& freqs) {
    require_rate(fs);
    if (segment < 4) fail("Welch segment must hold at least 4 samples");
    if (x.size() < segment)
        fail("record of " + std::to_string(x.size()) + " samples is shorter than one segment of " +
             std::to_string(segment));
    require_finite(x, "record");

    const std::vector<double> window = hann(segment);
    double window_power = 0.0;
    for (double w : window) window_power += w * w;

    const std::size_t hop = segment / 2;
    const std::size_t bins = segment / 2 + 1;
    const Transform transform(segment);
    std::vector<double> psd(bins, 0.0);
    std::size_t count = 0;

    // segments with their own mean removed
    for (std::size_t start = 0; start + segment <= x.size(); start += hop) {
        const double offset = mean(x, start, segment);
        std::vector<double> piece(segment);
        for (std::size_t i = 0; i < segment; ++i) piece[i] = (x[start + i] - offset) * window[i];
        const std::vector<Complex> spectrum = transform(piece);
        for (std::size_t k = 0; k < bins; ++k) psd[k] += std::norm(spectrum[k]);
        ++count;
    }

    // one-sided density
    const double scale = 1.0 / (fs * window_power * static_cast<double>(count));
    freqs.assign(bins, 0.0);
    for (std::size_t k = 0; k < bins; ++k) {
        const bool edge = k == 0 || (segment % 2 == 0 && k == bins - 1);
        psd[k] *= scale * (edge ? 1.0 : 2.0);
        freqs[k] = fs * static_cast<double>(k) / static_cast<double>(segment);
    }
    return psd;
}

double integrate_psd(const std::vector<double>& freqs, const std::vector<double>& psd,
                     double f_low, double f_high) {
    if (freqs.size() < 2 || freqs.size() != psd.size())
        fail("PSD needs at least two points and one value per frequency");
    require_finite(freqs, "frequencies");
    require_finite(psd, "PSD");
    for (std::size_t i = 1; i < freqs.size(); ++i)
        if (freqs[i] <= freqs[i - 1]) fail("PSD frequencies are not increasing");
    if (!std::isfinite(f_low) || !std::isfinite(f_high) || f_low >= f_high)
        fail("integration band is empty");
    if (f_low < freqs.front() || f_high > freqs.back())
        fail("band " + std::to_string(f_low) + " to " + std::to_string(f_high) +
             " Hz is outside the PSD's " + std::to_string(freqs.front()) + " to " +
             std::to_string(freqs.back()) + " Hz");

    double total = 0.0;
    for (std::size_t k = 1; k < freqs.size(); ++k) {
        const double lower = std::max(freqs[k - 1], f_low);
        const double upper = std::min(freqs[k], f_high);
        if (upper <= lower) continue;
        const double value_lower = interpolate(freqs[k - 1], psd[k - 1], freqs[k], psd[k], lower);
        const double value_upper = interpolate(freqs[k - 1], psd[k - 1], freqs[k], psd[k], upper);
        total += 0.5 * (value_lower + value_upper) * (upper - lower);
    }
    return total;
}

std::size_t jitter_segment(double fs, double f_low) {
    require_rate(fs);
    if (!std::isfinite(f_low) || f_low <= 0.0) fail("band must start above DC");
    const double needed = std::ceil(4.0 * fs / f_low - 1e-9);
    if (needed > 1e9) fail("band starts too close to DC for any record");
    auto segment = static_cast<std::size_t>(needed);
    if (segment % 2) ++segment;
    return std::max<std::size_t>(segment, 8);
}

double jitter_rms_s(const std::vector<double>& time_error_s, double fs, double f_low,
                    double f_high) {
    const std::size_t segment = jitter_segment(fs, f_low);
    if (time_error_s.size() < segment)
        fail("record of " + std::to_string(time_error_s.size()) + " periods is too short for " +
             std::to_string(f_low) + " Hz, which needs " + std::to_string(segment));
    std::vector<double> freqs;
    const std::vector<double> psd = welch_psd(time_error_s, fs, segment, freqs);
    return std::sqrt(integrate_psd(freqs, psd, f_low, f_high));
}

Response closed_loop(const std::vector<double>& step_response, double fs) {
    require_rate(fs);
    const std::size_t n = step_response.size();
    if (n < 16) fail("step response needs at least 16 samples");
    require_finite(step_response, "step response");

    // settled: the last fifth stays within 1% of the final value
    const double final_value = step_response.back();
    if (final_value == 0.0) fail("step response ends at zero");
    for (std::size_t i = n - std::max<std::size_t>(n / 5, 8); i < n; ++i)
        if (std::abs(step_response[i] - final_value) > 0.01 * std::abs(final_value))
            fail("step response has not settled at sample " + std::to_string(i));

    // The first difference has decayed by the record's end, so zero padding gives its DTFT on a
    // fine grid and the -3 dB point needs no more than linear interpolation.
    const std::size_t size = next_power_of_two(std::max<std::size_t>(32 * n, 8192));
    std::vector<double> impulse(size, 0.0);
    double previous = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
        impulse[i] = step_response[i] - previous;
        previous = step_response[i];
    }
    const std::vector<Complex> spectrum = Transform(size)(impulse);
    const double dc = std::abs(final_value);

    Response result{0.0, 0.0};
    const double half_power = 1.0 / std::sqrt(2.0);
    double peak = 1.0;
    bool found = false;
    for (std::size_t k = 1; k <= size / 2; ++k) {
        const double gain = std::abs(spectrum[k]) / dc;
        peak = std::max(peak, gain);
        if (!found && gain < half_power) {
            const double gain_before = std::abs(spectrum[k - 1]) / dc;
            const double f_before = fs * static_cast<double>(k - 1) / static_cast<double>(size);
            const double f_here = fs * static_cast<double>(k) / static_cast<double>(size);
            result.bandwidth_hz = interpolate(gain_before, f_before, gain, f_here, half_power);
            found = true;
        }
    }
    if (!found) fail("response has no -3 dB point below fs/2");
    result.peaking_db = 20.0 * std::log10(peak);
    return result;
}

std::size_t spur_record(double fs, double f_low) {
    require_rate(fs);
    if (!std::isfinite(f_low) || f_low <= 0.0) fail("band must start above DC");
    const double needed = std::ceil(6.0 * fs / f_low - 1e-9);
    if (needed > 1e9) fail("band starts too close to DC for any record");
    return static_cast<std::size_t>(needed);
}

double spur_dbc(const std::vector<double>& time_error_s, double fs, double carrier_hz,
                double f_low, double f_high) {
    require_rate(fs);
    if (!std::isfinite(carrier_hz) || carrier_hz <= 0.0) fail("carrier must be positive");
    if (!std::isfinite(f_high) || f_high <= f_low || f_high > 0.5 * fs)
        fail("spur band must lie between DC and fs/2");
    const std::size_t needed = spur_record(fs, f_low);
    const std::size_t n = time_error_s.size();
    if (n < needed)
        fail("record of " + std::to_string(n) + " periods is too short for a line at " +
             std::to_string(f_low) + " Hz, which needs " + std::to_string(needed));
    require_finite(time_error_s, "record");
    if (std::all_of(time_error_s.begin(), time_error_s.end(),
                    [&](double value) { return value == time_error_s.front(); }))
        fail("constant record has no line");

    // whole record, mean removed, under one flat-top window
    const std::vector<double> window = flat_top(n);
    const double offset = mean(time_error_s, 0, n);
    double window_sum = 0.0;
    std::vector<double> piece(n);
    for (std::size_t i = 0; i < n; ++i) {
        piece[i] = (time_error_s[i] - offset) * window[i];
        window_sum += window[i];
    }
    const std::vector<Complex> spectrum = Transform(n)(piece);
    const std::size_t last = n / 2;
    std::vector<double> amplitude(last + 1);
    for (std::size_t k = 0; k <= last; ++k) amplitude[k] = 2.0 * std::abs(spectrum[k]) / window_sum;

    // largest local maximum in the band, so a line just outside does not count by its skirt
    const double bin = fs / static_cast<double>(n);
    const auto first = static_cast<std::size_t>(std::ceil(f_low / bin - 1e-9));
    const auto end = static_cast<std::size_t>(std::floor(f_high / bin + 1e-9));
    double largest = 0.0;
    for (std::size_t k = std::max<std::size_t>(first, 1); k <= std::min(end, last); ++k) {
        const bool above_left = amplitude[k] >= amplitude[k - 1];
        const bool above_right = k == last || amplitude[k] >= amplitude[k + 1];
        if (above_left && above_right) largest = std::max(largest, amplitude[k]);
    }
    if (largest <= 0.0) fail("no line in the spur band");
    return 20.0 * std::log10(pi * carrier_hz * largest);
}

std::vector<double> kaiser_weights(int taps, double beta) {
    if (taps < 1) fail("Kaiser window needs at least one tap");
    if (!std::isfinite(beta) || beta < 0.0) fail("Kaiser beta must be finite and not negative");
    std::vector<double> weights(static_cast<std::size_t>(taps), 1.0);
    double sum = 0.0;
    for (int k = 0; k < taps; ++k) {
        const double position = taps == 1 ? 0.0 : 2.0 * k / (taps - 1) - 1.0;
        weights[k] = std::cyl_bessel_i(0.0, beta * std::sqrt(1.0 - position * position));
        sum += weights[k];
    }
    for (double& weight : weights) weight /= sum;
    return weights;
}

double fir_gain(const std::vector<double>& weights, double spacing_s, double f_hz) {
    if (weights.empty()) fail("FIR has no taps");
    require_finite(weights, "weights");
    if (!std::isfinite(spacing_s) || !std::isfinite(f_hz)) fail("FIR spacing and frequency must be finite");
    Complex sum(0.0, 0.0);
    double dc = 0.0;
    for (std::size_t k = 0; k < weights.size(); ++k) {
        sum += weights[k] * std::polar(1.0, -2.0 * pi * f_hz * static_cast<double>(k) * spacing_s);
        dc += weights[k];
    }
    if (dc == 0.0) fail("FIR weights sum to zero");
    return std::abs(sum) / std::abs(dc);
}

double xor_margin_s(const Edges& edges, double period_s) {
    if (!std::isfinite(period_s) || period_s <= 0.0) fail("reference period must be positive");
    require_ordered(edges.ref_rise, "ref rising edges");
    require_ordered(edges.ref_fall, "ref falling edges");
    if (edges.tap_rise.empty() || edges.tap_rise.size() != edges.tap_fall.size())
        fail("every tap needs its rising and falling edges");
    double least = std::numeric_limits<double>::infinity();
    for (std::size_t tap = 0; tap < edges.tap_rise.size(); ++tap) {
        const std::string rise = "tap" + std::to_string(tap) + " rising edges";
        const std::string fall = "tap" + std::to_string(tap) + " falling edges";
        require_ordered(edges.tap_rise[tap], rise);
        require_ordered(edges.tap_fall[tap], fall);
        least = std::min(least, least_margin(edges.ref_rise, edges.tap_rise[tap], period_s, rise));
        least = std::min(least, least_margin(edges.ref_fall, edges.tap_fall[tap], period_s, fall));
    }
    return least;
}

}  // namespace measure
