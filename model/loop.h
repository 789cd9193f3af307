// Event-driven loop around the control logic
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <string>
#include <vector>

#include "blocks.h"
#include "fit.h"
#include "logic.h"

namespace model {

struct NoiseSources {
    bool ring = false;
    bool detector = false;
    bool hold = false;
    bool edges = false;
    bool any() const { return ring || detector || hold || edges; }
};

// all, none, or a comma-separated list of ring, detector, hold and edges
NoiseSources parse_noise(const std::string& text);

// Throws unless the fit holds every key that the sources need.
void require_noise_keys(const Fit& fit, const NoiseSources& noise);

struct LoopSettings {
    double refin_duty = 0.5;
    double refin_first_rise_s = 2e-9;
    bool reference = true;
    double pclk_hz = 50e6;
    double pclk_first_rise_s = 1.25e-9;
    NoiseSources noise;
    std::uint64_t seed = 1;
    // The ring runs from -prerun_s with S2 held open until reset release at t = 0.
    double prerun_s = 0;
    double prerun_vctrl = 0;

    // porting comparison; the defaults are the product
    int taps = TAPS;
    std::vector<double> line_weights;
    int unit_thirds = 0;
    double tuning_gain = 1;
};

// One reference period, stamped at the corrected reference's rising edge
struct PeriodRecord {
    double t;
    double vctrl;
    double v1;
    int range;
    int cap;
    int trim;
    int mod;
    bool tapen;
    bool preset;
    bool hold;
    bool locked;
};

struct StatusChange {
    double t;
    std::string flag;
    bool level;
};

class Loop {
  public:
    Loop(const Fit& fit, const Fit* fit2, double ramp_s, std::unique_ptr<Logic> logic, const LoopSettings& settings);

    void write_register(std::uint8_t address, std::uint32_t data);

    // Run until t, or until stop() holds after an event; true if stopped.
    bool run_until(double t, const std::function<bool()>& stop = {});

    // refin stays at level from its next edge to that level on
    void stop_reference(bool level);
    // refin's rising edges from this index on come later by delta_s
    void shift_reference(long long from_period, double delta_s);
    bool reference_stopped() const { return stopped_; }
    // refin's last edge, after which it stays at the stop level
    double stop_time() const { return stop_time_; }

    double now() const { return now_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const Params& params() const { return params_; }
    const Detector& detector() const { return detector_; }
    const Oscillator& oscillator() const { return oscillator_; }
    double period() const { return 1 / params_.fref_hz; }

    // grid of the corrected reference without any shift, and the oscillator's
    // cycles at each grid point
    double grid_time(long long index) const;
    long long grid_index_after(double t) const;
    const std::vector<double>& grid_cycles() const { return grid_cycles_; }

    // oscillator cycles at each corrected-reference rising edge
    const std::vector<double>& ref_cycles() const { return ref_cycles_; }

    // edges as the XORs see them, and refin's edges
    const std::vector<double>& ref_rises() const { return ref_rises_; }
    const std::vector<double>& ref_falls() const { return ref_falls_; }
    const std::vector<std::vector<double>>& tap_rises() const { return tap_rises_; }
    const std::vector<std::vector<double>>& tap_falls() const { return tap_falls_; }
    const std::vector<double>& refin_edges() const { return refin_edges_; }
    const std::vector<double>& fbdiv_rises() const { return fbdiv_rises_; }
    const std::vector<double>& fbdiv_falls() const { return fbdiv_falls_; }
    const std::vector<PeriodRecord>& periods() const { return periods_; }
    const std::vector<StatusChange>& status_changes() const { return status_changes_; }

    // first time a status flag rose at or after since, or a negative value
    double first_rise(const std::string& flag, double since = -1e9) const;

  private:
    enum class Kind {
        RESET,
        REFIN_RISE,
        REFIN_FALL,
        REF_RISE,
        REF_FALL,
        PH1_RISE,
        PH1_FALL,
        PH2_RISE,
        PH2_FALL,
        FBDIV,
        XOR_INPUT,
        DLINE_CLOCK,
        PCLK_RISE,
        PCLK_FALL,
        PROBE,
    };

    struct Event {
        double t;
        std::uint64_t order;
        Kind kind;
        long long index;
        bool level;
        bool operator>(const Event& other) const {
            return t > other.t || (t == other.t && order > other.order);
        }
    };

    void schedule(double t, Kind kind, long long index = 0, bool level = false);
    void handle(const Event& event);
    void oscillator_edge();
    void dline_clock();
    void evaluate(double t);
    void apply(double t, const LogicOutputs& before);
    void update_frequency(double t);
    void start_oscillator(double t);
    double ring_control(double t);
    double ring_hz(double vctrl) const;
    void update_params(double t);
    void apb_step();
    bool fbdiv_at(double t) const;
    double refin_rise_time(long long index) const;
    double jitter();

    Params params_;
    Params params_first_;
    Params params_second_;
    bool ramp_ = false;
    double ramp_s_ = 0;
    LoopSettings settings_;
    std::unique_ptr<Logic> logic_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;
    double now_;

    LogicInputs inputs_;
    LogicOutputs outputs_;

    Oscillator oscillator_;
    TuningPort tuning_;
    RingNoise ring_noise_;
    Divider divider_;
    DelayLine delay_line_;
    Detector detector_;
    Counter counter_;
    Gaussian detector_noise_;
    Gaussian hold_noise_;
    Gaussian edge_noise_;

    double duty_;
    double ref_high_s_;
    bool ph1_ = false;
    bool ph2_ = false;
    bool ph2_pending_ = false;
    bool ref_ = false;
    std::deque<std::pair<double, bool>> fbdiv_changes_;
    std::deque<std::pair<double, double>> dline_clocks_;
    std::vector<bool> taps_;

    bool stop_pending_ = false;
    bool stop_level_ = false;
    bool stopped_ = false;
    double stop_time_ = -1;
    long long shift_from_ = -1;
    double shift_s_ = 0;

    struct Write {
        std::uint8_t address;
        std::uint32_t data;
    };
    std::deque<Write> writes_;
    int bus_phase_ = 0;

    std::vector<double> grid_cycles_;
    std::vector<double> ref_cycles_;
    std::vector<double> ref_rises_;
    std::vector<double> ref_falls_;
    std::vector<std::vector<double>> tap_rises_;
    std::vector<std::vector<double>> tap_falls_;
    std::vector<double> refin_edges_;
    std::vector<double> fbdiv_rises_;
    std::vector<double> fbdiv_falls_;
    std::vector<PeriodRecord> periods_;
    std::vector<StatusChange> status_changes_;
};

}  // namespace model
