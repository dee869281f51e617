#include "signals.hpp"

#include "logic_bench.hpp"
#include "loop_figures.hpp"
#include "loop_model.hpp"

#include <string>

namespace {

const double period = 1.0 / 300e6;

// Straight bands, each 12 % above the one below
tisane::ParameterTable straight_bands()
{
    tisane::ParameterTable table;
    table.name = "tuning";
    table.columns = {"band", "vctrl_v", "f_hz"};
    for (int band = 0; band < 8; ++band) {
        double base = 2.6e9 * std::pow(1.12, band);
        table.rows.push_back({static_cast<double>(band), 0.0, base * (1.0 - 0.6 * 0.2)});
        table.rows.push_back({static_cast<double>(band), 0.7, base * (1.0 + 0.6 * 0.5)});
    }
    return table;
}

void search_rule()
{
    tisane::Tuning tuning(straight_bands());
    const double vs = 0.23;
    auto f = [&](int band) { return tuning.frequency(band, vs); };
    using Bands = std::set<int>;

    // plainly between bands
    assert(tisane::search_bands(tuning, vs, f(3) * 1.05) == Bands({3}));
    assert(tisane::search_bands(tuning, vs, f(4) * 1.02) == Bands({4}));
    assert(tisane::search_bands(tuning, vs, f(4) * 0.999) == Bands({3}));

    // a trial up to 1/64 below the target can count 64, at the first bit and at the last
    assert(tisane::search_bands(tuning, vs, f(4) * 1.005) == Bands({3, 4}));
    assert(tisane::search_bands(tuning, vs, f(5) * 1.005) == Bands({4, 5}));

    // beyond either end the search keeps every bit, or none
    assert(tisane::search_bands(tuning, vs, f(7) * 1.1) == Bands({7}));
    assert(tisane::search_bands(tuning, vs, f(0) * 0.9) == Bands({0}));

    // a dead ring counts nothing and keeps every bit
    auto table = straight_bands();
    for (auto& row : table.rows)
        row[2] = 0.0;
    assert(tisane::search_bands(tisane::Tuning(table), vs, 4.8e9) == Bands({7}));
}

void reach_and_window(const tisane::Parameters& corner)
{
    // a band whose curve peaks inside the range
    tisane::ParameterTable table;
    table.name = "tuning";
    table.columns = {"band", "vctrl_v", "f_hz"};
    table.rows = {{0, 0.0, 3.0e9}, {0, 0.35, 4.0e9}, {0, 0.7, 3.5e9}};
    tisane::Tuning peaked(table);
    auto fixed = corner;
    fixed.tables.erase("slow_integrator");
    auto reach = tisane::band_reach(fixed, peaked, 0);
    assert(test::near(reach.low, 3.0e9, 1.0));
    assert(reach.high >= 4.0e9 - 1.0 && reach.high < 4.1e9);

    // the slow path's 0.9 to 1.1 widens it
    tisane::Tuning straight(straight_bands());
    auto band3 = tisane::band_reach(fixed, straight, 3);
    assert(test::near(band3.low, straight.frequency(3, 0.0), 1.0));
    assert(test::near(band3.high, straight.frequency(3, 0.7), 1.0));
    auto wide = tisane::band_reach(corner, straight, 3);
    assert(test::near(wide.low, 0.9 * band3.low, 1.0));
    assert(test::near(wide.high, 1.1 * band3.high, 1.0));

    assert(test::near(tisane::window_spare(corner, 0.23), 0.1, 1e-12));
    assert(test::near(tisane::window_spare(corner, 0.47), 0.1, 1e-12));
    assert(test::near(tisane::window_spare(corner, 0.35), 0.5, 1e-12));
    assert(test::near(tisane::window_spare(corner, 0.1), -1.0 / 3.0, 1e-12));

    // bands overlap by a third, so mid-band targets have one holder and the overlap two
    double mid3 = straight.frequency(3, 0.35);
    assert(tisane::bands_holding(corner, straight, mid3) == std::vector<int>({3}));
    double overlap = straight.frequency(4, 0.21);
    assert(tisane::bands_holding(corner, straight, overlap) == std::vector<int>({3, 4}));
    assert(tisane::bands_holding(corner, straight, straight.frequency(7, 0.5) * 1.01).empty());
}

void jitter()
{
    tisane::Stimulus stimulus;
    stimulus.period = period;
    stimulus.jitter_rms = 10e-12;
    stimulus.jitter_seed = 11;

    const int count = 20000;
    double sum = 0.0;
    double squares = 0.0;
    double neighbours = 0.0;
    double previous = 0.0;
    for (int k = 1; k <= count; ++k) {
        double value = stimulus.jitter(k, false);
        sum += value;
        squares += value * value;
        neighbours += value * previous;
        previous = value;
    }
    double mean = sum / count;
    double rms = std::sqrt(squares / count);
    assert(std::abs(mean) < 0.3e-12);
    assert(test::near(rms, 10e-12, 0.3e-12));
    assert(std::abs(neighbours / count) < 0.05 * rms * rms);

    // fixed by the seed, different for another seed and for the fall
    tisane::Stimulus same = stimulus;
    assert(same.jitter(123, false) == stimulus.jitter(123, false));
    tisane::Stimulus other = stimulus;
    other.jitter_seed = 12;
    assert(other.jitter(123, false) != stimulus.jitter(123, false));
    assert(stimulus.jitter(123, true) != stimulus.jitter(123, false));
    tisane::Stimulus clean = stimulus;
    clean.jitter_rms = 0.0;
    assert(clean.jitter(123, false) == 0.0);
    assert(test::near(stimulus.rise_time(5) - clean.rise_time(5), stimulus.jitter(5, false), 1e-18));
}

// The model's edges carry the stimulus's jitter, rise and fall
void jitter_in_the_model(const tisane::Parameters& corner)
{
    tisane::Stimulus stimulus;
    stimulus.period = period;
    stimulus.first_rise = period / 2.0;
    stimulus.jitter_rms = 10e-12;
    stimulus.jitter_seed = 3;

    tisane::StaticLogic codes(tisane::closed_loop_codes(5, 2));
    tisane::Harness harness(codes);
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, corner.slow_mid_v, 0.0};
    tisane::LoopModel model(corner, harness, stimulus, options);
    model.run_until(40 * period);
    assert(harness.ref_rises().size() >= 39 && harness.ref_falls().size() >= 39);
    for (long k = 1; k <= 39; ++k) {
        double rise = stimulus.first_rise + (k - 1) * period;
        assert(test::near(harness.ref_rises()[k - 1], rise + stimulus.jitter(k, false), 1e-15));
        assert(test::near(harness.ref_falls()[k - 1], rise + period / 2.0 + stimulus.jitter(k, true), 1e-15));
    }

    stimulus.jitter_rms = period / 10.0;
    assert(test::throws([&] { tisane::LoopModel wide(corner, harness, stimulus, options); }));
}

void drift(const tisane::Parameters& corner)
{
    tisane::FrequencyDrift ramp{1e-6, 2e-6, -0.1};
    assert(ramp.factor(0.0) == 1.0);
    assert(test::near(ramp.factor(1.5e-6), 0.975, 1e-12));
    assert(test::near(ramp.factor(2e-6), 0.95, 1e-12));
    assert(test::near(ramp.factor(5e-6), 0.9, 1e-12));
    tisane::FrequencyDrift up{0.0, 1e-6, 0.1};
    assert(test::near(up.factor(0.25e-6), 1.025, 1e-12));

    // the ring follows the multiplier with vctrl and vslow held
    auto p = corner;
    p.tables.erase("slow_integrator");
    p.tables.erase("slow_gain");
    p.leak_a = 0.0;
    auto codes = tisane::closed_loop_codes(5, 2);
    codes.pump_en = false;
    tisane::StaticLogic logic(codes);
    tisane::Stimulus stimulus;
    stimulus.period = period;
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, p.slow_mid_v, 0.0};
    tisane::LoopModel model(p, logic, stimulus, options);
    model.run_until(0.5e-6);
    double f0 = model.frequency();
    model.change_drift(ramp);
    model.run_until(2e-6);
    assert(test::near(model.frequency(), 0.95 * f0, 1.0));
    model.run_until(4e-6);
    assert(test::near(model.frequency(), 0.9 * f0, 1.0));
    assert(test::throws([&] { model.change_drift({1e-6, 1e-6, 0.1}); }));
}

// A stop and a frequency step set while the model runs
void reference_changes(const tisane::Parameters& corner)
{
    tisane::StaticLogic codes(tisane::closed_loop_codes(5, 2));
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, corner.slow_mid_v, 0.0};
    tisane::Stimulus stimulus;
    stimulus.period = period;

    tisane::LoopModel model(corner, codes, stimulus, options);
    model.run_until(9.5 * period);
    auto stop = stimulus;
    stop.stop_after_cycle = 12;
    stop.restart_time = 40e-9 + 11 * period;
    model.change_reference(stop);
    model.run_until(stop.restart_time + 0.5 * period);
    const auto& rises = model.ref_rises();
    assert(rises.size() == 13);
    assert(test::near(rises[11], 11 * period, 1e-15));
    assert(test::near(rises[12], stop.restart_time, 1e-15));

    // stopped high, the reference falls half a period before it restarts
    tisane::Harness watch(codes);
    tisane::LoopModel high(corner, watch, stimulus, options);
    high.run_until(9.5 * period);
    stop.stop_high = true;
    high.change_reference(stop);
    high.run_until(stop.restart_time + 0.75 * period);
    assert(watch.ref_rises().size() == 13 && watch.ref_falls().size() == 13);
    assert(test::near(watch.ref_falls()[10], 10.5 * period, 1e-15));
    assert(test::near(watch.ref_falls()[11], stop.restart_time - period / 2.0, 1e-15));
    assert(test::near(watch.ref_rises()[12], stop.restart_time, 1e-15));

    tisane::LoopModel stepped(corner, codes, stimulus, options);
    stepped.run_until(9.5 * period);
    auto faster = stimulus;
    faster.frequency_step_cycle = 12;
    faster.frequency_step_ppm = 10000.0;
    stepped.change_reference(faster);
    stepped.run_until(20.5 * period);
    const auto& after = stepped.ref_rises();
    assert(test::near(after[11] - after[10], period, 1e-15));
    assert(test::near(after[12] - after[11], period / 1.01, 1e-15));
    assert(test::near(after[20] - after[19], period / 1.01, 1e-15));
}

// Records what the harness drove and answers with a lock that rises at a set time
class Probe : public tisane::Logic {
public:
    tisane::LogicOutputs evaluate(const tisane::LogicInputs& inputs, double t) override
    {
        seen.push_back({inputs, t});
        auto outputs = tisane::closed_loop_codes(5, 2);
        outputs.lock = t >= lock_from;
        outputs.cfg_rdata = inputs.cfg_addr == 3 ? (outputs.lock ? 0x80 : 0) | (5 << 2) | 2 : 0x55;
        return outputs;
    }

    struct Seen {
        tisane::LogicInputs inputs;
        double t;
    };
    std::vector<Seen> seen;
    double lock_from = 30e-9;
};

void harness(const tisane::Parameters& corner)
{
    Probe probe;
    tisane::Harness harness(probe);
    harness.quiet_sampler = true;
    harness.write(5, 1, 0x0d);
    tisane::Stimulus stimulus;
    stimulus.period = period;
    stimulus.first_rise = period / 2.0;
    stimulus.phase_step_cycle = 3;
    stimulus.phase_step = 500e-12;
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, corner.slow_mid_v, 0.0};
    tisane::LoopModel model(corner, harness, stimulus, options);
    model.run_until(12 * period);

    // the write holds the bus from the rise of cycle 5 to its fall, status is read otherwise
    double rise5 = stimulus.rise_time(5);
    double fall5 = rise5 + period / 2.0;
    int writes = 0;
    for (const auto& seen : probe.seen) {
        bool on = seen.t >= rise5 && seen.t < fall5;
        assert(seen.inputs.cfg_we == on);
        assert(seen.inputs.cfg_addr == (on ? 1 : 3));
        if (on) {
            assert(seen.inputs.cfg_wdata == 0x0d);
            ++writes;
        }
        assert(!seen.inputs.early && !seen.inputs.late);
    }
    assert(writes >= 1);
    assert(test::throws([&] { harness.write(3, 0, 0); }));
    assert(test::throws([&] { harness.reset(3, 6); }));
    assert(test::throws([&] { harness.reset(20, 20); }));

    // one record a change, status held while the bus carries a write
    const auto& records = harness.records();
    assert(records.size() == 2);
    assert(records[0].status.state == tisane::state_closed && records[0].status.band_found == 5);
    assert(records[1].outputs.lock && records[1].status.lock);
    assert(records[1].time >= probe.lock_from && records[1].time < probe.lock_from + period);
    assert(harness.first([](const tisane::LogicRecord& r) { return r.outputs.lock; }) == &records[1]);
    assert(&harness.at(records[1].time - 1e-12) == &records[0]);
    assert(harness.states(0.0, 1.0) == std::vector<int>({tisane::state_closed}));
    long rises = static_cast<long>(harness.div_rises().size());
    assert(rises > 5);
    assert(harness.div_rises_between(0.0, 1.0) == rises);
    assert(harness.div_rises_between(harness.div_rises()[1], harness.div_rises()[4]) == 3);
}

// rst_n held low by the harness from the fall of one cycle to the fall of another
void harness_reset(const tisane::Parameters& corner)
{
    Probe probe;
    tisane::Harness harness(probe);
    harness.reset(4, 7);
    tisane::Stimulus stimulus;
    stimulus.period = period;
    stimulus.first_rise = period / 2.0;
    tisane::ModelOptions options;
    options.start = {0.3, 0.3, corner.slow_mid_v, 0.0};
    tisane::LoopModel model(corner, harness, stimulus, options);
    model.run_until(10 * period);

    double from = stimulus.rise_time(4) + period / 2.0;
    double to = stimulus.rise_time(7) + period / 2.0;
    int low = 0;
    for (const auto& seen : probe.seen) {
        if (seen.t <= 0.0)
            continue;
        bool held = seen.t >= from && seen.t < to;
        assert(seen.inputs.rst_n == !held);
        low += held ? 1 : 0;
    }
    assert(low >= 6);
    assert(harness.ref_rises().size() == 10);
}

// Registers in C++ with one fault at a time, to show the register cases catch it
class FakeRegisters : public tisane::Logic {
public:
    enum class Fault { none, three_stored, icp_port_stuck };

    explicit FakeRegisters(Fault fault) : fault_(fault) {}

    tisane::LogicOutputs evaluate(const tisane::LogicInputs& in, double) override
    {
        if (!in.rst_n) {
            ratio_ = 2;
            band_ = 0;
            pump_ = 0;
            icp_ = table_code;
            powered_ = false;
        } else if (in.ref_clk && !clock_) {
            powered_ = true;
        }
        // the pump code is registered, so it takes register 2 one clock after the write
        if (in.rst_n && in.ref_clk && !clock_)
            icp_ = (pump_ & 0x10) ? (pump_ & 0x0f) : table_code;
        if (in.rst_n && in.ref_clk && !clock_ && in.cfg_we) {
            if (in.cfg_addr == 0)
                ratio_ = (in.cfg_wdata & 3) == 3 && fault_ != Fault::three_stored ? 2 : in.cfg_wdata & 3;
            if (in.cfg_addr == 1)
                band_ = in.cfg_wdata & 0x0f;
            if (in.cfg_addr == 2)
                pump_ = in.cfg_wdata & 0x1f;
        }
        clock_ = in.ref_clk;
        tisane::LogicOutputs out;
        out.power_down = !powered_;
        out.ratio = ratio_;
        out.icp = fault_ == Fault::icp_port_stuck ? table_code : icp_;
        const int values[4] = {ratio_, band_, pump_, 0};
        out.cfg_rdata = values[in.cfg_addr & 3];
        return out;
    }

private:
    Fault fault_;
    bool clock_ = false;
    bool powered_ = false;
    static constexpr int table_code = 8;
    int ratio_ = 2;
    int band_ = 0;
    int pump_ = 0;
    int icp_ = table_code;
};

std::vector<std::string> failed(FakeRegisters::Fault fault)
{
    auto cases = tisane::register_cases([fault] { return std::make_unique<FakeRegisters>(fault); });
    assert(cases.size() == 4);
    std::vector<std::string> names;
    for (const auto& result : cases) {
        assert(result.pass == result.reason.empty());
        if (!result.pass)
            names.push_back(result.name);
    }
    return names;
}

void registers()
{
    assert(failed(FakeRegisters::Fault::none).empty());
    assert(failed(FakeRegisters::Fault::three_stored) == std::vector<std::string>({"registers.ratio_3_reads_2"}));
    assert(failed(FakeRegisters::Fault::icp_port_stuck) == std::vector<std::string>({"registers.icp_port"}));
}

void synthetic_without_folder()
{
    auto cases = tisane::synthetic_cases_missing();
    assert(cases.size() == 5);
    for (const auto& result : cases)
        assert(!result.pass && !result.reason.empty());
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    auto corner = tisane::read_parameters(std::string(argv[1]) + "/loop_corner.params");

    search_rule();
    reach_and_window(corner);
    jitter();
    jitter_in_the_model(corner);
    drift(corner);
    reference_changes(corner);
    harness(corner);
    harness_reset(corner);
    registers();
    synthetic_without_folder();
    return 0;
}
