#include "signals.hpp"

#include "loop_figures.hpp"
#include "loop_model.hpp"
#include "loop_runs.hpp"

#include <string>

namespace {

const double period = 1.0 / 300e6;
const double fout = 16 * 300e6;
const double kvco = 2.88e9;
const double icp = 70e-6;

// One straight band through fout at 0.3 V, a flat pump, no slow path and no leak
tisane::Parameters straight_loop(const tisane::Parameters& corner)
{
    auto p = corner;
    p.tables.at("tuning").rows = {{0, -1.0, fout - 1.3 * kvco}, {0, 2.0, fout + 1.7 * kvco}};
    p.tables.at("pump").rows = {{0.0, icp, icp}, {0.7, icp, icp}};
    p.tables.erase("slow_integrator");
    p.tables.erase("slow_gain");
    p.leak_a = 0.0;
    return p;
}

// Records what the logic was shown
class Probe : public tisane::Logic {
public:
    explicit Probe(const tisane::LogicOutputs& codes) : codes_(codes) {}

    tisane::LogicOutputs evaluate(const tisane::LogicInputs& inputs, double) override
    {
        last = inputs;
        return codes_;
    }

    tisane::LogicInputs last;

private:
    tisane::LogicOutputs codes_;
};

tisane::Stimulus reference()
{
    tisane::Stimulus stimulus;
    stimulus.period = period;
    stimulus.first_rise = 0.0;
    return stimulus;
}

void filter_known_answers()
{
    const double r = 4.8e3;
    const double c1 = 14e-12;
    const double c2 = 0.7e-12;

    // No hold: charge grows with the current, the difference settles to i r c1 / (c1 + c2)
    double i = 50e-6;
    tisane::FilterSegment free(r, c1, c2, 0.0, 0.0, i, 0.3, 0.25);
    double lambda = (c1 + c2) / (r * c1 * c2);
    double settled = i * r * c1 / (c1 + c2);
    for (double t : {0.0, 1e-10, 1e-9, 2e-8}) {
        double vctrl = free.vctrl(t);
        double vc1 = free.vc1(t);
        assert(test::near(c2 * vctrl + c1 * vc1, c2 * 0.3 + c1 * 0.25 + i * t, 1e-24));
        assert(test::near(vctrl - vc1, settled + (0.05 - settled) * std::exp(-lambda * t), 1e-12));
    }

    // Hold: both nodes go to the search voltage, and early on follow a fine Runge-Kutta run
    double g = 1.0 / 400.0;
    double vs = 0.23;
    tisane::FilterSegment held(r, c1, c2, g, vs, 0.0, 0.0, 0.0);
    assert(test::near(held.vctrl(1e-6), vs, 1e-12));
    assert(test::near(held.vc1(1e-6), vs, 1e-12));

    auto slope = [&](double x1, double x2, double& d1, double& d2) {
        d1 = (-(x1 - x2) / r - g * (x1 - vs)) / c2;
        d2 = ((x1 - x2) / r - g * (x2 - vs)) / c1;
    };
    double x1 = 0.0;
    double x2 = 0.0;
    double h = 1e-14;
    for (int k = 0; k < 20000; ++k) {
        double a1, a2, b1, b2, e1, e2, f1, f2;
        slope(x1, x2, a1, a2);
        slope(x1 + h / 2 * a1, x2 + h / 2 * a2, b1, b2);
        slope(x1 + h / 2 * b1, x2 + h / 2 * b2, e1, e2);
        slope(x1 + h * e1, x2 + h * e2, f1, f2);
        x1 += h / 6 * (a1 + 2 * b1 + 2 * e1 + f1);
        x2 += h / 6 * (a2 + 2 * b2 + 2 * e2 + f2);
    }
    assert(test::near(held.vctrl(2e-10), x1, 1e-9));
    assert(test::near(held.vc1(2e-10), x2, 1e-9));
}

// Divider edges of a ring whose vctrl ramps under a leak, against the closed form of theta
void crossing_accuracy(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    p.leak_a = 1e-6;
    double c = p.c1_f + p.c2_f;
    double lambda = c / (p.r_ohm * p.c1_f * p.c2_f);
    double step = p.c1_f * p.leak_a * p.r_ohm * p.c1_f / (c * c);
    double f0 = fout;

    auto theta = [&](double t) {
        return f0 * t + kvco * (p.leak_a * t * t / (2 * c) + step * (t + std::expm1(-lambda * t) / lambda));
    };
    auto frequency = [&](double t) {
        return f0 + kvco * (p.leak_a * t / c - step * std::expm1(-lambda * t));
    };

    auto codes = tisane::closed_loop_codes(0, 2);
    codes.pump_en = false;
    tisane::StaticLogic logic(codes);
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, p.slow_mid_v, 0.0};
    tisane::LoopModel model(p, logic, reference(), options);
    model.run_until(200e-9);

    const auto& rises = model.div_rises();
    assert(rises.size() > 50);
    double worst = 0.0;
    for (std::size_t k = 0; k < rises.size(); ++k) {
        double target = 16.0 * static_cast<double>(k + 1);
        double t = target / f0;
        for (int i = 0; i < 50; ++i)
            t -= (theta(t) - target) / frequency(t);
        worst = std::max(worst, std::abs(rises[k] - (t + p.divider_delay_s)));
    }
    assert(worst < 0.01e-12);

    // the ramp is large enough that a frozen vctrl would miss by far more
    assert(theta(200e-9) - f0 * 200e-9 > 0.5);
}

// First-order loop: C1 so large that it holds vctrl's start, so the filter is R and a small C2.
// Each cycle's net charge icp e passes through R and moves the ring by kvco r icp e cycles before
// the next crossing, so e[k+1] = e[k] (1 - a) with a = icp r kvco T / N.
tisane::Parameters first_order(const tisane::Parameters& corner, double a)
{
    auto p = straight_loop(corner);
    p.c1_f = 1e-3;
    p.c2_f = 1e-14;
    p.r_ohm = a * 16 / (icp * kvco * period);
    return p;
}

void first_order_phase_step(const tisane::Parameters& corner)
{
    double a = 0.3;
    auto p = first_order(corner, a);
    // the tail of each pulse dies out long before the next crossing
    assert(p.r_ohm * p.c2_f < period / 40.0);

    tisane::ResponseSettings settings;
    settings.band = 0;
    settings.ratio = 16;
    settings.vctrl = 0.3;
    settings.cycles = 16;
    settings.phase_step_cycle = 4;
    settings.phase_step = 50e-12;
    auto response = tisane::run_response(p, settings);

    assert(response.errors.size() == 16);
    for (const auto& cycle : response.errors) {
        double expected = cycle.cycle < 4 ? 0.0 : -50e-12 * std::pow(1.0 - a, static_cast<double>(cycle.cycle - 4));
        assert(test::near(cycle.error, expected, 0.01e-12));
    }

    // the same step taken the other way corrects the other way
    settings.phase_step = -30e-12;
    auto back = tisane::run_response(p, settings);
    assert(test::near(back.errors[6].error, 30e-12 * std::pow(1.0 - a, 3.0), 0.01e-12));
}

// Type 1: the ring must gain N ppm / (1 + ppm) cycles a period from kvco r icp e
void first_order_frequency_step(const tisane::Parameters& corner)
{
    auto p = first_order(corner, 0.3);
    for (double ppm : {1000.0, -2000.0}) {
        tisane::ResponseSettings settings;
        settings.band = 0;
        settings.ratio = 16;
        settings.vctrl = 0.3;
        settings.cycles = 90;
        settings.frequency_step_cycle = 3;
        settings.frequency_step_ppm = ppm;
        auto response = tisane::run_response(p, settings);
        double share = ppm * 1e-6 / (1.0 + ppm * 1e-6);
        double expected = 16 * share / (kvco * p.r_ohm * icp);
        assert(test::near(response.errors.back().error, expected, 0.01e-12));
    }
}

// A given start: the first divider rise lands at the offset, which then decays as a step does, the
// cycles are numbered from the first one given, and a start on C1 away from vctrl moves the lock
void start_state(const tisane::Parameters& corner)
{
    double a = 0.3;
    auto p = first_order(corner, a);
    for (double offset : {20e-12, -35e-12}) {
        tisane::ResponseSettings settings;
        settings.band = 0;
        settings.ratio = 16;
        settings.vctrl = 0.3;
        settings.cycles = 8;
        settings.phase_offset = offset;
        settings.first_cycle = 36;
        auto response = tisane::run_response(p, settings);
        assert(response.errors.size() == 8);
        assert(response.errors.front().cycle == 36 && response.errors.back().cycle == 43);
        for (const auto& cycle : response.errors)
            assert(test::near(cycle.error, offset * std::pow(1.0 - a, static_cast<double>(cycle.cycle - 36)), 0.01e-12));
    }

    // C1 holds 10 mV above vctrl, so the loop settles where its pulses pull vctrl 10 mV down
    tisane::ResponseSettings settings;
    settings.band = 0;
    settings.ratio = 16;
    settings.vctrl = 0.3;
    settings.vc1 = 0.31;
    settings.cycles = 60;
    auto response = tisane::run_response(p, settings);
    assert(test::near(response.start.vc1, 0.31, 1e-12) && test::near(response.last.vc1, 0.31, 1e-6));
    assert(test::near(response.errors.back().error, -0.01 * period / (p.r_ohm * icp), 0.01e-12));

    // an offset past a divider cycle has no start
    settings.phase_offset = 4e-9;
    bool refused = false;
    try {
        tisane::run_response(p, settings);
    } catch (const tisane::ParameterError&) {
        refused = true;
    }
    assert(refused);
}

// Icp R Kvco / N at the start point, at the code in use
void start_gain(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    tisane::ResponseSettings settings;
    settings.band = 0;
    settings.ratio = 16;
    settings.vctrl = 0.3;
    settings.cycles = 2;
    for (int code : {8, 4, 12}) {
        settings.icp_code = code;
        auto response = tisane::run_response(p, settings);
        double current = icp * code / 8.0;
        assert(test::near(response.gain.icp, current, 1e-12));
        assert(test::near(response.gain.kvco, kvco, 1e-6 * kvco));
        assert(test::near(response.gain.gain_hz, current * p.r_ohm * kvco / 16, 1e-6 * current * p.r_ohm * kvco / 16));
    }
    settings.ratio = 12;
    settings.icp_code = 8;
    auto response = tisane::run_response(p, settings);
    assert(test::near(response.gain.gain_hz, icp * p.r_ohm * kvco / 12, 1e-6 * icp * p.r_ohm * kvco / 12));
}

// Type 2: leakage is cancelled by a dn pulse, e = -leak (T - reset) / (icp + leak)
void type_two_leak_offset(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    for (double leak : {1e-7, -3e-7}) {
        p.leak_a = leak;
        tisane::ResponseSettings settings;
        settings.band = 0;
        settings.ratio = 16;
        settings.vctrl = 0.3;
        settings.cycles = 400;
        auto response = tisane::run_response(p, settings);
        double expected = tisane::static_offset(icp, icp, leak, period, p.pfd_reset_s);
        assert(test::near(expected, -leak * (period - p.pfd_reset_s) / (icp + std::abs(leak)), 1e-18));
        assert(test::near(response.errors.back().error, expected, 0.01e-12));
        assert(test::near(response.errors[response.errors.size() - 2].error, expected, 0.01e-12));
    }
}

// The sampler sees div_clk 150 ps either side of the reference rise
void sampler_thresholds(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    struct Case {
        double step;
        bool early;
        bool late;
    };
    for (const auto& c : {Case{200e-12, true, false}, Case{-200e-12, false, true}, Case{100e-12, false, false},
                          Case{-100e-12, false, false}}) {
        auto codes = tisane::closed_loop_codes(0, 2);
        codes.pump_en = false;
        Probe probe(codes);
        auto stimulus = reference();
        stimulus.phase_step_cycle = 3;
        stimulus.phase_step = c.step;
        tisane::ModelOptions options;
        options.start = {0.3, 0.3, p.slow_mid_v, 0.0};
        options.start_frequency = fout;
        options.divider_share = fout * p.divider_delay_s / 16;
        tisane::LoopModel model(p, probe, stimulus, options);

        // before the step, inside the window
        model.run_until(stimulus.rise_time(2) + 450e-12);
        assert(!probe.last.early && !probe.last.late);
        model.run_until(stimulus.rise_time(4) + 450e-12);
        assert(probe.last.early == c.early);
        assert(probe.last.late == c.late);
    }
}

void reference_stop_and_power_down(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    auto stimulus = reference();
    stimulus.stop_after_cycle = 3;
    stimulus.restart_time = 30e-9;
    tisane::StaticLogic logic(tisane::closed_loop_codes(0, 2));
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, p.slow_mid_v, 0.0};
    tisane::LoopModel model(p, logic, stimulus, options);
    model.run_until(31e-9);
    const auto& rises = model.ref_rises();
    assert(rises.size() == 4);
    assert(test::near(rises[2], 2 * period, 1e-15));
    assert(test::near(rises[3], 30e-9, 1e-15));
    assert(test::near(stimulus.rise_time(4), 30e-9, 1e-15));

    // a powered-down ring makes no divider edge
    auto codes = tisane::closed_loop_codes(0, 2);
    codes.power_down = true;
    tisane::StaticLogic off(codes);
    tisane::LoopModel quiet(p, off, reference(), options);
    quiet.run_until(20e-9);
    assert(quiet.div_rises().empty());
    assert(quiet.frequency() == 0.0);

    // a current that would carry vctrl far past the supply stops at it
    p.leak_a = 1e-4;
    codes.power_down = false;
    codes.pump_en = false;
    tisane::StaticLogic railed(codes);
    tisane::LoopModel pushed(p, railed, reference(), options);
    pushed.run_until(50e-9);
    assert(pushed.state().vctrl <= p.vdd_v + 1e-3 && pushed.state().vctrl > p.vdd_v - 0.01);
}

// vslow integrates the integrator's current into Cslow up to the end of its range
void slow_path(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    p.tables["slow_gain"] = corner.table("slow_gain");
    p.tables["slow_integrator"] = corner.table("slow_integrator");
    auto codes = tisane::closed_loop_codes(0, 2);
    codes.pump_en = false;
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, p.slow_mid_v, 0.0};

    for (double current : {1e-6, -1e-3}) {
        p.tables.at("slow_integrator").rows = {{0.0, current}, {0.7, current}};
        tisane::StaticLogic logic(codes);
        tisane::LoopModel model(p, logic, reference(), options);
        model.run_until(20e-9);
        double expected = std::clamp(p.slow_mid_v + current * 20e-9 / p.slow_c_f, p.slow_low_v, p.slow_high_v);
        assert(test::near(model.state().vslow, expected, 1e-9));
        assert(test::near(model.frequency(), fout * tisane::slow_factor(p)(expected), 1.0));
    }

    // held at mid-window while vc_hold is high
    codes.vc_hold = true;
    tisane::StaticLogic held(codes);
    tisane::LoopModel model(p, held, reference(), options);
    model.run_until(20e-9);
    assert(model.state().vslow == p.slow_mid_v);
}

// A seed's scales on the pump: charge on the filter while up alone, then dn alone, is on
void pump_scales(const tisane::Parameters& corner)
{
    auto p = straight_loop(corner);
    tisane::StaticLogic logic(tisane::closed_loop_codes(0, 2));
    auto charge = [&](double up_scale, double dn_scale, bool divider_first) {
        auto stimulus = reference();
        stimulus.first_rise = divider_first ? 2e-9 : 0.0;
        tisane::ModelOptions options;
        options.start = {0.3, 0.3, p.slow_mid_v, 0.0};
        options.divider_share = divider_first ? 0.999 : 0.0;
        options.pump_up_scale = up_scale;
        options.pump_dn_scale = dn_scale;
        tisane::LoopModel model(p, logic, stimulus, options);
        model.run_until(1.5e-9);
        return p.c1_f * (model.state().vc1 - 0.3) + p.c2_f * (model.state().vctrl - 0.3);
    };
    double up = charge(1.0, 1.0, false);
    assert(test::near(up, icp * 1.5e-9, 1e-3 * icp * 1.5e-9));
    assert(test::near(charge(0.5, 1.0, false), 0.5 * up, 1e-6 * up));
    double dn = charge(1.0, 1.0, true);
    assert(dn < -0.9 * icp * 1.4e-9);
    assert(test::near(charge(1.0, 0.25, true), 0.25 * dn, 1e-6 * std::abs(dn)));

    tisane::ModelOptions options;
    options.pump_dn_scale = 0.0;
    assert(test::throws([&] { tisane::LoopModel refused(p, logic, reference(), options); }));
}

// The weakest seed by up + dn against the nominal pump at mid-window
void weakest_seed(const tisane::Parameters& corner)
{
    auto seed = tisane::weakest_pump_seed(corner);
    tisane::Pump pump(corner.table("pump"));
    auto nominal = pump.at(0, 0.5 * (corner.window_low_v + corner.window_high_v));
    assert(seed.seed == 4);
    assert(test::near(seed.up_scale, 69e-6 / nominal.up, 1e-12));
    assert(test::near(seed.dn_scale, 66e-6 / nominal.dn, 1e-12));
    assert(test::near(seed.share, 135e-6 / (nominal.up + nominal.dn), 1e-12));

    auto renumbered = corner;
    renumbered.tables.at("pump_seeds").rows[1][0] = 0.0;
    assert(test::throws([&] { tisane::weakest_pump_seed(renumbered); }));
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    auto corner = tisane::read_parameters(std::string(argv[1]) + "/loop_corner.params");

    filter_known_answers();
    crossing_accuracy(corner);
    first_order_phase_step(corner);
    first_order_frequency_step(corner);
    start_state(corner);
    start_gain(corner);
    type_two_leak_offset(corner);
    sampler_thresholds(corner);
    reference_stop_and_power_down(corner);
    slow_path(corner);
    pump_scales(corner);
    weakest_seed(corner);
    return 0;
}
