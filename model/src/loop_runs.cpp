#include "loop_runs.hpp"

#include "loop_figures.hpp"
#include "measure.hpp"

namespace tisane {

Response run_response(const Parameters& p, const ResponseSettings& settings)
{
    if (settings.cycles < 1)
        throw ParameterError("a response needs at least one cycle");
    p.require({"tuning", "pump"});

    Tuning tuning(p.table("tuning"));
    double vslow = settings.vslow.value_or(p.slow_mid_v);
    double factor = p.has("slow_gain") ? slow_factor(p)(vslow) : 1.0;
    double vctrl = settings.vctrl;
    if (settings.in_lock) {
        auto found = tuning.vctrl_for(settings.band, settings.ratio * reference_hz / factor, p.window_low_v,
                                      p.window_high_v);
        if (!found)
            throw ParameterError("band " + std::to_string(settings.band) + " does not reach N times the reference");
        vctrl = *found;
    }
    double f0 = tuning.frequency(settings.band, vctrl) * factor;
    double period = 1.0 / reference_hz;
    double vc1 = settings.vc1.value_or(vctrl);

    Stimulus stimulus;
    stimulus.period = period;
    stimulus.first_rise = period / 2.0;
    stimulus.phase_step_cycle = settings.phase_step_cycle;
    stimulus.phase_step = settings.phase_step;
    stimulus.frequency_step_cycle = settings.frequency_step_cycle;
    stimulus.frequency_step_ppm = settings.frequency_step_ppm;

    // The divider's rise crosses one divider delay before it reaches the detector, so the count's
    // share at t = 0 puts that crossing phase_offset minus the delay from the first reference rise.
    double crossing = stimulus.first_rise + settings.phase_offset - p.divider_delay_s;
    double share = crossing <= 0.0 ? -crossing * f0 / settings.ratio : 1.0 - crossing * f0 / settings.ratio;
    if (!(share >= 0.0 && share < 1.0))
        throw ParameterError("the phase offset lies more than a divider cycle from the reference rise");

    ModelOptions options;
    options.start = {vctrl, vc1, vslow, 0.0};
    options.start_frequency = f0;
    options.divider_share = share;

    StaticLogic logic(closed_loop_codes(settings.band, code_of_ratio(settings.ratio), settings.icp_code));
    LoopModel model(p, logic, stimulus, options);
    model.run_until(stimulus.rise_time(settings.cycles) + period / 2.0);

    const auto& refs = model.ref_rises();
    const auto& divs = model.div_rises();
    if (static_cast<long>(refs.size()) < settings.cycles || divs.empty())
        throw ParameterError("the response run ended early");

    Pump pump(p.table("pump"));
    StartGain gain{pump.icp(settings.band, vctrl, settings.icp_code), tuning.kvco(settings.band, vctrl) * factor, 0.0};
    gain.gain_hz = gain.icp * p.r_ohm * gain.kvco / settings.ratio;

    Response response{{}, model.state(), (f0 / (settings.ratio * reference_hz) - 1.0) * 1e6, p.has("slow_integrator"),
                      options.start, gain};
    for (long k = 0; k < settings.cycles; ++k) {
        double ref = refs[static_cast<std::size_t>(k)];
        response.errors.push_back({k + settings.first_cycle, nearest(divs, ref) - ref});
    }
    return response;
}

LockRun run_lock(const Parameters& p, Logic& logic, int ratio, double start_v, const std::optional<PumpSeed>& seed,
                 double limit)
{
    p.require({"tuning", "pump"});
    double period = 1.0 / reference_hz;

    Stimulus stimulus;
    stimulus.period = period;
    stimulus.first_rise = period / 2.0;

    // The ring is off, so the divider sits low three quarters through its count
    ModelOptions options;
    options.start = {start_v, start_v, start_v, 0.0};
    options.divider_share = 0.75;
    options.reset_release = 0.0;
    options.stop_at_lock = true;
    if (ratio != 16)
        options.writes.push_back({1, 0, code_of_ratio(ratio)});
    if (seed) {
        options.pump_up_scale = seed->up_scale;
        options.pump_dn_scale = seed->dn_scale;
    }

    LoopModel model(p, logic, stimulus, options);
    model.run_until(limit);
    return {ratio, start_v, model.lock_rise(), seed ? seed->seed : 0};
}

PumpCodes pump_codes(const std::function<std::unique_ptr<Logic>()>& make_logic)
{
    // past the 32-cycle hold and the band's hand-over to the pump code
    constexpr int settle_cycles = 48;
    const double half = 0.5 / reference_hz;

    PumpCodes codes{};
    for (int band = 0; band < 8; ++band) {
        for (int ratio_code = 0; ratio_code < 3; ++ratio_code) {
            auto logic = make_logic();
            LogicInputs inputs;
            LogicOutputs outputs;
            double t = 0.0;
            auto cycle = [&] {
                t += half;
                inputs.ref_clk = true;
                outputs = logic->evaluate(inputs, t);
                t += half;
                inputs.ref_clk = false;
                outputs = logic->evaluate(inputs, t);
            };
            auto write = [&](int addr, int data) {
                inputs.cfg_we = true;
                inputs.cfg_addr = addr;
                inputs.cfg_wdata = data;
                cycle();
                inputs.cfg_we = false;
                inputs.cfg_addr = 3;
                inputs.cfg_wdata = 0;
            };

            inputs.rst_n = false;
            cycle();
            inputs.rst_n = true;
            cycle();
            write(0, ratio_code);
            write(1, 8 | band);
            for (int k = 0; k < settle_cycles; ++k)
                cycle();
            if (outputs.band != band || outputs.ratio != ratio_code || outputs.vc_hold)
                throw ParameterError("the logic did not close the loop in band " + std::to_string(band) + " at N = "
                                     + std::to_string(ratio_of_code(ratio_code)) + " for the pump code read");
            codes[static_cast<std::size_t>(band)][static_cast<std::size_t>(ratio_code)] = outputs.icp;
        }
    }
    return codes;
}

std::vector<LockRun> lock_runs(const Parameters& p, const std::function<std::unique_ptr<Logic>()>& make_logic)
{
    std::vector<std::optional<PumpSeed>> pumps = {std::nullopt};
    if (p.has("pump_seeds"))
        pumps.push_back(weakest_pump_seed(p));

    std::vector<LockRun> runs;
    for (const auto& pump : pumps) {
        for (int ratio : loop_ratios) {
            for (double start_v : {0.0, p.vdd_v}) {
                auto logic = make_logic();
                runs.push_back(run_lock(p, *logic, ratio, start_v, pump));
            }
        }
    }
    return runs;
}

}  // namespace tisane
