// Event-driven time-domain loop: filter, oscillator, divider, PFD, lock sampler and the logic
#pragma once

#include "loop_logic.hpp"
#include "loop_params.hpp"
#include "loop_tables.hpp"

#include <cstdint>
#include <limits>
#include <optional>
#include <queue>
#include <vector>

namespace tisane {

// Reference edges. Cycles count from 1 and the rise of cycle k is at rise_time(k).
struct Stimulus {
    double period = 0.0;
    double first_rise = 0.0;
    long phase_step_cycle = 0;      // 0 for none; this rise and every later one move
    double phase_step = 0.0;        // s, positive moves the reference later
    long frequency_step_cycle = 0;  // 0 for none; periods after this rise shorten
    double frequency_step_ppm = 0.0;
    long stop_after_cycle = 0;      // 0 for never; no edge after this cycle's fall
    double restart_time = std::numeric_limits<double>::infinity();
    bool stop_high = false;         // stop after the rise instead, and fall half a period before the restart
    double jitter_rms = 0.0;        // s, Gaussian and independent on every rise and fall
    std::uint64_t jitter_seed = 1;

    double period_after(long cycle) const;
    double rise_time(long cycle) const;

    // One edge's jitter, a function of the seed, cycle and edge alone, so runs repeat exactly
    double jitter(long cycle, bool fall) const;
};

// Multiplier on every band's tuning curve, ramping straight from 1 to 1 + change
struct FrequencyDrift {
    double start = 0.0;
    double duration = 0.0;
    double change = 0.0;

    double factor(double t) const;
};

struct LoopState {
    double vctrl = 0.0; // on C2
    double vc1 = 0.0;   // on C1
    double vslow = 0.0; // on Cslow
    double theta = 0.0; // ring cycles
};

// Written on the reference rise of the given cycle
struct RegisterWrite {
    long cycle;
    int addr;
    int data;
};

struct ModelOptions {
    LoopState start;
    double divider_share = 0.0;   // share of the divider's count since its last rise crossing, 0 to 1
    double start_frequency = 0.0; // Hz the ring ran at before t = 0, for divider edges still in flight
    double reset_release = 0.0;   // rst_n rises here; the run starts at 0
    std::vector<RegisterWrite> writes;
    FrequencyDrift drift;
    bool stop_at_lock = false;
    double max_substep = 10e-12;
    double pump_up_scale = 1.0; // a mismatch seed's currents over the nominal pump's
    double pump_dn_scale = 1.0;
};

// Exact solution of the filter for a constant pump current: x' = A x + b with x = (vctrl, vc1)
class FilterSegment {
public:
    FilterSegment() = default;
    FilterSegment(double r, double c1, double c2, double hold_conductance, double search_v, double current,
                  double vctrl, double vc1);

    double vctrl(double dt) const;
    double vc1(double dt) const;

private:
    double l1_ = 0.0;
    double l2_ = 0.0;
    // x(dt) = (e^{l1 dt} p - e^{l2 dt} q + g1(dt) u - g2(dt) w) / (l1 - l2)
    double p_[2] = {0.0, 0.0};
    double q_[2] = {0.0, 0.0};
    double u_[2] = {0.0, 0.0};
    double w_[2] = {0.0, 0.0};

    double node(int k, double dt) const;
};

class LoopModel {
public:
    LoopModel(const Parameters& p, Logic& logic, const Stimulus& stimulus, const ModelOptions& options);

    // Runs to t_end, or to the first rise of lock when stop_at_lock is set
    void run_until(double t_end);

    // New reference timing from the next rise processed on. The rise already scheduled keeps its
    // time, so a change meant for cycle k must come before the rise of cycle k - 1.
    void change_reference(const Stimulus& stimulus);

    // A drift that starts before the present time would move the ring in a step
    void change_drift(const FrequencyDrift& drift);

    double time() const { return now_; }
    const LoopState& state() const { return state_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const std::vector<double>& ref_rises() const { return ref_rises_; }
    const std::vector<double>& div_rises() const { return div_rises_; }
    std::optional<double> lock_rise() const { return lock_rise_; }
    double frequency() const;

private:
    enum class Kind { ref_rise, ref_fall, div_rise, div_fall, pfd_reset, sampler, release };

    struct Event {
        double time;
        long order;
        Kind kind;
        double stamp; // ref rise time for the sampler, the jitter given to a ref rise
        long cycle;   // reference cycle of ref edges

        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    const Parameters& p_;
    Logic& logic_;
    Stimulus stimulus_;
    ModelOptions options_;

    Tuning tuning_;
    Pump pump_;
    Curve slow_factor_;
    Curve slow_current_;
    bool slow_path_ = false;

    double now_ = 0.0;
    LoopState state_;
    FilterSegment segment_;
    double segment_start_ = 0.0;
    double segment_current_ = 0.0;
    double sub_start_ = 0.0;
    double sub_vslow_ = 0.0;
    double sub_rate_ = 0.0;
    double ref_nominal_ = 0.0;
    double bias_on_ = std::numeric_limits<double>::infinity();

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long order_ = 0;

    LogicInputs inputs_;
    LogicOutputs outputs_;
    int n_ = 16;           // divider ratio in use
    double next_rise_ = 0; // theta of the next rise crossing
    double next_fall_ = 0;
    bool up_ = false;
    bool dn_ = false;
    bool resetting_ = false;
    std::vector<std::pair<double, bool>> div_history_;

    std::vector<double> ref_rises_;
    std::vector<double> div_rises_;
    std::optional<double> lock_rise_;
    bool stopped_ = false;

    void schedule(double time, Kind kind, double stamp = 0.0, long cycle = 0);
    void start_divider();
    void apply(const LogicOutputs& outputs);
    void evaluate_logic();
    void process(const Event& event);
    void restart_segment();

    void set_write(long cycle, bool on);

    double frequency_at(double vctrl, double vslow, double t) const;
    double reference_shortfall(double t) const;
    double frequency_at_time(double t) const;
    double slow_rate(double vctrl) const;
    double vslow_at(double t) const;
    double theta_gain(double from, double to) const;
    double crossing_time(double edge, double step_end) const;
    bool advance(double target);
    bool div_level(double t) const;
};

}  // namespace tisane
