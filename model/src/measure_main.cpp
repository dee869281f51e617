// tisane-measure: measurements on ngspice wrdata files
#include "measure.hpp"
#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const char* const usage_text =
    "usage:\n"
    "  tisane-measure edges FILE SIGNAL --level V [--from S] [--to S]\n"
    "  tisane-measure frequency FILE SIGNAL --level V [--from S] [--to S]\n"
    "  tisane-measure phase FILE REF DIV --level V [--from S] [--to S] [--list]\n"
    "  tisane-measure spur FILE SIGNAL --fref HZ --kvco HZ_PER_V [--from S] [--to S]\n"
    "  tisane-measure power FILE CURRENT --vdd V [--from S] [--to S]\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, double> options;
    bool list = false;

    double required(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError(command + " needs --" + name);
        return found->second;
    }

    tisane::Window window() const
    {
        tisane::Window window;
        if (options.count("from"))
            window.from = options.at("from");
        if (options.count("to"))
            window.to = options.at("to");
        if (!(window.to > window.from))
            throw UsageError("--to must be later than --from");
        return window;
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
    static const std::set<std::string> valued = {"level", "from", "to", "fref", "kvco", "vdd"};
    static const std::map<std::string, std::set<std::string>> allowed = {
        {"edges", {"level", "from", "to"}},
        {"frequency", {"level", "from", "to"}},
        {"phase", {"level", "from", "to", "list"}},
        {"spur", {"fref", "kvco", "from", "to"}},
        {"power", {"vdd", "from", "to"}},
    };
    static const std::map<std::string, std::size_t> positional_count = {
        {"edges", 2}, {"frequency", 2}, {"phase", 3}, {"spur", 2}, {"power", 2}};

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
        if (name == "list") {
            arguments.list = true;
            continue;
        }
        if (!valued.count(name) || i + 1 >= argc)
            throw UsageError(word + " needs a value");
        arguments.options[name] = parse_value(name, argv[++i]);
    }

    if (arguments.positional.size() != positional_count.at(arguments.command))
        throw UsageError(arguments.command + " takes " + std::to_string(positional_count.at(arguments.command))
                         + " names, got " + std::to_string(arguments.positional.size()));
    return arguments;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << value << '\n';
}

void edges(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto signal = table.trace(arguments.positional[1]);
    auto window = arguments.window();
    std::size_t count = 0;
    for (double t : tisane::rising_crossings(signal, arguments.required("level"))) {
        if (!window.contains(t))
            continue;
        std::cout << "edge " << ++count << ' ' << t * 1e9 << '\n';
    }
    if (count == 0)
        throw tisane::MeasureError(arguments.positional[1] + " has no rising edge in the window");
    print("edges", static_cast<double>(count));
}

void frequency(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto signal = table.trace(arguments.positional[1]);
    auto result = tisane::measure_frequency(signal, arguments.required("level"), arguments.window());

    print("period_ps", result.period * 1e12);
    print("frequency_ghz", result.frequency * 1e-9);
}

void phase(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto ref = table.trace(arguments.positional[1]);
    auto div = table.trace(arguments.positional[2]);
    auto result = tisane::measure_phase(ref, div, arguments.required("level"), arguments.window());

    if (arguments.list) {
        for (std::size_t k = 0; k < result.edges.size(); ++k)
            std::cout << "edge " << k + 1 << ' ' << result.edges[k].ref_time * 1e9 << ' '
                      << result.edges[k].error * 1e12 << '\n';
    }
    print("phase_error_max_ps", result.error_max * 1e12);
    print("phase_error_last_ps", result.error_last * 1e12);
    print("phase_error_mean_ps", result.error_mean * 1e12);
    print("edges", static_cast<double>(result.edges.size()));
}

void spur(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto signal = table.trace(arguments.positional[1]);
    double fref = arguments.required("fref");
    double kvco = arguments.required("kvco");
    if (!(fref > 0.0) || !(kvco > 0.0))
        throw UsageError("--fref and --kvco must be positive");
    auto result = tisane::measure_spur(signal, fref, kvco, arguments.window());

    print("ripple_mv", result.ripple * 1e3);
    print("spur_dbc", result.dbc);
}

void power(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto current = table.trace(arguments.positional[1]);
    auto result = tisane::measure_power(current, arguments.required("vdd"), arguments.window());

    print("current_ma", result.current * 1e3);
    print("power_mw", result.power * 1e3);
}

}  // namespace

int main(int argc, char** argv)
{
    static const std::map<std::string, void (*)(const Arguments&)> commands = {
        {"edges", edges}, {"frequency", frequency}, {"phase", phase}, {"spur", spur}, {"power", power}};

    std::cout << std::setprecision(7);
    try {
        auto arguments = parse(argc, argv);
        commands.at(arguments.command)(arguments);
    } catch (const UsageError& error) {
        std::cerr << "tisane-measure: " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "tisane-measure: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
