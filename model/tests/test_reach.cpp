// Band search and reach margins, in the library and through the built tool
#include "command.hpp"
#include "signals.hpp"

#include "measure_reach.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

std::string tool;

int run(const std::string& arguments)
{
    return test::run_tool(tool, "reach " + arguments, "reach");
}

std::string output()
{
    return test::read_file("reach_output.txt");
}

double value_of(const std::string& name)
{
    return test::printed_value(output(), name);
}

bool has_line(const std::string& line)
{
    return ("\n" + output()).find("\n" + line + "\n") != std::string::npos;
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

constexpr double ghz = 1e9;

// search for 4.8 GHz: band 4 runs slow and stays, 6 and 5 run fast and are dropped
void known_answer()
{
    tisane::HeldTrials held{{{0, 4}, 4.5 * ghz}};
    auto state = tisane::follow_search(held, 0, 4.8 * ghz);
    assert(!state.done && state.band == 6);
    held[{0, 6}] = 5.2 * ghz;
    state = tisane::follow_search(held, 0, 4.8 * ghz);
    assert(!state.done && state.band == 5);
    held[{0, 5}] = 4.9 * ghz;
    state = tisane::follow_search(held, 0, 4.8 * ghz);
    assert(state.done && state.band == 4);

    // A band exactly at the target counts 64 and loses its bit.
    tisane::HeldTrials even{{{0, 4}, 4.8 * ghz}};
    assert(tisane::follow_search(even, 0, 4.8 * ghz).band == 2);

    // 3.6 GHz from the same trials: 4 and 2 too fast, 1 slow
    tisane::HeldTrials low{{{0, 4}, 4.5 * ghz}, {{0, 2}, 3.7 * ghz}, {{0, 1}, 3.3 * ghz}};
    state = tisane::follow_search(low, 0, 3.6 * ghz);
    assert(state.done && state.band == 1);

    // 4.0 to 5.0 GHz over the window: 20 % room below 4.8 GHz, 4.17 % above
    std::vector<tisane::ReleasedPoint> released{{0, 4, 0.2, 4.0 * ghz}, {0, 4, 0.5, 5.0 * ghz}, {0, 5, 0.2, 9.0 * ghz}};
    auto result = tisane::measure_reach(held, released, 0, 4.8 * ghz, 0.2, 0.5);
    assert(result.runs.size() == 1 && result.worst == 0);
    assert(result.runs[0].band == 4);
    assert(test::near(result.runs[0].margin, 5.0 / 4.8 - 1.0, 1e-12));
    assert(test::near(tisane::reach_margin(4.0 * ghz, 5.0 * ghz, 4.2 * ghz), 0.05, 1e-12));
    assert(test::near(tisane::reach_margin(4.4 * ghz, 5.0 * ghz, 4.6 * ghz), 4.6 / 4.4 - 1.0, 1e-12));
}

// two runs of 2 % and 5 % margin, in both orders
void worst_in_both_orders()
{
    tisane::HeldTrials held;
    for (int run = 0; run < 2; ++run) {
        held[{run, 4}] = 4.5 * ghz;
        held[{run, 6}] = 5.2 * ghz;
        held[{run, 5}] = 4.9 * ghz;
    }
    std::vector<tisane::ReleasedPoint> first{
        {0, 4, 0.2, 4.0 * ghz}, {0, 4, 0.5, 4.8 * 1.02 * ghz}, {1, 4, 0.2, 4.0 * ghz}, {1, 4, 0.5, 4.8 * 1.05 * ghz}};
    auto result = tisane::measure_reach(held, first, 1, 4.8 * ghz, 0.2, 0.5);
    assert(result.worst == 0 && test::near(result.runs[result.worst].margin, 0.02, 1e-12));

    std::vector<tisane::ReleasedPoint> second{
        {1, 4, 0.5, 4.8 * 1.02 * ghz}, {1, 4, 0.2, 4.0 * ghz}, {0, 4, 0.5, 4.8 * 1.05 * ghz}, {0, 4, 0.2, 4.0 * ghz}};
    result = tisane::measure_reach(held, second, 1, 4.8 * ghz, 0.2, 0.5);
    assert(result.worst == 1 && test::near(result.runs[result.worst].margin, 0.02, 1e-12));
    assert(test::near(result.runs[0].margin, 0.05, 1e-12));
}

// every band too slow, so the search ends in band 7, which tops out at 4.6 GHz
void no_band_reaches()
{
    tisane::HeldTrials held{{{0, 4}, 3.5 * ghz}, {{0, 6}, 4.0 * ghz}, {{0, 7}, 4.3 * ghz}};
    std::vector<tisane::ReleasedPoint> released{{0, 7, 0.2, 3.9 * ghz}, {0, 7, 0.5, 4.6 * ghz}};
    auto result = tisane::measure_reach(held, released, 0, 4.8 * ghz, 0.2, 0.5);
    assert(result.runs[0].band == 7);
    assert(test::near(result.runs[0].margin, 4.6 / 4.8 - 1.0, 1e-12));

    // every band too fast: band 0, which never runs as a trial, starts above 3.6 GHz
    tisane::HeldTrials fast{{{0, 4}, 5.5 * ghz}, {{0, 2}, 4.5 * ghz}, {{0, 1}, 3.9 * ghz}};
    std::vector<tisane::ReleasedPoint> zero{{0, 0, 0.2, 3.8 * ghz}, {0, 0, 0.5, 4.4 * ghz}};
    result = tisane::measure_reach(fast, zero, 0, 3.6 * ghz, 0.2, 0.5);
    assert(result.runs[0].band == 0);
    assert(test::near(result.runs[0].margin, 3.6 / 3.8 - 1.0, 1e-12));
}

void missing_data()
{
    tisane::HeldTrials held{{{0, 4}, 4.5 * ghz}, {{0, 6}, 5.2 * ghz}};
    std::vector<tisane::ReleasedPoint> released{{0, 4, 0.2, 4.0 * ghz}, {0, 4, 0.5, 5.0 * ghz}};
    assert(test::throws([&] { tisane::measure_reach(held, released, 0, 4.8 * ghz, 0.2, 0.5); }));
    held[{0, 5}] = 4.9 * ghz;
    assert(!test::throws([&] { tisane::measure_reach(held, released, 0, 4.8 * ghz, 0.2, 0.5); }));
    assert(test::throws([&] { tisane::measure_reach(held, released, 0, 4.8 * ghz, 0.2, 0.45); }));
    assert(test::throws([&] { tisane::measure_reach(held, released, 1, 4.8 * ghz, 0.2, 0.5); }));
    released.push_back({0, 4, 0.20001, 4.1 * ghz});
    assert(test::throws([&] { tisane::measure_reach(held, released, 0, 4.8 * ghz, 0.2, 0.5); }));
}

// A kicked ring: 2 % fast at the kick, settling with a time constant of 0.15 ns to 4.5 GHz
constexpr double settled_ghz = 4.5;
constexpr double kick_share = 0.02;
constexpr double kick_tau = 0.15e-9;

double kicked_ring(double t)
{
    double cycles = settled_ghz * ghz * (t + kick_share * kick_tau * (1.0 - std::exp(-t / kick_tau)));
    return 0.3 * std::sin(2.0 * test::pi * cycles);
}

void write_kicked(const std::string& path, double end)
{
    auto trace = test::sample(test::uneven_times(end, 0.5e-12, 2e-12), kicked_ring);
    std::ofstream file(path);
    file << std::setprecision(12) << " time ring_diff\n";
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        file << ' ' << trace.time[i] << ' ' << trace.value[i] << '\n';
}

void settled_reading()
{
    auto trace = test::sample(test::uneven_times(3e-9, 0.5e-12, 2e-12), kicked_ring);

    // from the sixth edge the kick has died to under 1e-4 of the frequency
    auto result = tisane::measure_settled(trace, 0.0, 0.04e-9, 3, 6, 4, 1e-3);
    assert(result.settled);
    assert(test::near(result.frequency, settled_ghz * ghz, 1e-4 * settled_ghz * ghz));
    assert(test::near(result.change, result.frequency / result.frequency_early - 1.0, 1e-15));

    // the first periods still carry the kick, and the reading from there is fast
    auto early = tisane::measure_settled(trace, 0.0, 0.04e-9, 0, 1, 2, 1e-3);
    assert(!early.settled);
    assert(early.frequency_early > early.frequency && early.change < -1e-3);

    // too few edges, and windows out of order
    assert(test::throws([&] { tisane::measure_settled(trace, 0.0, 0.04e-9, 3, 6, 10, 1e-3); }));
    assert(test::throws([&] { tisane::measure_settled(trace, 0.0, 2.9e-9, 0, 1, 1, 1e-3); }));
    assert(test::throws([&] { tisane::measure_settled(trace, 0.0, 0.04e-9, 6, 6, 4, 1e-3); }));
    assert(test::throws([&] { tisane::measure_settled(trace, 0.0, 0.04e-9, 3, 6, 0, 1e-3); }));
    assert(test::throws([&] { tisane::measure_settled(trace, 0.0, 0.04e-9, 3, 6, 4, 0.0); }));
}

void settled_command()
{
    write_kicked("reach_kicked.txt", 3e-9);
    const std::string windows = " --level 0 --from 0.04e-9 --early 3 --late 6 --periods 4 --tolerance 0.1";
    assert(run("settled reach_kicked.txt ring_diff" + windows) == 0);
    assert(test::near(value_of("frequency_ghz"), settled_ghz, 1e-4 * settled_ghz));
    assert(std::abs(value_of("change_pct")) <= 0.1);

    // unsettled, too short, missing and garbled input
    assert(run("settled reach_kicked.txt ring_diff --level 0 --from 0.04e-9 --early 0 --late 1 --periods 2 --tolerance 0.1")
           == 1);
    write_kicked("reach_kicked_short.txt", 1e-9);
    assert(run("settled reach_kicked_short.txt ring_diff" + windows) == 1);
    assert(run("settled reach_absent.txt ring_diff" + windows) == 1);
    assert(run("settled reach_kicked.txt ring_sum" + windows) == 1);
    write("reach_kicked_garbled.txt", " time ring_diff\n 0 0\n 1e-12 0.1\n 2e-12 high\n");
    assert(run("settled reach_kicked_garbled.txt ring_diff" + windows) == 1);

    // command line
    assert(run("settled reach_kicked.txt ring_diff --level 0 --from 0.04e-9 --early 3 --late 6 --periods 4") == 2);
    assert(run("settled reach_kicked.txt ring_diff --level 0 --from 0.04e-9 --early 3 --late 6.5 --periods 4 --tolerance 0.1")
           == 2);
    assert(run("settled reach_kicked.txt" + windows) == 2);
}

void command_line()
{
    write("reach_held.csv", "run,band,f_ghz\n0,4,4.5\n0,6,5.2\n0,5,4.9\n1,4,4.7\n1,6,5.1\n1,5,4.75\n1,2,3.5\n");
    write("reach_released.csv",
          "run,band,vctrl_v,f_ghz\n0,4,0.2,4.0\n0,4,0.5,5.0\n1,5,0.2,4.5\n1,5,0.5,4.7\n1,3,0.2,3.3\n1,3,0.5,3.9\n");

    // 4.8 GHz: run 1 keeps 4 and 5 and tops out at 4.7 GHz in band 5
    assert(run("margins reach_held.csv reach_released.csv --target 4.8 --low 0.2 --high 0.5 --runs 1") == 0);
    assert(has_line("run 0 band 4 f_low_ghz 4 f_high_ghz 5 margin_pct 4.166667"));
    assert(test::near(value_of("margin_min_pct"), 100.0 * (4.7 / 4.8 - 1.0), 1e-4));
    assert(value_of("worst_run") == 1 && value_of("worst_band") == 5);
    assert(value_of("band_min") == 4 && value_of("band_max") == 5);
    assert(value_of("runs_out_of_reach") == 1);

    // 3.6 GHz: run 0 still needs band 2, run 1 goes on to band 3
    assert(run("search reach_held.csv --target 3.6 --runs 1") == 0);
    assert(has_line("run 0 trial 2") && has_line("run 1 trial 3"));
    assert(value_of("trials_pending") == 2);
    assert(run("margins reach_held.csv reach_released.csv --target 3.6 --low 0.2 --high 0.5 --runs 1") == 1);

    // garbled and missing input
    write("reach_header.csv", "run,band,frequency\n0,4,4.5\n");
    write("reach_word.csv", "run,band,f_ghz\n0,4,fast\n");
    write("reach_band.csv", "run,band,f_ghz\n0,8,4.5\n");
    write("reach_twice.csv", "run,band,f_ghz\n0,4,4.5\n0,4,4.6\n");
    write("reach_short.csv", "run,band,f_ghz\n0,4\n");
    write("reach_fraction.csv", "run,band,f_ghz\n0.5,4,4.5\n");
    write("reach_negative.csv", "run,band,f_ghz\n0,4,-4.5\n");
    write("reach_empty.csv", "run,band,f_ghz\n");
    for (const char* file : {"reach_header.csv", "reach_word.csv", "reach_band.csv", "reach_twice.csv", "reach_short.csv",
                             "reach_fraction.csv", "reach_negative.csv", "reach_empty.csv", "reach_absent.csv"})
        assert(run(std::string("search ") + file + " --target 4.8 --runs 0") == 1);
    write("reach_released_word.csv", "run,band,vctrl_v,f_ghz\n0,4,low,4.0\n0,4,0.5,5.0\n");
    assert(run("margins reach_held.csv reach_released_word.csv --target 4.8 --low 0.2 --high 0.5 --runs 0") == 1);
    assert(run("search reach_held.csv --target 4.8 --runs 0") == 1);

    // command line
    assert(run("search reach_held.csv --target 4.8") == 2);
    assert(run("search reach_held.csv --target fast --runs 1") == 2);
    assert(run("search reach_held.csv reach_released.csv --target 4.8 --runs 1") == 2);
    assert(run("margins reach_held.csv reach_released.csv --target 4.8 --low 0.2 --runs 1") == 2);
    assert(run("margins reach_held.csv reach_released.csv --target 4.8 --low 0.2 --high 0.5 --runs 1.5") == 2);
    assert(run("guess reach_held.csv --target 4.8 --runs 1") == 2);
    assert(run("") == 2);
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    tool = argv[1];
    known_answer();
    worst_in_both_orders();
    no_band_reaches();
    missing_data();
    command_line();
    settled_reading();
    settled_command();
    return 0;
}
