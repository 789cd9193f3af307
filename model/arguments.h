// The binary's arguments and the steps that its cases share
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "fit.h"
#include "loop.h"
#include "measure.h"

namespace model {

struct Arguments {
    std::string fit;
    std::string fit2;
    double ramp_us = 0;
    std::uint64_t seed = 1;
    std::string trace;
    std::string name;
    std::map<std::string, std::string> keys;
};

std::string format(const char* pattern, double value);
double parse_number(const std::string& key, const std::string& text);
long long parse_integer(const std::string& key, const std::string& text);

// A case's key=value pairs. finish() throws on any key that no read has taken.
class Keys {
  public:
    explicit Keys(const std::map<std::string, std::string>& values) : values_(values) {}

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    double number(const std::string& key) { return parse_number(key, take(key)); }
    double number(const std::string& key, double fallback) { return has(key) ? number(key) : fallback; }
    long long integer(const std::string& key) { return parse_integer(key, take(key)); }
    long long integer(const std::string& key, long long fallback) { return has(key) ? integer(key) : fallback; }
    std::string word(const std::string& key) { return take(key); }
    std::string word(const std::string& key, const std::string& fallback) { return has(key) ? take(key) : fallback; }

    void finish() const;

  private:
    const std::string& take(const std::string& key);

    std::map<std::string, std::string> values_;
    std::set<std::string> used_;
};

struct Ratio {
    int n_int = 10;
    int frac = 0;
    bool dither = false;

    // mean divide ratio; LSB dither adds half an LSB on average over the LFSR's period
    double mean() const { return n_int + (frac + (dither ? 32768.0 / 65535.0 : 0.0)) / 65536.0; }
};

// ratio= or n_int= with frac=, and dither=
Ratio read_ratio(Keys& keys);

// NINT, FRACTION and CONTROL, which enables the loop
void write_ratio(Loop& loop, const Ratio& ratio);

// A case's fits, seed, trace file and output
struct Run {
    Fit fit;
    std::unique_ptr<Fit> fit2;
    double ramp_s = 0;
    std::uint64_t seed = 1;
    std::string trace;
    std::ostream* out = nullptr;

    void figure(const std::string& name, double value) const;
    void comment(const std::string& text) const { *out << "# " << text << "\n"; }
};

Run open_run(const Arguments& arguments, std::ostream& out);

using Case = std::function<void(const Run&, Keys&)>;
using DetectorCheck = void (*)(const Run&, const Fit&);

// Print the title and each fit's detector check, run the case with measurement
// errors as ModelError, and print the CPU time from the title on.
void run_timed(const Run& run, const std::string& title, DetectorCheck check, const Case& body, Keys& keys);

// Throws unless the detector figures match the mssf_pole figures that the fit matched.
void require_detector_match(const DetectorFigures& figures, const Fit& fit);

// One row a period to the trace file, if the run has one
void write_periods(const Run& run, const Loop& loop);

// Reference edges in [begin, last) and tap edges from a period before begin up to tap_end
measure::Edges edges_between(const Loop& loop, double begin, double last, double tap_end);

}  // namespace model
