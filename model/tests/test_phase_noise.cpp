#include "command.hpp"
#include "signals.hpp"

#include "phase_noise.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

const double period = 200e-12;
const double amplitude = 0.19;
const double capacitance = 25e-15;
const double qmax = capacitance * 2.0 * amplitude;

tisane::KickPlan plan()
{
    return tisane::KickPlan{0.5e-9, 2.55 * period, 20, 3e-12, 40e-18};
}

bool fails(const std::function<void()>& action)
{
    try {
        action();
    } catch (const tisane::MeasureError&) {
        return true;
    } catch (const tisane::WaveformError&) {
        return true;
    }
    return false;
}

double ramp(double x)
{
    return std::clamp(x, 0.0, 1.0);
}

// Ring waveforms whose phase moves by gamma(x) q / qmax 20 ps after each kick, x being the
// phase at the kick's centre. The kicked node also takes a step of jump_sign 2 q / C that decays.
// Alternating kicks take q out every second time.
double sign_of(const tisane::KickPlan& kicks, std::size_t k)
{
    return (kicks.alternate && k % 2) ? -1.0 : 1.0;
}

struct Ring {
    std::vector<double> kick_phase;
    std::vector<double> kick_step;
    tisane::KickPlan kicks;
    double jump_sign;

    double theta(double t) const
    {
        double value = 2.0 * test::pi * t / period;
        for (std::size_t k = 0; k < kick_step.size(); ++k) {
            double end = kicks.first + static_cast<double>(k) * kicks.spacing + kicks.duration;
            value += kick_step[k] * ramp((t - end) / 20e-12);
        }
        return value;
    }

    double bump(double t) const
    {
        double sum = 0.0;
        for (std::size_t k = 0; k < kicks.count; ++k) {
            double start = kicks.first + static_cast<double>(k) * kicks.spacing;
            double end = start + kicks.duration;
            if (t < start)
                break;
            double rise = ramp((t - start) / kicks.duration);
            double decay = t > end ? std::exp(-(t - end) / 10e-12) : 1.0;
            sum += sign_of(kicks, k) * jump_sign * 2.0 * kicks.charge / capacitance * rise * decay;
        }
        return sum;
    }
};

Ring ring(const std::function<double(double)>& gamma, const tisane::KickPlan& kicks, double jump_sign = 1.0)
{
    Ring result{{}, {}, kicks, jump_sign};
    for (std::size_t k = 0; k < kicks.count; ++k) {
        double centre = kicks.first + static_cast<double>(k) * kicks.spacing + 0.5 * kicks.duration;
        double x = std::fmod(result.theta(centre), 2.0 * test::pi);
        result.kick_phase.push_back(x);
        result.kick_step.push_back(sign_of(kicks, k) * gamma(x) * kicks.charge / qmax);
    }
    return result;
}

struct Runs {
    std::vector<double> kicked_time;
    std::vector<double> plain_time;
    tisane::KickRuns traces;
};

// The kicked run has a time point at each kick's start and end, as ngspice's breakpoints give it
Runs sampled(const Ring& kicked, double end)
{
    Runs runs;
    runs.kicked_time = test::uneven_times(end, 0.2e-12, 0.6e-12, 7);
    for (std::size_t k = 0; k < kicked.kicks.count; ++k) {
        double start = kicked.kicks.first + static_cast<double>(k) * kicked.kicks.spacing;
        runs.kicked_time.push_back(start);
        runs.kicked_time.push_back(start + kicked.kicks.duration);
    }
    std::sort(runs.kicked_time.begin(), runs.kicked_time.end());
    runs.plain_time = test::uneven_times(end, 0.2e-12, 0.6e-12, 11);
    auto& traces = runs.traces;
    auto plain_theta = [](double t) { return 2.0 * test::pi * t / period; };
    traces.node_kicked = test::sample(runs.kicked_time, [&](double t) {
        return 2.0 * amplitude * std::sin(kicked.theta(t)) + kicked.bump(t);
    });
    traces.node_plain = test::sample(runs.plain_time, [&](double t) { return 2.0 * amplitude * std::sin(plain_theta(t)); });
    traces.single_plain = test::sample(runs.plain_time, [&](double t) { return 0.45 + amplitude * std::sin(plain_theta(t)); });
    for (int j = 1; j < 4; ++j) {
        double lag = j * test::pi / 4.0;
        traces.taps_kicked.push_back(test::sample(runs.kicked_time, [&](double t) {
            return 2.0 * amplitude * std::sin(kicked.theta(t) - lag);
        }));
        traces.taps_plain.push_back(test::sample(runs.plain_time, [&](double t) {
            return 2.0 * amplitude * std::sin(plain_theta(t) - lag);
        }));
    }
    return runs;
}

double run_end(const tisane::KickPlan& kicks)
{
    return kicks.first + static_cast<double>(kicks.count) * kicks.spacing + 50e-12;
}

// Noise tables on 1e4 to 1e9 Hz, ten points a decade
std::vector<double> grid()
{
    std::vector<double> frequency;
    for (int k = 0; k <= 50; ++k)
        frequency.push_back(1e4 * std::pow(10.0, k / 10.0));
    return frequency;
}

tisane::Table table(const std::string& path, const std::vector<std::string>& names,
                    const std::vector<std::function<double(double)>>& columns)
{
    tisane::Table result{path, {"frequency"}, {grid()}};
    for (std::size_t c = 0; c < names.size(); ++c) {
        result.names.push_back(names[c]);
        result.columns.emplace_back();
        for (double f : grid())
            result.columns.back().push_back(columns[c](f));
    }
    return result;
}

// 3 pA/rtHz of flicker at 1 MHz on one load device, 4 pA/rtHz white, 2 pA/rtHz on a tail device
const double white_density = 4e-12;
double flicker_density(double f)
{
    return 3e-12 * std::sqrt(1e6 / f);
}
double tail_device_density(double)
{
    return 2e-12;
}

std::vector<tisane::Table> cycle_tables(std::size_t count, bool with_flicker)
{
    std::vector<tisane::Table> tables;
    for (std::size_t i = 0; i < count; ++i) {
        auto flicker = [&](double f) { return with_flicker ? flicker_density(f) : 0.0; };
        auto total = [&](double f) {
            return std::sqrt(std::pow(white_density, 2) + std::pow(flicker(f), 2) + std::pow(tail_device_density(f), 2));
        };
        tables.push_back(table("point" + std::to_string(i), {"total", "flicker_ndiode_p", "tail_flicker_nleg"},
                               {total, flicker, tail_device_density}));
    }
    return tables;
}

// Tail sum with 1e-24 A^2/Hz of flicker at 1 MHz and 2e-24 A^2/Hz from the bias lines
tisane::Table tail_table()
{
    auto flicker = [](double f) { return std::sqrt(1e-24 * 1e6 / f); };
    auto device = [&](double f) { return std::sqrt(std::pow(flicker(f), 2) + 0.5e-24); };
    auto total = [&](double f) { return std::sqrt(std::pow(device(f), 2) + 2e-24); };
    return table("tail", {"total", "device_nleg", "flicker_nleg"}, {total, device, flicker});
}

std::vector<tisane::IsfPoint> isf_of(const std::function<double(double)>& gamma, int count = 32)
{
    std::vector<tisane::IsfPoint> points;
    for (int k = 0; k < count; ++k) {
        double x = 2.0 * test::pi * k / count;
        points.push_back({x, gamma(x)});
    }
    return points;
}

void test_isf()
{
    // known ISF back from the crossings
    auto kicks = plan();
    auto gamma = [](double x) { return 0.2 + 1.5 * std::cos(x); };
    auto truth = ring(gamma, kicks);
    auto runs = sampled(truth, run_end(kicks));
    auto isf = tisane::measure_isf(runs.traces, kicks);
    assert(isf.kicks.size() == kicks.count);
    assert(test::near(isf.period, period, 1e-16));
    assert(test::near(isf.capacitance, capacitance, 0.02 * capacitance));
    assert(test::near(isf.swing, 2.0 * amplitude, 1e-4));
    assert(test::near(isf.qmax, qmax, 0.02 * qmax));
    for (std::size_t k = 0; k < kicks.count; ++k) {
        assert(test::near(isf.kicks[k].phase, truth.kick_phase[k], 1e-4));
        assert(test::near(isf.kicks[k].gamma, gamma(truth.kick_phase[k]) * isf.qmax / qmax, 0.01));
    }
    assert(test::near(isf.gamma_dc, 0.2, 0.01));
    assert(test::near(isf.gamma_rms, std::sqrt(0.04 + 1.125), 0.02));

    // the same ISF from kicks that alternate in sign, two cycles apart
    auto alternating = kicks;
    alternating.alternate = true;
    alternating.spacing = 2.05 * period;
    auto back_and_forth = ring(gamma, alternating);
    auto paired = tisane::measure_isf(sampled(back_and_forth, run_end(alternating)).traces, alternating);
    assert(paired.kicks[1].shift * paired.kicks[1].gamma > 0.0);
    for (std::size_t k = 0; k < alternating.count; ++k)
        assert(test::near(paired.kicks[k].gamma, gamma(back_and_forth.kick_phase[k]) * paired.qmax / qmax, 0.01));
    assert(fails([&] { tisane::measure_isf(sampled(back_and_forth, run_end(alternating)).traces, [&] {
        auto same_sign = alternating;
        same_sign.alternate = false;
        return same_sign;
    }()); }));

    // an edge pulled early reads positive, one pushed late negative
    auto early = tisane::measure_isf(sampled(ring([](double) { return 1.0; }, kicks), run_end(kicks)).traces, kicks);
    auto late = tisane::measure_isf(sampled(ring([](double) { return -1.0; }, kicks), run_end(kicks)).traces, kicks);
    assert(early.kicks.front().shift < 0.0 && early.gamma_dc > 0.9);
    assert(late.kicks.front().shift > 0.0 && late.gamma_dc < -0.9);

    // The same waveforms read with twice the charge give twice the capacitance, so gamma stays.
    auto doubled = kicks;
    doubled.charge *= 2.0;
    auto same = tisane::measure_isf(runs.traces, doubled);
    assert(test::near(same.capacitance, 2.0 * isf.capacitance, 1e-6 * capacitance));
    assert(test::near(same.gamma_rms, isf.gamma_rms, 1e-6));

    // a kick of the wrong polarity, one over 1 % of qmax, too few kicks, runs cut short
    assert(fails([&] { tisane::measure_isf(sampled(ring(gamma, kicks, -1.0), run_end(kicks)).traces, kicks); }));
    auto heavy = kicks;
    heavy.charge = 0.02 * qmax;
    assert(fails([&] { tisane::measure_isf(sampled(ring(gamma, heavy), run_end(heavy)).traces, heavy); }));
    auto few = kicks;
    few.count = 6;
    assert(fails([&] { tisane::measure_isf(runs.traces, few); }));
    auto beyond = kicks;
    beyond.count = 21;
    assert(fails([&] { tisane::measure_isf(runs.traces, beyond); }));
    auto close = kicks;
    close.spacing = 1.5 * period;
    assert(fails([&] { tisane::measure_isf(runs.traces, close); }));
}

void test_gamma_at()
{
    std::vector<tisane::IsfPoint> points{{0.5, 1.0}, {2.0, 4.0}, {4.0, -2.0}, {6.0, 2.0}};
    assert(test::near(tisane::gamma_at(points, 1.25), 2.5, 1e-12));
    assert(test::near(tisane::gamma_at(points, 5.0), 0.0, 1e-12));

    // across the wrap from 6.0 to 0.5 + 2 pi
    double span = 0.5 + 2.0 * test::pi - 6.0;
    assert(test::near(tisane::gamma_at(points, 0.0), 2.0 - (2.0 * test::pi - 6.0) / span, 1e-12));
    assert(test::near(tisane::gamma_at(points, 2.0 * test::pi + 1.25), 2.5, 1e-12));
    assert(test::near(tisane::gamma_at(points, -2.0 * test::pi + 1.25), 2.5, 1e-12));
}

void test_cycle()
{
    auto times = test::uneven_times(3e-9, 0.5e-12, 2e-12);
    auto ref = test::sample(times, [](double t) { return std::sin(2.0 * test::pi * t / period); });
    auto high = test::sample(times, [](double t) { return 0.3 + 0.1 * std::sin(2.0 * test::pi * t / period); });
    auto cycle = tisane::sample_cycle(ref, {high}, 0.0, 16, tisane::Window{0.0, 2.05e-9});
    assert(test::near(cycle.period, period, 1e-15));
    assert(cycle.points.size() == 16);
    assert(test::near(cycle.points.front().time, 1.8e-9, 1e-15));
    for (std::size_t i = 0; i < 16; ++i) {
        double x = 2.0 * test::pi * static_cast<double>(i) / 16.0;
        assert(test::near(cycle.points[i].phase, x, 1e-12));
        assert(test::near(cycle.points[i].values.front(), 0.3 + 0.1 * std::sin(x), 1e-4));
    }
    assert(test::near(cycle.means.front(), 0.3, 1e-5));
    assert(fails([&] { tisane::sample_cycle(ref, {high}, 0.0, 16, tisane::Window{0.0, 0.15e-9}); }));
}

void test_phase_noise()
{
    // white source and a sine ISF: 10 log10(0.5 * (4 pA)^2 / (2 (10 fC)^2 (2 pi 1 MHz)^2))
    auto cosine = isf_of([](double x) { return std::cos(x); });
    auto tail = tail_table();
    auto white = tisane::phase_noise(cosine, 10e-15, cycle_tables(16, false), tail, 1e12);
    auto at_1m = tisane::phase_noise_at(white, 1e6);
    assert(test::near(tisane::dbc(at_1m.thermal), -89.943, 0.01));
    assert(test::near(tisane::dbc(tisane::phase_noise_at(white, 1e5).thermal), -69.943, 0.01));

    // tails and bias through 1 MHz/uA: 10 log10((1e12)^2 S / (2 (1 MHz)^2))
    assert(test::near(tisane::dbc(at_1m.tail), -123.010, 0.01));
    assert(test::near(tisane::dbc(at_1m.bias), -123.010 + 3.010, 0.01));
    assert(test::near(tisane::dbc(tisane::phase_noise_at(white, 1e5).tail), -123.010 + 30.0, 0.01));
    assert(test::near(tisane::dbc(at_1m.total()), 10.0 * std::log10(at_1m.thermal + at_1m.tail + at_1m.bias), 1e-9));

    // flicker goes up through gamma_dc alone
    auto offset = isf_of([](double x) { return 0.25 + std::cos(x); });
    auto both = tisane::phase_noise(offset, 10e-15, cycle_tables(16, true), tail, 1e12);
    auto split = tisane::phase_noise_at(both, 1e6);
    assert(test::near(tisane::dbc(split.flicker), -101.473, 0.01));
    assert(test::near(tisane::dbc(split.thermal), -89.431, 0.01));
    assert(test::near(tisane::dbc(tisane::phase_noise_at(both, 1e5).flicker), -101.473 + 30.0, 0.01));
    auto flicker_free = tisane::phase_noise(cosine, 10e-15, cycle_tables(16, true), tail, 1e12);
    assert(tisane::phase_noise_at(flicker_free, 1e6).flicker < 1e-3 * split.flicker);

    // twice qmax, twice the ISF, twice the tail gain, a reversed ISF
    auto wide = tisane::phase_noise_at(tisane::phase_noise(offset, 20e-15, cycle_tables(16, true), tail, 1e12), 1e6);
    assert(test::near(tisane::dbc(split.thermal) - tisane::dbc(wide.thermal), 6.021, 0.01));
    assert(test::near(tisane::dbc(split.flicker) - tisane::dbc(wide.flicker), 6.021, 0.01));
    assert(test::near(wide.tail, split.tail, 1e-9 * split.tail));
    auto doubled = isf_of([](double x) { return 0.5 + 2.0 * std::cos(x); });
    auto loud = tisane::phase_noise_at(tisane::phase_noise(doubled, 10e-15, cycle_tables(16, true), tail, 2e12), 1e6);
    assert(test::near(tisane::dbc(loud.thermal) - tisane::dbc(split.thermal), 6.021, 0.01));
    assert(test::near(tisane::dbc(loud.tail) - tisane::dbc(split.tail), 6.021, 0.01));
    auto reversed = isf_of([](double x) { return -0.25 - std::cos(x); });
    auto mirror = tisane::phase_noise_at(tisane::phase_noise(reversed, 10e-15, cycle_tables(16, true), tail, 1e12), 1e6);
    assert(test::near(mirror.flicker, split.flicker, 1e-9 * split.flicker));

    // between grid points the 1/f^2 slope holds
    assert(test::near(tisane::dbc(tisane::phase_noise_at(white, 2e6).thermal), -89.943 - 6.021, 0.01));

    // faults in the inputs
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, cycle_tables(7, false), tail, 1e12); }));
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, cycle_tables(16, false), tail, -1e12); }));
    assert(fails([&] { tisane::phase_noise(cosine, 0.0, cycle_tables(16, false), tail, 1e12); }));
    assert(fails([&] { tisane::phase_noise(isf_of([](double x) { return std::cos(x); }, 6), 10e-15,
                                           cycle_tables(16, false), tail, 1e12); }));
    auto shifted = cycle_tables(16, false);
    shifted[5].columns.front()[3] *= 1.01;
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, shifted, tail, 1e12); }));
    auto negative = cycle_tables(16, false);
    negative[2].columns[1][10] = -1e-12;
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, negative, tail, 1e12); }));
    auto excess = cycle_tables(16, true);
    excess[9].columns[2][0] = 2.0 * excess[9].columns[1][0];
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, excess, tail, 1e12); }));
    auto renamed = cycle_tables(16, false);
    renamed[4].names[2] = "flicker_ncross_p";
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, renamed, tail, 1e12); }));
    auto bare = tail;
    bare.names[2] = "source_nleg";
    assert(fails([&] { tisane::phase_noise(cosine, 10e-15, cycle_tables(16, false), bare, 1e12); }));
    assert(fails([&] { tisane::phase_noise_at(white, 2e9); }));
}

// Command line

std::string tool;

int run(const std::string& arguments)
{
    return test::run_tool(tool, arguments, "noise");
}

std::string contents(const std::string& path)
{
    return test::read_file(path);
}

double value_of(const std::string& name)
{
    return test::printed_value(contents("noise_output.txt"), name);
}

void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<double>>& columns)
{
    std::ofstream file(path);
    for (const auto& name : names)
        file << ' ' << name;
    file << '\n';
    char field[32];
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const auto& column : columns) {
            std::snprintf(field, sizeof field, " % .12e", column[row]);
            file << field;
        }
        file << '\n';
    }
}

void write_runs(const Runs& runs, const std::string& kicked, const std::string& plain)
{
    const auto& traces = runs.traces;
    write_wrdata(kicked, {"time", "node", "v(ph0)", "tap1", "tap2", "tap3"},
                 {runs.kicked_time, traces.node_kicked.value, traces.node_kicked.value, traces.taps_kicked[0].value,
                  traces.taps_kicked[1].value, traces.taps_kicked[2].value});
    write_wrdata(plain, {"time", "node", "v(ph0)", "tap1", "tap2", "tap3"},
                 {runs.plain_time, traces.node_plain.value, traces.single_plain.value, traces.taps_plain[0].value,
                  traces.taps_plain[1].value, traces.taps_plain[2].value});
}

void write_noise(const tisane::Table& table, const std::string& path)
{
    write_wrdata(path, table.names, table.columns);
}

void test_command_line()
{
    auto kicks = plan();
    auto runs = sampled(ring([](double x) { return 0.2 + 1.5 * std::cos(x); }, kicks), run_end(kicks));
    write_runs(runs, "noise_kicked.dat", "noise_plain.dat");
    std::string isf = "isf noise_kicked.dat noise_plain.dat node 'v(ph0)' tap1 tap2 tap3 --first 0.5e-9 --spacing 510e-12"
                      " --count 20 --duration 3e-12 --charge 40e-18 --table noise_isf.csv";
    assert(run(isf) == 0);
    assert(test::near(value_of("qmax_fc"), 9.5, 0.2));
    assert(test::near(value_of("gamma_dc"), 0.2, 0.01));
    assert(test::near(value_of("frequency_ghz"), 5.0, 1e-4));
    assert(contents("noise_isf.csv").rfind("phase_rad,gamma\n", 0) == 0);
    assert(run("cycle noise_plain.dat node 'v(ph0)' --level 0 --points 16 --to 5e-9") == 0);
    std::istringstream first_point(contents("noise_output.txt"));
    std::string word;
    int index = -1;
    double phase = -1.0;
    double level = 0.0;
    first_point >> word >> index >> phase >> level;
    assert(word == "point" && index == 0 && phase == 0.0 && test::near(level, 0.45, 1e-3));
    assert(test::near(value_of("period_ps"), 200.0, 1e-3));

    // the written ISF with the noise tables
    std::ofstream("noise_cos.csv") << "phase_rad,gamma\n";
    for (const auto& point : isf_of([](double x) { return std::cos(x); }))
        std::ofstream("noise_cos.csv", std::ios::app) << point.phase << ',' << point.gamma << '\n';
    write_noise(tail_table(), "noise_tail.dat");
    std::string points;
    auto tables = cycle_tables(16, false);
    for (std::size_t i = 0; i < tables.size(); ++i) {
        write_noise(tables[i], "noise_point" + std::to_string(i) + ".dat");
        points += " noise_point" + std::to_string(i) + ".dat";
    }
    std::string combine = "phase-noise noise_cos.csv noise_tail.dat" + points;
    assert(run(combine + " --qmax 10e-15 --tail-gain 1e12 --table noise_spectrum.csv") == 0);
    assert(test::near(value_of("pn_1m_thermal_dbc"), -89.943, 0.01));
    assert(test::near(value_of("pn_1m_tail_dbc"), -123.010, 0.01));
    assert(value_of("pn_100k_dbc") > value_of("pn_1m_dbc") + 19.9);
    assert(contents("noise_spectrum.csv").rfind("offset_hz,total_dbc,thermal_dbc,flicker_dbc,tail_dbc,bias_dbc\n10000,", 0) == 0);

    // missing and garbled files, then faults in the command line
    std::ofstream("noise_garbled.csv") << "phase_rad,gamma\n0.1,0.5\n0.2,half\n";
    assert(run(combine + " noise_absent.dat --qmax 10e-15 --tail-gain 1e12 --table noise_spectrum.csv") == 1);
    assert(run("phase-noise noise_garbled.csv noise_tail.dat" + points + " --qmax 10e-15 --tail-gain 1e12 --table x.csv") == 1);
    std::string beyond = isf;
    beyond.replace(beyond.find("--count 20"), 10, "--count 25");
    assert(run(beyond) == 1);
    assert(run(combine + " --qmax 10e-15 --tail-gain 1e12") == 2);
    assert(run("phase-noise noise_cos.csv noise_tail.dat noise_point0.dat --qmax 10e-15 --tail-gain 1e12 --table x.csv") == 2);
    assert(run("cycle noise_plain.dat node 'v(ph0)' --level 0 --points 2.5") == 2);
}

}  // namespace

int main(int argc, char** argv)
{
    test_isf();
    test_gamma_at();
    test_cycle();
    test_phase_noise();
    if (argc == 2) {
        tool = argv[1];
        test_command_line();
    }
    return 0;
}
