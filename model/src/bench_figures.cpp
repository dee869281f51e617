#include "bench_figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace tisane {

namespace {

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_commas(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ','))
        fields.push_back(trim(field));
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

std::string fixed(double number, int decimals)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, number);
    return buffer;
}

double mean(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

// value between samples; outside the trace is an error, not the end value
double value_at(const Trace& trace, double t, const std::string& what)
{
    const auto& time = trace.time;
    if (time.empty() || t < time.front() || t > time.back())
        throw MeasureError(what + " at " + text(t) + " s lies outside the trace");
    auto upper = std::lower_bound(time.begin(), time.end(), t);
    auto i = static_cast<std::size_t>(upper - time.begin());
    if (time[i] == t || i == 0)
        return trace.value[i];
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

}  // namespace

std::vector<double> read_edges(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    std::vector<double> edges;
    bool counted = false;
    std::string line;
    std::size_t line_number = 0;
    auto fail = [&](const std::string& message) {
        return MeasureError(path + ":" + std::to_string(line_number) + ": " + message);
    };
    while (std::getline(file, line)) {
        ++line_number;
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (counted)
            throw fail("a line follows the edge count");
        double number = 0.0;
        if (words[0] == "edge") {
            if (words.size() != 3)
                throw fail("an edge line needs its number and time, found " + std::to_string(words.size()) + " words");
            if (!parse_number(words[2], number))
                throw fail("edge time is not a number: '" + words[2] + "'");
            if (!edges.empty() && number * 1e-9 < edges.back())
                throw fail("edge times fall");
            edges.push_back(number * 1e-9);
        } else if (words[0] == "edges" && words.size() == 3 && words[1] == "=") {
            if (!parse_number(words[2], number) || number != static_cast<double>(edges.size()))
                throw fail("count '" + words[2] + "' does not match the " + std::to_string(edges.size())
                           + " edges listed");
            counted = true;
        } else {
            throw fail("not an edge line: '" + trim(line) + "'");
        }
    }
    if (!counted)
        throw MeasureError(path + ": no edge count, so the listing is empty or cut off");
    return edges;
}

std::size_t Csv::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw MeasureError(path + ": no column '" + name + "'");
    return static_cast<std::size_t>(found - names.begin());
}

const std::string& Csv::text(std::size_t row, const std::string& name) const
{
    return rows.at(row).at(column(name));
}

double Csv::number(std::size_t row, const std::string& name) const
{
    double value = 0.0;
    if (!parse_number(text(row, name), value))
        throw MeasureError(path + ": row " + std::to_string(row + 1) + ", " + name + " is not a number: '"
                           + text(row, name) + "'");
    return value;
}

int Csv::whole(std::size_t row, const std::string& name) const
{
    double value = number(row, name);
    if (value != std::floor(value) || std::abs(value) > 1e9)
        throw MeasureError(path + ": row " + std::to_string(row + 1) + ", " + name + " is not a whole number: '"
                           + text(row, name) + "'");
    return static_cast<int>(value);
}

Csv read_csv(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    Csv csv;
    csv.path = path;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        if (trim(line).empty())
            continue;
        auto fields = split_commas(trim(line));
        if (csv.names.empty()) {
            csv.names = fields;
            continue;
        }
        if (fields.size() != csv.names.size())
            throw MeasureError(path + ":" + std::to_string(line_number) + ": expected "
                               + std::to_string(csv.names.size()) + " fields, found " + std::to_string(fields.size()));
        csv.rows.push_back(fields);
    }
    if (csv.names.empty())
        throw MeasureError(path + ": empty file");
    if (csv.rows.empty())
        throw MeasureError(path + ": no rows under the header");
    return csv;
}

double duty_cycle(const std::vector<double>& rises, const std::vector<double>& falls)
{
    std::vector<double> shares;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        double start = rises[k];
        double end = rises[k + 1];
        std::vector<double> inside;
        std::copy_if(falls.begin(), falls.end(), std::back_inserter(inside),
                     [&](double t) { return t > start && t < end; });
        if (inside.size() != 1)
            throw MeasureError(std::to_string(inside.size()) + " falling edges in the period from " + text(start)
                               + " s");
        shares.push_back((inside[0] - start) / (end - start));
    }
    if (shares.size() < 3)
        throw MeasureError("only " + std::to_string(shares.size()) + " whole periods to judge the duty cycle");
    return mean(shares);
}

PhaseRun judge_phases(const PhaseEdges& edges)
{
    const auto& zero = edges.rises[0];
    std::array<std::vector<double>, 8> errors;
    for (std::size_t p = 0; p + 1 < zero.size(); ++p) {
        double start = zero[p];
        double end = zero[p + 1];
        double period = end - start;
        std::array<double, 9> times{};
        times[0] = start;
        times[8] = end;
        for (std::size_t k = 1; k < 8; ++k) {
            double aim = start + static_cast<double>(k) * period / 8;
            if (edges.rises[k].empty() || std::abs(nearest(edges.rises[k], aim) - aim) > period / 8)
                throw MeasureError("phase " + std::to_string(k) + " is not near its 45 degree place after "
                                   + text(start) + " s");
            times[k] = nearest(edges.rises[k], aim);
        }
        for (std::size_t k = 0; k < 8; ++k)
            errors[k].push_back(times[k + 1] - times[k] - period / 8);
    }
    if (errors[0].size() < 3)
        throw MeasureError("only " + std::to_string(errors[0].size()) + " whole periods of phase 0");

    PhaseRun run{};
    for (std::size_t k = 0; k < 8; ++k) {
        run.spacing[k] = mean(errors[k]);
        try {
            run.duty[k] = duty_cycle(edges.rises[k], edges.falls[k]);
        } catch (const MeasureError& error) {
            throw MeasureError("phase " + std::to_string(k) + ": " + error.what());
        }
    }
    try {
        run.duty[8] = duty_cycle(edges.tx_rises, edges.tx_falls);
    } catch (const MeasureError& error) {
        throw MeasureError(std::string("tx_clk: ") + error.what());
    }
    run.frequency = static_cast<double>(zero.size() - 1) / (zero.back() - zero.front());
    return run;
}

PhaseFigures phase_figures(const std::vector<PhaseRun>& runs)
{
    if (runs.empty())
        throw MeasureError("no runs to judge");
    auto worst_spacing = [](const PhaseRun& run) {
        double worst = 0.0;
        for (double s : run.spacing)
            worst = std::max(worst, std::abs(s));
        return worst;
    };

    PhaseFigures figures{};
    figures.spacing_error = -1.0;
    figures.duty_min = runs[0].duty[0];
    figures.duty_max = runs[0].duty[0];
    figures.frequency_min = runs[0].frequency;
    figures.frequency_max = runs[0].frequency;
    for (std::size_t r = 0; r < runs.size(); ++r) {
        if (worst_spacing(runs[r]) > figures.spacing_error) {
            figures.spacing_error = worst_spacing(runs[r]);
            figures.worst_run = r;
        }
        for (double d : runs[r].duty) {
            figures.duty_min = std::min(figures.duty_min, d);
            figures.duty_max = std::max(figures.duty_max, d);
        }
        figures.frequency_min = std::min(figures.frequency_min, runs[r].frequency);
        figures.frequency_max = std::max(figures.frequency_max, runs[r].frequency);
    }

    const auto& nominal = runs[0];
    figures.spacing_error_nominal = worst_spacing(nominal);
    figures.duty_min_nominal = *std::min_element(nominal.duty.begin(), nominal.duty.end());
    figures.duty_max_nominal = *std::max_element(nominal.duty.begin(), nominal.duty.end());
    figures.frequency_nominal = nominal.frequency;

    figures.seeded = runs.size() > 1;
    if (figures.seeded) {
        double spacing_sum = 0.0;
        double duty_sum = 0.0;
        for (std::size_t r = 1; r < runs.size(); ++r) {
            for (std::size_t k = 0; k < 8; ++k)
                spacing_sum += std::pow(runs[r].spacing[k] - nominal.spacing[k], 2);
            for (std::size_t k = 0; k < 9; ++k)
                duty_sum += std::pow(runs[r].duty[k] - nominal.duty[k], 2);
        }
        auto seeds = static_cast<double>(runs.size() - 1);
        figures.spacing_sigma = std::sqrt(spacing_sum / (8 * seeds));
        figures.duty_sigma = std::sqrt(duty_sum / (9 * seeds));
    }
    return figures;
}

BandFigures band_figures(const std::vector<TuningPoint>& points)
{
    std::map<int, BandSpan> spans;
    for (const auto& point : points) {
        if (point.band < 0)
            throw MeasureError("band " + std::to_string(point.band) + " is negative");
        if (!(point.frequency > 0.0))
            throw MeasureError("band " + std::to_string(point.band) + " has a frequency of " + text(point.frequency));
        auto found = spans.find(point.band);
        if (found == spans.end()) {
            spans[point.band] = BandSpan{point.band, point.frequency, point.frequency};
            continue;
        }
        found->second.low = std::min(found->second.low, point.frequency);
        found->second.high = std::max(found->second.high, point.frequency);
    }
    if (spans.empty())
        throw MeasureError("no tuning points");

    BandFigures figures{};
    for (const auto& entry : spans)
        figures.spans.push_back(entry.second);
    bool first = true;
    for (const auto& [band, span] : spans) {
        auto next = spans.find(band + 1);
        if (next == spans.end())
            continue;
        double narrower = std::min(span.high - span.low, next->second.high - next->second.low);
        if (!(narrower > 0.0))
            throw MeasureError("band " + std::to_string(narrower == span.high - span.low ? band : band + 1)
                               + " has no span, so its overlap with its neighbour has no share");
        double share = (std::min(span.high, next->second.high) - std::max(span.low, next->second.low)) / narrower;
        figures.overlaps.push_back(BandOverlap{band, share});
        if (first || share < figures.overlap_min)
            figures.overlap_min = share;
        first = false;
    }
    return figures;
}

Correction measure_correction(const Trace& ref, const Trace& div, const Trace& control, double level,
                              const Window& window, double period, double settle)
{
    if (!(period > 0.0))
        throw MeasureError("the reference period must be positive");
    auto phase = measure_phase(ref, div, level, window);
    if (phase.edges.size() < 4)
        throw MeasureError("only " + std::to_string(phase.edges.size())
                           + " reference edges after the step, need at least 4 to judge the correction");

    Correction correction{};
    correction.edges = phase.edges;
    double first_time = phase.edges.front().ref_time;
    correction.control_before = value_at(control, first_time - period + settle, "the control a period before the step");
    correction.control_after = value_at(control, first_time + 2 * period + settle, "the control two periods after the step");

    double first = phase.edges.front().error;
    double last = phase.edges.back().error;
    bool corrects = first < 0.0 && correction.control_after < correction.control_before && std::abs(last) < std::abs(first);
    correction.sign = corrects ? 1 : -1;
    return correction;
}

CountFigures count_figures(const std::vector<CountRun>& runs, std::size_t points)
{
    if (runs.empty())
        throw MeasureError("no divider runs");
    if (points < 2)
        throw MeasureError("the plan needs at least 2 frequency points");

    std::map<double, std::vector<bool>> by_frequency;
    CountFigures figures{};
    for (const auto& run : runs) {
        bool right = run.counts.size() >= static_cast<std::size_t>(std::max(run.periods, 0));
        for (double count : run.counts)
            right = right && std::abs(count - run.ratio) < 0.25;
        if (!right) {
            std::string shown;
            for (double count : run.counts)
                shown += (shown.empty() ? "" : " ") + fixed(count, 2);
            figures.misses.push_back("ratio code " + std::to_string(run.code) + " (N = " + std::to_string(run.ratio)
                                     + ") at " + fixed(run.frequency * 1e-9, 3) + " GHz counts "
                                     + (shown.empty() ? "no output period" : shown));
            ++figures.miscounts;
        }
        by_frequency[run.frequency].push_back(right);
    }

    std::size_t index = 0;
    for (const auto& entry : by_frequency) {
        std::size_t expected = ++index == by_frequency.size() ? 3 : 1;
        if (by_frequency.size() != points || entry.second.size() != expected)
            throw MeasureError("the runs do not hold three ratio codes at the top frequency and one at each of the "
                               + std::to_string(points - 1) + " below it");
    }

    figures.frequencies = by_frequency.size();
    figures.frequency_min = by_frequency.begin()->first;
    figures.frequency_max = by_frequency.rbegin()->first;
    for (const auto& [frequency, results] : by_frequency) {
        if (!std::all_of(results.begin(), results.end(), [](bool right) { return right; }))
            continue;
        if (!figures.counted)
            figures.counted_low = frequency;
        figures.counted_high = frequency;
        figures.counted = true;
    }
    return figures;
}

WindowMargin window_margin(const std::vector<LockPoint>& points, double edge)
{
    if (points.empty())
        throw MeasureError("no lock points");
    WindowMargin worst{0, 0.0};
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto& point = points[k];
        if (!(point.run_vdd > 2 * edge))
            throw MeasureError("lock point " + std::to_string(k + 1) + " runs at " + text(point.run_vdd)
                               + " V, which leaves no window inside " + text(edge) + " V of the rails");
        double margin = std::min(point.control - edge, point.run_vdd - edge - point.control);
        if (k == 0 || margin < worst.margin)
            worst = WindowMargin{k, margin};
    }
    return worst;
}

}  // namespace tisane
