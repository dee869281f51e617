#include "signals.hpp"

#include "bench_figures.hpp"

#include <array>

namespace {

const double period = 1.0 / 4.8e9;
const double ps = 1e-12;

// Eight phases and tx_clk over a number of periods, phase k placed offsets[k] from k / 8 of
// the period, each with its own duty
struct PhasePlan {
    std::array<double, 8> offsets{};
    std::array<double, 9> duties{0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5};
    int periods = 5;
};

tisane::PhaseEdges phase_edges(const PhasePlan& plan)
{
    tisane::PhaseEdges edges;
    const double start = 1.2e-9;
    for (int n = 0; n < plan.periods; ++n) {
        for (std::size_t k = 0; k < 8; ++k) {
            double rise = start + n * period + static_cast<double>(k) * period / 8 + plan.offsets[k];
            edges.rises[k].push_back(rise);
            edges.falls[k].push_back(rise + plan.duties[k] * period);
        }
        double tx = start + n * period + 10 * ps;
        edges.tx_rises.push_back(tx);
        edges.tx_falls.push_back(tx + plan.duties[8] * period);
    }
    return edges;
}

tisane::PhaseRun phase_run(const PhasePlan& plan)
{
    return tisane::judge_phases(phase_edges(plan));
}

// A run whose only error is phase k placed shift late, so spacing k - 1 grows and spacing k shrinks
tisane::PhaseRun shifted(std::size_t k, double shift)
{
    PhasePlan plan;
    plan.offsets[k] = shift;
    return phase_run(plan);
}

void phases()
{
    // Phase 2 late by 1.5 ps, phase 5 early by 2 ps; duty 53 % on phase 3 and 47.5 % on tx_clk
    PhasePlan plan;
    plan.offsets[2] = 1.5 * ps;
    plan.offsets[5] = -2 * ps;
    plan.duties[3] = 0.53;
    plan.duties[8] = 0.475;
    auto run = phase_run(plan);
    const std::array<double, 8> spacing{0.0, 1.5, -1.5, 0.0, -2.0, 2.0, 0.0, 0.0};
    for (std::size_t k = 0; k < 8; ++k)
        assert(test::near(run.spacing[k], spacing[k] * ps, 1e-3 * ps));
    assert(test::near(run.duty[3], 0.53, 1e-9));
    assert(test::near(run.duty[8], 0.475, 1e-9));
    assert(test::near(run.duty[0], 0.5, 1e-9));
    assert(test::near(run.frequency, 4.8e9, 1.0));

    // Phase 0 late moves the wrap: phase 7 to the next phase 0 grows
    auto late_zero = shifted(0, 1 * ps);
    assert(test::near(late_zero.spacing[0], -1 * ps, 1e-3 * ps));
    assert(test::near(late_zero.spacing[7], 1 * ps, 1e-3 * ps));

    // Rises and falls of phase 3 swapped read the low time
    auto swapped_edges = phase_edges(plan);
    std::swap(swapped_edges.rises[3], swapped_edges.falls[3]);
    assert(test::throws([&] { tisane::judge_phases(swapped_edges); }));
    auto swapped_duty = tisane::duty_cycle(phase_edges(plan).falls[3], phase_edges(plan).rises[3]);
    assert(test::near(swapped_duty, 0.47, 1e-9));

    // Phases 1 and 2 swapped sit 45 degrees off their places
    auto crossed = phase_edges(plan);
    std::swap(crossed.rises[1], crossed.rises[2]);
    assert(test::throws([&] { tisane::judge_phases(crossed); }));

    // Too few periods, a missing fall, a phase that never rises
    PhasePlan short_plan;
    short_plan.periods = 3;
    assert(test::throws([&] { phase_run(short_plan); }));
    auto missing_fall = phase_edges(plan);
    missing_fall.falls[6].erase(missing_fall.falls[6].begin() + 1);
    assert(test::throws([&] { tisane::judge_phases(missing_fall); }));
    auto glitch = phase_edges(plan);
    glitch.falls[2].insert(glitch.falls[2].begin() + 1, glitch.rises[2][1] + 0.1 * period);
    assert(test::throws([&] { tisane::judge_phases(glitch); }));
    auto silent = phase_edges(plan);
    silent.rises[4].clear();
    assert(test::throws([&] { tisane::judge_phases(silent); }));

    // Worst run and the least and greatest duty, the larger error first and last, either sign
    auto nominal = shifted(3, 0.5 * ps);
    auto small = shifted(1, 2 * ps);
    auto large = shifted(6, -3 * ps);
    auto first = tisane::phase_figures({nominal, large, small});
    auto last = tisane::phase_figures({nominal, small, large});
    assert(first.worst_run == 1 && last.worst_run == 2);
    assert(test::near(first.spacing_error, 3 * ps, 1e-3 * ps));
    assert(test::near(last.spacing_error, 3 * ps, 1e-3 * ps));
    assert(test::near(first.spacing_error_nominal, 0.5 * ps, 1e-3 * ps));

    PhasePlan high_duty;
    high_duty.duties[5] = 0.52;
    PhasePlan low_duty;
    low_duty.duties[8] = 0.485;
    auto duties_a = tisane::phase_figures({nominal, phase_run(high_duty), phase_run(low_duty)});
    auto duties_b = tisane::phase_figures({nominal, phase_run(low_duty), phase_run(high_duty)});
    for (const auto& figures : {duties_a, duties_b}) {
        assert(test::near(figures.duty_min, 0.485, 1e-9));
        assert(test::near(figures.duty_max, 0.52, 1e-9));
        assert(test::near(figures.duty_min_nominal, 0.5, 1e-9));
    }

    // Sigma of the seeds' shifts from the nominal, phase by phase: two seeds, each 2 ps on one
    // phase, give shifts of +-2 ps on 4 of 16 spacings, so sqrt(16 / 16) ps
    auto seeded = tisane::phase_figures({phase_run(PhasePlan{}), shifted(1, 2 * ps), shifted(5, 2 * ps)});
    assert(seeded.seeded);
    assert(test::near(seeded.spacing_sigma, 1 * ps, 1e-3 * ps));
    assert(test::near(seeded.duty_sigma, 0.0, 1e-9));
    PhasePlan wide;
    wide.duties[3] = 0.53;
    PhasePlan narrow;
    narrow.duties[8] = 0.47;
    auto duty_seeds = tisane::phase_figures({phase_run(PhasePlan{}), phase_run(wide), phase_run(narrow)});
    assert(test::near(duty_seeds.duty_sigma, 0.01, 1e-9));
    assert(test::near(duty_seeds.spacing_sigma, 0.0, 1e-3 * ps));

    // Of two runs with the same worst error, the first is named
    auto tied = tisane::phase_figures({nominal, shifted(4, 2 * ps), shifted(4, 2 * ps)});
    assert(tied.worst_run == 1);

    auto alone = tisane::phase_figures({nominal});
    assert(!alone.seeded && alone.worst_run == 0);
    assert(test::throws([] { tisane::phase_figures({}); }));
}

std::vector<tisane::TuningPoint> curve(int band, double low, double high)
{
    return {{band, 0.2, low}, {band, 0.35, (low + high) / 2}, {band, 0.5, high}};
}

std::vector<tisane::TuningPoint> join(std::vector<std::vector<tisane::TuningPoint>> parts)
{
    std::vector<tisane::TuningPoint> all;
    for (const auto& part : parts)
        all.insert(all.end(), part.begin(), part.end());
    return all;
}

void bands()
{
    // Band 0 from 2.0 to 3.0 GHz, band 1 from 2.8 to 3.6 and band 2 from 3.5 to 4.7: 0.2 of 0.8
    // and 0.1 of 0.8, each over the narrower span
    auto figures = tisane::band_figures(join({curve(0, 2.0e9, 3.0e9), curve(1, 2.8e9, 3.6e9), curve(2, 3.5e9, 4.7e9)}));
    assert(figures.spans.size() == 3);
    assert(test::near(figures.spans[0].low, 2.0e9, 1.0));
    assert(test::near(figures.spans[2].high, 4.7e9, 1.0));
    assert(figures.overlaps.size() == 2);
    assert(figures.overlaps[0].band == 0 && test::near(figures.overlaps[0].share, 0.25, 1e-12));
    assert(figures.overlaps[1].band == 1 && test::near(figures.overlaps[1].share, 0.125, 1e-12));
    assert(test::near(figures.overlap_min, 0.125, 1e-12));

    // The least overlap first, points out of order, and a gap that reads negative
    auto reversed = tisane::band_figures(join({curve(2, 3.3e9, 4.5e9), curve(0, 2.0e9, 3.0e9), curve(1, 2.9e9, 3.7e9)}));
    assert(test::near(reversed.overlaps[0].share, 0.125, 1e-12));
    assert(test::near(reversed.overlaps[1].share, 0.5, 1e-12));
    assert(test::near(reversed.overlap_min, 0.125, 1e-12));
    auto gap = tisane::band_figures(join({curve(3, 3.0e9, 4.0e9), curve(4, 4.2e9, 5.0e9)}));
    assert(test::near(gap.overlap_min, -0.25, 1e-12));

    // Bands that are not neighbours have no overlap
    auto ends = tisane::band_figures(join({curve(0, 2.5e9, 3.1e9), curve(7, 5.2e9, 6.7e9)}));
    assert(ends.overlaps.empty() && ends.spans.size() == 2);

    // A band with one point, a band that does not oscillate, no points
    assert(test::throws([] { tisane::band_figures(join({curve(0, 2.0e9, 3.0e9), {{1, 0.3, 2.9e9}}})); }));
    assert(test::throws([] { tisane::band_figures({{0, 0.2, 0.0}, {0, 0.5, 3.0e9}}); }));
    assert(test::throws([] { tisane::band_figures({}); }));
}

// Reference and divider at 300 MHz, the reference stepped late by 50 ps from edge 4, and the
// divider catching up by the given errors; the control ramps by slope after the step
struct Loop {
    tisane::Trace ref;
    tisane::Trace div;
    tisane::Trace control;
};

const double ref_period = 1.0 / 300e6;

Loop loop(const std::vector<double>& errors, double slope)
{
    auto ref = test::periodic_clock(ref_period, 0.5, 1e-9, 10, 20e-12, 0.7);
    auto div = test::periodic_clock(ref_period, 0.5, 1e-9, 10, 20e-12, 0.7);
    for (std::size_t k = 4; k < 10; ++k) {
        ref.rises[k] += 50 * ps;
        ref.falls[k] += 50 * ps;
        double error = errors[std::min(k - 4, errors.size() - 1)];
        div.rises[k] = ref.rises[k] + error;
        div.falls[k] = ref.falls[k] + error;
    }
    double step = ref.rises[4];
    auto times = test::uneven_times(10.5 * ref_period + 1e-9, 1e-12, 5e-12);
    auto control = [=](double t) { return 0.35 + (t > step ? slope * (t - step) : 0.0); };
    return Loop{test::sample(times, ref), test::sample(times, div), test::sample(times, control)};
}

tisane::Correction correction(const Loop& run, double from_cycle = 3.5, double settle = 1.5e-9)
{
    return tisane::measure_correction(run.ref, run.div, run.control, 0.35, tisane::Window{1e-9 + from_cycle * ref_period, 1},
                                      ref_period, settle);
}

void corrections()
{
    // Divider early by 50 ps, catching up, with the control falling
    const std::vector<double> shrinking{-50 * ps, -40 * ps, -30 * ps, -20 * ps, -15 * ps, -10 * ps};
    auto good = correction(loop(shrinking, -1e6));
    assert(good.sign == 1);
    assert(good.edges.size() == 6);
    assert(test::near(good.edges.front().error, -50 * ps, 0.05 * ps));
    assert(test::near(good.edges.back().error, -10 * ps, 0.05 * ps));
    // Read a period before and two after the first late edge: 0.35 V, then 0.35 - 1e6 * (2 T + 1.5 ns)
    assert(test::near(good.control_before, 0.35, 1e-6));
    assert(test::near(good.control_after, 0.35 - 1e6 * (2 * ref_period + 1.5e-9), 1e-6));

    // Control rising, the error growing, the reference and divider swapped
    assert(correction(loop(shrinking, 1e6)).sign == -1);
    const std::vector<double> growing{-20 * ps, -30 * ps, -40 * ps, -50 * ps, -55 * ps, -60 * ps};
    assert(correction(loop(growing, -1e6)).sign == -1);
    auto run = loop(shrinking, -1e6);
    assert(tisane::measure_correction(run.div, run.ref, run.control, 0.35, tisane::Window{1e-9 + 3.5 * ref_period, 1},
                                      ref_period, 1.5e-9).sign == -1);

    // The last error against the first, not the largest: a bump in the middle still corrects
    const std::vector<double> bump{-50 * ps, -60 * ps, -30 * ps, -20 * ps, -15 * ps, -12 * ps};
    assert(correction(loop(bump, -1e6)).sign == 1);

    // Too few edges after the step, a control reading past the trace
    assert(test::throws([&] { correction(loop(shrinking, -1e6), 6.5); }));
    assert(test::throws([&] { correction(loop(shrinking, -1e6), 3.5, 20e-9); }));
    assert(test::throws([&] { correction(loop(shrinking, -1e6), 3.5, -12e-9); }));
}

tisane::CountRun count_run(double f, int code, std::vector<double> counts)
{
    return tisane::CountRun{f, code, 2 * (6 + code), 2, std::move(counts)};
}

std::vector<tisane::CountRun> count_plan()
{
    std::vector<tisane::CountRun> runs;
    for (double f : {2.5e9, 3.7e9, 4.9e9, 6.1e9})
        runs.push_back(count_run(f, 0, {12.0, 12.0}));
    for (int code = 0; code < 3; ++code)
        runs.push_back(count_run(7.3e9, code, {2.0 * (6 + code), 2.0 * (6 + code)}));
    return runs;
}

void counts()
{
    auto clean = tisane::count_figures(count_plan(), 5);
    assert(clean.miscounts == 0 && clean.misses.empty());
    assert(clean.frequencies == 5);
    assert(test::near(clean.frequency_min, 2.5e9, 1.0) && test::near(clean.frequency_max, 7.3e9, 1.0));
    assert(clean.counted && test::near(clean.counted_low, 2.5e9, 1.0) && test::near(clean.counted_high, 7.3e9, 1.0));

    // N = 14 counting 13 at the top, and N = 12 counting twice its ratio at the bottom
    auto top = count_plan();
    top[5].counts = {14.0, 13.0};
    auto top_figures = tisane::count_figures(top, 5);
    assert(top_figures.miscounts == 1);
    assert(top_figures.misses[0] == "ratio code 1 (N = 14) at 7.300 GHz counts 14.00 13.00");
    assert(test::near(top_figures.counted_low, 2.5e9, 1.0) && test::near(top_figures.counted_high, 6.1e9, 1.0));
    auto bottom = count_plan();
    bottom[0].counts = {24.0, 24.0};
    auto bottom_figures = tisane::count_figures(bottom, 5);
    assert(bottom_figures.miscounts == 1);
    assert(test::near(bottom_figures.counted_low, 3.7e9, 1.0) && test::near(bottom_figures.counted_high, 7.3e9, 1.0));

    // Within a quarter of the ratio, just outside it, too few periods, none at all
    auto near_miss = count_plan();
    near_miss[1].counts = {12.2, 11.8};
    assert(tisane::count_figures(near_miss, 5).miscounts == 0);
    near_miss[1].counts = {12.3, 12.0};
    assert(tisane::count_figures(near_miss, 5).miscounts == 1);
    auto short_run = count_plan();
    short_run[2].counts = {12.0};
    short_run[3].counts = {};
    auto short_figures = tisane::count_figures(short_run, 5);
    assert(short_figures.miscounts == 2);
    assert(short_figures.misses[1] == "ratio code 0 (N = 12) at 6.100 GHz counts no output period");

    // Every point missing leaves no counted range; rows in any order read alike
    auto dead = count_plan();
    for (auto& run : dead)
        run.counts.clear();
    auto dead_figures = tisane::count_figures(dead, 5);
    assert(dead_figures.miscounts == 7 && !dead_figures.counted);
    auto shuffled = count_plan();
    std::swap(shuffled[0], shuffled[6]);
    std::swap(shuffled[2], shuffled[4]);
    auto shuffled_figures = tisane::count_figures(shuffled, 5);
    assert(shuffled_figures.miscounts == 0 && test::near(shuffled_figures.frequency_min, 2.5e9, 1.0));

    // A plan with a run missing, a point too many, or the three codes below the top
    auto missing = count_plan();
    missing.pop_back();
    assert(test::throws([&] { tisane::count_figures(missing, 5); }));
    assert(test::throws([&] { tisane::count_figures(count_plan(), 4); }));
    auto extra = count_plan();
    extra.push_back(count_run(3.7e9, 1, {14.0, 14.0}));
    assert(test::throws([&] { tisane::count_figures(extra, 5); }));
    auto low_codes = count_plan();
    for (int k = 4; k < 7; ++k)
        low_codes[static_cast<std::size_t>(k)].frequency = 2.5e9;
    low_codes[0].frequency = 7.3e9;
    assert(test::throws([&] { tisane::count_figures(low_codes, 5); }));
    assert(test::throws([] { tisane::count_figures({}, 5); }));
}

tisane::LockPoint lock(double run_vdd, double control)
{
    return tisane::LockPoint{-40, 0.665, 125, run_vdd, 4.8, 7, control};
}

void margins()
{
    // 0.30 V at 0.7 V sits 100 mV above the bottom edge; 0.43 V at 0.735 V sits 105 mV below the top
    auto low_side = tisane::window_margin({lock(0.7, 0.30), lock(0.735, 0.43)}, 0.2);
    assert(low_side.worst == 0 && test::near(low_side.margin, 0.100, 1e-12));
    auto high_side = tisane::window_margin({lock(0.735, 0.43), lock(0.665, 0.37)}, 0.2);
    assert(high_side.worst == 1 && test::near(high_side.margin, 0.095, 1e-12));

    // The least margin first or last, and the first of two equal
    auto last = tisane::window_margin({lock(0.7, 0.35), lock(0.7, 0.33), lock(0.7, 0.26)}, 0.2);
    auto first = tisane::window_margin({lock(0.7, 0.26), lock(0.7, 0.33), lock(0.7, 0.35)}, 0.2);
    assert(last.worst == 2 && first.worst == 0);
    assert(test::near(last.margin, 0.060, 1e-12) && test::near(first.margin, 0.060, 1e-12));
    auto tie = tisane::window_margin({lock(0.75, 0.375), lock(0.75, 0.3125), lock(0.75, 0.4375)}, 0.25);
    assert(tie.worst == 1 && test::near(tie.margin, 0.0625, 0.0));

    // Outside the window reads negative; no points, or a supply with no window, is refused
    auto outside = tisane::window_margin({lock(0.7, 0.52)}, 0.2);
    assert(test::near(outside.margin, -0.020, 1e-12));
    assert(test::throws([] { tisane::window_margin({}, 0.2); }));
    assert(test::throws([] { tisane::window_margin({lock(0.35, 0.2)}, 0.2); }));
}

}  // namespace

int main()
{
    phases();
    bands();
    corrections();
    counts();
    margins();
    return 0;
}
