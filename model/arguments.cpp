#include "arguments.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <stdexcept>

namespace model {

namespace {

// APB registers
constexpr std::uint8_t CONTROL = 0x00;
constexpr std::uint8_t NINT = 0x04;
constexpr std::uint8_t FRACTION = 0x08;

// detector self-check against the mssf_pole figures that the fit matched
constexpr double CENTRE_TOLERANCE_V = 1e-3;
constexpr double KPD_TOLERANCE = 0.02;
constexpr double POLE_TOLERANCE = 0.01;

}  // namespace

std::string format(const char* pattern, double value) {
    char text[96];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

double parse_number(const std::string& key, const std::string& text) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ModelError(key + ": '" + text + "' is not a number");
    return value;
}

long long parse_integer(const std::string& key, const std::string& text) {
    errno = 0;
    char* end = nullptr;
    const long long value = std::strtoll(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno == ERANGE) throw ModelError(key + ": '" + text + "' is not an integer");
    return value;
}

void Keys::finish() const {
    for (const auto& [key, value] : values_)
        if (!used_.count(key)) throw ModelError("unknown key " + key + " for this case");
}

const std::string& Keys::take(const std::string& key) {
    const auto found = values_.find(key);
    if (found == values_.end()) throw ModelError("this case needs " + key + "=");
    used_.insert(key);
    return found->second;
}

Ratio read_ratio(Keys& keys) {
    Ratio ratio;
    if (keys.has("ratio")) {
        if (keys.has("n_int") || keys.has("frac")) throw ModelError("give ratio= or n_int= and frac=, not both");
        const double value = keys.number("ratio");
        long long whole = static_cast<long long>(std::floor(value));
        long long frac = std::llround((value - whole) * 65536.0);
        if (frac == 65536) {
            ++whole;
            frac = 0;
        }
        ratio.n_int = static_cast<int>(whole);
        ratio.frac = static_cast<int>(frac);
    } else {
        if (!keys.has("n_int")) throw ModelError("this case needs ratio= or n_int= and frac=");
        ratio.n_int = static_cast<int>(keys.integer("n_int"));
        ratio.frac = static_cast<int>(keys.integer("frac", 0));
    }
    if (ratio.n_int < 8 || ratio.n_int > 12) throw ModelError("the integer ratio must be 8 to 12");
    if (ratio.frac < 0 || ratio.frac > 0xFFFF) throw ModelError("the fraction must be 0 to 65535");
    if (ratio.n_int == 12 && ratio.frac) throw ModelError("the ratio must not exceed 12.0");
    const long long dither = keys.integer("dither", 0);
    if (dither != 0 && dither != 1) throw ModelError("dither= takes 0 or 1");
    ratio.dither = dither != 0;
    return ratio;
}

void write_ratio(Loop& loop, const Ratio& ratio) {
    loop.write_register(NINT, static_cast<std::uint32_t>(ratio.n_int));
    loop.write_register(FRACTION, static_cast<std::uint32_t>(ratio.frac));
    loop.write_register(CONTROL, 1u | (ratio.dither ? 2u : 0u));
}

void Run::figure(const std::string& name, double value) const {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    *out << name << " = " << text << "\n";
}

Run open_run(const Arguments& arguments, std::ostream& out) {
    Run run;
    run.fit = read_fit(arguments.fit);
    if (!arguments.fit2.empty()) {
        run.fit2 = std::make_unique<Fit>(read_fit(arguments.fit2));
        run.ramp_s = arguments.ramp_us * 1e-6;
    }
    run.seed = arguments.seed;
    run.trace = arguments.trace;
    run.out = &out;
    return run;
}

void run_timed(const Run& run, const std::string& title, DetectorCheck check, const Case& body, Keys& keys) {
    const std::clock_t started = std::clock();
    run.comment("loop model, " + title + ", corner " + run.fit.corner +
                (run.fit2 ? " ramped to " + run.fit2->corner : std::string()) + ", seed " + std::to_string(run.seed));
    check(run, run.fit);
    if (run.fit2) check(run, *run.fit2);
    try {
        body(run, keys);
    } catch (const std::invalid_argument& error) {
        throw ModelError(std::string("measurement: ") + error.what());
    }
    run.comment("cpu " + format("%.3f s", static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC));
}

void require_detector_match(const DetectorFigures& figures, const Fit& fit) {
    if (std::fabs(figures.centre_v - fit.centre_v) > CENTRE_TOLERANCE_V ||
        std::fabs(figures.kpd_v_per_s / fit.kpd_v_per_s - 1) > KPD_TOLERANCE ||
        std::fabs(figures.pole_z - fit.pole_z) > POLE_TOLERANCE)
        throw ModelError("the detector does not reproduce the fit's mssf_pole figures");
}

void write_periods(const Run& run, const Loop& loop) {
    if (run.trace.empty()) return;
    std::ofstream file(run.trace);
    if (!file) throw ModelError("cannot write " + run.trace);
    file << "period,time_s,vctrl_v,v1_v,range,cap,trim,mod,tapen,preset,hold,locked\n";
    char line[256];
    long long index = 0;
    for (const auto& record : loop.periods()) {
        std::snprintf(line, sizeof line, "%lld,%.12e,%.6f,%.6f,%d,%d,%d,%d,%d,%d,%d,%d\n", index++, record.t,
                      record.vctrl, record.v1, record.range, record.cap, record.trim, record.mod, record.tapen,
                      record.preset, record.hold, record.locked);
        file << line;
    }
}

measure::Edges edges_between(const Loop& loop, double begin, double last, double tap_end) {
    auto inside = [](const std::vector<double>& times, double from, double to) {
        std::vector<double> kept;
        for (double t : times)
            if (t >= from && t < to) kept.push_back(t);
        return kept;
    };
    measure::Edges edges;
    edges.ref_rise = inside(loop.ref_rises(), begin, last);
    edges.ref_fall = inside(loop.ref_falls(), begin, last);
    const std::size_t taps = loop.tap_rises().size();
    edges.tap_rise.resize(taps);
    edges.tap_fall.resize(taps);
    for (std::size_t tap = 0; tap < taps; ++tap) {
        edges.tap_rise[tap] = inside(loop.tap_rises()[tap], begin - loop.period(), tap_end);
        edges.tap_fall[tap] = inside(loop.tap_falls()[tap], begin - loop.period(), tap_end);
    }
    return edges;
}

}  // namespace model
