// Runs the built tisane-model on the committed corner and on files written here
#include "command.hpp"
#include "signals.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

std::string tool;
std::string cases;

int run(const std::string& arguments)
{
    return test::run_tool(tool, arguments, "model");
}

std::string read(const std::string& path)
{
    return test::read_file(path);
}

bool has(const std::string& name)
{
    std::string text = "\n" + read("model_output.txt");
    return text.find("\n" + name + " = ") != std::string::npos;
}

double value_of(const std::string& name)
{
    return test::printed_value(read("model_output.txt"), name);
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 3);
    tool = argv[1];
    cases = argv[2];
    const std::string corner = "'" + cases + "/loop_corner.params'";

    // Figures, with the Verilated logic locking from both starts at every ratio
    assert(run("figures " + corner + " --noise-table model_noise.csv") == 0);
    for (const char* name : {"bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg", "jitter_rms_ps",
                             "jitter_ring_ps", "jitter_pump_ps", "jitter_resistor_ps", "lock_time_us",
                             "crossover_min_mhz", "static_offset_ps", "model_cpu_s"})
        assert(has(name));
    assert(value_of("bandwidth_min_mhz") > 8.0 && value_of("bandwidth_max_mhz") < 30.0);
    assert(value_of("bandwidth_min_mhz") < value_of("bandwidth_max_mhz"));
    assert(value_of("phase_margin_min_deg") > 45.0);
    double parts = std::hypot(value_of("jitter_ring_ps"), value_of("jitter_pump_ps"), value_of("jitter_resistor_ps"));
    assert(test::near(value_of("jitter_rms_ps"), parts, 1e-4 * parts));
    assert(value_of("lock_time_us") > 0.3 && value_of("lock_time_us") < 10.0);
    assert(read("model_errors.txt").find("reference and divider noise") != std::string::npos);

    // lock from both starts at every ratio, at the nominal pump and at seed 4, which has the least
    // up + dn of the file's seeds
    for (const char* name : {"lock_time_ratio", "lock_time_start_v", "lock_time_pump_seed", "lock_time_nominal_us",
                             "pump_seed_weakest", "pump_seed_weakest_share", "lock_runs"})
        assert(has(name));
    assert(value_of("lock_runs") == 12 && value_of("lock_runs_unlocked") == 0);
    assert(value_of("pump_seed_weakest") == 4);
    assert(test::near(value_of("pump_seed_weakest_share"), 0.966, 0.002));
    assert(value_of("lock_time_us") >= value_of("lock_time_nominal_us"));
    assert(value_of("lock_time_pump_seed") == 0 || value_of("lock_time_pump_seed") == 4);
    assert(read("model_errors.txt").find("N = 16, start 0.7 V, pump seed 4: ") != std::string::npos);
    assert(read("model_errors.txt").find("N = 12, start 0 V, nominal pump: ") != std::string::npos);

    auto noise = read("model_noise.csv");
    assert(noise.rfind("offset_hz,total_dbc,ring_dbc,pump_dbc,resistor_dbc\n", 0) == 0);

    assert(!has("gain_min") && read("model_errors.txt").find("no gain_design_hz") != std::string::npos);
    assert(read("model_errors.txt").find("pump codes by band, N = 12, 14, 16: 7/8/8") != std::string::npos);

    // The loop gain over its design point at every band and ratio that locks, with the tune pole
    double margin = value_of("phase_margin_min_deg");
    double bandwidth = value_of("bandwidth_min_mhz");
    {
        auto text = read(cases + "/loop_corner.params");
        auto at = text.find("r_ohm = 4800");
        text.insert(at, "gain_design_hz = 6.048e7\ntune_pole_hz = 2.6e8\n");
        std::ofstream("model_gain.params") << text;
    }
    assert(run("figures model_gain.params") == 0);
    for (const char* name : {"gain_min", "gain_min_ratio", "gain_min_band", "gain_max", "gain_max_ratio",
                             "gain_max_band", "gain_n16_band5", "gain_n12_band2"})
        assert(has(name));
    assert(value_of("gain_min") <= value_of("gain_n16_band5") && value_of("gain_n16_band5") <= value_of("gain_max"));
    assert(value_of("gain_min") > 0.5 && value_of("gain_max") < 2.0);
    assert(value_of("phase_margin_min_deg") < margin - 1.0);
    assert(std::abs(value_of("bandwidth_min_mhz") - bandwidth) < 0.1 * bandwidth);

    // Gain alone: the same loop figures without the noise tables, and no jitter
    {
        auto text = read(cases + "/loop_corner.params");
        for (const char* table : {"table ring_noise", "table pump_noise"}) {
            auto from = text.find(table);
            assert(from != std::string::npos);
            auto to = text.find("\nend\n", from);
            assert(to != std::string::npos);
            text.erase(from, to + 5 - from);
        }
        std::ofstream("model_quiet.params") << text;
        // The carrier only scales the ring's noise table, so without that table it may be left out.
        auto carrier = text.find("noise_carrier_hz = ");
        assert(carrier != std::string::npos);
        text.erase(carrier, text.find('\n', carrier) + 1 - carrier);
        std::ofstream("model_no_carrier.params") << text;
        auto whole = read(cases + "/loop_corner.params");
        carrier = whole.find("noise_carrier_hz = ");
        whole.erase(carrier, whole.find('\n', carrier) + 1 - carrier);
        std::ofstream("model_noise_no_carrier.params") << whole;
    }
    assert(run("gain model_no_carrier.params") == 0);
    assert(test::near(value_of("bandwidth_min_mhz"), bandwidth, 1e-9 * bandwidth));
    assert(run("figures model_noise_no_carrier.params") == 1);
    assert(read("model_errors.txt").find("noise_carrier_hz") != std::string::npos);
    assert(run("gain model_quiet.params") == 0);
    assert(test::near(value_of("bandwidth_min_mhz"), bandwidth, 1e-9 * bandwidth));
    assert(has("lock_time_us") && has("phase_margin_min_deg") && !has("jitter_rms_ps"));
    assert(run("figures model_quiet.params") == 1);
    assert(run("gain model_quiet.params --noise-table model_noise.csv") == 2);

    // Response: a 50 ps reference step that the loop pulls back
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28 --cycles 40 --phase-step-ps 50 "
               "--phase-step-cycle 5") == 0);
    auto response = read("model_output.txt");
    assert(response.rfind("cycle 1 ", 0) == 0);
    assert(response.find("\ncycle 40 ") != std::string::npos);
    assert(value_of("error_peak_ps") < -40.0);
    assert(std::abs(value_of("error_last_ps")) < 10.0);
    std::ofstream("model_response.txt") << response;

    // The logic's pump codes, and a response at a lower code that settles more slowly
    assert(run("codes") == 0);
    for (const char* name : {"icp_code_n12_band0", "icp_code_n14_band3", "icp_code_n16_band7"}) {
        assert(has(name));
        assert(value_of(name) >= 0.0 && value_of(name) <= 15.0 && value_of(name) == std::floor(value_of(name)));
    }
    assert(run("codes " + corner) == 2);
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28 --cycles 40 --phase-step-ps 50 "
               "--phase-step-cycle 5 --icp 8") == 0);
    auto at_cycle = [](const std::string& text, const std::string& cycle) {
        auto found = text.find("\ncycle " + cycle + " ");
        assert(found != std::string::npos);
        return std::strtod(text.c_str() + found + cycle.size() + 8, nullptr);
    };
    assert(at_cycle(read("model_output.txt"), "10") == at_cycle(response, "10"));
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28 --cycles 40 --phase-step-ps 50 "
               "--phase-step-cycle 5 --icp 4") == 0);
    // Half the pump current halves the loop's pull, so the error at cycle 10 stays near twice as large.
    auto slow = read("model_output.txt");
    assert(std::abs(at_cycle(slow, "10")) > 1.4 * std::abs(at_cycle(response, "10")));
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28 --cycles 10 --icp 16") == 2);

    // A start state taken from another run, numbered from its cycle, with the steps on that count
    const std::string started_run = "response " + corner + " --band 5 --ratio 16 --in-lock 1 --cycles 20 ";
    assert(run(started_run + "--phase-offset-ps 4 --first-cycle 36 --frequency-step-ppm 2500 --frequency-step-cycle 42") == 0);
    auto started = read("model_output.txt");
    assert(started.rfind("cycle 36 ", 0) == 0 && started.find("\ncycle 55 ") != std::string::npos);
    assert(started.find("\ncycle 56 ") == std::string::npos);
    assert(test::near(std::strtod(started.c_str() + 9, nullptr), 4.0, 0.01));
    assert(test::near(value_of("start_loop_gain_hz"), value_of("start_icp_a") * 4.8e3 * value_of("start_kvco_hz_per_v") / 16,
                      1e-6 * value_of("start_loop_gain_hz")));
    // 2500 ppm of a reference period is 8.3 ps, seen first on the cycle after the one named
    double stepped = at_cycle(started, "43") - at_cycle(started, "42");
    assert(stepped > 6.0 && stepped < 8.4);
    assert(std::abs(at_cycle(started, "42") - at_cycle(started, "41")) < 2.0);
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28 --vc1 0.281 --vslow 0.33 --cycles 3") == 0);
    assert(test::near(value_of("start_vctrl_v"), 0.28, 1e-9) && test::near(value_of("start_vc1_v"), 0.281, 1e-9));
    assert(test::near(value_of("start_vslow_v"), 0.33, 1e-9));
    assert(run(started_run + "--first-cycle 0") == 2);
    assert(run(started_run + "--first-cycle 50 --frequency-step-ppm 2500 --frequency-step-cycle 42") == 2);
    assert(run(started_run + "--phase-offset-ps 4000") == 1);

    // Agreement of the model with itself
    assert(run("agree model_response.txt model_response.txt") == 0);
    assert(test::near(value_of("agree_pct"), 0.0, 1e-9));
    assert(test::near(value_of("transistor_step_cycle"), 5, 0.0));

    // Faults in the data
    std::ofstream("model_garbled.params") << read(cases + "/loop_corner.params").substr(0, 200) << "r_ohm = many\n";
    assert(run("figures model_garbled.params") == 1);
    assert(run("figures model_absent.params") == 1);
    auto text = read(cases + "/loop_corner.params");
    std::ofstream("model_scalars.params") << text.substr(0, text.find("table tuning"));
    assert(run("figures model_scalars.params") == 1);
    assert(read("model_errors.txt").find("no table 'tuning'") != std::string::npos);

    // Faults in the command line
    assert(run("figures") == 2);
    assert(run("figures " + corner + " --cycles 3") == 2);
    assert(run("response " + corner + " --band 5 --ratio 15 --vctrl 0.28 --cycles 10") == 2);
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28") == 2);
    assert(run("response " + corner + " --band 5 --ratio 16 --vctrl 0.28 --cycles 10 --phase-step-ps 50") == 2);
    assert(run("agree model_response.txt") == 2);
    assert(run("settle " + corner) == 2);

    // a seed with 30 % of the current locks last and gives the figure
    {
        const std::string row = "\n3 70.5e-6 73e-6\n";
        auto text = read(cases + "/loop_corner.params");
        auto at = text.find(row);
        assert(at != std::string::npos);
        std::ofstream("model_weak_seed.params") << text.replace(at, row.size(), "\n3 21e-6 22e-6\n");
        text = read(cases + "/loop_corner.params");
        at = text.find("\n4 69e-6 66e-6\n");
        assert(at != std::string::npos);
        std::ofstream("model_half_seed.params") << text.replace(at, 2, "\n4.5");
    }
    assert(run("gain model_weak_seed.params") == 0);
    assert(value_of("pump_seed_weakest") == 3 && value_of("lock_time_pump_seed") == 3);
    assert(test::near(value_of("pump_seed_weakest_share"), 0.308, 0.002));
    assert(value_of("lock_time_us") > value_of("lock_time_nominal_us") + 0.1);
    assert(run("gain model_half_seed.params") == 1);
    assert(read("model_errors.txt").find("seed must be a whole number") != std::string::npos);
    return 0;
}
