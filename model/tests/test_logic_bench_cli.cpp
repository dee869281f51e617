// Runs the built tisane-logic-bench on the committed corner and on broken inputs
#include "command.hpp"
#include "signals.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

std::string tool;

int run(const std::string& arguments)
{
    return test::run_tool(tool, arguments, "bench");
}

std::string read(const std::string& path)
{
    return test::read_file(path);
}

std::vector<std::string> lines(const std::string& text)
{
    std::vector<std::string> list;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        list.push_back(line);
    return list;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

long figure(const std::string& text, const std::string& name)
{
    auto found = ("\n" + text).find("\n" + name + " = ");
    assert(found != std::string::npos);
    return std::strtol(text.c_str() + found + name.size() + 3, nullptr, 10);
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 4);
    tool = argv[1];
    const std::string model_cases = argv[2];
    const std::string synthetic = argv[3];
    const std::string corner = "'" + model_cases + "/loop_corner.params'";

    // usage
    assert(run("") == 2);
    assert(run(corner + " --fast") == 2);
    assert(run(corner + " --synthetic") == 2);

    // inputs that cannot be read stop the run before any case
    assert(run("'" + model_cases + "/nokit.params'") == 1);
    assert(contains(read("bench_errors.txt"), "nokit.params"));
    assert(read("bench_output.txt").empty());
    {
        std::ofstream garbled("bench_garbled.params");
        garbled << read(model_cases + "/loop_corner.params") << "\nvdd_v = fast\n";
    }
    assert(run("bench_garbled.params") == 1);
    assert(read("bench_output.txt").empty());
    assert(run(corner + " --synthetic '" + model_cases + "'") == 1);
    assert(contains(read("bench_errors.txt"), "logic_dead_oscillator.params"));

    // a whole run: one line a case, then the totals
    assert(run(corner + " --synthetic '" + synthetic + "'") == 0);
    std::string output = read("bench_output.txt");
    long cases = 0;
    long failures = 0;
    for (const auto& line : lines(output)) {
        if (line.rfind("case ", 0) != 0)
            continue;
        ++cases;
        auto colon = line.find(": ");
        assert(colon != std::string::npos);
        std::string verdict = line.substr(colon + 2);
        assert(verdict.rfind("pass", 0) == 0 || verdict.rfind("FAIL ", 0) == 0);
        failures += verdict.rfind("FAIL ", 0) == 0 ? 1 : 0;
    }
    assert(cases == figure(output, "cases") && failures == figure(output, "failures"));
    assert(cases == 53);
    assert(contains(output, "\nlogic_cpu_s = "));
    assert(contains(output, "\n# least spare test = "));

    // the logic as it stands passes everything that the made-up corner does not rule out
    for (const char* name :
         {"registers.reset_values", "registers.write_read", "registers.ratio_3_reads_2", "registers.icp_port",
          "test.lock.n12.from_0v", "test.lock.n16.from_vdd", "test.band_edge.3_4", "test.slip.band_low",
          "test.slip.window_rule_quiet_sampler", "test.slip.offset_after_lock", "test.out_of_range.above_band7",
          "test.relock.band_lost", "test.ratio_change.n16_to_n14", "test.ref_stop.low", "test.ref_stop.high",
          "test.ref_jitter.n14",
          "test.override.lock", "test.override.no_restart", "test.trim.band_override_locked",
          "test.trim.pump_override_locked", "test.ref_stop.search_low", "test.ref_stop.search_high",
          "test.reset.search_cycle_2", "test.reset.search_cycle_100", "test.reset.search_cycle_203",
          "test.pump_write.every_code_locked", "test.pump_write.held_through_band_override",
          "test.override.toggle_other_band", "test.override.toggle_same_band", "test.override.toggle_beyond_reach",
          "test.ref_settle.n16", "synthetic.dead_oscillator",
          "synthetic.band7_target.lock.n16.from_0v", "synthetic.band0_target.lock.n12.from_vdd"})
        assert(contains(output, std::string("case ") + name + ": pass"));
    return 0;
}
