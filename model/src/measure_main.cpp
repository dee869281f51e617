// tisane-measure: measurements on ngspice wrdata files and the benches' own listings
#include "bench_figures.hpp"
#include "measure.hpp"
#include "measure_reach.hpp"
#include "phase_noise.hpp"
#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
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
    "  tisane-measure widths FILE REF DIV UP DN --level V [--from S] [--to S] [--list]\n"
    "  tisane-measure spur FILE SIGNAL --fref HZ --kvco HZ_PER_V [--from S] [--to S]\n"
    "  tisane-measure power FILE CURRENT --vdd V [--from S] [--to S]\n"
    "  tisane-measure isf KICKED PLAIN NODE SINGLE [TAP...] --first S --spacing S --count N --duration S\n"
    "                     --charge C [--alternate] --table OUT\n"
    "  tisane-measure cycle FILE REF SIGNAL... --level V --points N [--from S] [--to S]\n"
    "  tisane-measure phase-noise ISF TAIL POINT... --qmax C --tail-gain HZ_PER_A --table OUT\n"
    "  tisane-measure phases PREFIX... --table OUT\n"
    "  tisane-measure bands TUNING_CSV\n"
    "  tisane-measure correction FILE REF DIV CONTROL --level V --period S --settle S [--from S] [--to S] [--list]\n"
    "  tisane-measure miscounts COUNTS_CSV --points N\n"
    "  tisane-measure window-margin LOCK_POINTS_CSV --edge V\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, double> options;
    std::map<std::string, std::string> paths;
    bool list = false;
    bool alternate = false;

    double required(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError(command + " needs --" + name);
        return found->second;
    }

    std::string path(const std::string& name) const
    {
        auto found = paths.find(name);
        if (found == paths.end())
            throw UsageError(command + " needs --" + name);
        return found->second;
    }

    std::size_t whole(const std::string& name) const
    {
        double value = required(name);
        if (!(value >= 1.0) || value != std::floor(value))
            throw UsageError("--" + name + " needs a whole number, got " + std::to_string(value));
        return static_cast<std::size_t>(value);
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
    static const std::set<std::string> valued = {"level", "from", "to", "fref", "kvco", "vdd", "first", "spacing",
                                                 "count", "duration", "charge", "points", "qmax", "tail-gain",
                                                 "period", "settle", "edge"};
    static const std::set<std::string> path_valued = {"table"};
    static const std::map<std::string, std::set<std::string>> allowed = {
        {"edges", {"level", "from", "to"}},
        {"frequency", {"level", "from", "to"}},
        {"phase", {"level", "from", "to", "list"}},
        {"widths", {"level", "from", "to", "list"}},
        {"spur", {"fref", "kvco", "from", "to"}},
        {"power", {"vdd", "from", "to"}},
        {"isf", {"first", "spacing", "count", "duration", "charge", "alternate", "table"}},
        {"cycle", {"level", "points", "from", "to"}},
        {"phase-noise", {"qmax", "tail-gain", "table"}},
        {"phases", {"table"}},
        {"bands", {}},
        {"correction", {"level", "period", "settle", "from", "to", "list"}},
        {"miscounts", {"points"}},
        {"window-margin", {"edge"}},
    };
    // fewest and most names
    static const std::map<std::string, std::pair<std::size_t, std::size_t>> positional_count = {
        {"edges", {2, 2}}, {"frequency", {2, 2}}, {"phase", {3, 3}},       {"widths", {5, 5}},
        {"spur", {2, 2}},  {"power", {2, 2}},     {"isf", {4, 64}},        {"cycle", {3, 64}},
        {"phase-noise", {10, 256}}, {"phases", {1, 256}},   {"bands", {1, 1}},
        {"correction", {4, 4}},     {"miscounts", {1, 1}},  {"window-margin", {1, 1}}};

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
        if (name == "alternate") {
            arguments.alternate = true;
            continue;
        }
        if ((!valued.count(name) && !path_valued.count(name)) || i + 1 >= argc)
            throw UsageError(word + " needs a value");
        if (path_valued.count(name))
            arguments.paths[name] = argv[++i];
        else
            arguments.options[name] = parse_value(name, argv[++i]);
    }

    auto [fewest, most] = positional_count.at(arguments.command);
    std::size_t given = arguments.positional.size();
    if (given < fewest || given > most) {
        std::string wanted = fewest == most ? std::to_string(fewest)
                                            : std::to_string(fewest) + " to " + std::to_string(most);
        throw UsageError(arguments.command + " takes " + wanted + " names, got " + std::to_string(given));
    }
    return arguments;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << value << '\n';
}

// name = value in a printf format, where a bench's figure has its own rounding
void print(const std::string& name, double value, const char* format)
{
    char number[64];
    std::snprintf(number, sizeof number, format, value);
    std::cout << name << " = " << number << '\n';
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

void widths(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto ref = table.trace(arguments.positional[1]);
    auto div = table.trace(arguments.positional[2]);
    auto up = table.trace(arguments.positional[3]);
    auto dn = table.trace(arguments.positional[4]);
    auto result = tisane::measure_widths(ref, div, up, dn, arguments.required("level"), arguments.window());

    if (arguments.list) {
        for (std::size_t k = 0; k < result.cycles.size(); ++k) {
            const auto& cycle = result.cycles[k];
            std::cout << "cycle " << k + 1 << ' ' << cycle.ref_time * 1e9 << ' ' << cycle.offset * 1e12 << ' '
                      << cycle.difference * 1e12 << ' ' << cycle.error * 1e12 << '\n';
        }
    }
    print("width_error_max_ps", result.error_max * 1e12);
    print("offset_mean_ps", result.offset_mean * 1e12);
    print("difference_mean_ps", result.difference_mean * 1e12);
    print("cycles", static_cast<double>(result.cycles.size()));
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

void isf(const Arguments& arguments)
{
    auto kicked = tisane::read_wrdata(arguments.positional[0]);
    auto plain = tisane::read_wrdata(arguments.positional[1]);
    const auto& node = arguments.positional[2];
    tisane::KickRuns runs{kicked.trace(node), plain.trace(node), plain.trace(arguments.positional[3]), {}, {}};
    for (std::size_t k = 4; k < arguments.positional.size(); ++k) {
        runs.taps_kicked.push_back(kicked.trace(arguments.positional[k]));
        runs.taps_plain.push_back(plain.trace(arguments.positional[k]));
    }
    tisane::KickPlan plan{arguments.required("first"), arguments.required("spacing"), arguments.whole("count"),
                          arguments.required("duration"), arguments.required("charge"), arguments.alternate};
    auto result = tisane::measure_isf(runs, plan);
    tisane::write_isf_table(arguments.path("table"), tisane::isf_points(result));

    for (std::size_t k = 0; k < result.kicks.size(); ++k) {
        const auto& kick = result.kicks[k];
        std::cout << "kick " << k + 1 << ' ' << kick.time * 1e9 << ' ' << kick.phase << ' ' << kick.shift * 1e12 << ' '
                  << kick.gamma << ' ' << kick.capacitance * 1e15 << '\n';
    }
    print("period_ps", result.period * 1e12);
    print("frequency_ghz", 1e-9 / result.period);
    print("c_node_ff", result.capacitance * 1e15);
    print("swing_v", result.swing);
    print("qmax_fc", result.qmax * 1e15);
    print("kick_share_pct", 100.0 * plan.charge / result.qmax);
    print("gamma_rms", result.gamma_rms);
    print("gamma_dc", result.gamma_dc);
}

void cycle(const Arguments& arguments)
{
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto ref = table.trace(arguments.positional[1]);
    std::vector<tisane::Trace> signals;
    for (std::size_t k = 2; k < arguments.positional.size(); ++k)
        signals.push_back(table.trace(arguments.positional[k]));
    auto result = tisane::sample_cycle(ref, signals, arguments.required("level"), arguments.whole("points"),
                                       arguments.window());

    for (std::size_t i = 0; i < result.points.size(); ++i) {
        std::cout << "point " << i << ' ' << result.points[i].phase;
        for (double value : result.points[i].values)
            std::cout << ' ' << value;
        std::cout << '\n';
    }
    std::cout << "mean";
    for (double value : result.means)
        std::cout << ' ' << value;
    std::cout << '\n';
    print("period_ps", result.period * 1e12);
}

void phase_noise(const Arguments& arguments)
{
    auto isf = tisane::read_isf_table(arguments.positional[0]);
    auto tail = tisane::read_wrdata(arguments.positional[1]);
    std::vector<tisane::Table> points;
    for (std::size_t k = 2; k < arguments.positional.size(); ++k)
        points.push_back(tisane::read_wrdata(arguments.positional[k]));
    auto spectrum = tisane::phase_noise(isf, arguments.required("qmax"), points, tail, arguments.required("tail-gain"));

    std::string path = arguments.path("table");
    std::ofstream file(path);
    file << "offset_hz,total_dbc,thermal_dbc,flicker_dbc,tail_dbc,bias_dbc\n" << std::setprecision(6);
    for (const auto& row : spectrum)
        file << row.offset << ',' << tisane::dbc(row.total()) << ',' << tisane::dbc(row.thermal) << ','
             << tisane::dbc(row.flicker) << ',' << tisane::dbc(row.tail) << ',' << tisane::dbc(row.bias) << '\n';
    if (!file)
        throw tisane::MeasureError(path + ": cannot write file");

    print("pn_100k_dbc", tisane::dbc(tisane::phase_noise_at(spectrum, 1e5).total()));
    print("pn_1m_dbc", tisane::dbc(tisane::phase_noise_at(spectrum, 1e6).total()));
    print("pn_10m_dbc", tisane::dbc(tisane::phase_noise_at(spectrum, 1e7).total()));
    auto split = tisane::phase_noise_at(spectrum, 1e6);
    print("pn_1m_thermal_dbc", tisane::dbc(split.thermal));
    print("pn_1m_flicker_dbc", tisane::dbc(split.flicker));
    print("pn_1m_tail_dbc", tisane::dbc(split.tail));
    print("pn_1m_bias_dbc", tisane::dbc(split.bias));
}

void phases(const Arguments& arguments)
{
    std::string path = arguments.path("table");
    std::vector<tisane::PhaseRun> runs;
    for (const auto& prefix : arguments.positional) {
        auto listing = [&](const std::string& signal) { return tisane::read_edges(prefix + "_" + signal + ".edges"); };
        tisane::PhaseEdges edges;
        for (std::size_t k = 0; k < 8; ++k) {
            edges.rises[k] = listing("rise" + std::to_string(k));
            edges.falls[k] = listing("fall" + std::to_string(k));
        }
        edges.tx_rises = listing("tx_rise");
        edges.tx_falls = listing("tx_fall");
        try {
            runs.push_back(tisane::judge_phases(edges));
        } catch (const tisane::MeasureError& error) {
            throw tisane::MeasureError(prefix + ": " + error.what());
        }
    }
    auto figures = tisane::phase_figures(runs);

    std::ofstream file(path);
    file << "run,f_ghz";
    for (std::size_t k = 0; k < 8; ++k)
        file << ",spacing" << k << "_ps";
    for (std::size_t k = 0; k < 8; ++k)
        file << ",duty" << k << "_pct";
    file << ",duty_tx_pct\n";
    char field[64];
    for (std::size_t r = 0; r < runs.size(); ++r) {
        std::snprintf(field, sizeof field, "%zu,%.5f", r, runs[r].frequency * 1e-9);
        file << field;
        for (double spacing : runs[r].spacing) {
            std::snprintf(field, sizeof field, ",%.4f", spacing * 1e12);
            file << field;
        }
        for (double duty : runs[r].duty) {
            std::snprintf(field, sizeof field, ",%.4f", duty * 100);
            file << field;
        }
        file << '\n';
    }
    if (!file)
        throw tisane::MeasureError(path + ": cannot write file");

    print("spacing_error_ps", figures.spacing_error * 1e12, "%.4g");
    print("duty_min_pct", figures.duty_min * 100, "%.4g");
    print("duty_max_pct", figures.duty_max * 100, "%.4g");
    print("spacing_error_nominal_ps", figures.spacing_error_nominal * 1e12, "%.4g");
    print("duty_min_nominal_pct", figures.duty_min_nominal * 100, "%.4g");
    print("duty_max_nominal_pct", figures.duty_max_nominal * 100, "%.4g");
    if (figures.seeded) {
        print("spacing_error_sigma_ps", figures.spacing_sigma * 1e12, "%.4g");
        print("duty_sigma_pct", figures.duty_sigma * 100, "%.4g");
    }
    print("spacing_error_worst_run", static_cast<double>(figures.worst_run), "%.4g");
    print("f_ghz", figures.frequency_nominal * 1e-9, "%.4g");
    print("f_min_ghz", figures.frequency_min * 1e-9, "%.4g");
    print("f_max_ghz", figures.frequency_max * 1e-9, "%.4g");
    print("runs", static_cast<double>(runs.size()), "%.4g");
}

void bands(const Arguments& arguments)
{
    auto csv = tisane::read_csv(arguments.positional[0]);
    std::vector<tisane::TuningPoint> points;
    for (std::size_t row = 0; row < csv.rows.size(); ++row)
        points.push_back(tisane::TuningPoint{csv.whole(row, "band"), csv.number(row, "vctrl_v"),
                                             csv.number(row, "f_ghz") * 1e9});
    auto figures = tisane::band_figures(points);

    for (const auto& span : figures.spans) {
        if (span.band == 0)
            print("f_low_ghz", span.low * 1e-9, "%.4g");
        if (span.band == 7)
            print("f_high_ghz", span.high * 1e-9, "%.4g");
    }
    for (const auto& overlap : figures.overlaps)
        print("overlap_pct_band" + std::to_string(overlap.band), overlap.share * 100, "%.4g");
    if (!figures.overlaps.empty())
        print("overlap_min_pct", figures.overlap_min * 100, "%.4g");
}

void correction(const Arguments& arguments)
{
    double level = arguments.required("level");
    double period = arguments.required("period");
    double settle = arguments.required("settle");
    auto window = arguments.window();
    auto table = tisane::read_wrdata(arguments.positional[0]);
    auto ref = table.trace(arguments.positional[1]);
    auto div = table.trace(arguments.positional[2]);
    auto control = table.trace(arguments.positional[3]);
    auto result = tisane::measure_correction(ref, div, control, level, window, period, settle);

    if (arguments.list) {
        for (std::size_t k = 0; k < result.edges.size(); ++k)
            std::cout << "edge " << k + 1 << ' ' << result.edges[k].ref_time * 1e9 << ' '
                      << result.edges[k].error * 1e12 << '\n';
    }
    print("correction_sign", result.sign);
    print("step_error_first_ps", result.edges.front().error * 1e12);
    print("step_error_last_ps", result.edges.back().error * 1e12);
    print("control_before_v", result.control_before);
    print("control_after_v", result.control_after);
    print("step_edges", static_cast<double>(result.edges.size()));
}

void miscounts(const Arguments& arguments)
{
    std::size_t points = arguments.whole("points");
    auto csv = tisane::read_csv(arguments.positional[0]);
    std::vector<tisane::CountRun> runs;
    for (std::size_t row = 0; row < csv.rows.size(); ++row) {
        tisane::CountRun run{csv.number(row, "f_hz"), csv.whole(row, "code"), csv.whole(row, "ratio"),
                             csv.whole(row, "periods"), {}};
        for (const auto& word : tisane::split_words(csv.text(row, "counts"))) {
            double count = 0.0;
            if (!tisane::parse_number(word, count))
                throw tisane::MeasureError(csv.path + ": row " + std::to_string(row + 1) + ", count '" + word
                                           + "' is not a number");
            run.counts.push_back(count);
        }
        runs.push_back(run);
    }
    auto figures = tisane::count_figures(runs, points);

    for (const auto& miss : figures.misses)
        std::cerr << "tisane-measure: " << miss << '\n';
    print("miscounts", static_cast<double>(figures.miscounts));
    print("f_min_ghz", figures.frequency_min * 1e-9, "%.4g");
    print("f_max_ghz", figures.frequency_max * 1e-9, "%.4g");
    print("frequency_points", static_cast<double>(figures.frequencies));
    if (figures.counted) {
        print("f_counted_low_ghz", figures.counted_low * 1e-9, "%.4g");
        print("f_counted_high_ghz", figures.counted_high * 1e-9, "%.4g");
    } else {
        std::cerr << "tisane-measure: no frequency counted right at every ratio\n";
    }
}

void window_margin(const Arguments& arguments)
{
    double edge = arguments.required("edge");
    auto csv = tisane::read_csv(arguments.positional[0]);
    std::vector<tisane::LockPoint> points;
    for (std::size_t row = 0; row < csv.rows.size(); ++row)
        points.push_back(tisane::LockPoint{csv.number(row, "calibration_temp_c"), csv.number(row, "calibration_vdd_v"),
                                           csv.number(row, "run_temp_c"), csv.number(row, "run_vdd_v"),
                                           csv.number(row, "target_ghz"), csv.whole(row, "band"),
                                           csv.number(row, "vctrl_v")});
    auto worst = tisane::window_margin(points, edge);
    const auto& point = points[worst.worst];

    print("window_margin_mv", worst.margin * 1e3, "%.2f");
    print("worst_calibration_temp", point.calibration_temp);
    print("worst_calibration_vdd", point.calibration_vdd);
    print("worst_run_temp", point.run_temp);
    print("worst_run_vdd", point.run_vdd);
    print("worst_target_ghz", point.target);
    print("worst_band", point.band);
    print("worst_vctrl_v", point.control, "%.4f");
    print("worst_row", static_cast<double>(worst.worst + 1));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc >= 2 && std::string(argv[1]) == "reach")
        return tisane::reach_command(argc - 2, argv + 2);
    static const std::map<std::string, void (*)(const Arguments&)> commands = {
        {"edges", edges}, {"frequency", frequency}, {"phase", phase}, {"widths", widths}, {"spur", spur},
        {"power", power}, {"isf", isf},             {"cycle", cycle}, {"phase-noise", phase_noise},
        {"phases", phases}, {"bands", bands},       {"correction", correction}, {"miscounts", miscounts},
        {"window-margin", window_margin}};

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
