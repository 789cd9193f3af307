// Fit file reader
#include "fit.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace model {

namespace {

struct Entry {
    int line;
    std::vector<std::string> words;
};

std::string trimmed(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

class Reader {
  public:
    Reader(const std::string& text, const std::string& name) : name_(name) {
        std::istringstream lines(text);
        std::string line;
        int number = 0;
        while (std::getline(lines, line)) {
            ++number;
            const auto hash = line.find('#');
            if (hash != std::string::npos) line = line.substr(0, hash);
            line = trimmed(line);
            if (line.empty()) continue;
            const auto equals = line.find('=');
            if (equals == std::string::npos) fail(number, "expected 'key = value'");
            const std::string key = trimmed(line.substr(0, equals));
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                fail(number, "bad key '" + key + "'");
            std::istringstream values(line.substr(equals + 1));
            Entry entry{number, {}};
            std::string word;
            while (values >> word) entry.words.push_back(word);
            if (entry.words.empty()) fail(number, "key " + key + " has no value");
            if (!entries_.emplace(key, entry).second) fail(number, "key " + key + " is repeated");
        }
    }

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

    std::vector<double> numbers(const std::string& key, std::size_t count) {
        const Entry& entry = find(key);
        if (entry.words.size() != count)
            fail(entry.line, key + " has " + std::to_string(entry.words.size()) + " values, " +
                                 std::to_string(count) + " expected");
        return parsed(key, entry);
    }

    // a list of any length, empty when the key is left out
    std::vector<double> optional_list(const std::string& key) {
        if (!has(key)) return {};
        return parsed(key, find(key));
    }

    std::vector<double> parsed(const std::string& key, const Entry& entry) const {
        std::vector<double> result;
        for (const auto& word : entry.words) {
            errno = 0;
            char* end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
                fail(entry.line, key + ": '" + word + "' is not a number");
            result.push_back(value);
        }
        return result;
    }

    double number(const std::string& key) { return numbers(key, 1)[0]; }

    std::optional<double> optional_number(const std::string& key) {
        if (!has(key)) return std::nullopt;
        return number(key);
    }

    int integer(const std::string& key) {
        const Entry& entry = find(key);
        if (entry.words.size() != 1) fail(entry.line, key + " takes one integer");
        const std::string& word = entry.words[0];
        errno = 0;
        char* end = nullptr;
        const long value = std::strtol(word.c_str(), &end, 10);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || value < -1000000 || value > 1000000)
            fail(entry.line, key + ": '" + word + "' is not an integer");
        return static_cast<int>(value);
    }

    std::string word(const std::string& key) {
        const Entry& entry = find(key);
        if (entry.words.size() != 1) fail(entry.line, key + " takes one word");
        return entry.words[0];
    }

    void finish() const {
        for (const auto& [key, entry] : entries_)
            if (!used_.count(key)) fail(entry.line, "unknown key " + key);
    }

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw ModelError(name_ + ":" + std::to_string(line) + ": " + message);
    }

    [[noreturn]] void missing(const std::string& key) const {
        throw ModelError(name_ + ": missing key " + key);
    }

  private:
    const Entry& find(const std::string& key) {
        const auto found = entries_.find(key);
        if (found == entries_.end()) missing(key);
        used_.insert(key);
        return found->second;
    }

    std::string name_;
    std::map<std::string, Entry> entries_;
    std::set<std::string> used_;
};

template <std::size_t N>
std::array<double, N> to_array(const std::vector<double>& values) {
    std::array<double, N> result{};
    for (std::size_t i = 0; i < N; ++i) result[i] = values[i];
    return result;
}

void check(bool condition, const std::string& name, const std::string& message) {
    if (!condition) throw ModelError(name + ": " + message);
}

void validate(const Fit& fit, const std::string& name) {
    check(fit.vdd > 0, name, "vdd must be positive");
    check(fit.fref_hz > 0, name, "fref_hz must be positive");
    check(fit.drive_v > 0 && fit.drive_v <= fit.vdd, name, "drive_v must lie in (0, vdd]");
    check(fit.vlo < fit.vmid && fit.vmid < fit.vhi && fit.vhi < fit.vdd && fit.vlo > 0, name,
          "the bias levels must satisfy 0 < vlo < vmid < vhi < vdd");
    for (int range = 0; range < RANGES; ++range)
        for (double value : fit.band_hz[range])
            check(value > 0, name, "every band frequency must be positive");
    check(fit.tune_delay_s >= 0, name, "tune_delay_s must not be negative");
    check(fit.tune_pole_hz > 0, name, "tune_pole_hz must be positive");
    check(fit.tune_slow_share >= 0 && fit.tune_slow_share < 1, name, "tune_slow_share must lie in [0, 1)");
    check(fit.tune_slow_share == 0 || fit.tune_slow_pole_hz > 0, name, "tune_slow_pole_hz must be positive");
    for (int point = 0; point < CURVE_POINTS; ++point) {
        check(fit.tune_curve_rel[point] > 0, name, "tune_curve_rel must be positive");
        if (point) {
            check(fit.tune_curve_v[point] > fit.tune_curve_v[point - 1], name, "tune_curve_v must rise");
            check(fit.tune_curve_rel[point] >= fit.tune_curve_rel[point - 1], name, "tune_curve_rel must not fall");
        }
    }
    check(fit.tune_curve_v.front() <= fit.vlo && fit.tune_curve_v.back() >= fit.vhi, name,
          "tune_curve_v must span vlo to vhi");
    check(fit.mmd_delay_s >= 0, name, "mmd_delay_s must not be negative");
    check(fit.dline_rise_s >= 0 && fit.dline_fall_s >= 0, name, "the tap delays must not be negative");
    check(fit.xor_delay_s >= 0, name, "xor_delay_s must not be negative");
    double sum = 0;
    for (double weight : fit.weights) {
        check(weight > 0, name, "every weight must be positive");
        sum += weight;
    }
    check(std::fabs(sum - 1) < 1e-3, name, "the weights must sum to 1");
    check(fit.tau_s > 0, name, "tau_s must be positive");
    check(fit.c0_share > 0 && fit.c0_share < 1, name, "c0_share must lie between 0 and 1");
    check(fit.share_z >= 0 && fit.share_z < 1, name, "share_z must lie in [0, 1)");
    check(fit.nonov_delay_s >= 0 && fit.nonov_gap_s >= 0, name, "the nonov times must not be negative");
    check(fit.trim_code >= 0 && fit.trim_code < TRIM_CODES, name, "trim_code must be 0 to 63");
    check(std::fabs(fit.trim_law[fit.trim_code] - 1) < 1e-6, name, "trim_law must be 1 at trim_code");
    for (int code = 1; code < TRIM_CODES; ++code)
        check(fit.trim_law[code] > fit.trim_law[code - 1], name, "trim_law must rise with the code");
    check(fit.trim_law[0] > 0, name, "trim_law must be positive");
    for (int point = 0; point < DUTY_POINTS; ++point) {
        check(fit.refdcc_duty_out[point] > 0 && fit.refdcc_duty_out[point] < 1, name,
              "refdcc_duty_out must lie between 0 and 1");
        if (point) check(fit.refdcc_duty_in[point] > fit.refdcc_duty_in[point - 1], name,
                         "refdcc_duty_in must rise");
    }
    check(fit.refdcc_delay_s >= 0, name, "refdcc_delay_s must not be negative");
    const std::size_t points = fit.ring_fm_hz.size();
    check(fit.ring_fm_local_sy.size() == points && fit.ring_fm_shared_sy.size() == points, name,
          "ring_fm_hz, ring_fm_local_sy and ring_fm_shared_sy go together, with one value per frequency");
    if (points) check(points >= 4, name, "the ring's noise spectrum needs 4 or more frequencies");
    for (std::size_t k = 0; k < points; ++k) {
        check(fit.ring_fm_hz[k] > (k ? fit.ring_fm_hz[k - 1] : 0.0), name, "ring_fm_hz must rise from above 0");
        check(fit.ring_fm_local_sy[k] >= 0 && fit.ring_fm_shared_sy[k] >= 0, name,
              "the ring's noise spectra must not be negative");
        check(fit.ring_fm_local_sy[k] + fit.ring_fm_shared_sy[k] > 0, name,
              "the ring's noise spectrum must be positive at every frequency");
    }
    for (const auto& level : {fit.detector_noise_v, fit.hold_noise_v, fit.edge_jitter_s})
        if (level) check(*level >= 0, name, "a noise level must not be negative");
}

}  // namespace

Fit parse_fit(const std::string& text, const std::string& name) {
    Reader reader(text, name);
    Fit fit;
    fit.corner = reader.word("corner");
    fit.vdd = reader.number("vdd");
    fit.temp_c = reader.number("temp_c");
    fit.fref_hz = reader.number("fref_hz");
    fit.vmid = reader.number("vmid");
    fit.vlo = reader.number("vlo");
    fit.vhi = reader.number("vhi");
    for (int range = 0; range < RANGES; ++range) {
        const std::string suffix = "." + std::to_string(range);
        fit.band_hz[range] = reader.numbers("band_hz" + suffix, CAP_CODES);
        // A lock bench's fit gives the gain of its preset's range alone; a
        // range without it stops the run once the oscillator enters it.
        const auto rel = reader.optional_number("kvco_rel" + suffix);
        const auto curv = reader.optional_number("kvco_curv" + suffix);
        if (rel.has_value() != curv.has_value())
            throw ModelError(name + ": kvco_rel" + suffix + " and kvco_curv" + suffix + " go together");
        fit.kvco_rel[range] = rel.value_or(std::nan(""));
        fit.kvco_curv[range] = curv.value_or(std::nan(""));
    }
    if (std::all_of(fit.kvco_rel.begin(), fit.kvco_rel.end(), [](double k) { return std::isnan(k); }))
        throw ModelError(name + ": no range has kvco_rel and kvco_curv");
    fit.tune_delay_s = reader.number("tune_delay_s");
    fit.tune_pole_hz = reader.number("tune_pole_hz");
    // a fit from before the slow part was measured has a port of one pole
    fit.tune_slow_share = reader.optional_number("tune_slow_share").value_or(0.0);
    fit.tune_slow_pole_hz = reader.optional_number("tune_slow_pole_hz").value_or(0.0);
    fit.tune_curve_v = to_array<CURVE_POINTS>(reader.numbers("tune_curve_v", CURVE_POINTS));
    fit.tune_curve_rel = to_array<CURVE_POINTS>(reader.numbers("tune_curve_rel", CURVE_POINTS));
    fit.mmd_delay_s = reader.number("mmd_delay_s");
    fit.mmd_load_edge = reader.integer("mmd_load_edge");
    fit.dline_setup_s = reader.number("dline_setup_s");
    fit.dline_rise_s = reader.number("dline_rise_s");
    fit.dline_fall_s = reader.number("dline_fall_s");
    fit.xor_delay_s = reader.number("xor_delay_s");
    fit.weights = to_array<TAPS>(reader.numbers("weights", TAPS));
    // a fit from before the large-step run drives the combiner rail to rail
    fit.drive_v = reader.optional_number("drive_v").value_or(fit.vdd);
    fit.tau_s = reader.number("tau_s");
    fit.c0_share = reader.number("c0_share");
    fit.share_z = reader.number("share_z");
    fit.nonov_delay_s = reader.number("nonov_delay_s");
    fit.nonov_gap_s = reader.number("nonov_gap_s");
    fit.kpd_v_per_s = reader.number("kpd_v_per_s");
    fit.centre_v = reader.number("centre_v");
    fit.pole_z = reader.number("pole_z");
    fit.trim_code = reader.integer("trim_code");
    fit.trim_law = reader.numbers("trim_law", TRIM_CODES);
    fit.rccal_threshold = reader.number("rccal_threshold");
    fit.refdcc_delay_s = reader.number("refdcc_delay_s");
    fit.refdcc_duty_in = to_array<DUTY_POINTS>(reader.numbers("refdcc_duty_in", DUTY_POINTS));
    fit.refdcc_duty_out = to_array<DUTY_POINTS>(reader.numbers("refdcc_duty_out", DUTY_POINTS));
    // left out where the run never sets hold; the detector stops if it does
    fit.droop_v_per_s = reader.optional_number("droop_v_per_s").value_or(std::nan(""));
    fit.ring_fm_hz = reader.optional_list("ring_fm_hz");
    fit.ring_fm_local_sy = reader.optional_list("ring_fm_local_sy");
    fit.ring_fm_shared_sy = reader.optional_list("ring_fm_shared_sy");
    fit.detector_noise_v = reader.optional_number("detector_noise_v");
    fit.hold_noise_v = reader.optional_number("hold_noise_v");
    fit.edge_jitter_s = reader.optional_number("edge_jitter_s");
    reader.finish();
    validate(fit, name);
    return fit;
}

Fit read_fit(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ModelError("cannot read fit file " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_fit(text.str(), path);
}

Params params_of(const Fit& fit) {
    Params params;
    params.vdd = fit.vdd;
    params.fref_hz = fit.fref_hz;
    params.vmid = fit.vmid;
    params.vlo = fit.vlo;
    params.vhi = fit.vhi;
    for (int range = 0; range < RANGES; ++range)
        for (int code = 0; code < CAP_CODES; ++code) params.band_hz[range][code] = fit.band_hz[range][code];
    params.kvco_rel = fit.kvco_rel;
    params.kvco_curv = fit.kvco_curv;
    params.tune_delay_s = fit.tune_delay_s;
    params.tune_tau_s = 1 / (2 * std::acos(-1.0) * fit.tune_pole_hz);
    params.tune_slow_share = fit.tune_slow_share;
    params.tune_slow_tau_s = fit.tune_slow_share > 0 ? 1 / (2 * std::acos(-1.0) * fit.tune_slow_pole_hz) : 0.0;
    params.tune_curve_v = fit.tune_curve_v;
    params.tune_curve_rel = fit.tune_curve_rel;
    params.mmd_delay_s = fit.mmd_delay_s;
    params.mmd_load_edge = fit.mmd_load_edge;
    params.dline_setup_s = fit.dline_setup_s;
    params.dline_rise_s = fit.dline_rise_s;
    params.dline_fall_s = fit.dline_fall_s;
    params.xor_delay_s = fit.xor_delay_s;
    params.weights = fit.weights;
    params.drive_v = fit.drive_v;
    for (int code = 0; code < TRIM_CODES; ++code) params.tau_by_code[code] = fit.tau_s * fit.trim_law[code];
    params.c0_share = fit.c0_share;
    params.share_z = fit.share_z;
    params.nonov_delay_s = fit.nonov_delay_s;
    params.nonov_gap_s = fit.nonov_gap_s;
    params.rccal_tau_s = fit.tau_s * fit.rccal_threshold;
    params.refdcc_delay_s = fit.refdcc_delay_s;
    params.refdcc_duty_in = fit.refdcc_duty_in;
    params.refdcc_duty_out = fit.refdcc_duty_out;
    params.droop_v_per_s = fit.droop_v_per_s;
    params.ring_fm_hz = fit.ring_fm_hz;
    for (std::size_t k = 0; k < fit.ring_fm_hz.size(); ++k)
        params.ring_fm_sy.push_back(fit.ring_fm_local_sy[k] + fit.ring_fm_shared_sy[k]);
    params.detector_noise_v = fit.detector_noise_v.value_or(0);
    params.hold_noise_v = fit.hold_noise_v.value_or(0);
    params.edge_jitter_s = fit.edge_jitter_s.value_or(0);
    return params;
}

namespace {

double mix(double a, double b, double weight) { return a + (b - a) * weight; }

template <std::size_t N>
std::array<double, N> mix(const std::array<double, N>& a, const std::array<double, N>& b, double weight) {
    std::array<double, N> result{};
    for (std::size_t i = 0; i < N; ++i) result[i] = mix(a[i], b[i], weight);
    return result;
}

}  // namespace

Params blend(const Params& a, const Params& b, double weight) {
    if (a.mmd_load_edge != b.mmd_load_edge)
        throw ModelError("the two fits give different mmd_load_edge, which cannot be blended");
    Params result = a;
    result.vdd = mix(a.vdd, b.vdd, weight);
    result.fref_hz = mix(a.fref_hz, b.fref_hz, weight);
    result.vmid = mix(a.vmid, b.vmid, weight);
    result.vlo = mix(a.vlo, b.vlo, weight);
    result.vhi = mix(a.vhi, b.vhi, weight);
    for (int range = 0; range < RANGES; ++range)
        result.band_hz[range] = mix(a.band_hz[range], b.band_hz[range], weight);
    result.kvco_rel = mix(a.kvco_rel, b.kvco_rel, weight);
    result.kvco_curv = mix(a.kvco_curv, b.kvco_curv, weight);
    result.tune_delay_s = mix(a.tune_delay_s, b.tune_delay_s, weight);
    result.tune_tau_s = mix(a.tune_tau_s, b.tune_tau_s, weight);
    result.tune_slow_tau_s = mix(a.tune_slow_tau_s, b.tune_slow_tau_s, weight);
    result.tune_slow_share = mix(a.tune_slow_share, b.tune_slow_share, weight);
    result.tune_curve_v = mix(a.tune_curve_v, b.tune_curve_v, weight);
    result.tune_curve_rel = mix(a.tune_curve_rel, b.tune_curve_rel, weight);
    result.mmd_delay_s = mix(a.mmd_delay_s, b.mmd_delay_s, weight);
    result.dline_setup_s = mix(a.dline_setup_s, b.dline_setup_s, weight);
    result.dline_rise_s = mix(a.dline_rise_s, b.dline_rise_s, weight);
    result.dline_fall_s = mix(a.dline_fall_s, b.dline_fall_s, weight);
    result.xor_delay_s = mix(a.xor_delay_s, b.xor_delay_s, weight);
    result.weights = mix(a.weights, b.weights, weight);
    result.drive_v = mix(a.drive_v, b.drive_v, weight);
    result.tau_by_code = mix(a.tau_by_code, b.tau_by_code, weight);
    result.c0_share = mix(a.c0_share, b.c0_share, weight);
    result.share_z = mix(a.share_z, b.share_z, weight);
    result.nonov_delay_s = mix(a.nonov_delay_s, b.nonov_delay_s, weight);
    result.nonov_gap_s = mix(a.nonov_gap_s, b.nonov_gap_s, weight);
    result.rccal_tau_s = mix(a.rccal_tau_s, b.rccal_tau_s, weight);
    result.refdcc_delay_s = mix(a.refdcc_delay_s, b.refdcc_delay_s, weight);
    result.refdcc_duty_in = mix(a.refdcc_duty_in, b.refdcc_duty_in, weight);
    result.refdcc_duty_out = mix(a.refdcc_duty_out, b.refdcc_duty_out, weight);
    result.droop_v_per_s = mix(a.droop_v_per_s, b.droop_v_per_s, weight);
    result.detector_noise_v = mix(a.detector_noise_v, b.detector_noise_v, weight);
    result.hold_noise_v = mix(a.hold_noise_v, b.hold_noise_v, weight);
    result.edge_jitter_s = mix(a.edge_jitter_s, b.edge_jitter_s, weight);
    return result;
}

double corrected_duty(const Params& params, double duty_in) {
    const auto& in = params.refdcc_duty_in;
    const auto& out = params.refdcc_duty_out;
    // The table is only known over the corrector's specified input range.
    if (duty_in < in.front() - 1e-9 || duty_in > in.back() + 1e-9)
        throw ModelError("refin duty " + std::to_string(duty_in) + " lies outside the refdcc table");
    for (int point = 1; point < DUTY_POINTS; ++point)
        if (duty_in <= in[point] || point == DUTY_POINTS - 1) {
            const double weight = (duty_in - in[point - 1]) / (in[point] - in[point - 1]);
            return out[point - 1] + (out[point] - out[point - 1]) * weight;
        }
    return out.back();
}

}  // namespace model
