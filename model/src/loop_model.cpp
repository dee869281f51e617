#include "loop_model.hpp"

#include "loop_figures.hpp"

#include <algorithm>
#include <cmath>

namespace tisane {

namespace {

constexpr double sampler_read_s = 400e-12;
constexpr double two_pi = 6.283185307179586;
constexpr double infinity = std::numeric_limits<double>::infinity();

// Three-point Gauss-Legendre on [-1, 1]
const double gauss_node = std::sqrt(0.6);
constexpr double gauss_outer = 5.0 / 9.0;
constexpr double gauss_middle = 8.0 / 9.0;

// SplitMix64 finaliser
std::uint64_t mixed(std::uint64_t x)
{
    x += 0x9e3779b97f4a7c15ULL;
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

}  // namespace

// Stimulus

double Stimulus::period_after(long cycle) const
{
    if (frequency_step_cycle > 0 && cycle >= frequency_step_cycle)
        return period / (1.0 + frequency_step_ppm * 1e-6);
    return period;
}

double Stimulus::rise_time(long cycle) const
{
    double nominal = first_rise;
    for (long k = 1; k < cycle; ++k)
        nominal = (k == stop_after_cycle) ? restart_time : nominal + period_after(k);
    return nominal + ((phase_step_cycle > 0 && cycle >= phase_step_cycle) ? phase_step : 0.0) + jitter(cycle, false);
}

double Stimulus::jitter(long cycle, bool fall) const
{
    if (jitter_rms == 0.0)
        return 0.0;

    // Box-Muller on two draws keyed by the edge
    auto edge = static_cast<std::uint64_t>(2 * cycle + (fall ? 1 : 0));
    std::uint64_t first = mixed(mixed(jitter_seed) ^ edge);
    std::uint64_t second = mixed(first);
    double u1 = (static_cast<double>(first >> 11) + 1.0) * 0x1.0p-53;
    double u2 = static_cast<double>(second >> 11) * 0x1.0p-53;
    return jitter_rms * std::sqrt(-2.0 * std::log(u1)) * std::cos(two_pi * u2);
}

// FrequencyDrift

double FrequencyDrift::factor(double t) const
{
    if (change == 0.0 || t <= start)
        return 1.0;
    if (duration <= 0.0 || t >= start + duration)
        return 1.0 + change;
    return 1.0 + change * (t - start) / duration;
}

// FilterSegment

FilterSegment::FilterSegment(double r, double c1, double c2, double hold_conductance, double search_v, double current,
                             double vctrl, double vc1)
{
    // C2 dvctrl/dt = i - (vctrl - vc1)/r - g (vctrl - search_v)
    // C1 dvc1/dt = (vctrl - vc1)/r - g (vc1 - search_v)
    double a = 1.0 / (r * c2);
    double b = 1.0 / (r * c1);
    double ga = hold_conductance / c2;
    double gb = hold_conductance / c1;
    double a11 = -(a + ga);
    double a12 = a;
    double a21 = b;
    double a22 = -(b + gb);
    double b1 = (current + hold_conductance * search_v) / c2;
    double b2 = hold_conductance * search_v / c1;

    // eigenvalues, the small one from the determinant so that it keeps its precision
    double trace = a11 + a22;
    double determinant = a * gb + ga * b + ga * gb;
    double root = std::sqrt(std::max(0.0, trace * trace - 4.0 * determinant));
    l2_ = 0.5 * (trace - root);
    l1_ = determinant / l2_;

    // e^{At} = (e^{l1 t} (A - l2) - e^{l2 t} (A - l1)) / (l1 - l2)
    auto times = [&](double shift, double x1, double x2, double* out) {
        out[0] = (a11 - shift) * x1 + a12 * x2;
        out[1] = a21 * x1 + (a22 - shift) * x2;
    };
    times(l2_, vctrl, vc1, p_);
    times(l1_, vctrl, vc1, q_);
    times(l2_, b1, b2, u_);
    times(l1_, b1, b2, w_);
}

// e^{l t} is taken as 1 + expm1(l t), which halves the transcendental calls of the model's
// innermost loop at no loss of precision
double FilterSegment::node(int k, double dt) const
{
    double e1 = std::expm1(l1_ * dt);
    double e2 = std::expm1(l2_ * dt);
    double g1 = l1_ == 0.0 ? dt : e1 / l1_;
    double g2 = l2_ == 0.0 ? dt : e2 / l2_;
    return ((1.0 + e1) * p_[k] - (1.0 + e2) * q_[k] + g1 * u_[k] - g2 * w_[k]) / (l1_ - l2_);
}

double FilterSegment::vctrl(double dt) const
{
    return node(0, dt);
}

double FilterSegment::vc1(double dt) const
{
    return node(1, dt);
}

// LoopModel

LoopModel::LoopModel(const Parameters& p, Logic& logic, const Stimulus& stimulus, const ModelOptions& options)
    : p_(p), logic_(logic), stimulus_(stimulus), options_(options), state_(options.start)
{
    tuning_ = Tuning(p.table("tuning"));
    pump_ = Pump(p.table("pump"));
    if (p.has("slow_gain"))
        slow_factor_ = slow_factor(p);
    if (p.has("slow_integrator")) {
        if (slow_factor_.empty())
            throw ParameterError(p.path + ": table slow_integrator needs table slow_gain");
        slow_current_ = slow_current(p);
        slow_path_ = true;
    }
    if (slow_factor_.empty() && state_.vslow != p.slow_mid_v)
        throw ParameterError(p.path + ": vslow away from slow_mid_v needs table slow_gain");
    if (!(stimulus_.period > 0.0))
        throw ParameterError("the reference period must be positive");
    if (!(options_.pump_up_scale > 0.0) || !(options_.pump_dn_scale > 0.0))
        throw ParameterError("the pump's scales must be positive");
    if (!(stimulus_.jitter_rms >= 0.0 && stimulus_.jitter_rms < stimulus_.period / 20.0))
        throw ParameterError("the reference jitter must lie between 0 and a twentieth of the period");

    // logic in reset
    inputs_.rst_n = false;
    outputs_ = logic_.evaluate(inputs_, 0.0);
    if (outputs_.vc_hold)
        state_.vslow = p_.slow_mid_v;
    n_ = ratio_of_code(outputs_.ratio);

    schedule(std::max(0.0, options_.reset_release), Kind::release);
    ref_nominal_ = stimulus_.first_rise;
    schedule(stimulus_.rise_time(1), Kind::ref_rise, stimulus_.jitter(1, false), 1);
    start_divider();

    // The logic sees the divider's starting level while still in reset, so release brings no edge.
    outputs_ = logic_.evaluate(inputs_, 0.0);
    restart_segment();
}

void LoopModel::schedule(double time, Kind kind, double stamp, long cycle)
{
    events_.push({time, order_++, kind, stamp, cycle});
}

void LoopModel::start_divider()
{
    if (options_.divider_share < 0.0 || options_.divider_share >= 1.0)
        throw ParameterError("the divider's share of its count must lie in [0, 1)");
    double phase = options_.divider_share * n_;
    double f0 = options_.start_frequency;
    double last_rise = state_.theta - phase;
    next_rise_ = last_rise + n_;
    next_fall_ = phase < n_ / 2.0 ? last_rise + n_ / 2.0 : infinity;

    // Edges that crossed before t = 0 and are still in the divider's delay
    bool level = phase < n_ / 2.0;
    if (f0 > 0.0) {
        double tau = p_.divider_delay_s;
        double rise_arrival = tau - phase / f0;
        double fall_arrival = tau - (phase - n_ / 2.0) / f0;
        if (rise_arrival > -1e-15) {
            level = false;
            schedule(std::max(0.0, rise_arrival), Kind::div_rise);
            if (phase >= n_ / 2.0)
                schedule(std::max(0.0, fall_arrival), Kind::div_fall);
        } else if (phase >= n_ / 2.0 && fall_arrival > -1e-15) {
            level = true;
            schedule(std::max(0.0, fall_arrival), Kind::div_fall);
        }
    }
    inputs_.div_clk = level;
    div_history_.push_back({-infinity, level});
}

void LoopModel::restart_segment()
{
    if (outputs_.vc_hold)
        state_.vslow = p_.slow_mid_v;

    // pump current at vctrl at the interval's start
    double current = p_.leak_a;
    if (outputs_.pump_en && !outputs_.power_down && (up_ || dn_)) {
        auto pump = pump_.at(outputs_.band, state_.vctrl, outputs_.icp);
        current = (up_ ? pump.up * options_.pump_up_scale : 0.0) - (dn_ ? pump.dn * options_.pump_dn_scale : 0.0);
    }
    // A source has no headroom left beyond the rails, so the current stops there.
    if ((current > 0.0 && state_.vctrl >= p_.vdd_v) || (current < 0.0 && state_.vctrl <= 0.0))
        current = 0.0;
    segment_current_ = current;

    double hold = outputs_.vc_hold ? 1.0 / p_.hold_ohm : 0.0;
    segment_ = FilterSegment(p_.r_ohm, p_.c1_f, p_.c2_f, hold, p_.search_v, current, state_.vctrl, state_.vc1);
    segment_start_ = now_;
}

double LoopModel::frequency_at(double vctrl, double vslow, double t) const
{
    if (outputs_.power_down)
        return 0.0;
    double factor = slow_factor_.empty() ? 1.0 : slow_factor_(vslow);
    return tuning_.frequency(outputs_.band, vctrl + reference_shortfall(t)) * factor * options_.drift.factor(t);
}

// The tune converter compares vctrl with the mid-window reference, which rises from 0 V when the
// bias turns on. While it is short the ring runs as if vctrl stood higher by the shortfall.
double LoopModel::reference_shortfall(double t) const
{
    if (!(p_.ref_settle_s > 0.0) || !std::isfinite(bias_on_))
        return 0.0;
    double mid = 0.5 * (p_.window_low_v + p_.window_high_v);
    return mid * std::exp(-std::max(0.0, t - bias_on_) / p_.ref_settle_s);
}

double LoopModel::frequency() const
{
    return frequency_at(state_.vctrl, state_.vslow, now_);
}

double LoopModel::slow_rate(double vctrl) const
{
    if (!slow_path_ || outputs_.vc_hold)
        return 0.0;
    return slow_current_(vctrl) / p_.slow_c_f;
}

// vslow inside the sub-step, straight from its start
double LoopModel::vslow_at(double t) const
{
    return std::clamp(sub_vslow_ + sub_rate_ * (t - sub_start_), p_.slow_low_v, p_.slow_high_v);
}

double LoopModel::frequency_at_time(double t) const
{
    return frequency_at(segment_.vctrl(t - segment_start_), vslow_at(t), t);
}

double LoopModel::theta_gain(double from, double to) const
{
    double middle = 0.5 * (from + to);
    double half = 0.5 * (to - from);
    return half
           * (gauss_outer * frequency_at_time(middle - gauss_node * half) + gauss_middle * frequency_at_time(middle)
              + gauss_outer * frequency_at_time(middle + gauss_node * half));
}

double LoopModel::crossing_time(double edge, double step_end) const
{
    // Newton on theta(t) = edge from the straight-line guess
    double gained = theta_gain(now_, step_end);
    double t = now_ + (step_end - now_) * std::clamp((edge - state_.theta) / gained, 0.0, 1.0);
    for (int i = 0; i < 20; ++i) {
        double f = frequency_at_time(t);
        if (!(f > 0.0))
            break;
        double miss = state_.theta + theta_gain(now_, t) - edge;
        double next = std::clamp(t - miss / f, now_, step_end);
        bool settled = std::abs(next - t) < 1e-18;
        t = next;
        if (settled)
            break;
    }
    return t;
}

bool LoopModel::advance(double target)
{
    while (now_ < target) {
        bool last = target - now_ <= options_.max_substep;
        double step_end = last ? target : now_ + options_.max_substep;
        sub_start_ = now_;
        sub_vslow_ = state_.vslow;
        sub_rate_ = slow_rate(state_.vctrl);

        double gained = theta_gain(now_, step_end);
        double edge = std::min(next_rise_, next_fall_);
        bool crossing = state_.theta + gained >= edge;
        if (crossing)
            step_end = crossing_time(edge, step_end);

        // vslow: integrator current over the sub-step
        if (slow_path_ && !outputs_.vc_hold) {
            double middle = 0.5 * (now_ + step_end);
            double half = 0.5 * (step_end - now_);
            auto current = [&](double t) { return slow_current_(segment_.vctrl(t - segment_start_)); };
            double charge = half
                            * (gauss_outer * current(middle - gauss_node * half) + gauss_middle * current(middle)
                               + gauss_outer * current(middle + gauss_node * half));
            state_.vslow = std::clamp(state_.vslow + charge / p_.slow_c_f, p_.slow_low_v, p_.slow_high_v);
        }

        state_.theta = crossing ? edge : state_.theta + gained;
        now_ = step_end;
        state_.vctrl = segment_.vctrl(now_ - segment_start_);
        state_.vc1 = segment_.vc1(now_ - segment_start_);
        if ((segment_current_ > 0.0 && state_.vctrl >= p_.vdd_v) || (segment_current_ < 0.0 && state_.vctrl <= 0.0))
            restart_segment();

        if (crossing) {
            // the counter takes a new ratio when it starts its next count
            if (edge == next_rise_) {
                schedule(now_ + p_.divider_delay_s, Kind::div_rise);
                n_ = ratio_of_code(outputs_.ratio);
                next_fall_ = edge + n_ / 2.0;
                next_rise_ = edge + n_;
            } else {
                schedule(now_ + p_.divider_delay_s, Kind::div_fall);
                next_fall_ = infinity;
            }
            return true;
        }
    }
    return false;
}

bool LoopModel::div_level(double t) const
{
    auto after = std::upper_bound(div_history_.begin(), div_history_.end(), t,
                                  [](double time, const std::pair<double, bool>& entry) { return time < entry.first; });
    return std::prev(after)->second;
}

void LoopModel::evaluate_logic()
{
    auto outputs = logic_.evaluate(inputs_, now_);
    if (outputs.power_down)
        bias_on_ = infinity;
    else if (outputs_.power_down)
        bias_on_ = now_;
    if (outputs.lock && !outputs_.lock && !lock_rise_) {
        lock_rise_ = now_;
        if (options_.stop_at_lock)
            stopped_ = true;
    }
    outputs_ = outputs;
}

void LoopModel::set_write(long cycle, bool on)
{
    for (const auto& write : options_.writes) {
        if (write.cycle != cycle)
            continue;
        inputs_.cfg_we = on;
        inputs_.cfg_addr = write.addr;
        inputs_.cfg_wdata = write.data;
    }
}

void LoopModel::process(const Event& event)
{
    switch (event.kind) {
    case Kind::release:
        inputs_.rst_n = true;
        set_write(1, true);
        break;

    case Kind::ref_rise: {
        inputs_.ref_clk = true;
        ref_rises_.push_back(now_);
        if (!resetting_)
            up_ = true;
        schedule(now_ + sampler_read_s, Kind::sampler, now_);
        double fall = now_ - event.stamp + stimulus_.period_after(event.cycle) / 2.0;
        if (event.cycle == stimulus_.stop_after_cycle && stimulus_.stop_high)
            fall = stimulus_.restart_time - stimulus_.period_after(event.cycle) / 2.0;
        if (std::isfinite(fall))
            schedule(fall + stimulus_.jitter(event.cycle, true), Kind::ref_fall, 0.0, event.cycle);

        long next = event.cycle + 1;
        if (event.cycle == stimulus_.stop_after_cycle)
            ref_nominal_ = stimulus_.restart_time;
        else
            ref_nominal_ += stimulus_.period_after(event.cycle);
        bool stepped = stimulus_.phase_step_cycle > 0 && next >= stimulus_.phase_step_cycle;
        double jitter = stimulus_.jitter(next, false);
        if (std::isfinite(ref_nominal_))
            schedule(ref_nominal_ + (stepped ? stimulus_.phase_step : 0.0) + jitter, Kind::ref_rise, jitter, next);
        break;
    }

    case Kind::ref_fall:
        inputs_.ref_clk = false;
        set_write(event.cycle, false);
        set_write(event.cycle + 1, true);
        break;

    case Kind::div_rise:
        inputs_.div_clk = true;
        div_rises_.push_back(now_);
        div_history_.push_back({now_, true});
        if (!resetting_)
            dn_ = true;
        break;

    case Kind::div_fall:
        inputs_.div_clk = false;
        div_history_.push_back({now_, false});
        break;

    case Kind::pfd_reset:
        up_ = false;
        dn_ = false;
        resetting_ = false;
        return;

    case Kind::sampler:
        inputs_.early = div_level(event.stamp + p_.early_threshold_s);
        inputs_.late = !div_level(event.stamp + p_.late_threshold_s);
        break;
    }

    if (up_ && dn_ && !resetting_) {
        resetting_ = true;
        schedule(now_ + p_.pfd_reset_s, Kind::pfd_reset);
    }

    // history only as long as the sampler looks back
    if (div_history_.size() > 256) {
        div_history_.front().second = div_history_[128].second;
        div_history_.erase(div_history_.begin() + 1, div_history_.begin() + 129);
    }

    evaluate_logic();
}

void LoopModel::change_reference(const Stimulus& stimulus)
{
    if (!(stimulus.period > 0.0))
        throw ParameterError("the reference period must be positive");
    if (!(stimulus.jitter_rms >= 0.0 && stimulus.jitter_rms < stimulus.period / 20.0))
        throw ParameterError("the reference jitter must lie between 0 and a twentieth of the period");
    stimulus_ = stimulus;
}

void LoopModel::change_drift(const FrequencyDrift& drift)
{
    if (drift.change != 0.0 && drift.start < now_)
        throw ParameterError("a drift cannot start before the present time");
    options_.drift = drift;
}

void LoopModel::run_until(double t_end)
{
    while (!stopped_) {
        double next = events_.empty() ? t_end : std::min(events_.top().time, t_end);
        if (advance(next))
            continue;
        if (events_.empty() || events_.top().time > t_end)
            break;
        while (!stopped_ && !events_.empty() && events_.top().time <= now_) {
            Event event = events_.top();
            events_.pop();
            process(event);
        }
        restart_segment();
    }
}

}  // namespace tisane
