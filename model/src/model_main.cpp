// tisane-model: loop figures, step responses and model agreement from a corner's parameters
#include "loop_agree.hpp"
#include "loop_figures.hpp"
#include "loop_runs.hpp"
#include "loop_verilated.hpp"
#include "measure.hpp"
#include "phase_noise.hpp"

#include <cerrno>
#include <cmath>
#include <ctime>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace {

const char* const usage_text =
    "usage:\n"
    "  tisane-model figures PARAMS [--noise-table OUT]\n"
    "  tisane-model gain PARAMS\n"
    "  tisane-model codes\n"
    "  tisane-model response PARAMS --band B --ratio N (--vctrl V | --in-lock 1) --cycles K [--vslow V]\n"
    "                        [--vc1 V] [--phase-offset-ps E] [--first-cycle F]\n"
    "                        [--phase-step-ps P --phase-step-cycle A]\n"
    "                        [--frequency-step-ppm F --frequency-step-cycle C]\n"
    "  tisane-model agree TRANSISTOR MODEL [--from-cycle A] [--to-cycle B] [--offset D]\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, double> options;
    std::map<std::string, std::string> paths;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    double required(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError(command + " needs --" + name);
        return found->second;
    }

    long whole(const std::string& name) const
    {
        double value = required(name);
        if (value != std::floor(value) || std::abs(value) > 1e12)
            throw UsageError("--" + name + " needs a whole number, got " + tisane::text(value));
        return static_cast<long>(value);
    }

    // Both options of a pair or neither
    bool pair(const std::string& first, const std::string& second) const
    {
        if (has(first) != has(second))
            throw UsageError("--" + first + " and --" + second + " go together");
        return has(first);
    }
};

double parse_value(const std::string& option, const std::string& word)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError("--" + option + " needs a number, got '" + word + "'");
    return value;
}

Arguments parse(int argc, char** argv)
{
    static const std::set<std::string> path_valued = {"noise-table"};
    static const std::map<std::string, std::set<std::string>> allowed = {
        {"figures", {"noise-table"}},
        {"gain", {}},
        {"codes", {}},
        {"response",
         {"band", "ratio", "icp", "vctrl", "in-lock", "cycles", "vslow", "vc1", "phase-offset-ps", "first-cycle", "phase-step-ps",
          "phase-step-cycle", "frequency-step-ppm", "frequency-step-cycle"}},
        {"agree", {"from-cycle", "to-cycle", "offset"}},
    };
    static const std::map<std::string, std::size_t> positional_count = {{"figures", 1}, {"gain", 1}, {"codes", 0}, {"response", 1}, {"agree", 2}};

    if (argc < 2)
        throw UsageError("no command");
    Arguments arguments;
    arguments.command = argv[1];
    if (!allowed.count(arguments.command))
        throw UsageError("unknown command '" + arguments.command + "'");

    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            arguments.positional.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (!allowed.at(arguments.command).count(name))
            throw UsageError(arguments.command + " takes no option " + word);
        if (i + 1 >= argc)
            throw UsageError(word + " needs a value");
        if (path_valued.count(name))
            arguments.paths[name] = argv[++i];
        else
            arguments.options[name] = parse_value(name, argv[++i]);
    }

    std::size_t wanted = positional_count.at(arguments.command);
    if (arguments.positional.size() != wanted)
        throw UsageError(arguments.command + " takes " + std::to_string(wanted) + " names, got "
                         + std::to_string(arguments.positional.size()));
    return arguments;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << value << '\n';
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

void print_candidate(const std::string& name, const tisane::Candidate& candidate)
{
    print(name + "_ratio", candidate.ratio);
    print(name + "_band", candidate.band);
    print(name + "_kvco_ghz_per_v", candidate.kvco * 1e-9);
    print(name + "_icp_ua", candidate.icp * 1e6);
}

void write_noise_table(const std::string& path, const tisane::Jitter& jitter)
{
    std::ofstream file(path);
    file << "offset_hz,total_dbc,ring_dbc,pump_dbc,resistor_dbc\n" << std::setprecision(6);
    for (const auto& row : jitter.spectrum)
        file << row.offset << ',' << tisane::dbc(row.total()) << ',' << tisane::dbc(row.ring) << ','
             << tisane::dbc(row.pump) << ',' << tisane::dbc(row.resistor) << '\n';
    if (!file)
        throw tisane::MeasureError(path + ": cannot write file");
}

void figures(const Arguments& arguments)
{
    // gain leaves out the noise tables and the jitter, for runs aimed at the loop gain alone
    const bool with_noise = arguments.command == "figures";
    auto p = tisane::read_parameters(arguments.positional[0]);
    if (with_noise)
        p.require({"tuning", "pump", "pump_seeds", "pump_noise", "slow_integrator", "slow_gain", "ring_noise"});
    else
        p.require({"tuning", "pump", "pump_seeds", "slow_integrator", "slow_gain"});

    // pump codes as the logic applies them
    auto make_logic = [] { return std::make_unique<tisane::VerilatedLogic>(); };
    auto codes = tisane::pump_codes(make_logic);
    std::cerr << "# pump codes by band, N = 12, 14, 16:";
    for (const auto& row : codes)
        std::cerr << ' ' << row[0] << '/' << row[1] << '/' << row[2];
    std::cerr << '\n';

    // linear loop over ratios, bands and spreads
    auto corner = tisane::corner_figures(p, codes);
    std::optional<tisane::Jitter> jitter;
    if (with_noise)
        jitter = tisane::worst_jitter(p, codes);
    auto offsets = tisane::static_offsets(p, codes);
    std::vector<tisane::GainPoint> gains;
    if (p.gain_design_hz > 0.0)
        gains = tisane::gain_points(p, codes);
    else
        std::cerr << "# no gain_design_hz in the file, so the loop gain over its design point is left out\n";
    if (jitter && arguments.paths.count("noise-table"))
        write_noise_table(arguments.paths.at("noise-table"), *jitter);
    if (jitter)
        std::cerr << "# jitter leaves out reference and divider noise, which the model does not hold\n";
    if (!(p.tune_pole_hz > 0.0))
        std::cerr << "# no tune_pole_hz in the file, so the tune path's pole is left out of the loop\n";

    // lock from reset through the logic, at the nominal pump and the weakest seed
    auto weakest = tisane::weakest_pump_seed(p);
    std::cerr << "# weakest pump seed " << weakest.seed << ": up " << weakest.up_scale << ", dn " << weakest.dn_scale
              << " of the nominal\n";
    auto runs = tisane::lock_runs(p, make_logic);
    const tisane::LockRun* slowest = nullptr;
    const tisane::LockRun* slowest_nominal = nullptr;
    int unlocked = 0;
    for (const auto& run : runs) {
        std::cerr << "# lock run: N = " << run.ratio << ", start " << run.start_v << " V, "
                  << (run.pump_seed ? "pump seed " + std::to_string(run.pump_seed) : std::string("nominal pump"))
                  << ": ";
        if (run.lock_time)
            std::cerr << *run.lock_time * 1e6 << " us\n";
        else
            std::cerr << "no lock within " << tisane::lock_time_limit_s * 1e6 << " us\n";
        unlocked += run.lock_time ? 0 : 1;
        if (run.lock_time && (!slowest || *run.lock_time > *slowest->lock_time))
            slowest = &run;
        if (run.lock_time && run.pump_seed == 0 && (!slowest_nominal || *run.lock_time > *slowest_nominal->lock_time))
            slowest_nominal = &run;
    }

    print("bandwidth_min_mhz", corner.bandwidth_min.value * 1e-6);
    print("bandwidth_max_mhz", corner.bandwidth_max.value * 1e-6);
    print("phase_margin_min_deg", corner.phase_margin_min.value);
    if (jitter) {
        print("jitter_rms_ps", jitter->total * 1e12);
        print("jitter_ring_ps", jitter->ring * 1e12);
        print("jitter_pump_ps", jitter->pump * 1e12);
        print("jitter_resistor_ps", jitter->resistor * 1e12);
    }
    if (unlocked == 0)
        print("lock_time_us", *slowest->lock_time * 1e6);
    else  // a loop that never locks reads as the whole run, a lower bound
        print("lock_time_us", tisane::lock_time_limit_s * 1e6);

    print_candidate("bandwidth_min", corner.bandwidth_min);
    print_candidate("bandwidth_max", corner.bandwidth_max);
    print_candidate("phase_margin_min", corner.phase_margin_min);
    print("crossover_min_mhz", corner.crossover_min.value * 1e-6);
    print("crossover_max_mhz", corner.crossover_max.value * 1e-6);
    print("kvco_min_ghz_per_v", corner.kvco_min * 1e-9);
    print("kvco_max_ghz_per_v", corner.kvco_max * 1e-9);
    print("icp_min_ua", corner.icp_min * 1e6);
    print("icp_max_ua", corner.icp_max * 1e6);
    if (jitter) {
        print("jitter_ratio", jitter->point.ratio);
        print("jitter_band", jitter->point.band);
        print("jitter_vctrl_v", jitter->point.vctrl);
    }
    print("static_offset_ps", offsets.nominal * 1e12);
    print("static_offset_seeds_ps", offsets.seeds * 1e12);
    if (unlocked == 0) {
        print("lock_time_ratio", slowest->ratio);
        print("lock_time_start_v", slowest->start_v);
        print("lock_time_pump_seed", slowest->pump_seed);
        print("lock_time_nominal_us", *slowest_nominal->lock_time * 1e6);
    }
    print("pump_seed_weakest", weakest.seed);
    print("pump_seed_weakest_share", weakest.share);
    print("lock_runs", static_cast<double>(runs.size()));
    print("lock_runs_unlocked", static_cast<double>(unlocked));

    // Icp R Kvco / N over its design point, wherever the corner can lock
    if (!gains.empty()) {
        const tisane::GainPoint* least = &gains.front();
        const tisane::GainPoint* greatest = &gains.front();
        for (const auto& point : gains) {
            print("gain_n" + std::to_string(point.ratio) + "_band" + std::to_string(point.band), point.share);
            least = point.share < least->share ? &point : least;
            greatest = point.share > greatest->share ? &point : greatest;
        }
        print("gain_min", least->share);
        print("gain_min_ratio", least->ratio);
        print("gain_min_band", least->band);
        print("gain_max", greatest->share);
        print("gain_max_ratio", greatest->ratio);
        print("gain_max_band", greatest->band);
    }
    print("model_cpu_s", cpu_seconds());
}

// The pump code that the logic applies in every band at every ratio
void codes(const Arguments&)
{
    auto codes = tisane::pump_codes([] { return std::make_unique<tisane::VerilatedLogic>(); });
    const int ratios[] = {12, 14, 16};
    for (int band = 0; band < 8; ++band)
        for (int column = 0; column < 3; ++column)
            print("icp_code_n" + std::to_string(ratios[column]) + "_band" + std::to_string(band),
                  codes[static_cast<std::size_t>(band)][static_cast<std::size_t>(column)]);
}

void response(const Arguments& arguments)
{
    auto p = tisane::read_parameters(arguments.positional[0]);

    tisane::ResponseSettings settings;
    settings.band = static_cast<int>(arguments.whole("band"));
    settings.ratio = static_cast<int>(arguments.whole("ratio"));
    if (arguments.has("in-lock") && arguments.whole("in-lock") == 1) {
        if (arguments.has("vctrl"))
            throw UsageError("--vctrl and --in-lock 1 exclude each other");
        settings.in_lock = true;
    } else {
        settings.vctrl = arguments.required("vctrl");
    }
    settings.cycles = arguments.whole("cycles");
    if (settings.band < 0 || settings.band > 7)
        throw UsageError("--band must be 0 to 7");
    if (settings.ratio != 12 && settings.ratio != 14 && settings.ratio != 16)
        throw UsageError("--ratio must be 12, 14 or 16");
    if (settings.cycles < 1)
        throw UsageError("--cycles must be at least 1");
    if (arguments.has("icp")) {
        settings.icp_code = static_cast<int>(arguments.whole("icp"));
        if (settings.icp_code < 0 || settings.icp_code > 15)
            throw UsageError("--icp must be 0 to 15");
    }
    if (arguments.has("vslow"))
        settings.vslow = arguments.required("vslow");
    if (arguments.has("vc1"))
        settings.vc1 = arguments.required("vc1");
    if (arguments.has("phase-offset-ps"))
        settings.phase_offset = arguments.required("phase-offset-ps") * 1e-12;
    if (arguments.has("first-cycle"))
        settings.first_cycle = arguments.whole("first-cycle");
    if (arguments.pair("phase-step-ps", "phase-step-cycle")) {
        settings.phase_step = arguments.required("phase-step-ps") * 1e-12;
        settings.phase_step_cycle = arguments.whole("phase-step-cycle");
    }
    if (arguments.pair("frequency-step-ppm", "frequency-step-cycle")) {
        settings.frequency_step_ppm = arguments.required("frequency-step-ppm");
        settings.frequency_step_cycle = arguments.whole("frequency-step-cycle");
    }
    if ((settings.phase_step != 0.0 && settings.phase_step_cycle < 1)
        || (settings.frequency_step_ppm != 0.0 && settings.frequency_step_cycle < 1))
        throw UsageError("a step cycle must be at least 1");
    if (settings.first_cycle < 1)
        throw UsageError("--first-cycle must be at least 1");

    // Step cycles count from the first cycle's number, as the printed list does.
    if (settings.phase_step_cycle > 0)
        settings.phase_step_cycle -= settings.first_cycle - 1;
    if (settings.frequency_step_cycle > 0)
        settings.frequency_step_cycle -= settings.first_cycle - 1;
    if ((settings.phase_step != 0.0 && settings.phase_step_cycle < 1)
        || (settings.frequency_step_ppm != 0.0 && settings.frequency_step_cycle < 1))
        throw UsageError("a step cycle must not come before --first-cycle");

    auto result = tisane::run_response(p, settings);

    double peak = 0.0;
    for (const auto& cycle : result.errors) {
        std::cout << "cycle " << cycle.cycle << ' ' << cycle.error * 1e12 << '\n';
        if (std::abs(cycle.error) > std::abs(peak))
            peak = cycle.error;
    }
    print("start_vctrl_v", result.start.vctrl);
    print("start_vc1_v", result.start.vc1);
    print("start_vslow_v", result.start.vslow);
    print("start_icp_a", result.gain.icp);
    print("start_kvco_hz_per_v", result.gain.kvco);
    print("start_loop_gain_hz", result.gain.gain_hz);
    print("error_last_ps", result.errors.back().error * 1e12);
    print("error_peak_ps", peak * 1e12);
    print("vctrl_last_v", result.last.vctrl);
    print("vc1_last_v", result.last.vc1);
    print("vslow_last_v", result.last.vslow);
    print("free_running_ppm", result.free_running_ppm);
    print("slow_path", result.slow_path ? 1 : 0);
    print("cycles", static_cast<double>(result.errors.size()));
    print("model_cpu_s", cpu_seconds());
}

void agree(const Arguments& arguments)
{
    auto transistor = tisane::read_error_list(arguments.positional[0]);
    auto model = tisane::read_error_list(arguments.positional[1]);
    tisane::AgreeSettings settings;
    if (arguments.has("from-cycle"))
        settings.from_cycle = arguments.whole("from-cycle");
    if (arguments.has("to-cycle"))
        settings.to_cycle = arguments.whole("to-cycle");
    if (arguments.has("offset"))
        settings.offset = arguments.whole("offset");
    if (settings.to_cycle < settings.from_cycle)
        throw UsageError("--to-cycle must not come before --from-cycle");

    auto result = tisane::agree(transistor, model, settings);
    print("agree_pct", result.agree_pct);
    print("agree_rms_ps", result.rms_ps);
    print("agree_swing_ps", result.swing_ps);
    print("agree_cycles", static_cast<double>(result.compared));
    print("transistor_step_cycle", static_cast<double>(result.transistor_step));
    print("model_step_cycle", static_cast<double>(result.model_step));
    print("transistor_pre_step_ps", result.transistor_pre_mean_ps);
    print("model_pre_step_ps", result.model_pre_mean_ps);
}

}  // namespace

int main(int argc, char** argv)
{
    static const std::map<std::string, void (*)(const Arguments&)> commands = {
        {"figures", figures}, {"gain", figures}, {"codes", codes}, {"response", response}, {"agree", agree}};

    std::cout << std::setprecision(7);
    std::cerr << std::setprecision(5);
    try {
        auto arguments = parse(argc, argv);
        commands.at(arguments.command)(arguments);
    } catch (const UsageError& error) {
        std::cerr << "tisane-model: " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "tisane-model: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
