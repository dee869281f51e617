#include "logic_bench.hpp"

#include "loop_figures.hpp"
#include "loop_runs.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <limits>
#include <memory>
#include <sstream>

namespace tisane {

namespace {

constexpr double lock_limit_s = 2e-6;
constexpr double stay_locked_s = 1e-6;
constexpr double sweep_limit_s = 4e-6;
constexpr double sweep_span = 0.02;
constexpr int sweep_steps = 20; // each side of the boundary, 0.1 % apart
constexpr double spare_needed = 0.1;
constexpr double slip_run_s = 5e-6;
constexpr double slip_offset = 0.01;
constexpr double window_rule_offset = 0.03;
constexpr double range_offset = 0.03;
constexpr double move_margin = 0.02;
constexpr double settle_after_lock_s = 0.3e-6;
constexpr long restart_cycles = 256;
constexpr long watchdog_edges = 4;
constexpr double stop_s = 2e-6;
constexpr long handshake_cycles = 6;
constexpr double equalise_s = 50e-9;
constexpr double hold_tolerance_v = 0.2e-3;
constexpr double jitter_rms_s = 10e-12;
constexpr std::uint64_t jitter_seed = 11;
constexpr double jitter_run_s = 20e-6;
constexpr double drift_s = 100e-6;
constexpr double drift_change = 0.1;
constexpr double drift_tail_s = 5e-6;
// The re-centering path's time constant is 14 to 50 us (loop bench), so it has settled 200 us after lock.
constexpr double recenter_settle_s = 200e-6;
constexpr double override_hold_s = 0.5e-6;
// A mid-window reference bypassed to a 1 MHz corner and not precharged, for a file that gives none
constexpr double settle_default_s = 159e-9;
const int override_codes[] = {12, 5};
constexpr long search_stop_cycles = 100; // into the search, in bit 1's count
constexpr long restart_after_return_cycles = 4;
const long reset_search_cycles[] = {2, 100, 203};
constexpr long reset_cycles = 4;
constexpr double code_hold_s = 0.3e-6;

// The model's default step of 10 ps is for the step responses. Every case here comes out the same
// at 200 ps, for a fraction of the CPU time.
constexpr double bench_substep_s = 200e-12;

const double starting_phases[] = {0.0, 0.25, 0.5, 0.75};

// A limit given at the 300 MHz reference, stretched for a slower one
double limit_at(double seconds, double period)
{
    return seconds * std::max(1.0, period * reference_hz);
}

std::string fixed(double value, int digits)
{
    std::ostringstream stream;
    stream << std::fixed << std::setprecision(digits) << value;
    return stream.str();
}

std::string us(double seconds)
{
    return fixed(seconds * 1e6, 3) + " us";
}

std::string percent(double share)
{
    std::ostringstream stream;
    stream << std::showpos << std::fixed << std::setprecision(1) << share * 100.0 << " %";
    return stream.str();
}

std::string hex(int value)
{
    std::ostringstream stream;
    stream << "0x" << std::hex << std::setw(2) << std::setfill('0') << value;
    return stream.str();
}

std::string band_list(const std::set<int>& bands)
{
    std::string list;
    for (int band : bands)
        list += (list.empty() ? "" : " or ") + std::to_string(band);
    return list;
}

// Reasons gather until the case is reported
class Check {
public:
    explicit Check(std::string name) : name_(std::move(name)) {}

    bool require(bool ok, const std::string& reason)
    {
        if (!ok)
            reasons_.push_back(reason);
        return ok;
    }

    bool failed() const { return !reasons_.empty(); }

    CaseResult result() const
    {
        std::string reason;
        for (const auto& item : reasons_)
            reason += (reason.empty() ? "" : "; ") + item;
        return {name_, reasons_.empty(), reason};
    }

private:
    std::string name_;
    std::vector<std::string> reasons_;
};

bool outputs_differ(const LogicOutputs& a, const LogicOutputs& b)
{
    return a.band != b.band || a.ratio != b.ratio || a.icp != b.icp || a.pump_en != b.pump_en
           || a.vc_hold != b.vc_hold || a.power_down != b.power_down || a.lock != b.lock
           || a.precharge != b.precharge;
}

bool locked(const LogicRecord& record)
{
    return record.outputs.lock;
}

bool unlocked(const LogicRecord& record)
{
    return !record.outputs.lock;
}

std::function<bool(const LogicRecord&)> in_state(int state)
{
    return [state](const LogicRecord& record) { return record.status.state == state; };
}

// Stops the reference after cycle k, low or high, and restarts it later; k must not be scheduled yet
Stimulus stopped(const Stimulus& stimulus, long cycle, double gap, bool high)
{
    Stimulus next = stimulus;
    next.stop_after_cycle = cycle;
    next.stop_high = high;
    next.restart_time = stimulus.rise_time(cycle) - stimulus.jitter(cycle, false) + gap;
    return next;
}

// The reference moved from a cycle on so that N times it is fout
Stimulus moved(const Stimulus& stimulus, long cycle, int ratio, double fout)
{
    if (stimulus.frequency_step_cycle != 0)
        throw ParameterError("a bench run moves its reference only once");
    Stimulus next = stimulus;
    next.frequency_step_cycle = cycle;
    next.frequency_step_ppm = (stimulus.period * fout / ratio - 1.0) * 1e6;
    return next;
}

struct Corner {
    const Parameters& p;
    std::string prefix;
    Tuning tuning;
    const LogicFactory& factory;
    PumpCodes codes = design_codes();

    std::string name(const std::string& what) const { return prefix + "." + what; }

    RunSetup setup(double fout, int ratio = 16) const
    {
        RunSetup setup;
        setup.fout = fout;
        setup.ratio = ratio;
        setup.start_v = p.search_v;
        return setup;
    }

    std::set<int> expected(double fout) const { return search_bands(tuning, p.search_v, fout); }

    Reach reach(int band) const { return band_reach(p, tuning, band); }

    double at_share(int band, double share) const
    {
        return tuning.frequency(band, p.window_low_v + share * (p.window_high_v - p.window_low_v));
    }
};

// Lock from reset, then the status and the band read at lock
struct Locked {
    std::optional<double> time;
    Status status;
    int band = -1;
    double vctrl = 0.0;
};

Locked lock_from_reset(BenchRun& run, double limit)
{
    Locked result;
    result.time = run.run_until(limit, locked);
    if (result.time) {
        const auto& record = run.harness().at(*result.time);
        result.status = record.status;
        result.band = record.outputs.band;
        result.vctrl = run.model().state().vctrl;
    }
    return result;
}

// The band found must be one the search's rule gives
void check_band(Check& check, const Corner& corner, const Locked& lock, double fout)
{
    auto bands = corner.expected(fout);
    check.require(bands.count(lock.status.band_found) != 0, "found band " + std::to_string(lock.status.band_found)
                                                                + ", the rule gives " + band_list(bands));
    check.require(lock.band == lock.status.band_found, "band port " + std::to_string(lock.band)
                                                           + " differs from the band found "
                                                           + std::to_string(lock.status.band_found));
}

std::optional<long> cycles_between(const LogicRecord* start, const LogicRecord* end)
{
    if (!start || !end)
        return std::nullopt;
    return end->cycle - start->cycle;
}

void check_cycles(Check& check, std::optional<long> cycles, long expected, const std::string& what)
{
    check.require(cycles && std::abs(*cycles - expected) <= 1,
                  what + " took " + (cycles ? std::to_string(*cycles) : std::string("no")) + " cycles, not "
                      + std::to_string(expected));
}

// Hold of 32 cycles from the bias turning on (after a reset) or from a restart, with precharge
// for its first 24 only, then three bits of 4 + 64 cycles. A restart for a lost reference lasts
// while the flag's handshake runs, which the hold and its precharge may add.
void check_sequence(Check& check, const Harness& harness, double from, double to, long handshake = 0,
                    bool after_reset = false)
{
    auto states = harness.states(from, to);
    std::vector<int> order = {state_hold, state_search, state_closed};
    check.require(std::search(states.begin(), states.end(), order.begin(), order.end()) != states.end(),
                  "no hold, search and closed loop in turn");
    auto hold = from == 0.0 || after_reset
                    ? harness.first([](const LogicRecord& r) { return !r.outputs.power_down; }, from)
                    : harness.first(in_state(state_hold), from);
    auto search = hold ? harness.first(in_state(state_search), hold->time) : nullptr;
    auto closed = search ? harness.first(in_state(state_closed), search->time) : nullptr;
    auto held = cycles_between(hold, search);
    if (held && *held > 32 && *held <= 32 + handshake)
        held = 32;
    check_cycles(check, held, 32, "the hold");
    check_cycles(check, cycles_between(search, closed), 3 * (4 + 64), "the search");

    // precharge
    auto released = hold ? harness.first([](const LogicRecord& r) { return !r.outputs.precharge; }, hold->time)
                         : nullptr;
    auto precharged = cycles_between(hold, released);
    if (precharged && *precharged > 24 && *precharged <= 24 + handshake)
        precharged = 24;
    check_cycles(check, precharged, 24, "the precharge");
    auto again = released ? harness.first([](const LogicRecord& r) { return r.outputs.precharge; }, released->time)
                          : nullptr;
    check.require(!again || (closed && again->time > closed->time),
                  again ? "precharge rose again in cycle " + std::to_string(again->cycle) + " before the loop closed" : "");
}

// Hand-over to state failed
void check_timeout(Check& check, const Harness& harness, double from)
{
    auto closed = harness.first(in_state(state_closed), from);
    auto failed = closed ? harness.first(in_state(state_failed), closed->time) : nullptr;
    check_cycles(check, cycles_between(closed, failed), 256, "the hand-over timeout");
}

// A target another band holds, just beyond the reach of this one
std::optional<double> beyond_reach(const Corner& corner, int band)
{
    auto reach = corner.reach(band);
    for (double fout : {reach.high * (1.0 + move_margin), reach.low * (1.0 - move_margin)}) {
        auto holders = bands_holding(corner.p, corner.tuning, fout);
        if (std::find_if(holders.begin(), holders.end(), [&](int other) { return other != band; }) != holders.end())
            return fout;
    }
    return std::nullopt;
}

// 1. lock at every ratio from both ends of the supply
CaseResult lock_case(const Corner& corner, int ratio, bool from_vdd)
{
    Check check(corner.name("lock.n" + std::to_string(ratio) + (from_vdd ? ".from_vdd" : ".from_0v")));
    double fout = ratio * reference_hz;
    auto setup = corner.setup(fout, ratio);
    setup.start_v = from_vdd ? corner.p.vdd_v : 0.0;
    BenchRun run(corner.p, corner.factory, setup);

    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no lock within " + us(lock_limit_s) + " of reset release"))
        return check.result();
    check_band(check, corner, lock, fout);
    check_sequence(check, run.harness(), 0.0, *lock.time);
    run.run_to(*lock.time + stay_locked_s);
    auto dropped = run.harness().first(unlocked, *lock.time);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) + ", " + us(dropped->time - *lock.time)
                                          + " after it rose"
                                    : "");
    check.require(!run.harness().first([](const LogicRecord& r) { return r.status.cal_fail; }),
                  "cal_fail was set");
    return check.result();
}

// 2. targets across the boundary between bands k and k + 1
CaseResult band_edge_case(const Corner& corner, int band, double& least_spare, std::string& least_where)
{
    Check check(corner.name("band_edge." + std::to_string(band) + "_" + std::to_string(band + 1)));
    double boundary = corner.tuning.frequency(band + 1, corner.p.search_v);

    int runs = 0;
    int outside = 0;
    int failures = 0;
    std::string first_failure;
    for (int step = -sweep_steps; step <= sweep_steps; ++step) {
        double offset = sweep_span * step / sweep_steps;
        double fout = boundary * (1.0 + offset);
        bool held = !bands_holding(corner.p, corner.tuning, fout).empty();
        outside += held ? 0 : 1;
        for (double share : starting_phases) {
            ++runs;
            auto setup = corner.setup(fout);
            setup.divider_share = share;
            BenchRun run(corner.p, corner.factory, setup);
            auto lock = lock_from_reset(run, limit_at(sweep_limit_s, run.period()));

            std::string where = "target " + percent(offset) + " at phase " + fixed(share, 2);
            std::string fault;
            auto bands = corner.expected(fout);
            if (lock.time && !bands.count(lock.status.band_found))
                fault = "found band " + std::to_string(lock.status.band_found) + ", the rule gives "
                        + band_list(bands);
            else if (held && !lock.time)
                fault = "no lock within " + us(limit_at(sweep_limit_s, run.period()));
            else if (held) {
                double spare = window_spare(corner.p, lock.vctrl);
                if (spare < least_spare) {
                    least_spare = spare;
                    least_where = "band " + std::to_string(lock.status.band_found) + ", " + where;
                }
                if (spare < spare_needed)
                    fault = "vctrl " + fixed(lock.vctrl, 3) + " V leaves " + fixed(spare * 100.0, 1)
                            + " % of the window";
            }
            if (!fault.empty() && failures++ == 0)
                first_failure = where + ": " + fault;
        }
    }
    check.require(failures == 0, std::to_string(failures) + " of " + std::to_string(runs) + " runs failed, first "
                                     + first_failure);
    if (outside > 0 && !check.failed())
        return {check.result().name, true, std::to_string(outside) + " targets lie in no band"};
    return check.result();
}

// The band held one low, or one high when the search finds band 0
struct Misfit {
    int band;
    double fout;
};

std::optional<Misfit> misfit(const Corner& corner, double offset)
{
    auto found = corner.expected(reference_hz * 16);
    int low = *found.begin() - 1;
    if (low >= 0)
        return Misfit{low, corner.reach(low).high * (1.0 + offset)};
    int high = *found.rbegin() + 1;
    if (high <= 7 && corner.tuning.has(high))
        return Misfit{high, corner.reach(high).low * (1.0 - offset)};
    return std::nullopt;
}

// 3. cycle slips with the band held beyond reach
CaseResult slip_case(const Corner& corner, bool window_rule)
{
    double offset = window_rule ? window_rule_offset : slip_offset;
    Check check(corner.name(window_rule ? "slip.window_rule_quiet_sampler" : "slip.band_low"));

    // For the window rule alone the slow path stays at mid-range, so the ring stays 3 % slow and
    // every window counts 15 or 16 with never 4 sixteens in a row.
    auto p = corner.p;
    if (window_rule)
        p.tables.erase("slow_integrator");
    Corner loop{p, corner.prefix, corner.tuning, corner.factory};
    auto held = misfit(loop, offset);
    if (!check.require(held.has_value(), "no band next to the one found at 4.8 GHz"))
        return check.result();

    auto setup = loop.setup(held->fout);
    setup.quiet_sampler = window_rule;
    BenchRun run(p, loop.factory, setup);
    run.harness().write(1, 1, 8 | held->band);
    run.run_to(slip_run_s);

    auto rose = run.harness().first(locked);
    check.require(!rose, rose ? "lock rose at " + us(rose->time) : "");
    auto closed = run.harness().first(in_state(state_closed));
    if (check.require(closed != nullptr, "the loop never closed")) {
        long refs = static_cast<long>(std::count_if(run.harness().ref_rises().begin(), run.harness().ref_rises().end(),
                                                    [&](double t) { return t > closed->time; }));
        long divs = run.harness().div_rises_between(closed->time, slip_run_s);
        check.require(std::abs(refs - divs) >= 3, "no cycles slipped (" + std::to_string(refs) + " reference and "
                                                      + std::to_string(divs) + " divider edges)");
    }
    return check.result();
}

// 3. a locked loop whose reference moves beyond the overridden band's reach
CaseResult offset_case(const Corner& corner)
{
    Check check(corner.name("slip.offset_after_lock"));
    auto found = corner.expected(reference_hz * 16);
    int band = *found.rbegin();
    double start = corner.at_share(band, 0.9);
    double target = corner.reach(band).high * (1.0 + slip_offset);

    BenchRun run(corner.p, corner.factory, corner.setup(start));
    run.harness().write(1, 1, 8 | band);
    auto lock = lock_from_reset(run, limit_at(lock_limit_s, run.period()));
    if (!check.require(lock.time.has_value(), "no lock in band " + std::to_string(band) + " before the move"))
        return check.result();

    run.run_to(*lock.time + settle_after_lock_s);
    double move = run.model().time();
    run.change_reference(moved(run.stimulus(), run.harness().cycle() + 2, 16, target));
    auto drop = run.run_until(move + stay_locked_s, unlocked);
    if (check.require(drop.has_value(), "lock still high " + us(stay_locked_s) + " after the reference moved "
                                            + percent(target / start - 1.0))) {
        run.run_to(move + slip_run_s);
        auto again = run.harness().first(locked, *drop);
        check.require(!again, again ? "lock rose again at " + us(again->time) : "");
    }
    return check.result();
}

// 4. targets beyond either end of the range, then a ratio that reaches
CaseResult range_case(const Corner& corner, bool above)
{
    Check check(corner.name(above ? "out_of_range.above_band7" : "out_of_range.below_band0"));
    int ratio = above ? 16 : 12;
    double fout = above ? corner.reach(7).high * (1.0 + range_offset) : corner.reach(0).low * (1.0 - range_offset);
    double fref = fout / ratio;

    // a ratio whose target some band holds
    int next_ratio = 0;
    for (int candidate : above ? std::vector<int>{12, 14} : std::vector<int>{16, 14})
        if (next_ratio == 0 && !bands_holding(corner.p, corner.tuning, candidate * fref).empty())
            next_ratio = candidate;
    if (!check.require(next_ratio != 0, "no ratio brings " + fixed(fref * 1e-6, 1) + " MHz into a band"))
        return check.result();

    BenchRun run(corner.p, corner.factory, corner.setup(fout, ratio));
    double limit = limit_at(lock_limit_s, run.period());
    auto failed = run.run_until(2.0 * limit, in_state(state_failed));
    if (!check.require(failed.has_value(), "the sequencer never reached state failed"))
        return check.result();
    run.run_to(*failed + stay_locked_s);
    check.require(!run.harness().first(locked), "lock rose");
    check.require(run.harness().last().status.cal_fail, "cal_fail not set");
    check_timeout(check, run.harness(), 0.0);
    auto left = run.harness().first([](const LogicRecord& r) { return r.status.state != state_failed; }, *failed);
    check.require(!left, left ? "left state failed at " + us(left->time) + " with no write" : "");

    // a write of a reachable ratio restarts it
    long write_cycle = run.harness().cycle() + 2;
    run.harness().write(write_cycle, 0, code_of_ratio(next_ratio));
    double written = run.model().time();
    auto restarted = run.run_until(written + 10.0 * run.period(), in_state(state_hold));
    if (!check.require(restarted.has_value(), "no restart after the ratio write"))
        return check.result();
    check.require(!run.harness().at(*restarted).status.cal_fail, "cal_fail still set after the restart");
    auto relock = run.run_until(*restarted + limit, locked);
    if (!check.require(relock.has_value(), "no lock within " + us(limit) + " of the restart at N = "
                                               + std::to_string(next_ratio)))
        return check.result();
    Locked lock{relock, run.harness().at(*relock).status, run.harness().at(*relock).outputs.band, 0.0};
    check_band(check, corner, lock, next_ratio * fref);
    check_sequence(check, run.harness(), written, *relock);
    return check.result();
}

// 5. a lock lost for good restarts the search in another band
CaseResult relock_case(const Corner& corner)
{
    Check check(corner.name("relock.band_lost"));
    double fout = 16 * reference_hz;
    BenchRun run(corner.p, corner.factory, corner.setup(fout));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();
    auto target = beyond_reach(corner, lock.status.band_found);
    if (!check.require(target.has_value(), "no target beyond band " + std::to_string(lock.status.band_found)
                                               + " that another band holds"))
        return check.result();

    run.run_to(*lock.time + settle_after_lock_s);
    double move = run.model().time();
    run.change_reference(moved(run.stimulus(), run.harness().cycle() + 2, 16, *target));
    auto drop = run.run_until(move + stay_locked_s, unlocked);
    if (!check.require(drop.has_value(),
                       "lock did not fall after the reference moved " + percent(*target / fout - 1.0)))
        return check.result();

    long drop_cycle = run.harness().at(*drop).cycle;
    auto hold = run.run_until(*drop + 2.0 * restart_cycles * run.stimulus().period_after(drop_cycle),
                              in_state(state_hold));
    if (!check.require(hold.has_value(), "the search did not restart"))
        return check.result();
    long waited = run.harness().at(*hold).cycle - drop_cycle;
    check.require(std::abs(waited - restart_cycles) <= 1,
                  "restart " + std::to_string(waited) + " cycles after lock fell, not "
                      + std::to_string(restart_cycles));
    double limit = limit_at(lock_limit_s, 16.0 / *target);
    auto again = run.run_until(*hold + limit, locked);
    if (!check.require(again.has_value(), "no lock within " + us(limit) + " of the restart"))
        return check.result();
    check_sequence(check, run.harness(), *drop, *again);
    Locked relock{again, run.harness().at(*again).status, run.harness().at(*again).outputs.band, 0.0};
    check_band(check, corner, relock, *target);
    check.require(relock.status.band_found != lock.status.band_found,
                  "locked again in band " + std::to_string(lock.status.band_found));
    return check.result();
}

// 5. a ratio written while locked restarts the search at the new ratio
CaseResult ratio_change_case(const Corner& corner)
{
    Check check(corner.name("ratio_change.n16_to_n14"));
    BenchRun run(corner.p, corner.factory, corner.setup(16 * reference_hz));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();

    run.run_to(*lock.time + settle_after_lock_s);
    long write_cycle = run.harness().cycle() + 2;
    run.harness().write(write_cycle, 0, code_of_ratio(14));
    double written = run.model().time();
    auto drop = run.run_until(written + 4.0 * run.period(), unlocked);
    if (check.require(drop.has_value(), "lock still high after the write"))
        check.require(run.harness().at(*drop).cycle <= write_cycle + 1,
                      "lock fell " + std::to_string(run.harness().at(*drop).cycle - write_cycle)
                          + " cycles after the write");
    auto again = run.run_until(written + lock_limit_s, locked);
    if (!check.require(again.has_value(), "no lock within " + us(lock_limit_s) + " of the write"))
        return check.result();
    check_sequence(check, run.harness(), written, *again);
    Locked relock{again, run.harness().at(*again).status, run.harness().at(*again).outputs.band, 0.0};
    check_band(check, corner, relock, 14 * reference_hz);
    check.require(run.harness().at(*again).outputs.ratio == code_of_ratio(14), "ratio port did not follow the write");
    return check.result();
}

// 6. the reference stops while locked and comes back
CaseResult stop_case(const Corner& corner, bool high)
{
    Check check(corner.name(high ? "ref_stop.high" : "ref_stop.low"));
    const auto& p = corner.p;
    BenchRun run(p, corner.factory, corner.setup(16 * reference_hz));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();

    run.run_to(*lock.time + settle_after_lock_s);
    run.change_reference(stopped(run.stimulus(), run.harness().cycle() + 2, stop_s, high));
    double back = run.stimulus().restart_time;
    const auto& harness = run.harness();
    auto pump_off = run.run_until(back, [](const LogicRecord& r) { return !r.outputs.pump_en; });
    if (!check.require(pump_off.has_value(), "pump_en still high while the reference is stopped"))
        return check.result();

    // C1 holds once the pump is steered away
    run.run_to(*pump_off + equalise_s);
    double from = run.model().state().vctrl;
    double until = back - run.period();
    run.run_to(until);
    double to = run.model().state().vctrl;
    double leak_move = p.leak_a * (until - *pump_off - equalise_s) / (p.c1_f + p.c2_f);
    check.require(std::abs(to - from - leak_move) <= hold_tolerance_v,
                  "vctrl moved " + fixed((to - from) * 1e3, 3) + " mV while held, leakage accounts for "
                      + fixed(leak_move * 1e3, 3) + " mV");

    // lock and pump_en gated by the watchdog
    double last_edge = std::max(harness.ref_rises().back(), harness.ref_falls().back());
    auto lock_off = harness.first(unlocked, last_edge);
    if (check.require(lock_off != nullptr, "lock still high while the reference is stopped")) {
        long lock_edges = harness.div_rises_between(last_edge, lock_off->time);
        long pump_edges = harness.div_rises_between(last_edge, *pump_off);
        check.require(lock_edges <= watchdog_edges && pump_edges <= watchdog_edges,
                      "lock fell " + std::to_string(lock_edges) + " and pump_en " + std::to_string(pump_edges)
                          + " divider cycles after the last reference edge");
    }
    check.require(harness.first([](const LogicRecord& r) { return r.status.ref_lost; }, last_edge) != nullptr,
                  "ref_lost never read as set");

    // the search restarts when the reference returns
    auto again = run.run_until(back + lock_limit_s + stay_locked_s, [&](const LogicRecord& r) {
        return r.time > back && r.outputs.lock;
    });
    if (!check.require(again.has_value(), "no lock within " + us(lock_limit_s + stay_locked_s)
                                              + " of the reference's return"))
        return check.result();
    check_sequence(check, harness, back, *again, handshake_cycles);
    check.require(!harness.at(*again).status.ref_lost, "ref_lost still set at the new lock");
    return check.result();
}

// 6. a healthy reference with jitter is never lost
CaseResult jitter_case(const Corner& corner, int ratio)
{
    Check check(corner.name("ref_jitter.n" + std::to_string(ratio)));
    auto setup = corner.setup(ratio * reference_hz, ratio);
    setup.jitter_rms = jitter_rms_s;
    setup.jitter_seed = jitter_seed;
    BenchRun run(corner.p, corner.factory, setup);
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no lock within " + us(lock_limit_s)))
        return check.result();
    run.run_to(*lock.time + jitter_run_s);
    auto dropped = run.harness().first(unlocked, *lock.time);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) : "");
    auto lost = run.harness().first([](const LogicRecord& r) { return r.status.ref_lost; });
    check.require(!lost, lost ? "ref_lost set at " + us(lost->time) : "");
    return check.result();
}

// 7. the band overridden: no search, and no restart when lock is lost
CaseResult override_case(const Corner& corner, bool lose_lock)
{
    Check check(corner.name(lose_lock ? "override.no_restart" : "override.lock"));
    double fout = 16 * reference_hz;
    auto bands = corner.expected(fout);
    int band = *bands.begin();
    double spare = -1.0;
    for (int candidate : bands) {
        auto vctrl = corner.tuning.vctrl_for(candidate, fout, corner.p.window_low_v, corner.p.window_high_v);
        if (vctrl && window_spare(corner.p, *vctrl) > spare) {
            spare = window_spare(corner.p, *vctrl);
            band = candidate;
        }
    }

    BenchRun run(corner.p, corner.factory, corner.setup(fout));
    run.harness().write(1, 1, 8 | band);
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no lock in band " + std::to_string(band)))
        return check.result();
    const auto& harness = run.harness();
    if (!lose_lock) {
        auto states = harness.states(0.0, *lock.time);
        check.require(std::find(states.begin(), states.end(), state_search) == states.end(), "a search ran");
        check.require(states == std::vector<int>({state_hold, state_closed}), "states did not go hold then closed");
        check.require(lock.band == band, "band port " + std::to_string(lock.band) + ", override band "
                                             + std::to_string(band));
        return check.result();
    }

    auto target = beyond_reach(corner, band);
    if (!check.require(target.has_value(),
                       "no target beyond band " + std::to_string(band) + " that another band holds"))
        return check.result();
    run.run_to(*lock.time + settle_after_lock_s);
    double move = run.model().time();
    run.change_reference(moved(run.stimulus(), harness.cycle() + 2, 16, *target));
    auto drop = run.run_until(move + stay_locked_s, unlocked);
    if (!check.require(drop.has_value(), "lock did not fall after the reference moved"))
        return check.result();
    double end = *drop + 3.0 * restart_cycles * 16 / *target;
    run.run_to(end);
    auto left = harness.first([](const LogicRecord& r) { return r.status.state != state_closed; }, *drop);
    check.require(!left, left ? "state " + std::to_string(left->status.state) + " at " + us(left->time)
                                    + ", the search restarted"
                              : "");
    auto moved_band = harness.first([&](const LogicRecord& r) { return r.outputs.band != band; }, *drop);
    check.require(!moved_band, "the band port left the override band");
    return check.result();
}

// The first record from a time on whose icp port reads the code, and whether every record before
// it since then read the old code
struct CodeChange {
    const LogicRecord* record = nullptr;
    bool clean = true;
};

CodeChange code_change(const Harness& harness, double from, int old_code, int code)
{
    CodeChange change;
    for (const auto& record : harness.records()) {
        if (record.time < from)
            continue;
        if (record.outputs.icp == code) {
            change.record = &record;
            return change;
        }
        change.clean = change.clean && record.outputs.icp == old_code;
    }
    return change;
}

// 10. the band overridden while locked: the pump code follows the band applied
CaseResult trim_override_case(const Corner& corner)
{
    Check check(corner.name("trim.band_override_locked"));
    const auto& p = corner.p;

    // a ratio whose target two bands hold, so that the loop can lock again in the other
    int ratio = 0;
    for (int candidate : loop_ratios)
        if (bands_holding(p, corner.tuning, candidate * reference_hz).size() >= 2)
            ratio = candidate;
    if (!check.require(ratio != 0, "no ratio whose target two bands hold"))
        return check.result();
    double fout = ratio * reference_hz;
    auto ratio_index = static_cast<std::size_t>(code_of_ratio(ratio));

    BenchRun run(p, corner.factory, corner.setup(fout, ratio));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock at N = " + std::to_string(ratio)))
        return check.result();
    int other = -1;
    double spare = -1.0;
    for (int band : bands_holding(p, corner.tuning, fout)) {
        auto vctrl = corner.tuning.vctrl_for(band, fout, p.window_low_v, p.window_high_v);
        if (band != lock.band && vctrl && window_spare(p, *vctrl) > spare) {
            spare = window_spare(p, *vctrl);
            other = band;
        }
    }
    if (!check.require(other >= 0, "no other band holds the target"))
        return check.result();

    run.run_to(*lock.time + settle_after_lock_s);
    const auto& harness = run.harness();
    int old_code = harness.last().outputs.icp;
    int code = corner.codes[static_cast<std::size_t>(other)][ratio_index];
    check.require(old_code == corner.codes[static_cast<std::size_t>(lock.band)][ratio_index],
                  "icp port " + std::to_string(old_code) + " in lock, the table gives "
                      + std::to_string(corner.codes[static_cast<std::size_t>(lock.band)][ratio_index]));
    long write_cycle = harness.cycle() + 2;
    run.harness().write(write_cycle, 1, 8 | other);
    double written = run.model().time();

    auto applied = run.run_until(written + 6.0 * run.period(),
                                 [&](const LogicRecord& r) { return r.outputs.band == other; });
    if (!check.require(applied.has_value(), "the band port never took the override band " + std::to_string(other)))
        return check.result();
    run.run_to(*applied + 3.0 * run.period());
    check.require(harness.at(*applied).cycle - write_cycle <= 1,
                  "band applied " + std::to_string(harness.at(*applied).cycle - write_cycle) + " cycles after the write");
    auto change = code_change(harness, written, old_code, code);
    if (check.require(change.record != nullptr, "icp port never read the table's " + std::to_string(code)
                                                    + " for band " + std::to_string(other)))
        check.require(change.record->cycle - harness.at(*applied).cycle <= 1 && change.clean,
                      "icp reached " + std::to_string(code) + " " + std::to_string(change.record->cycle - write_cycle)
                          + " cycles after the write" + (change.clean ? "" : ", through another code"));

    auto again = run.run_until(*applied + lock_limit_s, locked);
    if (!check.require(again.has_value(), "no lock in band " + std::to_string(other) + " within " + us(lock_limit_s)))
        return check.result();
    run.run_to(*again + stay_locked_s);
    auto dropped = harness.first(unlocked, *again);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) : "");
    auto left = harness.first(
        [&](const LogicRecord& r) {
            return r.status.state != state_closed || r.outputs.band != other || r.outputs.icp != code;
        },
        change.record ? change.record->time : *applied);
    check.require(!left, left ? "state, band or icp moved at " + us(left->time) : "");
    if (check.failed())
        return check.result();
    return {check.result().name, true,
            "N = " + std::to_string(ratio) + ", band " + std::to_string(lock.band) + " to " + std::to_string(other)
                + ", icp " + std::to_string(old_code) + " to " + std::to_string(code)};
}

// 10. register 2's override while locked: its codes one after the other, then the table's again
CaseResult pump_override_case(const Corner& corner)
{
    Check check(corner.name("trim.pump_override_locked"));
    BenchRun run(corner.p, corner.factory, corner.setup(16 * reference_hz));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();
    run.run_to(*lock.time + settle_after_lock_s);

    const auto& harness = run.harness();
    int table_code = corner.codes[static_cast<std::size_t>(lock.band)][static_cast<std::size_t>(code_of_ratio(16))];
    int old_code = harness.last().outputs.icp;
    std::vector<std::pair<int, int>> steps;
    for (int code : override_codes)
        steps.push_back({0x10 | code, code});
    steps.push_back({0x00, table_code});
    for (const auto& [data, code] : steps) {
        long write_cycle = harness.cycle() + 2;
        run.harness().write(write_cycle, 2, data);
        double written = run.model().time();
        run.run_to(written + override_hold_s);
        auto change = code_change(harness, written, old_code, code);
        if (check.require(change.record != nullptr, "icp port never read " + std::to_string(code) + " after a write of "
                                                        + std::to_string(data)))
            check.require(change.record->cycle - write_cycle <= 1 && change.clean,
                          "icp reached " + std::to_string(code) + " "
                              + std::to_string(change.record->cycle - write_cycle) + " cycles after a write of "
                              + std::to_string(data) + (change.clean ? "" : ", through another code"));
        old_code = code;
    }
    auto dropped = harness.first(unlocked, *lock.time);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) : "");
    auto left = harness.first([](const LogicRecord& r) { return r.status.state != state_closed; }, *lock.time);
    check.require(!left, left ? "state " + std::to_string(left->status.state) + " at " + us(left->time) : "");
    check.require(harness.last().outputs.icp == table_code, "icp port " + std::to_string(harness.last().outputs.icp)
                                                                + " after the override, not the table's "
                                                                + std::to_string(table_code));
    return check.result();
}

// The first record in [from, to) that breaks a rule, the one in force at from included
const LogicRecord* broken(const Harness& harness, double from, double to,
                          const std::function<bool(const LogicRecord&)>& rule)
{
    if (!rule(harness.at(from)))
        return &harness.at(from);
    return harness.first([&](const LogicRecord& r) { return r.time < to && !rule(r); }, from);
}

std::string record_text(const LogicRecord& record)
{
    const auto& out = record.outputs;
    return "cycle " + std::to_string(record.cycle) + " (state " + std::to_string(record.status.state) + ", band "
           + std::to_string(out.band) + ", icp " + std::to_string(out.icp) + ", pump_en "
           + std::to_string(out.pump_en) + ", vc_hold " + std::to_string(out.vc_hold) + ", lock "
           + std::to_string(out.lock) + ")";
}

// The largest ratio whose target two bands hold, or 0
int shared_ratio(const Corner& corner)
{
    int ratio = 0;
    for (int candidate : loop_ratios)
        if (bands_holding(corner.p, corner.tuning, candidate * reference_hz).size() >= 2)
            ratio = candidate;
    return ratio;
}

// The band besides this one that holds fout with the most room, or -1
int other_holder(const Corner& corner, double fout, int band)
{
    const auto& p = corner.p;
    int other = -1;
    double spare = -1.0;
    for (int candidate : bands_holding(p, corner.tuning, fout)) {
        auto vctrl = corner.tuning.vctrl_for(candidate, fout, p.window_low_v, p.window_high_v);
        if (candidate != band && vctrl && window_spare(p, *vctrl) > spare) {
            spare = window_spare(p, *vctrl);
            other = candidate;
        }
    }
    return other;
}

// A register write while locked that may drop lock: lock must be high again within the restart
// timeout of the write, with the state closed all along. Runs past the timeout and returns the
// time from which lock holds.
std::optional<double> relock_after_write(Check& check, BenchRun& run, long write_cycle, const std::string& what)
{
    const auto& harness = run.harness();
    double written = run.stimulus().rise_time(write_cycle);
    run.run_to(written + (restart_cycles + 8) * run.period());
    auto left = broken(harness, written, run.model().time(), in_state(state_closed));
    check.require(!left, left ? what + ": the state left the closed loop at " + record_text(*left) : "");
    auto drop = harness.first(unlocked, written);
    if (!drop)
        return written;
    auto again = harness.first(locked, drop->time);
    if (!check.require(again && again->cycle - write_cycle <= restart_cycles,
                       what + ": lock fell " + std::to_string(drop->cycle - write_cycle)
                           + " cycles after the write and "
                           + (again ? "rose again after " + std::to_string(again->cycle - write_cycle) + " cycles"
                                    : std::string("never rose again"))
                           + ", not within " + std::to_string(restart_cycles)))
        return std::nullopt;
    return again->time;
}

// icp must step from the old code to the new one at most a cycle after the given cycle
void check_code_step(Check& check, const Harness& harness, double from, long after_cycle, int old_code, int code,
                     const std::string& what)
{
    auto change = code_change(harness, from, old_code, code);
    if (check.require(change.record != nullptr, what + ": icp never read " + std::to_string(code)))
        check.require(change.record->cycle - after_cycle <= 1 && change.clean,
                      what + ": icp reached " + std::to_string(code) + " "
                          + std::to_string(change.record->cycle - after_cycle) + " cycles late"
                          + (change.clean ? "" : ", through another code"));
}

// 12. the reference stops in mid-search
// The pump must stay off, vc_hold high and lock low through the stop and until the next
// hand-over, ref_lost must read set, and on the return the search must restart within a few
// cycles, run whole and lock in a band the rule gives.
CaseResult search_stop_case(const Corner& corner, bool high)
{
    Check check(corner.name(high ? "ref_stop.search_high" : "ref_stop.search_low"));
    double fout = 16 * reference_hz;
    BenchRun run(corner.p, corner.factory, corner.setup(fout));
    const auto& harness = run.harness();
    auto search = run.run_until(lock_limit_s, in_state(state_search));
    if (!check.require(search.has_value(), "the search never started"))
        return check.result();

    run.run_to(*search + search_stop_cycles * run.period());
    long last_cycle = harness.cycle() + 2;
    run.change_reference(stopped(run.stimulus(), last_cycle, stop_s, high));
    double back = run.stimulus().restart_time;
    run.run_to(back - run.period() / 4.0);
    auto index = static_cast<std::size_t>(last_cycle - 1);
    double last_edge = high ? harness.ref_rises()[index] : harness.ref_falls()[index];
    if (!check.require(harness.at(last_edge).status.state == state_search,
                       "the reference stopped at " + record_text(harness.at(last_edge)) + ", not in the search"))
        return check.result();
    auto lost = harness.first([](const LogicRecord& r) { return r.status.ref_lost; }, last_edge);
    check.require(lost && lost->time < back, "ref_lost never read as set while the reference was stopped");

    auto again = run.run_until(back + lock_limit_s + stay_locked_s,
                               [&](const LogicRecord& r) { return r.time > back && r.outputs.lock; });
    if (!check.require(again.has_value(), "no lock within " + us(lock_limit_s + stay_locked_s)
                                              + " of the reference's return"))
        return check.result();
    auto restart = harness.first(in_state(state_hold), back);
    if (check.require(restart != nullptr, "no restart after the return"))
        check.require(restart->cycle - last_cycle <= restart_after_return_cycles,
                      "restart " + std::to_string(restart->cycle - last_cycle)
                          + " cycles after the reference returned, not within "
                          + std::to_string(restart_after_return_cycles));
    check_sequence(check, harness, back, *again, handshake_cycles);
    auto handover = restart ? harness.first(in_state(state_closed), restart->time) : nullptr;
    if (handover) {
        auto opened = broken(harness, *search, handover->time, [](const LogicRecord& r) {
            return !r.outputs.pump_en && r.outputs.vc_hold && !r.outputs.lock;
        });
        check.require(!opened, opened ? "before the new hand-over the loop opened at " + record_text(*opened) : "");
    }
    Locked relock{again, harness.at(*again).status, harness.at(*again).outputs.band, 0.0};
    check_band(check, corner, relock, fout);
    check.require(!relock.status.ref_lost, "ref_lost still set at the new lock");

    run.run_to(*again + stay_locked_s);
    auto dropped = harness.first(unlocked, *again);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) : "");
    check.require(!harness.first([](const LogicRecord& r) { return r.status.cal_fail; }), "cal_fail was set");
    return check.result();
}

// 13. a reset in mid-search, started at N = 14
// While rst_n is low every output must hold its reset value (power_down and vc_hold high, pump_en
// and lock low, band 0, N = 16 and the table's reset code). After the release the hold must count
// again from the bias turning on, the search run whole at N = 16, and the loop lock within 2 us
// in a band the rule gives for 4.8 GHz.
CaseResult reset_search_case(const Corner& corner, long search_cycle)
{
    Check check(corner.name("reset.search_cycle_" + std::to_string(search_cycle)));
    double fout = 16 * reference_hz;
    BenchRun run(corner.p, corner.factory, corner.setup(14 * reference_hz, 14));
    const auto& harness = run.harness();
    auto search = run.run_until(lock_limit_s, in_state(state_search));
    if (!check.require(search.has_value(), "the search never started"))
        return check.result();

    long first = harness.at(*search).cycle + search_cycle;
    long last = first + reset_cycles;
    run.harness().reset(first, last);
    run.run_to(run.stimulus().rise_time(last + 1));
    double asserted = harness.ref_falls()[static_cast<std::size_t>(first - 1)];
    double released = harness.ref_falls()[static_cast<std::size_t>(last - 1)];
    const auto& before = harness.at(asserted - run.period() / 4.0);
    if (!check.require(before.status.state == state_search,
                       "rst_n fell at " + record_text(before) + ", not in the search"))
        return check.result();

    int reset_code = corner.codes[0][static_cast<std::size_t>(code_of_ratio(16))];
    auto wrong = broken(harness, asserted, released, [&](const LogicRecord& r) {
        const auto& out = r.outputs;
        return out.power_down && out.vc_hold && out.precharge && !out.pump_en && !out.lock && out.band == 0
               && out.ratio == code_of_ratio(16) && out.icp == reset_code && r.status.state == state_hold;
    });
    check.require(!wrong, wrong ? "with rst_n low the logic read " + record_text(*wrong) : "");

    auto lock = run.run_until(released + lock_limit_s, locked);
    if (!check.require(lock.has_value(), "no lock within " + us(lock_limit_s) + " of the release"))
        return check.result();
    check_sequence(check, harness, released, *lock, 0, true);
    Locked relock{lock, harness.at(*lock).status, harness.at(*lock).outputs.band, 0.0};
    check_band(check, corner, relock, fout);
    run.run_to(*lock + stay_locked_s);
    auto dropped = harness.first(unlocked, *lock);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) : "");
    check.require(!harness.first([](const LogicRecord& r) { return r.status.cal_fail; }), "cal_fail was set");
    if (check.failed())
        return check.result();
    return {check.result().name, true, "lock " + us(*lock - released) + " after the release"};
}

// 14. register 2 written while locked with every code from 1 to 15, then cleared
// icp must take each code a reference edge after its write as a single step, the band and the
// state must not move, and lock must never fall. Code 0 is left out because it turns the pump off,
// and lock then lasts only as long as leakage allows. The codes start once the re-centering path
// has settled, because its frequency ramp just after lock leaves more phase error than the lock
// window takes at codes 1 and 2 (tt).
CaseResult pump_codes_case(const Corner& corner)
{
    Check check(corner.name("pump_write.every_code_locked"));
    BenchRun run(corner.p, corner.factory, corner.setup(16 * reference_hz));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();
    run.run_to(*lock.time + recenter_settle_s);

    const auto& harness = run.harness();
    int table_code = corner.codes[static_cast<std::size_t>(lock.band)][static_cast<std::size_t>(code_of_ratio(16))];
    int old_code = harness.last().outputs.icp;
    std::vector<std::pair<int, int>> steps;
    for (int code = 1; code <= 15; ++code)
        steps.push_back({0x10 | code, code});
    steps.push_back({0x00, table_code});
    for (const auto& [data, code] : steps) {
        long write_cycle = harness.cycle() + 2;
        run.harness().write(write_cycle, 2, data);
        double written = run.model().time();
        run.run_to(written + code_hold_s);
        check_code_step(check, harness, written, write_cycle, old_code, code, "a write of " + hex(data));
        old_code = code;
    }
    auto moved = broken(harness, *lock.time, run.model().time(), [&](const LogicRecord& r) {
        return r.outputs.lock && r.status.state == state_closed && r.outputs.band == lock.band;
    });
    check.require(!moved, moved ? "lock, state or band moved at " + record_text(*moved) : "");
    check.require(harness.last().outputs.icp == table_code, "icp port " + std::to_string(harness.last().outputs.icp)
                                                                + " after register 2 was cleared, not the table's "
                                                                + std::to_string(table_code));
    return check.result();
}

// Locked and settled at a ratio whose target two bands hold, with the band that was not found
struct SharedBandStart {
    int ratio = 0;
    std::size_t ratio_index = 0;
    Locked lock;
    int other = -1;
    std::unique_ptr<BenchRun> run;
};

std::optional<SharedBandStart> shared_band_start(Check& check, const Corner& corner)
{
    SharedBandStart start;
    start.ratio = shared_ratio(corner);
    if (!check.require(start.ratio != 0, "no ratio whose target two bands hold"))
        return std::nullopt;
    double fout = start.ratio * reference_hz;
    start.ratio_index = static_cast<std::size_t>(code_of_ratio(start.ratio));
    start.run = std::make_unique<BenchRun>(corner.p, corner.factory, corner.setup(fout, start.ratio));
    start.lock = lock_from_reset(*start.run, lock_limit_s);
    if (!check.require(start.lock.time.has_value(), "no first lock at N = " + std::to_string(start.ratio)))
        return std::nullopt;
    start.other = other_holder(corner, fout, start.lock.band);
    if (!check.require(start.other >= 0, "no other band holds the target"))
        return std::nullopt;
    start.run->run_to(*start.lock.time + settle_after_lock_s);
    return start;
}

// 14. register 2's code kept while the band override is set and cleared
// icp must hold register 2's code while the band moves to another band that holds the target and
// back, lock must return within 256 cycles of each band write without a search, and icp must take
// the table's code for the band found a cycle after register 2 is cleared.
CaseResult pump_band_case(const Corner& corner)
{
    Check check(corner.name("pump_write.held_through_band_override"));
    auto start = shared_band_start(check, corner);
    if (!start)
        return check.result();
    auto& run = *start->run;
    const auto& lock = start->lock;
    int other = start->other;
    auto ratio_index = start->ratio_index;

    // a code that neither band's entry gives
    const auto& harness = run.harness();
    int found_code = corner.codes[static_cast<std::size_t>(lock.band)][ratio_index];
    int code = 10;
    while (code == found_code || code == corner.codes[static_cast<std::size_t>(other)][ratio_index])
        ++code;
    long write_cycle = harness.cycle() + 2;
    run.harness().write(write_cycle, 2, 0x10 | code);
    double written = run.model().time();
    run.run_to(written + 4.0 * run.period());
    check_code_step(check, harness, written, write_cycle, found_code, code, "register 2");

    double held_from = run.model().time();
    std::optional<double> settled = held_from;
    for (int data : {8 | other, 0}) {
        int band = data ? other : lock.band;
        long band_cycle = harness.cycle() + 2;
        run.harness().write(band_cycle, 1, data);
        std::string what = data ? "override to band " + std::to_string(other) : "override cleared";
        settled = relock_after_write(check, run, band_cycle, what);
        auto applied = harness.first([&](const LogicRecord& r) { return r.outputs.band == band; },
                                     run.stimulus().rise_time(band_cycle));
        check.require(applied && applied->cycle - band_cycle <= 1,
                      what + ": the band port did not take band " + std::to_string(band) + " a cycle after the write");
        if (!settled)
            return check.result();
    }
    auto moved = broken(harness, held_from, run.model().time(),
                        [&](const LogicRecord& r) { return r.outputs.icp == code; });
    check.require(!moved, moved ? "icp left register 2's code at " + record_text(*moved) : "");

    long clear_cycle = harness.cycle() + 2;
    run.harness().write(clear_cycle, 2, 0x00);
    double cleared = run.model().time();
    run.run_to(cleared + stay_locked_s);
    check_code_step(check, harness, cleared, clear_cycle, code, found_code, "register 2 cleared");
    auto dropped = harness.first(unlocked, *settled);
    check.require(!dropped, dropped ? "lock fell at " + record_text(*dropped) : "");
    return check.result();
}

// 15. the band override set and cleared while locked, to another band that holds the target
// The band must follow each write a cycle later and icp the table's code for the band applied,
// lock must return within 256 cycles of each write without a search, and the band found must
// read unchanged. With the override cleared the table's code for the band found returns.
CaseResult override_toggle_case(const Corner& corner)
{
    Check check(corner.name("override.toggle_other_band"));
    auto start = shared_band_start(check, corner);
    if (!start)
        return check.result();
    auto& run = *start->run;
    const auto& lock = start->lock;
    int other = start->other;
    int ratio = start->ratio;
    auto ratio_index = start->ratio_index;

    const auto& harness = run.harness();
    int old_code = harness.last().outputs.icp;
    std::optional<double> settled;
    std::string relock_cycles;
    for (int data : {8 | other, 0}) {
        int band = data ? other : lock.band;
        int code = corner.codes[static_cast<std::size_t>(band)][ratio_index];
        long write_cycle = harness.cycle() + 2;
        run.harness().write(write_cycle, 1, data);
        std::string what = data ? "override to band " + std::to_string(other) : "override cleared";
        settled = relock_after_write(check, run, write_cycle, what);
        double written = run.stimulus().rise_time(write_cycle);
        auto applied = harness.first([&](const LogicRecord& r) { return r.outputs.band == band; }, written);
        if (check.require(applied && applied->cycle - write_cycle <= 1, what + ": the band port did not take band "
                                                                            + std::to_string(band)
                                                                            + " a cycle after the write"))
            check_code_step(check, harness, written, applied->cycle, old_code, code, what);
        if (settled)
            relock_cycles += (relock_cycles.empty() ? "" : " and ")
                             + std::to_string(harness.at(*settled).cycle - write_cycle);
        old_code = code;
        if (!settled)
            return check.result();
    }
    auto found = broken(harness, *lock.time, run.model().time(),
                        [&](const LogicRecord& r) { return r.status.band_found == lock.status.band_found; });
    check.require(!found, found ? "the band found read " + std::to_string(found->status.band_found) : "");
    run.run_to(*settled + stay_locked_s);
    auto dropped = harness.first(unlocked, *settled);
    check.require(!dropped, dropped ? "lock fell at " + record_text(*dropped) : "");
    check.require(harness.last().outputs.icp == old_code && harness.last().outputs.band == lock.band,
                  "after the override was cleared the logic read " + record_text(harness.last()));
    if (check.failed())
        return check.result();
    return {check.result().name, true,
            "N = " + std::to_string(ratio) + ", band " + std::to_string(lock.band) + " to " + std::to_string(other)
                + " and back, lock again " + relock_cycles + " cycles after the writes"};
}

// 15. the band override set and cleared while locked, to the band in use
// Nothing reaches the core: band and icp must not move and lock must never fall.
CaseResult override_same_case(const Corner& corner)
{
    Check check(corner.name("override.toggle_same_band"));
    BenchRun run(corner.p, corner.factory, corner.setup(16 * reference_hz));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();
    run.run_to(*lock.time + settle_after_lock_s);

    const auto& harness = run.harness();
    int code = harness.last().outputs.icp;
    for (int data : {8 | lock.band, 0}) {
        run.harness().write(harness.cycle() + 2, 1, data);
        run.run_to(run.model().time() + code_hold_s);
    }
    auto moved = broken(harness, *lock.time, run.model().time(), [&](const LogicRecord& r) {
        return r.outputs.lock && r.status.state == state_closed && r.outputs.band == lock.band && r.outputs.icp == code;
    });
    check.require(!moved, moved ? "the logic moved at " + record_text(*moved) : "");
    return check.result();
}

// 15. the band override set while locked to a band that cannot hold the target, then cleared
// Lock must fall and stay low with the state closed for three restart timeouts (the override
// stops the restart). Lock has then been lost for longer than the timeout, so the clearing write
// must restart the search within 2 cycles, and the loop must lock within 2 us in a band the rule
// gives.
CaseResult override_beyond_case(const Corner& corner)
{
    Check check(corner.name("override.toggle_beyond_reach"));
    double fout = 16 * reference_hz;
    BenchRun run(corner.p, corner.factory, corner.setup(fout));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();
    // the nearest band that cannot reach the target, slow path included
    int band = -1;
    for (int distance = 1; distance < 8 && band < 0; ++distance)
        for (int candidate : {lock.band - distance, lock.band + distance}) {
            if (band >= 0 || candidate < 0 || candidate > 7)
                continue;
            auto reach = corner.reach(candidate);
            if (fout > reach.high * (1.0 + move_margin) || fout < reach.low * (1.0 - move_margin))
                band = candidate;
        }
    if (!check.require(band >= 0, "every band reaches the target"))
        return check.result();
    run.run_to(*lock.time + settle_after_lock_s);

    const auto& harness = run.harness();
    long write_cycle = harness.cycle() + 2;
    run.harness().write(write_cycle, 1, 8 | band);
    double written = run.stimulus().rise_time(write_cycle);
    auto drop = run.run_until(written + stay_locked_s, unlocked);
    if (!check.require(drop.has_value(), "lock still high " + us(stay_locked_s) + " after the override to band "
                                             + std::to_string(band)))
        return check.result();
    run.run_to(*drop + 3.0 * restart_cycles * run.period());
    auto moved = broken(harness, *drop, run.model().time(), [&](const LogicRecord& r) {
        return !r.outputs.lock && r.status.state == state_closed && r.outputs.band == band;
    });
    check.require(!moved, moved ? "with the override set the logic moved at " + record_text(*moved) : "");

    long clear_cycle = harness.cycle() + 2;
    run.harness().write(clear_cycle, 1, 0);
    double cleared = run.stimulus().rise_time(clear_cycle);
    auto restart = run.run_until(cleared + 8.0 * run.period(), in_state(state_hold));
    if (!check.require(restart.has_value(), "no restart after the override was cleared"))
        return check.result();
    check.require(harness.at(*restart).cycle - clear_cycle <= 2,
                  "restart " + std::to_string(harness.at(*restart).cycle - clear_cycle) + " cycles after the write");
    auto again = run.run_until(cleared + lock_limit_s, locked);
    if (!check.require(again.has_value(), "no lock within " + us(lock_limit_s) + " of the clearing write"))
        return check.result();
    check_sequence(check, harness, cleared, *again);
    Locked relock{again, harness.at(*again).status, harness.at(*again).outputs.band, 0.0};
    check_band(check, corner, relock, fout);
    check.require(!harness.first([](const LogicRecord& r) { return r.status.cal_fail; }), "cal_fail was set");
    if (check.failed())
        return check.result();
    return {check.result().name, true, "band " + std::to_string(lock.band) + " to " + std::to_string(band)};
}

// 11. lock from reset with the mid-window reference still settling through the first counts
// The ring runs fast while the reference settles, so the search may keep a band below the one the
// rule gives a settled ring. That passes as long as the loop locks with room in the window.
CaseResult settle_case(const Corner& corner, int ratio)
{
    Check check(corner.name("ref_settle.n" + std::to_string(ratio)));
    auto p = corner.p;
    if (!(p.ref_settle_s > 0.0))
        p.ref_settle_s = settle_default_s;
    double fout = ratio * reference_hz;
    BenchRun run(p, corner.factory, corner.setup(fout, ratio));
    std::string tau = fixed(p.ref_settle_s * 1e9, 0) + " ns";
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no lock within " + us(lock_limit_s) + " with the reference settling in "
                                                  + tau))
        return check.result();
    check_sequence(check, run.harness(), 0.0, *lock.time);
    run.run_to(*lock.time + stay_locked_s);
    auto dropped = run.harness().first(unlocked, *lock.time);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time) : "");
    check.require(!run.harness().first([](const LogicRecord& r) { return r.status.cal_fail; }), "cal_fail was set");
    double spare = window_spare(p, lock.vctrl);
    check.require(spare >= spare_needed, "vctrl " + fixed(lock.vctrl, 3) + " V at lock leaves "
                                             + fixed(spare * 100.0, 1) + " % of the window");
    if (check.failed())
        return check.result();

    auto bands = corner.expected(fout);
    std::string note = "tau " + tau + ", band " + std::to_string(lock.status.band_found) + ", "
                       + fixed(spare * 100.0, 1) + " % spare at lock";
    if (!bands.count(lock.status.band_found))
        note += ", the rule gives a settled ring " + band_list(bands);
    return {check.result().name, true, note};
}

// 8. the ring drifts while locked and the slow path takes it
CaseResult drift_case(const Corner& corner, double change)
{
    Check check(corner.name(change < 0 ? "drift.minus_10pct" : "drift.plus_10pct"));
    const auto& p = corner.p;
    if (!check.require(p.has("slow_integrator") && p.has("slow_gain"), "no slow path tables"))
        return check.result();
    BenchRun run(p, corner.factory, corner.setup(16 * reference_hz));
    auto lock = lock_from_reset(run, lock_limit_s);
    if (!check.require(lock.time.has_value(), "no first lock"))
        return check.result();

    run.run_to(*lock.time + recenter_settle_s);
    double start = run.model().time();
    auto factor = slow_factor(p);
    double factor_start = factor(run.model().state().vslow);
    run.model().change_drift({start, drift_s, change});
    run.clear_vctrl_range();
    run.run_to(start + drift_s + drift_tail_s);

    auto dropped = run.harness().first(unlocked, *lock.time);
    check.require(!dropped, dropped ? "lock fell at " + us(dropped->time - start) + " into the drift" : "");
    double low = run.vctrl_low();
    double high = run.vctrl_high();
    double spare = std::min(window_spare(p, low), window_spare(p, high));
    check.require(spare >= spare_needed, "vctrl from " + fixed(low, 3) + " to " + fixed(high, 3) + " V leaves "
                                             + fixed(spare * 100.0, 1) + " % of the window");
    double taken = std::log(factor(run.model().state().vslow) / factor_start) / -std::log1p(change);
    check.require(taken >= 0.5, "the slow path took " + fixed(taken * 100.0, 0) + " % of the drift");
    return check.result();
}

// 4. a ring that never starts
CaseResult dead_case(const Parameters& p, const LogicFactory& factory)
{
    Check check("synthetic.dead_oscillator");
    RunSetup setup;
    setup.fout = 16 * reference_hz;
    setup.start_v = p.search_v;
    BenchRun run(p, factory, setup);
    auto failed = run.run_until(lock_limit_s * 2, in_state(state_failed));
    if (!check.require(failed.has_value(), "the sequencer never reached state failed"))
        return check.result();
    run.run_to(*failed + stay_locked_s);
    check.require(run.harness().last().status.cal_fail, "cal_fail not set");
    check.require(run.harness().last().status.state == state_failed, "left state failed with no write");
    check_timeout(check, run.harness(), 0.0);

    // any register write restarts it, here register 2 at its reset value
    run.harness().write(run.harness().cycle() + 2, 2, 0);
    double written = run.model().time();
    auto restarted = run.run_until(written + 10.0 * run.period(), in_state(state_hold));
    if (check.require(restarted.has_value(), "no restart after a register write")) {
        auto again = run.run_until(*restarted + lock_limit_s * 2, in_state(state_failed));
        check.require(again.has_value() && run.harness().at(*again).status.cal_fail,
                      "the restarted search did not fail again");
    }
    check.require(!run.harness().first(locked), "lock rose");
    return check.result();
}

}  // namespace

// Status

Status Status::of(int value)
{
    return {(value & 0x80) != 0, (value & 0x40) != 0, (value & 0x20) != 0, (value >> 2) & 7, value & 3};
}

bool Status::operator==(const Status& other) const
{
    return lock == other.lock && cal_fail == other.cal_fail && ref_lost == other.ref_lost
           && band_found == other.band_found && state == other.state;
}

// Harness

void Harness::write(long cycle, int addr, int data)
{
    if (cycle <= cycle_)
        throw ParameterError("a register write must be for a reference cycle still to come");
    writes_.push_back({cycle, addr, data});
}

void Harness::reset(long first_cycle, long last_cycle)
{
    if (first_cycle <= cycle_ || last_cycle <= first_cycle)
        throw ParameterError("a reset must start on a reference cycle still to come and last at least one cycle");
    resets_.push_back({first_cycle, last_cycle});
}

LogicOutputs Harness::evaluate(const LogicInputs& inputs, double t)
{
    // levels in reset are where the clocks start, not edges
    if (!inputs.rst_n) {
        ref_level_ = inputs.ref_clk;
        div_level_ = inputs.div_clk;
    }
    bool rise = inputs.ref_clk && !ref_level_;
    bool fall = !inputs.ref_clk && ref_level_;
    if (rise) {
        ++cycle_;
        ref_rises_.push_back(t);
    }
    if (fall)
        ref_falls_.push_back(t);
    if (inputs.div_clk && !div_level_)
        div_rises_.push_back(t);
    ref_level_ = inputs.ref_clk;
    div_level_ = inputs.div_clk;

    if (fall)
        for (const auto& reset : resets_) {
            if (reset.first == cycle_)
                reset_on_ = true;
            if (reset.last == cycle_)
                reset_on_ = false;
        }

    // bus: a write from its rise to the next fall, else a read of status
    if (fall)
        bus_on_ = false;
    if (rise)
        for (const auto& write : writes_)
            if (write.cycle == cycle_) {
                bus_ = write;
                bus_on_ = true;
            }
    LogicInputs driven = inputs;
    driven.rst_n = inputs.rst_n && !reset_on_;
    driven.cfg_we = bus_on_;
    driven.cfg_addr = bus_on_ ? bus_.addr : 3;
    driven.cfg_wdata = bus_on_ ? bus_.data : 0;
    if (quiet_sampler) {
        driven.early = false;
        driven.late = false;
    }

    auto outputs = logic_.evaluate(driven, t);
    Status status = driven.cfg_addr == 3 ? Status::of(outputs.cfg_rdata)
                                         : (records_.empty() ? Status{} : records_.back().status);
    if (records_.empty() || outputs_differ(outputs, records_.back().outputs) || status != records_.back().status)
        records_.push_back({t, cycle_, outputs, status});
    return outputs;
}

const LogicRecord* Harness::first(const std::function<bool(const LogicRecord&)>& test, double from) const
{
    auto start = std::lower_bound(records_.begin(), records_.end(), from,
                                  [](const LogicRecord& record, double t) { return record.time < t; });
    for (auto it = start; it != records_.end(); ++it)
        if (test(*it))
            return &*it;
    return nullptr;
}

const LogicRecord& Harness::at(double t) const
{
    if (records_.empty())
        throw ParameterError("the logic has not been evaluated");
    auto after = std::upper_bound(records_.begin(), records_.end(), t,
                                  [](double time, const LogicRecord& record) { return time < record.time; });
    return after == records_.begin() ? *after : *std::prev(after);
}

std::vector<int> Harness::states(double from, double to) const
{
    std::vector<int> list = {at(from).status.state};
    for (const auto& record : records_)
        if (record.time > from && record.time <= to && record.status.state != list.back())
            list.push_back(record.status.state);
    return list;
}

long Harness::div_rises_between(double from, double to) const
{
    auto first = std::upper_bound(div_rises_.begin(), div_rises_.end(), from);
    auto last = std::upper_bound(div_rises_.begin(), div_rises_.end(), to);
    return static_cast<long>(last - first);
}

// BenchRun

BenchRun::BenchRun(const Parameters& p, const LogicFactory& factory, const RunSetup& setup)
    : logic_(factory()), harness_(*logic_)
{
    if (!(setup.fout > 0.0))
        throw ParameterError("a bench run needs a positive target frequency");
    stimulus_.period = setup.ratio / setup.fout;
    stimulus_.first_rise = stimulus_.period / 2.0;
    stimulus_.jitter_rms = setup.jitter_rms;
    stimulus_.jitter_seed = setup.jitter_seed;
    harness_.quiet_sampler = setup.quiet_sampler;
    if (setup.ratio != 16)
        harness_.write(1, 0, code_of_ratio(setup.ratio));

    ModelOptions options;
    options.start = {setup.start_v, setup.start_v, p.slow_mid_v, 0.0};
    options.divider_share = setup.divider_share;
    options.max_substep = bench_substep_s;
    model_ = std::make_unique<LoopModel>(p, harness_, stimulus_, options);
    clear_vctrl_range();
}

void BenchRun::step(double to)
{
    model_->run_until(to);
    double vctrl = model_->state().vctrl;
    vctrl_low_ = std::min(vctrl_low_, vctrl);
    vctrl_high_ = std::max(vctrl_high_, vctrl);
}

void BenchRun::run_to(double t)
{
    while (model_->time() < t)
        step(std::min(t, model_->time() + stimulus_.period));
}

std::optional<double> BenchRun::run_until(double limit, const std::function<bool(const LogicRecord&)>& test)
{
    const auto& all = harness_.records();
    while (checked_ < all.size() && all[checked_].time < model_->time())
        ++checked_;
    while (true) {
        const auto& records = harness_.records();
        for (; checked_ < records.size(); ++checked_)
            if (test(records[checked_]))
                return records[checked_++].time;
        if (model_->time() >= limit)
            return std::nullopt;
        step(std::min(limit, model_->time() + stimulus_.period));
    }
}

void BenchRun::change_reference(const Stimulus& stimulus)
{
    model_->change_reference(stimulus);
    stimulus_ = stimulus;
}

void BenchRun::clear_vctrl_range()
{
    vctrl_low_ = model_->state().vctrl;
    vctrl_high_ = vctrl_low_;
}

// Rules and reach

std::set<int> search_bands(const Tuning& tuning, double search_v, double fout)
{
    constexpr double tolerance = 1e-6;
    std::set<int> found;
    std::function<void(int, int)> decide = [&](int code, int bit) {
        if (bit < 0) {
            found.insert(code);
            return;
        }
        int trial = code | (1 << bit);
        double periods = 64.0 * tuning.frequency(trial, search_v) / fout;
        // a window of L divider periods counts floor(L) or ceil(L) edges
        if (periods < 64.0 + tolerance)
            decide(trial, bit - 1);
        if (periods > 63.0 - tolerance)
            decide(code, bit - 1);
    };
    decide(0, 2);
    return found;
}

Reach band_reach(const Parameters& p, const Tuning& tuning, int band)
{
    constexpr int points = 1000;
    auto span = [&](const Curve& curve, double from, double to) {
        Reach reach{std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity()};
        for (int k = 0; k <= points; ++k) {
            double value = curve(from + (to - from) * k / points);
            reach.low = std::min(reach.low, value);
            reach.high = std::max(reach.high, value);
        }
        return reach;
    };
    auto reach = span(tuning.curve(band), 0.0, p.vdd_v);
    if (p.has("slow_integrator")) {
        auto factor = span(slow_factor(p), p.slow_low_v, p.slow_high_v);
        reach.low *= factor.low;
        reach.high *= factor.high;
    }
    return reach;
}

double window_spare(const Parameters& p, double vctrl)
{
    return std::min(vctrl - p.window_low_v, p.window_high_v - vctrl) / (p.window_high_v - p.window_low_v);
}

std::vector<int> bands_holding(const Parameters& p, const Tuning& tuning, double fout)
{
    std::vector<int> bands;
    for (int band : tuning.bands())
        if (tuning.vctrl_for(band, fout, p.window_low_v, p.window_high_v))
            bands.push_back(band);
    return bands;
}

// Case lists

std::vector<CaseResult> corner_cases(const Parameters& p, const std::string& prefix, const LogicFactory& factory,
                                     Notes& notes)
{
    p.require({"tuning", "pump"});
    Corner corner{p, prefix, Tuning(p.table("tuning")), factory, pump_codes(factory)};
    for (int band = 0; band < 8; ++band)
        if (!corner.tuning.has(band))
            throw ParameterError(p.path + ": the tuning table has no band " + std::to_string(band));

    std::vector<CaseResult> cases;
    for (int ratio : loop_ratios)
        for (bool from_vdd : {false, true})
            cases.push_back(lock_case(corner, ratio, from_vdd));

    double least = std::numeric_limits<double>::infinity();
    std::string where;
    for (int band = 0; band < 7; ++band)
        cases.push_back(band_edge_case(corner, band, least, where));
    if (std::isfinite(least))
        notes.push_back("# least spare " + prefix + " = " + fixed(least * 100.0, 1) + " % of the window (" + where
                        + ")");
    else
        notes.push_back("# least spare " + prefix + ": no run locked");

    cases.push_back(slip_case(corner, false));
    cases.push_back(slip_case(corner, true));
    cases.push_back(offset_case(corner));
    cases.push_back(range_case(corner, true));
    cases.push_back(range_case(corner, false));
    cases.push_back(relock_case(corner));
    cases.push_back(ratio_change_case(corner));
    cases.push_back(stop_case(corner, false));
    cases.push_back(stop_case(corner, true));
    for (int ratio : loop_ratios)
        cases.push_back(jitter_case(corner, ratio));
    cases.push_back(override_case(corner, false));
    cases.push_back(override_case(corner, true));
    cases.push_back(drift_case(corner, -drift_change));
    cases.push_back(drift_case(corner, drift_change));
    cases.push_back(trim_override_case(corner));
    cases.push_back(pump_override_case(corner));
    cases.push_back(search_stop_case(corner, false));
    cases.push_back(search_stop_case(corner, true));
    for (long cycle : reset_search_cycles)
        cases.push_back(reset_search_case(corner, cycle));
    cases.push_back(pump_codes_case(corner));
    cases.push_back(pump_band_case(corner));
    cases.push_back(override_toggle_case(corner));
    cases.push_back(override_same_case(corner));
    cases.push_back(override_beyond_case(corner));
    for (int ratio : loop_ratios)
        cases.push_back(settle_case(corner, ratio));
    return cases;
}

std::vector<CaseResult> synthetic_cases(const std::string& folder, const LogicFactory& factory, Notes& notes)
{
    std::vector<CaseResult> cases;
    auto dead = read_parameters(folder + "/" + synthetic_files[0]);
    dead.require({"tuning", "pump"});
    cases.push_back(dead_case(dead, factory));

    // the search's end codes: every bit kept, and none
    for (const auto& [file, ratio, name] :
         {std::tuple<std::string, int, std::string>{synthetic_files[1], 16, "synthetic.band7_target"},
          std::tuple<std::string, int, std::string>{synthetic_files[2], 12, "synthetic.band0_target"}}) {
        auto p = read_parameters(folder + "/" + file);
        p.require({"tuning", "pump"});
        Corner corner{p, name, Tuning(p.table("tuning")), factory};
        auto bands = corner.expected(ratio * reference_hz);
        notes.push_back("# " + name + ": the rule gives band " + band_list(bands) + " at N = " + std::to_string(ratio));
        for (bool from_vdd : {false, true})
            cases.push_back(lock_case(corner, ratio, from_vdd));
    }
    return cases;
}

std::vector<CaseResult> synthetic_cases_missing()
{
    std::vector<CaseResult> cases;
    const std::string reason = "no synthetic folder given (--synthetic)";
    cases.push_back({"synthetic.dead_oscillator", false, reason});
    for (const char* name : {"synthetic.band7_target.lock.n16", "synthetic.band0_target.lock.n12"})
        for (const char* start : {".from_0v", ".from_vdd"})
            cases.push_back({std::string(name) + start, false, reason});
    return cases;
}

// 9. registers

namespace {

// The logic on its own with a slow reference and no divider
class Bus {
public:
    explicit Bus(Logic& logic) : logic_(logic) { in_.rst_n = false; }

    void reset(bool on) { in_.rst_n = !on; }

    void cycle()
    {
        t_ += half_;
        in_.ref_clk = true;
        outputs_ = logic_.evaluate(in_, t_);
        t_ += half_;
        in_.ref_clk = false;
        outputs_ = logic_.evaluate(in_, t_);
    }

    int read(int addr)
    {
        in_.cfg_addr = addr;
        outputs_ = logic_.evaluate(in_, t_);
        return outputs_.cfg_rdata;
    }

    void write(int addr, int data)
    {
        in_.cfg_we = true;
        in_.cfg_addr = addr;
        in_.cfg_wdata = data;
        cycle();
        in_.cfg_we = false;
        in_.cfg_wdata = 0;
    }

    const LogicOutputs& outputs() const { return outputs_; }

private:
    Logic& logic_;
    LogicInputs in_;
    LogicOutputs outputs_;
    double t_ = 0.0;
    double half_ = 0.5 / reference_hz;
};

void expect_read(Check& check, Bus& bus, int addr, int expected, const std::string& when)
{
    int value = bus.read(addr);
    check.require(value == expected, "address " + std::to_string(addr) + " reads " + hex(value) + " " + when
                                         + ", not " + hex(expected));
}

}  // namespace

std::vector<CaseResult> register_cases(const LogicFactory& factory)
{
    std::vector<CaseResult> cases;
    const int reset_values[4] = {2, 0, 0, 0};

    {
        Check check("registers.reset_values");
        auto logic = factory();
        Bus bus(*logic);
        for (int k = 0; k < 4; ++k)
            bus.cycle();
        for (int addr = 0; addr < 4; ++addr)
            expect_read(check, bus, addr, reset_values[addr], "in reset");
        const auto& out = bus.outputs();
        check.require(out.power_down && out.vc_hold && !out.pump_en && !out.lock && out.precharge,
                      "in reset power_down, vc_hold, pump_en, lock, precharge read " + std::to_string(out.power_down)
                          + std::to_string(out.vc_hold) + std::to_string(out.pump_en) + std::to_string(out.lock)
                          + std::to_string(out.precharge) + ", not 11001");
        bus.reset(false);
        bus.cycle();
        check.require(!out.power_down && out.vc_hold && !out.pump_en && out.precharge,
                      "one cycle after release power_down, vc_hold, pump_en, precharge read "
                          + std::to_string(out.power_down) + std::to_string(out.vc_hold) + std::to_string(out.pump_en)
                          + std::to_string(out.precharge) + ", not 0101");
        bus.cycle();
        for (int addr = 0; addr < 4; ++addr)
            expect_read(check, bus, addr, reset_values[addr], "after release");
        cases.push_back(check.result());
    }

    {
        Check check("registers.write_read");
        auto logic = factory();
        Bus bus(*logic);
        bus.cycle();
        bus.reset(false);
        bus.cycle();
        struct Access {
            int addr;
            int data;
        };
        for (const auto& access : {Access{0, 0}, Access{0, 1}, Access{0, 2}, Access{1, 0x0d}, Access{1, 0x03},
                                   Access{1, 0x08}, Access{2, 0x00}, Access{2, 0x13}, Access{2, 0x0a},
                                   Access{2, 0x1f}, Access{2, 0x00}}) {
            bus.write(access.addr, access.data);
            expect_read(check, bus, access.addr, access.data, "after a write of " + hex(access.data));
        }
        int status = bus.read(3);
        bus.write(3, 0xff);
        expect_read(check, bus, 3, status, "after a write to the read-only status");
        check.require(bus.outputs().ratio == 2,
                      "ratio port " + std::to_string(bus.outputs().ratio) + " after a write of 2");
        cases.push_back(check.result());
    }

    {
        Check check("registers.ratio_3_reads_2");
        auto logic = factory();
        Bus bus(*logic);
        bus.cycle();
        bus.reset(false);
        bus.cycle();
        bus.write(0, 0);
        expect_read(check, bus, 0, 0, "after a write of 0");
        bus.write(0, 3);
        expect_read(check, bus, 0, 2, "after a write of 3");
        check.require(bus.outputs().ratio == 2, "ratio port " + std::to_string(bus.outputs().ratio)
                                                    + " after a write of 3");
        cases.push_back(check.result());
    }

    {
        Check check("registers.icp_port");
        auto logic = factory();
        Bus bus(*logic);
        bus.cycle();
        int table_code = bus.outputs().icp;
        bus.reset(false);
        bus.cycle();
        bus.cycle();
        check.require(bus.outputs().icp == table_code, "icp port " + std::to_string(bus.outputs().icp)
                                                           + " after release, " + std::to_string(table_code)
                                                           + " in reset");

        // the override's code one clock after the write, then the table's again
        for (int code : {15, 0, 9, 3}) {
            bus.write(2, 0x10 | code);
            bus.cycle();
            check.require(bus.outputs().icp == code, "icp port " + std::to_string(bus.outputs().icp)
                                                         + " after a write of " + hex(0x10 | code));
        }
        bus.write(2, 0xe6);
        expect_read(check, bus, 2, 0x06, "after a write of 0xe6");
        bus.cycle();
        check.require(bus.outputs().icp == table_code, "icp port " + std::to_string(bus.outputs().icp)
                                                           + " with the override off, not the table's "
                                                           + std::to_string(table_code));
        cases.push_back(check.result());
    }
    return cases;
}

}  // namespace tisane
