// Fitted block parameters of one corner, and their blend between two fits
#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

constexpr int RANGES = 4;
constexpr int CAP_CODES = 256;
constexpr int TRIM_CODES = 64;
constexpr int DUTY_POINTS = 5;
constexpr int TAPS = 3;
// longest line of the porting comparison, the 45 nm design's 35 taps
constexpr int MAX_TAPS = 35;
// Kaiser-Bessel beta of that line, whose outer weight is 1/52.3 of its centre one (I0(beta) = 52.3)
constexpr double LINE_KAISER_BETA = 5.724;
constexpr int CURVE_POINTS = 12;

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Fit {
    std::string corner;
    double vdd = 0;
    double temp_c = 0;
    double fref_hz = 0;
    double vmid = 0;
    double vlo = 0;
    double vhi = 0;
    std::array<std::vector<double>, RANGES> band_hz;
    std::array<double, RANGES> kvco_rel{};
    std::array<double, RANGES> kvco_curv{};
    double tune_delay_s = 0;
    double tune_pole_hz = 0;
    double tune_slow_pole_hz = 0;
    double tune_slow_share = 0;
    std::array<double, CURVE_POINTS> tune_curve_v{};
    std::array<double, CURVE_POINTS> tune_curve_rel{};
    double mmd_delay_s = 0;
    int mmd_load_edge = 0;
    double dline_setup_s = 0;
    double dline_rise_s = 0;
    double dline_fall_s = 0;
    double xor_delay_s = 0;
    std::array<double, TAPS> weights{};
    double drive_v = 0;
    double tau_s = 0;
    double c0_share = 0;
    double share_z = 0;
    double nonov_delay_s = 0;
    double nonov_gap_s = 0;
    double kpd_v_per_s = 0;
    double centre_v = 0;
    double pole_z = 0;
    int trim_code = 0;
    std::vector<double> trim_law;
    double rccal_threshold = 0;
    double refdcc_delay_s = 0;
    std::array<double, DUTY_POINTS> refdcc_duty_in{};
    std::array<double, DUTY_POINTS> refdcc_duty_out{};
    double droop_v_per_s = 0;

    // noise keys, written by a separate bench and needed only by noisy runs; the
    // ring's are one-sided S_y (1/Hz) of its own stages and of the shared devices
    std::vector<double> ring_fm_hz;
    std::vector<double> ring_fm_local_sy;
    std::vector<double> ring_fm_shared_sy;
    std::optional<double> detector_noise_v;
    std::optional<double> hold_noise_v;
    std::optional<double> edge_jitter_s;
};

// Parse a fit file's text; name is used in messages. Throws ModelError.
Fit parse_fit(const std::string& text, const std::string& name);
Fit read_fit(const std::string& path);

// Per-run parameters, with tau per trim code in seconds, so that two fits with
// different trim codes blend on absolute values.
struct Params {
    double vdd = 0;
    double fref_hz = 0;
    double vmid = 0;
    double vlo = 0;
    double vhi = 0;
    std::array<std::array<double, CAP_CODES>, RANGES> band_hz{};
    std::array<double, RANGES> kvco_rel{};
    std::array<double, RANGES> kvco_curv{};
    double tune_delay_s = 0;
    double tune_tau_s = 0;
    double tune_slow_tau_s = 0;
    double tune_slow_share = 0;
    std::array<double, CURVE_POINTS> tune_curve_v{};
    std::array<double, CURVE_POINTS> tune_curve_rel{};
    double mmd_delay_s = 0;
    int mmd_load_edge = 0;
    double dline_setup_s = 0;
    double dline_rise_s = 0;
    double dline_fall_s = 0;
    double xor_delay_s = 0;
    std::array<double, TAPS> weights{};
    double drive_v = 0;
    std::array<double, TRIM_CODES> tau_by_code{};
    double c0_share = 0;
    double share_z = 0;
    double nonov_delay_s = 0;
    double nonov_gap_s = 0;
    double rccal_tau_s = 0;
    double refdcc_delay_s = 0;
    std::array<double, DUTY_POINTS> refdcc_duty_in{};
    std::array<double, DUTY_POINTS> refdcc_duty_out{};
    double droop_v_per_s = 0;

    std::vector<double> ring_fm_hz;
    std::vector<double> ring_fm_sy;
    double detector_noise_v = 0;
    double hold_noise_v = 0;
    double edge_jitter_s = 0;
};

Params params_of(const Fit& fit);

// Linear blend, weight 0 gives a and 1 gives b.
Params blend(const Params& a, const Params& b, double weight);

// Corrected duty for a given input duty from the refdcc table.
double corrected_duty(const Params& params, double duty_in);

}  // namespace model
