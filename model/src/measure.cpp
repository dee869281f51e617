#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <cmath>
#include <sstream>
#include <string>

namespace tisane {

std::string text(double number)
{
    std::ostringstream stream;
    stream << number;
    return stream.str();
}

double nearest(const std::vector<double>& sorted_times, double t)
{
    auto upper = std::lower_bound(sorted_times.begin(), sorted_times.end(), t);
    if (upper == sorted_times.begin())
        return *upper;
    if (upper == sorted_times.end())
        return sorted_times.back();
    double after = *upper;
    double before = *(upper - 1);
    return (after - t < t - before) ? after : before;
}

namespace {

double interpolate(const Trace& trace, double t)
{
    const auto& time = trace.time;
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return trace.value.front();
    if (upper == time.end())
        return trace.value.back();

    auto i = static_cast<std::size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

// The window cut out of the trace, with interpolated end points
Trace clip(const Trace& trace, const Window& window)
{
    double from = std::max(window.from, trace.time.front());
    double to = std::min(window.to, trace.time.back());
    if (!(to > from))
        throw MeasureError("window [" + text(window.from) + ", " + text(window.to)
                           + "] s holds no part of the trace, which spans [" + text(trace.time.front()) + ", "
                           + text(trace.time.back()) + "] s");

    Trace part;
    part.time.push_back(from);
    part.value.push_back(interpolate(trace, from));
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] > from && trace.time[i] < to) {
            part.time.push_back(trace.time[i]);
            part.value.push_back(trace.value[i]);
        }
    }
    part.time.push_back(to);
    part.value.push_back(interpolate(trace, to));
    return part;
}

double duration(const Trace& trace)
{
    return trace.time.back() - trace.time.front();
}

template <typename Function>
double trapezoid(const Trace& trace, Function integrand)
{
    double sum = 0.0;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        double step = trace.time[i] - trace.time[i - 1];
        sum += 0.5 * step * (integrand(trace.time[i - 1], trace.value[i - 1]) + integrand(trace.time[i], trace.value[i]));
    }
    return sum;
}

double mean(const Trace& trace)
{
    return trapezoid(trace, [](double, double v) { return v; }) / duration(trace);
}

std::vector<double> inside(const std::vector<double>& times, const Window& window)
{
    std::vector<double> kept;
    std::copy_if(times.begin(), times.end(), std::back_inserter(kept), [&](double t) { return window.contains(t); });
    return kept;
}

// Interpolated times at which the trace passes level going up (rising) or down
std::vector<double> crossings(const Trace& trace, double level, bool rising)
{
    std::vector<double> found;
    const auto& t = trace.time;
    const auto& v = trace.value;
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool passes = rising ? (v[i - 1] < level && v[i] >= level) : (v[i - 1] >= level && v[i] < level);
        if (passes)
            found.push_back(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]));
    }
    return found;
}

// Time above level between from and to, which must both find the trace low
double high_time(const Trace& trace, double level, double from, double to, const std::string& name,
                 std::size_t cycle)
{
    if (interpolate(trace, from) >= level || interpolate(trace, to) >= level)
        throw MeasureError(name + " is high at an end of cycle " + std::to_string(cycle));
    Trace part = clip(trace, Window{from, to});
    auto rises = rising_crossings(part, level);
    auto falls = crossings(part, level, false);
    if (rises.size() != falls.size())
        throw MeasureError(name + " has unpaired edges in cycle " + std::to_string(cycle));
    double total = 0.0;
    for (std::size_t k = 0; k < rises.size(); ++k) {
        if (!(falls[k] > rises[k]))
            throw MeasureError(name + " falls before it rises in cycle " + std::to_string(cycle));
        total += falls[k] - rises[k];
    }
    return total;
}

}  // namespace

std::vector<double> rising_crossings(const Trace& trace, double level)
{
    return crossings(trace, level, true);
}

Frequency measure_frequency(const Trace& signal, double level, const Window& window)
{
    auto edges = inside(rising_crossings(signal, level), window);
    if (edges.size() < 3)
        throw MeasureError("found " + std::to_string(edges.size()) + " rising crossings of " + text(level)
                           + " V in the window, need at least 3");

    double period = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    return Frequency{period, 1.0 / period, edges.size()};
}

Phase measure_phase(const Trace& ref, const Trace& div, double level, const Window& window)
{
    auto ref_edges = inside(rising_crossings(ref, level), window);
    auto div_edges = rising_crossings(div, level);
    if (ref_edges.size() < 2 || div_edges.empty())
        throw MeasureError("found " + std::to_string(ref_edges.size()) + " reference and "
                           + std::to_string(div_edges.size()) + " divider rising crossings of " + text(level)
                           + " V, need at least 2 and 1");

    Phase phase{};
    double sum = 0.0;
    for (double t_ref : ref_edges) {
        double error = nearest(div_edges, t_ref) - t_ref;
        phase.edges.push_back(PhaseEdge{t_ref, error});
        sum += error;
        if (std::abs(error) > std::abs(phase.error_max))
            phase.error_max = error;
    }
    phase.error_last = phase.edges.back().error;
    phase.error_mean = sum / static_cast<double>(phase.edges.size());
    return phase;
}

Widths measure_widths(const Trace& ref, const Trace& div, const Trace& up, const Trace& dn, double level,
                      const Window& window)
{
    auto ref_edges = rising_crossings(ref, level);
    auto div_edges = rising_crossings(div, level);
    if (div_edges.empty())
        throw MeasureError("the divider has no rising crossing of " + text(level) + " V");

    Widths widths{};
    double offset_sum = 0.0;
    double difference_sum = 0.0;
    for (std::size_t k = 0; k + 1 < ref_edges.size(); ++k) {
        double start = ref_edges[k];
        if (!window.contains(start))
            continue;
        double period = ref_edges[k + 1] - start;
        std::size_t cycle = widths.cycles.size() + 1;
        if (start - period / 4 < up.time.front() || start - period / 4 < dn.time.front())
            throw MeasureError("cycle " + std::to_string(cycle) + " starts before the trace");

        double offset = nearest(div_edges, start) - start;
        if (!(std::abs(offset) < period / 4))
            throw MeasureError("no divider edge within a quarter period of reference edge " + std::to_string(cycle));
        double from = start - period / 4;
        double to = ref_edges[k + 1] - period / 4;
        double difference = high_time(up, level, from, to, "up", cycle) - high_time(dn, level, from, to, "dn", cycle);
        double error = difference - offset;

        widths.cycles.push_back(WidthCycle{start, offset, difference, error});
        offset_sum += offset;
        difference_sum += difference;
        if (std::abs(error) > std::abs(widths.error_max))
            widths.error_max = error;
    }
    if (widths.cycles.empty())
        throw MeasureError("no whole reference cycle starts in the window");
    auto count = static_cast<double>(widths.cycles.size());
    widths.offset_mean = offset_sum / count;
    widths.difference_mean = difference_sum / count;
    return widths;
}

Spur measure_spur(const Trace& signal, double fref, double kvco, const Window& window)
{
    // Whole reference periods at the end of the window, where the loop has settled longest
    Trace available = clip(signal, window);
    double periods = std::floor(duration(available) * fref + 1e-6);
    if (periods < 1.0)
        throw MeasureError("window of " + text(duration(available)) + " s is shorter than one reference period");

    double end = available.time.back();
    Trace part = clip(signal, Window{end - periods / fref, end});
    double span = duration(part);
    double start = part.time.front();
    double omega = 2.0 * pi * fref;
    double dc = mean(part);

    double in_phase = 2.0 / span * trapezoid(part, [&](double t, double v) { return (v - dc) * std::cos(omega * (t - start)); });
    double quadrature = 2.0 / span * trapezoid(part, [&](double t, double v) { return (v - dc) * std::sin(omega * (t - start)); });
    double ripple = std::hypot(in_phase, quadrature);

    // Narrowband FM: each sideband sits at beta/2 with beta = kvco * ripple / fref
    double dbc = 20.0 * std::log10(kvco * ripple / (2.0 * fref));
    return Spur{ripple, dbc};
}

Power measure_power(const Trace& supply_current, double vdd, const Window& window)
{
    double current = -mean(clip(supply_current, window));
    double power = vdd * current;
    if (power < 0.0)
        throw MeasureError("the supply absorbs " + text(-power * 1e3)
                           + " mW; a source that delivers power shows a negative current in ngspice");
    return Power{current, power};
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool parse_number(const std::string& word, double& number)
{
    errno = 0;
    char* end = nullptr;
    number = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(number);
}

}  // namespace tisane
