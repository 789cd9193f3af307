// Measurements on the loop model's records: PSD, jitter, closed-loop response, spurs, XOR margin
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace measure {

// One-sided PSD (units^2/Hz), Welch with a Hann window and half overlap.
std::vector<double> welch_psd(const std::vector<double>& x, double fs, std::size_t segment,
                              std::vector<double>& freqs);

// Trapezoid integral of a PSD over [f_low, f_high], partial bins interpolated.
double integrate_psd(const std::vector<double>& freqs, const std::vector<double>& psd,
                     double f_low, double f_high);

// Segment length that jitter_rms_s uses for a band starting at f_low: the even length that puts
// f_low at least 4 bins above DC, clear of the Hann window's main lobe.
std::size_t jitter_segment(double fs, double f_low);

// RMS jitter (s) of a time-error record sampled at fs, integrated over [f_low, f_high].
double jitter_rms_s(const std::vector<double>& time_error_s, double fs, double f_low,
                    double f_high);

struct Response {
    double bandwidth_hz;
    double peaking_db;
};

// -3 dB bandwidth and peaking from the sampled response to an input step at sample 0. The step's
// size and sign drop out. The last fifth of the record must stay within 1% of the final value.
Response closed_loop(const std::vector<double>& step_response, double fs);

// Shortest record that spur_dbc takes for a band starting at f_low.
std::size_t spur_record(double fs, double f_low);

// Largest line of a time-error record in [f_low, f_high] as a sideband of carrier_hz (dBc).
// The whole record goes under one five-term flat-top window, so a line between bins loses
// under 0.01 dB. With noise on, the largest noise bin can stand in for the line.
double spur_dbc(const std::vector<double>& time_error_s, double fs, double carrier_hz,
                double f_low, double f_high);

// Kaiser window weights normalised to sum to one.
std::vector<double> kaiser_weights(int taps, double beta);

// |sum w_k exp(-j 2 pi f k spacing)| / |sum w_k|
double fir_gain(const std::vector<double>& weights, double spacing_s, double f_hz);

// three taps unless the line is resized, with as many falling as rising lists
struct Edges {
    std::vector<double> ref_rise, ref_fall;
    std::vector<std::vector<double>> tap_rise = std::vector<std::vector<double>>(3);
    std::vector<std::vector<double>> tap_fall = std::vector<std::vector<double>>(3);
};

// Least XOR margin (s) over every reference edge, tap and edge kind. Each reference edge is paired
// with the first tap edge at or after a quarter period before it, and every reference edge needs
// one, so the caller trims the reference record to the taps' span. The margin of a pair is
// min(lag, T/2 - lag), negative past either slope boundary.
double xor_margin_s(const Edges& edges, double period_s);

}  // namespace measure
