#include "measure_reach.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <set>
#include <stdexcept>

namespace tisane {

namespace {

class ReachUsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr double vctrl_tolerance = 1e-4;

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t start = 0;
    while (true) {
        auto comma = line.find(',', start);
        fields.push_back(trim(line.substr(start, comma - start)));
        if (comma == std::string::npos)
            return fields;
        start = comma + 1;
    }
}

// rows of a CSV file with exactly the given header, blank lines skipped
std::vector<std::vector<std::string>> read_rows(const std::string& path, const std::string& header)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");
    std::string line;
    if (!std::getline(file, line) || trim(line) != header)
        throw MeasureError(path + ": first line is not '" + header + "'");

    std::size_t columns = split_fields(header).size();
    std::vector<std::vector<std::string>> rows;
    for (std::size_t number = 2; std::getline(file, line); ++number) {
        if (trim(line).empty())
            continue;
        auto fields = split_fields(line);
        if (fields.size() != columns)
            throw MeasureError(path + ": line " + std::to_string(number) + " has " + std::to_string(fields.size())
                               + " fields, not " + std::to_string(columns));
        rows.push_back(fields);
    }
    return rows;
}

int whole_field(const std::string& path, const std::string& word, const std::string& what, int lowest, int highest)
{
    double number = 0.0;
    if (!parse_number(word, number) || number != std::floor(number) || number < lowest || number > highest)
        throw MeasureError(path + ": " + what + " '" + word + "' is not a whole number from " + std::to_string(lowest)
                           + " to " + std::to_string(highest));
    return static_cast<int>(number);
}

double frequency_field(const std::string& path, const std::string& word)
{
    double ghz = 0.0;
    if (!parse_number(word, ghz) || !(ghz > 0.0))
        throw MeasureError(path + ": frequency '" + word + "' is not a positive number");
    return ghz * 1e9;
}

}  // namespace

SearchState follow_search(const HeldTrials& held, int run, double target)
{
    // A trial keeps its bit while the band counts fewer than 64 edges, that is while it runs
    // below the target.
    int band = 0;
    for (int bit = band_count / 2; bit >= 1; bit /= 2) {
        int trial = band | bit;
        auto found = held.find({run, trial});
        if (found == held.end())
            return SearchState{false, trial};
        if (found->second < target)
            band = trial;
    }
    return SearchState{true, band};
}

double reach_margin(double f_low, double f_high, double target)
{
    return std::min(target / f_low - 1.0, f_high / target - 1.0);
}

ReachResult measure_reach(const HeldTrials& held, const std::vector<ReleasedPoint>& released, int last,
                          double target, double v_low, double v_high)
{
    if (last < 0)
        throw MeasureError("no runs to judge");
    if (!(target > 0.0))
        throw MeasureError("the target must be positive");
    if (!(v_high > v_low))
        throw MeasureError("the window's top must lie above its bottom");

    auto point = [&](int run, int band, double vctrl) {
        const ReleasedPoint* match = nullptr;
        for (const auto& candidate : released) {
            if (candidate.run != run || candidate.band != band || std::abs(candidate.vctrl - vctrl) > vctrl_tolerance)
                continue;
            if (match)
                throw MeasureError("run " + std::to_string(run) + " has two released points of band "
                                   + std::to_string(band) + " at " + text(vctrl) + " V");
            match = &candidate;
        }
        if (!match)
            throw MeasureError("run " + std::to_string(run) + " has no released point of band " + std::to_string(band)
                               + " at " + text(vctrl) + " V");
        return match->frequency;
    };

    ReachResult result{{}, 0};
    for (int run = 0; run <= last; ++run) {
        auto search = follow_search(held, run, target);
        if (!search.done)
            throw MeasureError("run " + std::to_string(run) + " has no held trial of band " + std::to_string(search.band));
        double f_low = point(run, search.band, v_low);
        double f_high = point(run, search.band, v_high);
        result.runs.push_back(Reach{run, search.band, f_low, f_high, reach_margin(f_low, f_high, target)});
        if (result.runs.back().margin < result.runs[result.worst].margin)
            result.worst = result.runs.size() - 1;
    }
    return result;
}

SettledFrequency measure_settled(const Trace& signal, double level, double from, int early, int late, int periods,
                                 double tolerance)
{
    if (early < 0 || late <= early || periods < 1)
        throw MeasureError("the windows need 0 <= early < late and at least one period");
    if (!(tolerance > 0.0))
        throw MeasureError("the tolerance must be positive");

    std::vector<double> edges;
    for (double t : rising_crossings(signal, level))
        if (t >= from)
            edges.push_back(t);
    std::size_t needed = static_cast<std::size_t>(late + periods + 1);
    if (edges.size() < needed)
        throw MeasureError("found " + std::to_string(edges.size()) + " rising crossings of " + text(level)
                           + " V after " + text(from) + " s, need " + std::to_string(needed));

    auto over = [&](int first) { return periods / (edges[first + periods] - edges[first]); };
    SettledFrequency result{};
    result.frequency = over(late);
    result.frequency_early = over(early);
    result.change = result.frequency / result.frequency_early - 1.0;
    result.settled = std::abs(result.change) <= tolerance;
    return result;
}

HeldTrials read_held_trials(const std::string& path)
{
    HeldTrials held;
    for (const auto& fields : read_rows(path, "run,band,f_ghz")) {
        int run = whole_field(path, fields[0], "run", 0, 1000000);
        int band = whole_field(path, fields[1], "band", 0, band_count - 1);
        if (!held.emplace(std::make_pair(run, band), frequency_field(path, fields[2])).second)
            throw MeasureError(path + ": run " + fields[0] + " has band " + fields[1] + " twice");
    }
    if (held.empty())
        throw MeasureError(path + ": no trials");
    return held;
}

std::vector<ReleasedPoint> read_released_points(const std::string& path)
{
    std::vector<ReleasedPoint> points;
    for (const auto& fields : read_rows(path, "run,band,vctrl_v,f_ghz")) {
        double vctrl = 0.0;
        if (!parse_number(fields[2], vctrl))
            throw MeasureError(path + ": control voltage '" + fields[2] + "' is not a number");
        points.push_back(ReleasedPoint{whole_field(path, fields[0], "run", 0, 1000000),
                                       whole_field(path, fields[1], "band", 0, band_count - 1), vctrl,
                                       frequency_field(path, fields[3])});
    }
    if (points.empty())
        throw MeasureError(path + ": no released points");
    return points;
}

namespace {

const char* const reach_usage =
    "usage:\n"
    "  tisane-measure reach search HELD --target GHZ --runs N\n"
    "  tisane-measure reach margins HELD RELEASED --target GHZ --low V --high V --runs N\n"
    "  tisane-measure reach settled FILE SIGNAL --level V --from S --early K --late K --periods N --tolerance PCT\n";

struct ReachArguments {
    std::string mode;
    std::vector<std::string> files;
    std::map<std::string, double> options;

    double required(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw ReachUsageError("reach " + mode + " needs --" + name);
        return found->second;
    }
};

ReachArguments parse_reach(int argc, char** argv)
{
    if (argc < 1)
        throw ReachUsageError("reach needs search or margins");
    ReachArguments arguments;
    arguments.mode = argv[0];
    std::set<std::string> allowed;
    std::size_t files = 0;
    if (arguments.mode == "search") {
        allowed = {"target", "runs"};
        files = 1;
    } else if (arguments.mode == "margins") {
        allowed = {"target", "low", "high", "runs"};
        files = 2;
    } else if (arguments.mode == "settled") {
        allowed = {"level", "from", "early", "late", "periods", "tolerance"};
        files = 2;
    } else {
        throw ReachUsageError("reach takes search, margins or settled, not '" + arguments.mode + "'");
    }

    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            arguments.files.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (!allowed.count(name))
            throw ReachUsageError("reach " + arguments.mode + " takes no option " + word);
        double value = 0.0;
        if (i + 1 >= argc || !parse_number(argv[i + 1], value))
            throw ReachUsageError(word + " needs a number");
        arguments.options[name] = value;
        ++i;
    }
    if (arguments.files.size() != files)
        throw ReachUsageError("reach " + arguments.mode + " takes " + std::to_string(files) + " files, got "
                              + std::to_string(arguments.files.size()));
    for (const auto& name : allowed)
        arguments.required(name);
    if (arguments.mode == "settled") {
        for (const char* name : {"early", "late", "periods"}) {
            double count = arguments.options.at(name);
            if (count < 0.0 || count != std::floor(count) || count > 1000000.0)
                throw ReachUsageError(std::string("--") + name + " needs a whole number");
        }
        return arguments;
    }
    double runs = arguments.options.at("runs");
    if (runs < 0.0 || runs != std::floor(runs) || runs > 1000000.0)
        throw ReachUsageError("--runs needs a whole number");
    if (!(arguments.options.at("target") > 0.0))
        throw ReachUsageError("--target must be positive");
    return arguments;
}

void check_runs(const HeldTrials& held, int last)
{
    for (const auto& [key, frequency] : held)
        if (key.first > last)
            throw MeasureError("held trial of run " + std::to_string(key.first) + " beyond the last run "
                               + std::to_string(last));
}

void search(const ReachArguments& arguments)
{
    auto held = read_held_trials(arguments.files[0]);
    int last = static_cast<int>(arguments.options.at("runs"));
    check_runs(held, last);
    double target = arguments.required("target") * 1e9;

    std::size_t pending = 0;
    for (int run = 0; run <= last; ++run) {
        auto state = follow_search(held, run, target);
        std::cout << "run " << run << (state.done ? " band " : " trial ") << state.band << '\n';
        pending += state.done ? 0 : 1;
    }
    std::cout << "trials_pending = " << pending << '\n';
}

void margins(const ReachArguments& arguments)
{
    auto held = read_held_trials(arguments.files[0]);
    auto released = read_released_points(arguments.files[1]);
    int last = static_cast<int>(arguments.options.at("runs"));
    check_runs(held, last);
    for (const auto& point : released)
        if (point.run > last)
            throw MeasureError("released point of run " + std::to_string(point.run) + " beyond the last run "
                               + std::to_string(last));
    double target = arguments.required("target") * 1e9;
    auto result = measure_reach(held, released, last, target, arguments.required("low"), arguments.required("high"));

    int band_min = band_count;
    int band_max = -1;
    std::size_t out_of_reach = 0;
    for (const auto& reach : result.runs) {
        std::cout << "run " << reach.run << " band " << reach.band << " f_low_ghz " << reach.f_low * 1e-9
                  << " f_high_ghz " << reach.f_high * 1e-9 << " margin_pct " << 100.0 * reach.margin << '\n';
        band_min = std::min(band_min, reach.band);
        band_max = std::max(band_max, reach.band);
        out_of_reach += reach.margin < 0.0 ? 1 : 0;
    }
    const auto& worst = result.runs[result.worst];
    std::cout << "margin_min_pct = " << 100.0 * worst.margin << '\n'
              << "worst_run = " << worst.run << '\n'
              << "worst_band = " << worst.band << '\n'
              << "band_min = " << band_min << '\n'
              << "band_max = " << band_max << '\n'
              << "runs_out_of_reach = " << out_of_reach << '\n';
}

void settled(const ReachArguments& arguments)
{
    auto table = read_wrdata(arguments.files[0]);
    auto signal = table.trace(arguments.files[1]);
    auto result = measure_settled(signal, arguments.required("level"), arguments.required("from"),
                                  static_cast<int>(arguments.required("early")),
                                  static_cast<int>(arguments.required("late")),
                                  static_cast<int>(arguments.required("periods")),
                                  arguments.required("tolerance") / 100.0);
    std::cout << "frequency_ghz = " << result.frequency * 1e-9 << '\n'
              << "frequency_early_ghz = " << result.frequency_early * 1e-9 << '\n'
              << "change_pct = " << 100.0 * result.change << '\n';
    if (!result.settled)
        throw MeasureError("the ring has not settled: " + text(100.0 * result.change) + " % between the windows");
}

}  // namespace

int reach_command(int argc, char** argv)
{
    std::cout << std::setprecision(7);
    try {
        auto arguments = parse_reach(argc, argv);
        if (arguments.mode == "search")
            search(arguments);
        else if (arguments.mode == "settled")
            settled(arguments);
        else
            margins(arguments);
    } catch (const ReachUsageError& error) {
        std::cerr << "tisane-measure: " << error.what() << '\n' << reach_usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "tisane-measure: " << error.what() << '\n';
        return 1;
    }
    return 0;
}

}  // namespace tisane
