// The binary's cases: preset, coldstart, bandwidth, jitter, lor, holdover
#include "cases.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <numeric>
#include <vector>

#include "fit.h"
#include "logic_verilated.h"
#include "loop.h"
#include "mash.h"
#include "measure.h"

namespace model {

namespace {

constexpr double JITTER_LOW_HZ = 10e3;
constexpr double JITTER_HIGH_HZ = 50e6;

// The reference source's first edge of the preset run may come no sooner, as in the
// transistor loop run.
constexpr double EARLIEST_REFIN_S = 0.5e-9;
constexpr int PRERUN_CYCLES = 80;

// detector self-check

void check_detector(const Run& run, const Fit& fit) {
    const DetectorFigures figures = detector_figures(params_of(fit), fit.tau_s);
    run.comment("detector (model at trim_code, mssf_pole schedule): centre " + format("%.4f V", figures.centre_v) +
                ", K_PD " + format("%.4f V/ns", figures.kpd_v_per_s * 1e-9) + ", pole z " +
                format("%.4f", figures.pole_z) + "; fit " + fit.corner + ": " + format("%.4f V", fit.centre_v) + ", " +
                format("%.4f V/ns", fit.kpd_v_per_s * 1e-9) + ", " + format("%.4f", fit.pole_z));
    require_detector_match(figures, fit);
}

// the 45 nm design's line, modulator and loop gain, for the porting comparison

struct Porting {
    int taps = TAPS;
    bool thirds = false;
    bool mash111 = false;
    double loop_gain = 1;
};

Porting read_porting(Keys& keys, const Ratio& ratio) {
    Porting porting;
    porting.taps = static_cast<int>(keys.integer("taps", TAPS));
    if (porting.taps < TAPS || porting.taps > MAX_TAPS || porting.taps % 2 == 0)
        throw ModelError("taps= takes an odd count from 3 to " + std::to_string(MAX_TAPS));
    const std::string spacing = keys.word("spacing", "cycles");
    if (spacing != "cycles" && spacing != "thirds") throw ModelError("spacing= takes cycles or thirds");
    porting.thirds = spacing == "thirds";
    const std::string modulator = keys.word("modulator", "mash11");
    if (modulator != "mash11" && modulator != "mash111") throw ModelError("modulator= takes mash11 or mash111");
    porting.mash111 = modulator == "mash111";
    if (porting.mash111 && ratio.dither) throw ModelError("the MASH 1-1-1 runs without dither");
    porting.loop_gain = keys.number("loop_gain", 1);
    if (!(porting.loop_gain > 0)) throw ModelError("loop_gain must be positive");
    return porting;
}

// The 45 nm design's unit is N, N + 1/3, N + 2/3 or N + 1 cycles by the
// fraction, from three ring phases, so no unit is off by more than 1/6 cycle.
int unit_thirds(const Ratio& ratio) {
    const double alpha = ratio.frac / 65536.0;
    const int step = alpha < 1.0 / 6 ? 0 : alpha < 0.5 ? 1 : alpha < 5.0 / 6 ? 2 : 3;
    return 3 * ratio.n_int + step;
}

// cold start

std::unique_ptr<Loop> cold_loop(const Run& run, const Ratio& ratio, double duty, const NoiseSources& noise,
                                const Porting& porting = {}) {
    LoopSettings settings;
    settings.refin_duty = duty;
    settings.noise = noise;
    settings.seed = run.seed;
    settings.taps = porting.taps;
    if (porting.taps != TAPS) settings.line_weights = measure::kaiser_weights(porting.taps, LINE_KAISER_BETA);
    if (porting.thirds) settings.unit_thirds = unit_thirds(ratio);
    settings.tuning_gain = porting.loop_gain;
    std::unique_ptr<Logic> logic = make_synth_ctrl();
    if (porting.mash111) logic = make_mash111_ctrl(std::move(logic), ratio.n_int, ratio.frac);
    auto loop = std::make_unique<Loop>(run.fit, run.fit2.get(), run.ramp_s, std::move(logic), settings);
    write_ratio(*loop, ratio);
    return loop;
}

// Run from reset release to the locked pin; false if calfail came first.
bool run_to_lock(Loop& loop, double timeout_s) {
    loop.run_until(timeout_s, [&] { return loop.outputs().locked || loop.outputs().calfail; });
    if (loop.outputs().locked) return true;
    if (loop.outputs().calfail) return false;
    throw ModelError("no lock and no calfail within " + format("%.3g us", timeout_s * 1e6));
}

double lock_or_fail(Loop& loop, double timeout_s) {
    if (!run_to_lock(loop, timeout_s)) throw ModelError("calfail during the cold start");
    return loop.now();
}

void require_lock_held(const Loop& loop, double since) {
    for (const auto& change : loop.status_changes())
        if (change.t > since && ((change.flag == "locked" && !change.level) || (change.flag == "lol" && change.level)))
            throw ModelError("lock was lost at " + format("%.4f us", change.t * 1e6));
}

// output time error at the corrected reference's rising edges, against ratio cycles a period
std::vector<double> time_error(const Loop& loop, long long start, long long count, double ratio) {
    const auto& cycles = loop.ref_cycles();
    if (start < 0 || count < 1 || static_cast<std::size_t>(start + count) > cycles.size())
        throw ModelError("the run ended before its record was complete");
    const double f_out = ratio * loop.params().fref_hz;
    std::vector<double> error(static_cast<std::size_t>(count));
    for (long long k = 0; k < count; ++k)
        error[k] = -(cycles[start + k] - cycles[start] - ratio * static_cast<double>(k)) / f_out;
    const double mean = std::accumulate(error.begin(), error.end(), 0.0) / static_cast<double>(count);
    for (double& value : error) value -= mean;
    return error;
}

double band_error_pct(const Loop& loop, double ratio) {
    const double band = loop.params().band_hz[loop.outputs().range][loop.outputs().cap];
    return (band / (ratio * loop.params().fref_hz) - 1) * 100;
}

void coldstart(const Run& run, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double duty = keys.number("duty", 0.5);
    const NoiseSources noise = parse_noise(keys.word("noise", "none"));
    const double timeout_s = keys.number("timeout_us", 20) * 1e-6;
    keys.finish();
    require_noise_keys(run.fit, noise);

    auto loop = cold_loop(run, ratio, duty, noise);
    const bool locked = run_to_lock(*loop, timeout_s);
    const LogicOutputs& out = loop->outputs();
    if (locked) {
        run.comment("locked pin rose " + format("%.4f us", loop->now() * 1e6) + " after reset release, vctrl " +
                    format("%.4f V", loop->detector().vctrl()) + ", band " +
                    format("%+.3f %%", band_error_pct(*loop, ratio.mean())) + " from the target at vmid");
        run.figure("lock_us", loop->now() * 1e6);
    } else {
        run.comment("no lock: calfail rose " + format("%.4f us", loop->now() * 1e6) + " after reset release");
    }
    run.figure("calfail", out.calfail);
    run.figure("trim", out.trim);
    run.figure("range", out.range);
    run.figure("cap", out.cap);
    write_periods(run, *loop);
}

// bandwidth: the response to a reference phase step, less the same run without it

void bandwidth(const Run& run, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double duty = keys.number("duty", 0.5);
    const NoiseSources noise = parse_noise(keys.word("noise", "none"));
    const double timeout_s = keys.number("timeout_us", 20) * 1e-6;
    const double settle_s = keys.number("settle_us", 3) * 1e-6;
    const double step_s = keys.number("step_s", 50e-12);
    const long long samples = keys.integer("response_periods", 1000);
    const Porting porting = read_porting(keys, ratio);
    keys.finish();
    require_noise_keys(run.fit, noise);
    if (step_s == 0 || std::fabs(step_s) > 1e-9) throw ModelError("step_s must be non-zero and within 1 ns");
    if (samples < 64) throw ModelError("response_periods must be 64 or more");
    // refin's next edge is scheduled half a period ahead, so the step needs some notice
    if (settle_s < 0.1e-6) throw ModelError("settle_us must be 0.1 or more");

    auto stepped = cold_loop(run, ratio, duty, noise, porting);
    auto plain = cold_loop(run, ratio, duty, noise, porting);
    const double locked = lock_or_fail(*stepped, timeout_s);
    if (lock_or_fail(*plain, timeout_s) != locked) throw ModelError("the two runs locked at different times");

    const long long step_index = stepped->grid_index_after(locked + settle_s);
    stepped->shift_reference(step_index, step_s);
    const double stop = stepped->grid_time(step_index + samples) + stepped->period() / 2;
    stepped->run_until(stop);
    plain->run_until(stop);
    require_lock_held(*stepped, locked);
    require_lock_held(*plain, locked);

    // Each run is sampled at its own corrected-reference edges, so once the
    // loop has followed the step the modulator's ripple cancels exactly.
    const auto& a = stepped->ref_cycles();
    const auto& b = plain->ref_cycles();
    if (a.size() < static_cast<std::size_t>(step_index + samples) || b.size() != a.size())
        throw ModelError("the run ended before its record was complete");
    for (long long j = step_index - 10; j < step_index; ++j)
        if (a[j] != b[j]) throw ModelError("the two runs differ before the step");
    const double f_out = ratio.mean() * stepped->params().fref_hz;
    std::vector<double> response(static_cast<std::size_t>(samples));
    for (long long k = 0; k < samples; ++k)
        response[k] = 1 - (a[step_index + k] - b[step_index + k]) / f_out / step_s;

    const measure::Response result = measure::closed_loop(response, stepped->params().fref_hz);
    run.comment("locked " + format("%.4f us", locked * 1e6) + ", step of " + format("%.1f ps", step_s * 1e12) +
                " at " + format("%.4f us", stepped->grid_time(step_index) * 1e6));
    run.figure("bw_mhz", result.bandwidth_hz * 1e-6);
    run.figure("peaking_db", result.peaking_db);

    if (!run.trace.empty()) {
        std::ofstream file(run.trace);
        if (!file) throw ModelError("cannot write " + run.trace);
        file << "period,time_s,step_response\n";
        char line[128];
        for (long long k = 0; k < samples; ++k) {
            std::snprintf(line, sizeof line, "%lld,%.12e,%.9f\n", k, stepped->grid_time(step_index + k), response[k]);
            file << line;
        }
    }
}

// jitter: the output's time error over a record in lock

void jitter(const Run& run, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double duty = keys.number("duty", 0.5);
    const NoiseSources noise = parse_noise(keys.word("noise", "all"));
    const double timeout_s = keys.number("timeout_us", 20) * 1e-6;
    const double settle_s = keys.number("settle_us", 5) * 1e-6;
    const long long count = keys.integer("record_periods", 100000);
    const Porting porting = read_porting(keys, ratio);
    keys.finish();
    require_noise_keys(run.fit, noise);
    const double fref = run.fit.fref_hz;
    const std::size_t needed = measure::jitter_segment(fref, JITTER_LOW_HZ);
    const std::size_t shortest = std::max(needed, measure::spur_record(fref, JITTER_LOW_HZ));
    if (count < static_cast<long long>(shortest))
        throw ModelError("record_periods " + std::to_string(count) + " is too short for 10 kHz, which needs " +
                         std::to_string(shortest));

    auto loop = cold_loop(run, ratio, duty, noise, porting);
    const double locked = lock_or_fail(*loop, timeout_s);
    const long long start = loop->grid_index_after(locked + settle_s);
    const double end = loop->grid_time(start + count);
    loop->run_until(end + loop->period());
    require_lock_held(*loop, locked);

    const std::vector<double> error = time_error(*loop, start, count, ratio.mean());
    const double jitter_s = measure::jitter_rms_s(error, fref, JITTER_LOW_HZ, JITTER_HIGH_HZ);
    const double spur = measure::spur_dbc(error, fref, ratio.mean() * fref, JITTER_LOW_HZ, JITTER_HIGH_HZ);

    // every edge pair inside the record
    const double begin = loop->grid_time(start);
    const double last = end - loop->period();
    const measure::Edges edges = edges_between(*loop, begin, last, end + loop->period());
    const double margin = measure::xor_margin_s(edges, loop->period());

    const std::string label = noise.any() ? "estimated device noise" : "noiseless, the modulator's residue alone";
    run.comment("locked " + format("%.4f us", locked * 1e6) + ", record of " + std::to_string(count) +
                " periods from " + format("%.4f us", begin * 1e6) + ", " + label);
    run.figure("jitter_ps", jitter_s * 1e12);
    run.figure("frac_spur_dbc", spur);
    run.figure("xor_margin_ps", margin * 1e12);

    if (!run.trace.empty()) {
        std::vector<double> freqs;
        const std::vector<double> psd = measure::welch_psd(error, fref, needed, freqs);
        std::ofstream file(run.trace);
        if (!file) throw ModelError("cannot write " + run.trace);
        file << "frequency_hz,psd_s2_per_hz\n";
        char line[96];
        for (std::size_t k = 0; k < freqs.size(); ++k) {
            std::snprintf(line, sizeof line, "%.6e,%.6e\n", freqs[k], psd[k]);
            file << line;
        }
    }
}

// loss of reference and holdover

bool read_level(Keys& keys) {
    const std::string level = keys.word("level");
    if (level == "high") return true;
    if (level == "low") return false;
    throw ModelError("level= takes high or low");
}

struct StopSettings {
    Ratio ratio;
    double duty = 0.5;
    NoiseSources noise;
    bool level = false;
    double timeout_s = 0;
    double settle_s = 0;
};

StopSettings read_stop(Keys& keys) {
    StopSettings settings;
    settings.ratio = read_ratio(keys);
    settings.duty = keys.number("duty", 0.5);
    settings.noise = parse_noise(keys.word("noise", "none"));
    settings.level = read_level(keys);
    settings.timeout_s = keys.number("timeout_us", 20) * 1e-6;
    settings.settle_s = keys.number("settle_us", 2) * 1e-6;
    return settings;
}

// Lock, settle and stop refin at its level; returns the loop just after its last refin edge.
std::unique_ptr<Loop> stop_in_lock(const Run& run, const StopSettings& settings, double& locked) {
    auto loop = cold_loop(run, settings.ratio, settings.duty, settings.noise);
    locked = lock_or_fail(*loop, settings.timeout_s);
    loop->run_until(locked + settings.settle_s);
    require_lock_held(*loop, locked);
    loop->stop_reference(settings.level);
    loop->run_until(loop->now() + 2 * loop->period(), [&] { return loop->reference_stopped(); });
    if (!loop->reference_stopped()) throw ModelError("the reference did not stop");
    return loop;
}

void lor(const Run& run, Keys& keys) {
    const StopSettings settings = read_stop(keys);
    const long long limit = keys.integer("limit_periods", 64);
    keys.finish();
    require_noise_keys(run.fit, settings.noise);

    double locked = 0;
    auto stopped = stop_in_lock(run, settings, locked);
    Loop& loop = *stopped;
    const double stop = loop.stop_time();
    loop.run_until(stop + limit * loop.period(), [&] { return loop.outputs().lor; });
    const double flagged = loop.first_rise("lor", stop);
    if (flagged < 0) throw ModelError("lor was not flagged within " + std::to_string(limit) + " periods");
    run.comment("refin stopped " + std::string(settings.level ? "high" : "low") + " at " +
                format("%.4f us", stop * 1e6) + ", lor at " + format("%.4f us", flagged * 1e6) + ", hold " +
                (loop.outputs().hold ? "set" : "clear"));
    run.figure("lor_periods", (flagged - stop) / loop.period());
    write_periods(run, loop);
}

void holdover(const Run& run, Keys& keys) {
    const StopSettings settings = read_stop(keys);
    const double hold_s = keys.number("hold_us", 10) * 1e-6;
    constexpr long long LOCKED_PERIODS = 100;
    keys.finish();
    require_noise_keys(run.fit, settings.noise);
    if (hold_s < 1e-6) throw ModelError("hold_us must be 1 or more");

    double locked = 0;
    auto stopped = stop_in_lock(run, settings, locked);
    Loop& loop = *stopped;
    const double stop = loop.stop_time();
    loop.run_until(stop + hold_s + 2 * loop.period());
    const double flagged = loop.first_rise("lor", stop);
    if (flagged < 0) throw ModelError("lor was never flagged, so the loop was not held");

    // mean frequency over each reference period from the stop on, against the locked mean
    const auto& cycles = loop.grid_cycles();
    const long long first = loop.grid_index_after(stop) - 1;
    const long long count = static_cast<long long>(std::floor(hold_s * loop.params().fref_hz));
    if (first < LOCKED_PERIODS || static_cast<std::size_t>(first + count + 1) > cycles.size())
        throw ModelError("the run ended before its record was complete");
    const double period = loop.period();
    const double locked_hz = (cycles[first] - cycles[first - LOCKED_PERIODS]) / (LOCKED_PERIODS * period);
    double worst = 0;
    for (long long j = first; j < first + count; ++j)
        worst = std::max(worst, std::fabs((cycles[j + 1] - cycles[j]) / period / locked_hz - 1));
    run.comment("refin stopped " + std::string(settings.level ? "high" : "low") + " at " +
                format("%.4f us", stop * 1e6) + ", lor at " + format("%.4f us", flagged * 1e6) + ", locked at " +
                format("%.6f GHz", locked_hz * 1e-9) + ", vctrl at the end " +
                format("%.4f V", loop.detector().vctrl()));
    run.figure("holdover_pct", worst * 100);
    write_periods(run, loop);
}

// preset: fixed codes, mod from the modulator alone, as the transistor loop run

void preset(const Run& run, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double duty = keys.number("duty", 0.5);
    const NoiseSources noise = parse_noise(keys.word("noise", "none"));
    FixedCodes codes;
    codes.range = static_cast<int>(keys.integer("range"));
    codes.cap = static_cast<int>(keys.integer("cap"));
    codes.trim = static_cast<int>(keys.integer("trim"));
    const double alpha = ratio.frac / 65536.0;
    codes.unit = static_cast<int>(keys.integer("unit", std::min(ratio.n_int + (alpha >= 0.5 ? 1 : 0) - 8, 4)));
    codes.half = static_cast<int>(keys.integer("half", static_cast<long long>(std::floor((ratio.n_int + alpha) / 2 + 0.5))));
    codes.n_int = ratio.n_int;
    codes.frac = ratio.frac;
    codes.dither = ratio.dither;
    codes.release_falls = static_cast<int>(keys.integer("release_falls", 0));
    const double vctrl = keys.number("vctrl");
    const double lag = keys.number("lag_s");
    const long long periods = keys.integer("periods");
    const long long settled = keys.integer("settled_periods", 20);
    keys.finish();
    require_noise_keys(run.fit, noise);
    if (codes.range < 0 || codes.range >= RANGES || codes.cap < 0 || codes.cap >= CAP_CODES || codes.trim < 0 ||
        codes.trim >= TRIM_CODES || codes.unit < 0 || codes.unit > 4 || codes.half < 1)
        throw ModelError("a code is out of range");
    if (lag <= 0 || lag >= 1 / run.fit.fref_hz) throw ModelError("lag_s must lie within one reference period");
    if (codes.release_falls < 0) throw ModelError("release_falls must not be negative");
    if (settled < 1 || periods < settled + 2) throw ModelError("periods must exceed settled_periods by 2 or more");

    const Params params = params_of(run.fit);
    const double f0 = ring_frequency(params, codes.range, codes.cap, vctrl);
    LoopSettings settings;
    settings.refin_duty = duty;
    settings.noise = noise;
    settings.seed = run.seed;
    settings.pclk_hz = 0;
    settings.prerun_s = PRERUN_CYCLES / f0;
    settings.prerun_vctrl = vctrl;

    // Up to the first share the ring and taps do not depend on ref, so an
    // open run finds the centre tap's edges and ref is placed from them.
    settings.reference = false;
    Loop open(run.fit, run.fit2.get(), run.ramp_s, make_modulator(codes), settings);
    const double earliest = EARLIEST_REFIN_S + params.refdcc_delay_s + lag;
    open.run_until(earliest + 3 / params.fref_hz);
    const auto& open_taps = open.tap_rises()[1];
    const auto found = std::lower_bound(open_taps.begin(), open_taps.end(), earliest);
    if (found == open_taps.end()) throw ModelError("the centre tap never rose in the open run");
    const double first_tap = *found;

    settings.reference = true;
    settings.refin_first_rise_s = first_tap - lag - params.refdcc_delay_s;
    Loop loop(run.fit, run.fit2.get(), run.ramp_s, make_modulator(codes), settings);
    loop.run_until(loop.grid_time(periods) - loop.period() / 2);
    const auto& rises = loop.ref_rises();
    const auto& taps = loop.tap_rises()[1];
    if (static_cast<long long>(rises.size()) != periods) throw ModelError("the run ended early");
    const auto first = std::lower_bound(taps.begin(), taps.end(), rises.front());
    if (first == taps.end() || std::fabs(*first - first_tap) > 1e-15)
        throw ModelError("the closed run's first centre-tap edge moved from the open run's");

    // lag of the next centre-tap edge behind each ref edge
    std::vector<double> lags;
    for (double edge : rises) {
        const auto next = std::lower_bound(taps.begin(), taps.end(), edge);
        if (next == taps.end()) break;
        lags.push_back(*next - edge);
    }
    if (static_cast<long long>(lags.size()) < settled) throw ModelError("too few centre-tap edges");
    const long long pattern = 65536 / std::gcd(ratio.frac == 0 ? 65536 : ratio.frac, 65536);
    const long long averaged = pattern <= settled ? settled - settled % pattern : settled;
    const double settled_lag =
        std::accumulate(lags.end() - averaged, lags.end(), 0.0) / static_cast<double>(averaged);

    const auto& cycles = loop.grid_cycles();
    const long long last = periods - 1;
    const double counted = cycles[last] - cycles[last - settled];
    const double error_ppm = (counted / (ratio.mean() * settled) - 1) * 1e6;
    run.comment("ring at " + format("%.6f GHz", f0 * 1e-9) + " at the preset, ref first rises at " +
                format("%.4f ns", rises.front() * 1e9) + ", lag averaged over the last " + std::to_string(averaged) +
                " periods, signed frequency error " + format("%+.3f ppm", error_ppm));
    run.figure("settled_lag_s", settled_lag);
    run.figure("freq_error_ppm", std::fabs(error_ppm));

    if (!run.trace.empty()) {
        std::ofstream file(run.trace);
        if (!file) throw ModelError("cannot write " + run.trace);
        file << "period,ref_rise_s,tap1_lag_s,vctrl_v\n";
        char line[128];
        for (std::size_t j = 0; j < lags.size(); ++j) {
            std::snprintf(line, sizeof line, "%zu,%.12e,%.12e,%.6f\n", j, rises[j], lags[j], loop.periods()[j].vctrl);
            file << line;
        }
    }
}

}  // namespace

Arguments parse_arguments(int argc, char** argv) {
    Arguments arguments;
    bool seen_ramp = false;
    int index = 1;
    auto value = [&](const std::string& option) {
        if (index + 1 >= argc) throw ModelError(option + " needs a value");
        return std::string(argv[++index]);
    };
    for (; index < argc; ++index) {
        const std::string word = argv[index];
        if (word.rfind("--", 0) != 0) break;
        if (word == "--fit") arguments.fit = value(word);
        else if (word == "--fit2") arguments.fit2 = value(word);
        else if (word == "--ramp-us") {
            arguments.ramp_us = parse_number(word, value(word));
            seen_ramp = true;
        } else if (word == "--seed") {
            const long long seed = parse_integer(word, value(word));
            if (seed < 0) throw ModelError("--seed must not be negative");
            arguments.seed = static_cast<std::uint64_t>(seed);
        } else if (word == "--trace") arguments.trace = value(word);
        else throw ModelError("unknown option " + word);
    }
    if (arguments.fit.empty()) throw ModelError("--fit FILE is required");
    if (arguments.fit2.empty() != !seen_ramp) throw ModelError("--fit2 and --ramp-us go together");
    if (index >= argc) throw ModelError("no case given (preset, coldstart, bandwidth, jitter, lor, holdover)");
    arguments.name = argv[index++];
    for (; index < argc; ++index) {
        const std::string word = argv[index];
        const auto equals = word.find('=');
        if (equals == std::string::npos || equals == 0) throw ModelError("expected key=value, not '" + word + "'");
        if (!arguments.keys.emplace(word.substr(0, equals), word.substr(equals + 1)).second)
            throw ModelError("key " + word.substr(0, equals) + " is repeated");
    }
    return arguments;
}

void run_case(const Arguments& arguments, std::ostream& out) {
    const std::map<std::string, Case> cases = {
        {"preset", preset}, {"coldstart", coldstart}, {"bandwidth", bandwidth},
        {"jitter", jitter}, {"lor", lor},             {"holdover", holdover},
    };
    const auto chosen = cases.find(arguments.name);
    if (chosen == cases.end()) throw ModelError("unknown case " + arguments.name);

    const Run run = open_run(arguments, out);
    Keys keys(arguments.keys);
    run_timed(run, "case " + arguments.name, check_detector, chosen->second, keys);
}

}  // namespace model
