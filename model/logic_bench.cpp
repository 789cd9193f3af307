// The logic bench's case: cold starts, reference dropouts, long holds and ratio changes of synth_ctrl on the model
#include "logic_bench.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "fit.h"
#include "logic_verilated.h"
#include "loop.h"
#include "measure.h"

namespace model {

namespace {

// APB registers
constexpr std::uint8_t NINT = 0x04;
constexpr std::uint8_t FRACTION = 0x08;
constexpr std::uint8_t STATUS = 0x0C;
constexpr std::uint8_t TRIMCODE = 0x14;
constexpr std::uint8_t BANDCODE = 0x18;

// An APB3 read takes three PCLK cycles, so one that has not completed in a
// microsecond never will.
constexpr double READ_LIMIT_S = 1e-6;

// The status mirror crosses into PCLK a few cycles late, so every status
// read after an outcome waits this long.
constexpr double READ_DELAY_S = 1e-6;

// The outer taps settle within a few hundred nanoseconds of the locked pin,
// so margins are taken from this long after it.
constexpr double MARGIN_SETTLE_S = 1e-6;

// Sequencer steps with their STATE codes
struct Step {
    const char* name;
    int state;
};
constexpr Step STEPS[] = {{"trim", 1}, {"range", 2}, {"cap", 3}, {"centre", 4}, {"tapen", 5}, {"locked", 6}};

// The four range counts come first, so the fifth count opens the cap search.
constexpr int CAP_FIRST_COUNT = 5;

// A dropout in lock comes halfway through this window after the locked pin.
constexpr double LOCKED_WINDOW_S = 4e-6;

// The locked pin falls within a few PCLK and ref cycles of a new ratio, or
// not at all if the tracker holds it.
constexpr double RATIO_CROSSING_S = 1e-6;

// synth_ctrl behind a second APB master that makes reads, with a record of the pins
class Probe : public Logic {
  public:
    struct Snapshot {
        double t;
        LogicOutputs out;
    };

    explicit Probe(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    void attach(const Loop* loop) { loop_ = loop; }

    void request(std::uint8_t address) {
        if (pending_ || phase_ == Phase::SETUP || phase_ == Phase::ACCESS) throw ModelError("a read is still open");
        pending_ = true;
        finished_ = false;
        address_ = address;
    }

    bool finished() const { return finished_; }
    std::uint32_t data() const { return data_; }
    const std::vector<Snapshot>& history() const { return history_; }

    LogicOutputs eval(const LogicInputs& in) override {
        LogicInputs drive = in;
        const bool rise = in.pclk && !pclk_;
        const bool fall = !in.pclk && pclk_;
        pclk_ = in.pclk;

        // The read completes on the rising edge of its access phase, with the
        // data that stood before that edge.
        if (rise && phase_ == Phase::ACCESS) {
            data_ = last_.prdata;
            finished_ = true;
            phase_ = Phase::DONE;
        }
        if (fall) {
            if (phase_ == Phase::IDLE && pending_ && !in.psel) {
                pending_ = false;
                phase_ = Phase::SETUP;
            } else if (phase_ == Phase::SETUP) {
                phase_ = Phase::ACCESS;
            } else if (phase_ == Phase::DONE) {
                phase_ = Phase::IDLE;
            }
        }
        if (phase_ != Phase::IDLE) {
            if (in.psel) throw ModelError("a register write met the bench's read on the APB port");
            drive.psel = true;
            drive.penable = phase_ != Phase::SETUP;
            drive.pwrite = false;
            drive.paddr = address_;
            drive.pwdata = 0;
        }

        last_ = inner_->eval(drive);
        record(last_);
        return last_;
    }

  private:
    enum class Phase { IDLE, SETUP, ACCESS, DONE };

    static bool same(const LogicOutputs& a, const LogicOutputs& b) {
        return a.trim == b.trim && a.range == b.range && a.cap == b.cap && a.tapen == b.tapen &&
               a.preset == b.preset && a.hold == b.hold && a.selsyn == b.selsyn && a.pd == b.pd &&
               a.cnten == b.cnten && a.cntclr == b.cntclr && a.locked == b.locked && a.lol == b.lol &&
               a.lor == b.lor && a.calfail == b.calfail;
    }

    void record(const LogicOutputs& out) {
        if (!history_.empty() && same(history_.back().out, out)) return;
        history_.push_back({loop_ ? loop_->now() : 0.0, out});
    }

    std::unique_ptr<Logic> inner_;
    const Loop* loop_ = nullptr;
    std::vector<Snapshot> history_;
    LogicOutputs last_;
    bool pclk_ = false;
    Phase phase_ = Phase::IDLE;
    bool pending_ = false;
    bool finished_ = false;
    std::uint8_t address_ = 0;
    std::uint32_t data_ = 0;
};

// first snapshot at or after since where test(before, after) holds, or -1
double first_change(const Probe& probe, double since,
                    const std::function<bool(const LogicOutputs&, const LogicOutputs&)>& test) {
    const auto& history = probe.history();
    for (std::size_t k = 1; k < history.size(); ++k)
        if (history[k].t >= since && test(history[k - 1].out, history[k].out)) return history[k].t;
    return -1;
}

int count_changes(const Probe& probe, double since,
                  const std::function<bool(const LogicOutputs&, const LogicOutputs&)>& test) {
    const auto& history = probe.history();
    int count = 0;
    for (std::size_t k = 1; k < history.size(); ++k)
        if (history[k].t >= since && test(history[k - 1].out, history[k].out)) ++count;
    return count;
}

// first fall of a status flag at or after since, or -1
double first_fall(const Loop& loop, const std::string& flag, double since) {
    for (const auto& change : loop.status_changes())
        if (change.flag == flag && !change.level && change.t >= since) return change.t;
    return -1;
}

int count_rises(const Loop& loop, const std::string& flag, double since) {
    int count = 0;
    for (const auto& change : loop.status_changes())
        if (change.flag == flag && change.level && change.t >= since) ++count;
    return count;
}

void check_detector(const Run& bench, const Fit& fit) {
    const DetectorFigures figures = detector_figures(params_of(fit), fit.tau_s);
    bench.comment("detector (model at trim_code, mssf_pole schedule) of fit " + fit.corner + " at " +
                  format("%.0f C", fit.temp_c) + ": centre " + format("%.4f V", figures.centre_v) + ", K_PD " +
                  format("%.4f V/ns", figures.kpd_v_per_s * 1e-9) + ", pole z " + format("%.4f", figures.pole_z));
    require_detector_match(figures, fit);
}

struct Closed {
    std::unique_ptr<Loop> loop;
    Probe* probe = nullptr;
};

// Reset is released at t = 0 and refin first rises ref_delay_s later, which
// sets the phase of every count gate against the logic's clocks.
Closed cold_start(const Run& bench, const Ratio& ratio, double ref_delay_s, long long shift_from = -1,
                  double shift_s = 0) {
    LoopSettings settings;
    settings.seed = bench.seed;
    settings.refin_first_rise_s = ref_delay_s;
    auto probe = std::make_unique<Probe>(make_synth_ctrl());
    Closed closed;
    closed.probe = probe.get();
    closed.loop = std::make_unique<Loop>(bench.fit, bench.fit2.get(), bench.ramp_s, std::move(probe), settings);
    closed.probe->attach(closed.loop.get());
    if (shift_from >= 0) closed.loop->shift_reference(shift_from, shift_s);
    write_ratio(*closed.loop, ratio);
    return closed;
}

std::uint32_t read_register(Closed& closed, std::uint8_t address) {
    closed.probe->request(address);
    closed.loop->run_until(closed.loop->now() + READ_LIMIT_S, [&] { return closed.probe->finished(); });
    if (!closed.probe->finished()) {
        char text[8];
        std::snprintf(text, sizeof text, "0x%02X", static_cast<unsigned>(address));
        throw ModelError(std::string("the APB read of ") + text + " did not complete within 1 us");
    }
    return closed.probe->data();
}

// Wait, then read STATUS, TRIMCODE and BANDCODE and print them with the pins.
void read_status(const Run& bench, Closed& closed, const std::string& prefix) {
    closed.loop->run_until(closed.loop->now() + READ_DELAY_S);
    const double asked = closed.loop->now();
    const std::uint32_t status = read_register(closed, STATUS);
    bench.figure(prefix + "_status", status);
    bench.figure(prefix + "_us", closed.loop->now() * 1e6);
    bench.figure(prefix + "_wait_ns", (closed.loop->now() - asked) * 1e9);
    bench.figure(prefix + "_trimcode", read_register(closed, TRIMCODE));
    bench.figure(prefix + "_bandcode", read_register(closed, BANDCODE));
}

void print_pins(const Run& bench, const Loop& loop) {
    const LogicOutputs& out = loop.outputs();
    bench.figure("trim", out.trim);
    bench.figure("range", out.range);
    bench.figure("cap", out.cap);
}

// Run to the locked pin or calfail; true if either came before the limit.
bool run_to_outcome(Loop& loop, double limit_s) {
    return loop.run_until(limit_s, [&] { return !loop.outputs().lor && (loop.outputs().locked || loop.outputs().calfail); });
}

double read_ref_delay(Keys& keys, const Fit& fit) {
    const double delay = keys.number("ref_delay_ns") * 1e-9;
    if (delay < 0 || delay > 2 / fit.fref_hz) throw ModelError("ref_delay_ns must lie within two reference periods");
    return delay;
}

// start: a cold start to lock or calfail, then a status read

void run_start(const Run& bench, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double ref_delay = read_ref_delay(keys, bench.fit);
    const double timeout_s = keys.number("timeout_us", 20) * 1e-6;
    keys.finish();

    Closed closed = cold_start(bench, ratio, ref_delay);
    Loop& loop = *closed.loop;
    run_to_outcome(loop, timeout_s);
    const LogicOutputs out = loop.outputs();
    bench.comment(std::string(out.locked ? "locked" : out.calfail ? "calfail" : "neither locked nor calfail") +
                  " at " + format("%.4f us", loop.now() * 1e6) + " after reset release, refin first rising " +
                  format("%.3f ns", ref_delay * 1e9) + " after it");
    bench.figure("locked", out.locked);
    bench.figure("calfail", out.calfail);
    bench.figure("outcome_us", loop.now() * 1e6);
    print_pins(bench, loop);
    bench.figure("lor_rises", count_rises(loop, "lor", 0));
    read_status(bench, closed, "read_after");
    write_periods(bench, loop);
}

// dropout: refin stops in one sequencer step and comes back

struct Window {
    double begin = -1;
    double end = -1;
};

Window step_window(const Probe& probe, const std::string& step, double period) {
    using Out = LogicOutputs;
    const double trim = first_change(probe, 0, [](const Out& a, const Out& b) { return a.trim != 0 && b.trim == 0; });
    if (trim < 0) throw ModelError("the dry run never started the trim");
    const double range = first_change(probe, trim, [](const Out& a, const Out& b) { return a.range != 0 && b.range == 0; });
    double cap = -1;
    int counts = 0;
    const auto& history = probe.history();
    for (std::size_t k = 1; k < history.size() && range >= 0; ++k) {
        if (history[k].t < range || history[k - 1].out.cnten || !history[k].out.cnten) continue;
        if (++counts == CAP_FIRST_COUNT) {
            cap = history[k].t - period;
            break;
        }
    }
    const double centre = cap < 0 ? -1
                                  : first_change(probe, cap, [](const Out& a, const Out& b) { return a.preset && !b.preset; }) - period;
    const double taps = first_change(probe, std::max(centre, 0.0), [](const Out& a, const Out& b) { return !a.tapen && b.tapen; });
    const double locked = first_change(probe, std::max(taps, 0.0), [](const Out& a, const Out& b) { return !a.locked && b.locked; });

    Window window;
    if (step == "trim") window = {trim, range};
    else if (step == "range") window = {range, cap};
    else if (step == "cap") window = {cap, centre};
    else if (step == "centre") window = {centre, taps};
    else if (step == "tapen") window = {taps, locked};
    else if (step == "locked") window = {locked, locked + LOCKED_WINDOW_S};
    else throw ModelError("step= takes trim, range, cap, centre, tapen or locked");
    if (window.begin < 0 || window.end <= window.begin)
        throw ModelError("the dry run never went through the " + step + " step");
    return window;
}

int step_state(const std::string& step) {
    for (const Step& entry : STEPS)
        if (step == entry.name) return entry.state;
    throw ModelError("step= takes trim, range, cap, centre, tapen or locked");
}

void run_dropout(const Run& bench, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double ref_delay = read_ref_delay(keys, bench.fit);
    const std::string step = keys.word("step");
    const std::string level = keys.word("level");
    const double drop_s = keys.number("drop_us") * 1e-6;
    const double phase = keys.number("resume_phase");
    const double timeout_s = keys.number("timeout_us", 40) * 1e-6;
    keys.finish();
    if (level != "high" && level != "low") throw ModelError("level= takes high or low");
    if (drop_s < 1e-6) throw ModelError("drop_us must be 1 or more");
    if (phase < 0 || phase >= 1) throw ModelError("resume_phase must lie in [0, 1)");
    const int state = step_state(step);
    const double period = 1 / bench.fit.fref_hz;

    // A dry run without the dropout finds the step, and the real run is the
    // same run up to its last reference edge.
    Closed dry = cold_start(bench, ratio, ref_delay);
    dry.loop->run_until(timeout_s, [&] { return dry.loop->outputs().calfail || dry.loop->outputs().locked; });
    if (step == "locked") dry.loop->run_until(dry.loop->now() + LOCKED_WINDOW_S + period);
    const Window window = step_window(*dry.probe, step, period);
    long long last = std::llround(((window.begin + window.end) / 2 - dry.loop->grid_time(0)) * bench.fit.fref_hz);
    if (dry.loop->grid_time(last) >= window.end) --last;
    if (dry.loop->grid_time(last) < window.begin) throw ModelError("the " + step + " step is shorter than a period");

    // refin's rising edges resume gap_s after the last one
    const double gap_s = drop_s + phase * period;
    Closed closed = cold_start(bench, ratio, ref_delay, last + 1, gap_s - period);
    Loop& loop = *closed.loop;
    const double drop_start = loop.grid_time(last);
    loop.run_until(drop_start + period / 2);
    if (loop.ref_rises().empty() || std::fabs(loop.ref_rises().back() - drop_start) > 1e-15)
        throw ModelError("the last reference edge is not where the dry run put it");
    const auto& refin = loop.refin_edges();
    if (refin.size() != static_cast<std::size_t>(2 * last + 2)) throw ModelError("refin's edges do not line up");
    const double last_refin = refin[static_cast<std::size_t>(2 * last + (level == "high" ? 0 : 1))];
    const double resume = drop_start + gap_s;
    bench.comment("dropout in the " + step + " step: last ref edge at " + format("%.4f us", drop_start * 1e6) +
                  ", next at " + format("%.4f us", resume * 1e6) + "; in the model ref is regenerated from refin's "
                  "rising edges alone, so refin held " + level + " gives the same ref and only sets the edge that "
                  "lor_periods counts from");
    bench.figure("window_begin_us", window.begin * 1e6);
    bench.figure("window_end_us", window.end * 1e6);
    bench.figure("drop_start_us", drop_start * 1e6);
    bench.figure("resume_us", resume * 1e6);
    bench.figure("expected_state", state);

    // read in the middle of the gap
    loop.run_until(drop_start + gap_s / 2);
    const std::uint32_t during = read_register(closed, STATUS);
    if (loop.now() >= resume) throw ModelError("the read in the gap ended after the reference came back");
    bench.figure("read_during_status", during);
    bench.figure("hold_during", loop.outputs().hold);
    const double lor_rise = loop.first_rise("lor", drop_start);
    bench.figure("lor_periods", lor_rise < 0 ? -1 : (lor_rise - last_refin) / period);

    // holdover with the reference back
    loop.run_until(resume + READ_DELAY_S);
    bench.figure("read_holdover_status", read_register(closed, STATUS));

    const bool ended = run_to_outcome(loop, resume + timeout_s);
    const LogicOutputs out = loop.outputs();
    const double lor_fall = lor_rise < 0 ? -1 : first_fall(loop, "lor", lor_rise);
    using Out = LogicOutputs;
    // The sequencer's own step on the last edge is not a restart.
    const double search = first_change(*closed.probe, drop_start + period / 2, [](const Out& a, const Out& b) {
        return a.trim != b.trim || (!a.cnten && b.cnten) || (!a.preset && b.preset);
    });
    bench.comment(std::string(ended ? (out.locked ? "locked" : "calfail") : "no outcome") + " at " +
                  format("%.4f us", loop.now() * 1e6));
    bench.figure("lor_rise_us", lor_rise < 0 ? -1 : lor_rise * 1e6);
    bench.figure("lor_fall_us", lor_fall < 0 ? -1 : lor_fall * 1e6);
    bench.figure("search_us", search < 0 ? -1 : search * 1e6);
    bench.figure("lor_rises", count_rises(loop, "lor", drop_start));
    bench.figure("locked", out.locked);
    bench.figure("calfail", out.calfail);
    bench.figure("outcome_us", loop.now() * 1e6);
    print_pins(bench, loop);
    read_status(bench, closed, "read_after");
    write_periods(bench, loop);
}

// hold: lock, then hold for hold_us, across a ramp between two fits when given

void run_hold(const Run& bench, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    const double ref_delay = read_ref_delay(keys, bench.fit);
    const double hold_s = keys.number("hold_us") * 1e-6;
    const double timeout_s = keys.number("timeout_us", 20) * 1e-6;
    keys.finish();
    if (hold_s < 2 * MARGIN_SETTLE_S) throw ModelError("hold_us is too short");

    Closed closed = cold_start(bench, ratio, ref_delay);
    Loop& loop = *closed.loop;
    run_to_outcome(loop, timeout_s);
    const LogicOutputs at_lock = loop.outputs();
    bench.figure("calfail", at_lock.calfail);
    if (!at_lock.locked) {
        bench.comment("no lock, so no hold");
        bench.figure("locked", 0);
        return;
    }
    const double locked = loop.now();
    const double end = locked + hold_s;
    if (bench.fit2 && end < bench.ramp_s) throw ModelError("the hold ends before the ramp does");
    bench.figure("locked", 1);
    bench.figure("lock_us", locked * 1e6);
    bench.figure("lock_trim", at_lock.trim);
    bench.figure("lock_range", at_lock.range);
    bench.figure("lock_cap", at_lock.cap);
    loop.run_until(end);

    using Out = LogicOutputs;
    bench.figure("held_us", (loop.now() - locked) * 1e6);
    bench.figure("lol_rises", count_rises(loop, "lol", locked));
    bench.figure("lor_rises", count_rises(loop, "lor", locked));
    bench.figure("calfail_rises", count_rises(loop, "calfail", locked));
    bench.figure("locked_falls",
                 count_changes(*closed.probe, locked, [](const Out& a, const Out& b) { return a.locked && !b.locked; }));
    bench.figure("cap_steps", count_changes(*closed.probe, locked, [](const Out& a, const Out& b) { return a.cap != b.cap; }));
    bench.figure("range_changes",
                 count_changes(*closed.probe, locked, [](const Out& a, const Out& b) { return a.range != b.range; }));
    bench.figure("trim_changes",
                 count_changes(*closed.probe, locked, [](const Out& a, const Out& b) { return a.trim != b.trim; }));

    // vctrl and every edge pair from shortly after lock to the end
    const double begin = locked + MARGIN_SETTLE_S;
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (const auto& record : loop.periods())
        if (record.t >= begin) {
            low = std::min(low, record.vctrl);
            high = std::max(high, record.vctrl);
        }
    bench.figure("vctrl_min_v", low);
    bench.figure("vctrl_max_v", high);

    const double last = loop.now() - loop.period();
    const measure::Edges edges = edges_between(loop, begin, last, loop.now());
    bench.figure("xor_margin_ps", measure::xor_margin_s(edges, loop.period()) * 1e12);
    bench.figure("final_cap", loop.outputs().cap);

    if (bench.fit2) {
        const Out& out = loop.outputs();
        bench.comment("parameters ramped from fit " + bench.fit.corner + " at " + format("%.0f C", bench.fit.temp_c) +
                      " to fit " + bench.fit2->corner + " at " + format("%.0f C", bench.fit2->temp_c) + " over " +
                      format("%.1f us", bench.ramp_s * 1e6) + " from reset release");
        bench.figure("ramp_us", bench.ramp_s * 1e6);
        bench.figure("band_start_hz", bench.fit.band_hz[out.range][out.cap]);
        bench.figure("band_end_hz", bench.fit2->band_hz[out.range][out.cap]);
    }
    read_status(bench, closed, "read_after");
    write_periods(bench, loop);
}


// ratio: lock, then a new ratio written in lock

void run_ratio(const Run& bench, Keys& keys) {
    const Ratio ratio = read_ratio(keys);
    Keys next_keys({{"ratio", keys.word("new_ratio")}});
    const Ratio next = read_ratio(next_keys);
    next_keys.finish();
    const double ref_delay = read_ref_delay(keys, bench.fit);
    const double settle_s = keys.number("settle_us", 2) * 1e-6;
    const double timeout_s = keys.number("timeout_us", 20) * 1e-6;
    keys.finish();
    if (next.n_int == ratio.n_int && next.frac == ratio.frac) throw ModelError("new_ratio is the ratio itself");

    Closed closed = cold_start(bench, ratio, ref_delay);
    Loop& loop = *closed.loop;
    run_to_outcome(loop, timeout_s);
    const LogicOutputs at_lock = loop.outputs();
    bench.figure("first_calfail", at_lock.calfail);
    if (!at_lock.locked) {
        bench.comment("no first lock, so no ratio change");
        bench.figure("first_locked", 0);
        return;
    }
    const double locked = loop.now();
    bench.figure("first_locked", 1);
    bench.figure("first_lock_us", locked * 1e6);
    loop.run_until(locked + settle_s);
    using Out = LogicOutputs;
    bench.figure("falls_before_write",
                 count_changes(*closed.probe, locked, [](const Out& a, const Out& b) { return a.locked && !b.locked; }));

    // 12.0 is reached through its fraction first, since NINT = 12 over a fraction is refused
    const double written = loop.now();
    if (next.n_int == 12) {
        loop.write_register(FRACTION, static_cast<std::uint32_t>(next.frac));
        loop.write_register(NINT, static_cast<std::uint32_t>(next.n_int));
    } else {
        loop.write_register(NINT, static_cast<std::uint32_t>(next.n_int));
        loop.write_register(FRACTION, static_cast<std::uint32_t>(next.frac));
    }
    loop.run_until(written + RATIO_CROSSING_S, [&] { return !loop.outputs().locked; });
    const bool fell = !loop.outputs().locked;
    if (fell) run_to_outcome(loop, written + timeout_s);
    const LogicOutputs out = loop.outputs();
    const double search = first_change(*closed.probe, written, [](const Out& a, const Out& b) { return !a.preset && b.preset; });
    bench.comment(format("%.6f", next.mean()) + " written at " + format("%.4f us", written * 1e6) + ", " +
                  (fell ? std::string(out.locked ? "locked again" : out.calfail ? "calfail" : "no outcome") + " at " +
                              format("%.4f us", loop.now() * 1e6)
                        : std::string("locked pin held")));
    bench.figure("write_us", written * 1e6);
    bench.figure("locked_fell", fell);
    bench.figure("search_us", search < 0 ? -1 : search * 1e6);
    bench.figure("locked", out.locked);
    bench.figure("calfail", out.calfail);
    bench.figure("relock_us", fell ? (loop.now() - written) * 1e6 : 0);
    bench.figure("lol_rises", count_rises(loop, "lol", locked));
    bench.figure("lor_rises", count_rises(loop, "lor", locked));
    bench.figure("calfail_rises", count_rises(loop, "calfail", locked));
    bench.figure("trim_changes",
                 count_changes(*closed.probe, locked, [](const Out& a, const Out& b) { return a.trim != b.trim; }));
    bench.figure("unit", out.unit);
    bench.figure("half", out.half);
    print_pins(bench, loop);
    read_status(bench, closed, "read_after");
    write_periods(bench, loop);
}

}  // namespace

void run_logic(const Arguments& arguments, std::ostream& out) {
    const Run bench = open_run(arguments, out);

    Keys keys(arguments.keys);
    const std::string run = keys.word("run");
    const std::map<std::string, Case> runs = {
        {"start", run_start}, {"dropout", run_dropout}, {"hold", run_hold}, {"ratio", run_ratio}};
    const auto chosen = runs.find(run);
    if (chosen == runs.end()) throw ModelError("run= takes start, dropout, hold or ratio");

    run_timed(bench, "case logic, run " + run, check_detector, chosen->second, keys);
}

}  // namespace model
