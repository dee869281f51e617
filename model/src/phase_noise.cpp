#include "phase_noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace tisane {

namespace {

struct Crossing {
    double time;
    bool rising;
};

std::vector<Crossing> zero_crossings(const Trace& trace)
{
    std::vector<Crossing> crossings;
    const auto& t = trace.time;
    const auto& v = trace.value;
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool rising = v[i - 1] < 0.0 && v[i] >= 0.0;
        bool falling = v[i - 1] >= 0.0 && v[i] < 0.0;
        if (rising || falling)
            crossings.push_back({t[i - 1] - v[i - 1] * (t[i] - t[i - 1]) / (v[i] - v[i - 1]), rising});
    }
    return crossings;
}

std::vector<double> times_of(const std::vector<Crossing>& crossings, bool rising)
{
    std::vector<double> times;
    for (const auto& crossing : crossings)
        if (crossing.rising == rising)
            times.push_back(crossing.time);
    return times;
}

double interpolate(const Trace& trace, double t)
{
    const auto& time = trace.time;
    if (t < time.front() || t > time.back())
        throw MeasureError("time " + text(t) + " s lies outside the trace, which spans [" + text(time.front()) + ", "
                           + text(time.back()) + "] s");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return trace.value.back();
    auto i = static_cast<std::size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

double cycle_mean(const Trace& trace, double from, double to)
{
    std::vector<double> times{from};
    for (double t : trace.time)
        if (t > from && t < to)
            times.push_back(t);
    times.push_back(to);

    double sum = 0.0;
    for (std::size_t i = 1; i < times.size(); ++i)
        sum += 0.5 * (times[i] - times[i - 1]) * (interpolate(trace, times[i - 1]) + interpolate(trace, times[i]));
    return sum / (to - from);
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

// Offset of each kicked-run crossing from the plain run's nearest crossing of the same direction
struct Offset {
    double time;
    double shift;
};

std::vector<Offset> offsets(const Trace& kicked, const Trace& plain, double period)
{
    auto plain_crossings = zero_crossings(plain);
    auto plain_rising = times_of(plain_crossings, true);
    auto plain_falling = times_of(plain_crossings, false);
    if (plain_rising.empty() || plain_falling.empty())
        throw MeasureError("the plain run does not cross zero both ways");

    std::vector<Offset> result;
    for (const auto& crossing : zero_crossings(kicked)) {
        double match = nearest(crossing.rising ? plain_rising : plain_falling, crossing.time);
        double shift = crossing.time - match;
        if (std::abs(shift) > period / 4.0)
            throw MeasureError("kicked and plain runs are " + text(shift * 1e12) + " ps apart at "
                               + text(crossing.time * 1e9) + " ns, over a quarter period");
        result.push_back({crossing.time, shift});
    }
    return result;
}

double mean_shift(const std::vector<Offset>& all, double from, double to, std::size_t needed)
{
    double sum = 0.0;
    std::size_t count = 0;
    for (const auto& offset : all) {
        if (offset.time >= from && offset.time < to) {
            sum += offset.shift;
            ++count;
        }
    }
    if (count < needed)
        throw MeasureError("found " + std::to_string(count) + " crossings in [" + text(from * 1e9) + ", "
                           + text(to * 1e9) + "] ns, need at least " + std::to_string(needed));
    return sum / static_cast<double>(count);
}

void check_cover(const std::vector<IsfPoint>& points)
{
    if (points.size() < 8)
        throw MeasureError("the ISF has " + std::to_string(points.size()) + " points, need at least 8");
    double gap = points.front().phase + 2.0 * pi - points.back().phase;
    for (std::size_t k = 1; k < points.size(); ++k)
        gap = std::max(gap, points[k].phase - points[k - 1].phase);
    if (gap > pi / 4.0)
        throw MeasureError("the ISF leaves a gap of " + text(gap) + " rad in the cycle, more than pi/4");
}

bool starts_with(const std::string& name, const std::string& prefix)
{
    return name.rfind(prefix, 0) == 0;
}

std::vector<double> densities(const Table& table, const std::string& name)
{
    auto values = table.trace(name).value;
    for (double value : values)
        if (!(value >= 0.0) || !std::isfinite(value))
            throw MeasureError(table.path + ": column " + name + " holds " + text(value) + ", not a noise density");
    return values;
}

std::vector<std::string> columns_with(const Table& table, const std::string& prefix)
{
    std::vector<std::string> names;
    std::copy_if(table.names.begin(), table.names.end(), std::back_inserter(names),
                 [&](const std::string& name) { return starts_with(name, prefix); });
    return names;
}

void check_grid(const Table& table, const std::vector<double>& frequency)
{
    const auto& own = table.time();
    bool same = own.size() == frequency.size();
    for (std::size_t k = 0; same && k < own.size(); ++k)
        same = std::abs(own[k] - frequency[k]) <= 1e-9 * frequency[k];
    if (!same)
        throw MeasureError(table.path + ": its frequencies differ from " + std::to_string(frequency.size())
                           + " in the first table");
}

// Sum of squares less the squares of the parts, refusing parts larger than the whole
std::vector<double> remainder(const Table& table, const std::string& whole, const std::vector<std::string>& parts)
{
    auto total = densities(table, whole);
    std::vector<double> result(total.size());
    for (std::size_t k = 0; k < total.size(); ++k)
        result[k] = total[k] * total[k];
    for (const auto& name : parts) {
        auto part = densities(table, name);
        for (std::size_t k = 0; k < total.size(); ++k)
            result[k] -= part[k] * part[k];
    }
    for (std::size_t k = 0; k < total.size(); ++k) {
        if (result[k] < -1e-6 * total[k] * total[k])
            throw MeasureError(table.path + ": the parts exceed " + whole + " at " + text(table.time()[k]) + " Hz");
        result[k] = std::max(result[k], 0.0);
    }
    return result;
}

}  // namespace

Isf measure_isf(const KickRuns& runs, const KickPlan& plan)
{
    if (plan.count < 8 || !(plan.spacing > 0.0) || !(plan.duration > 0.0) || !(plan.charge > 0.0))
        throw MeasureError("kick plan needs at least 8 kicks and a positive spacing, duration and charge");
    if (runs.taps_kicked.size() != runs.taps_plain.size())
        throw MeasureError("kicked and plain runs have different taps");

    // period over the kicks' span of the plain run
    double span_end = plan.first + static_cast<double>(plan.count) * plan.spacing;
    std::vector<double> rising;
    for (double t : times_of(zero_crossings(runs.node_plain), true))
        if (t >= plan.first && t <= span_end)
            rising.push_back(t);
    if (rising.size() < 3)
        throw MeasureError("the plain node crosses zero rising " + std::to_string(rising.size())
                           + " times over the kicks, need at least 3");
    double period = (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);
    if (plan.spacing < 2.0 * period)
        throw MeasureError("kicks " + text(plan.spacing * 1e12) + " ps apart leave no settled cycle between them");
    if (runs.node_kicked.time.back() < span_end || runs.node_plain.time.back() < span_end)
        throw MeasureError("the runs end before the cycle after the last kick, at " + text(span_end * 1e9) + " ns");

    // crossing offsets of every signal
    std::vector<Offset> all = offsets(runs.node_kicked, runs.node_plain, period);
    for (std::size_t k = 0; k < runs.taps_kicked.size(); ++k) {
        auto tap = offsets(runs.taps_kicked[k], runs.taps_plain[k], period);
        all.insert(all.end(), tap.begin(), tap.end());
    }
    std::sort(all.begin(), all.end(), [](const Offset& a, const Offset& b) { return a.time < b.time; });
    std::size_t signals = 1 + runs.taps_kicked.size();
    auto plain_rising = times_of(zero_crossings(runs.node_plain), true);

    // each kick against the cycles before it and before the next
    Isf isf{};
    isf.period = period;
    std::vector<double> capacitances;
    std::vector<double> signs;
    for (std::size_t k = 0; k < plan.count; ++k) {
        double start = plan.first + static_cast<double>(k) * plan.spacing;
        double sign = (plan.alternate && k % 2) ? -1.0 : 1.0;
        double before = mean_shift(all, start - period, start, signals);
        double after = mean_shift(all, start + plan.spacing - period, start + plan.spacing, signals);

        double centre = start + 0.5 * plan.duration - before;
        auto upper = std::upper_bound(plain_rising.begin(), plain_rising.end(), centre);
        if (upper == plain_rising.begin())
            throw MeasureError("kick " + std::to_string(k + 1) + " comes before the node's first rising crossing");
        double phase = 2.0 * pi * (centre - *(upper - 1)) / period;

        // the difference jumps by 2 q / C, as the charge enters one side and leaves the other
        double end = start + plan.duration;
        double jump = (interpolate(runs.node_kicked, end) - interpolate(runs.node_plain, end - before))
                      - (interpolate(runs.node_kicked, start) - interpolate(runs.node_plain, start - before));
        if (!(sign * jump > 0.0))
            throw MeasureError("kick " + std::to_string(k + 1) + " moves the node by " + text(jump * 1e3)
                               + " mV, against the sign of its charge");

        isf.kicks.push_back({start, std::fmod(phase, 2.0 * pi), after - before, 0.0, 2.0 * plan.charge / (sign * jump)});
        capacitances.push_back(isf.kicks.back().capacitance);
        signs.push_back(sign);
    }

    // normalisation to the node's charge swing
    isf.capacitance = median(capacitances);
    double low = INFINITY;
    double high = -INFINITY;
    const auto& single = runs.single_plain;
    for (std::size_t i = 0; i < single.time.size(); ++i) {
        if (single.time[i] >= plan.first && single.time[i] <= span_end) {
            low = std::min(low, single.value[i]);
            high = std::max(high, single.value[i]);
        }
    }
    isf.swing = high - low;
    isf.qmax = isf.capacitance * isf.swing;
    if (!(isf.qmax > 0.0))
        throw MeasureError("the single-ended node does not swing over the kicks");
    if (plan.charge > 0.01 * isf.qmax)
        throw MeasureError("a kick of " + text(plan.charge * 1e15) + " fC is " + text(100.0 * plan.charge / isf.qmax)
                           + " % of qmax " + text(isf.qmax * 1e15) + " fC, over 1 %");

    for (std::size_t k = 0; k < isf.kicks.size(); ++k)
        isf.kicks[k].gamma = -2.0 * pi * isf.kicks[k].shift / period * isf.qmax / (signs[k] * plan.charge);

    auto points = isf_points(isf);
    check_cover(points);
    const int samples = 3600;
    double sum = 0.0;
    double squares = 0.0;
    for (int i = 0; i < samples; ++i) {
        double gamma = gamma_at(points, 2.0 * pi * i / samples);
        sum += gamma;
        squares += gamma * gamma;
    }
    isf.gamma_dc = sum / samples;
    isf.gamma_rms = std::sqrt(squares / samples);
    return isf;
}

std::vector<IsfPoint> isf_points(const Isf& isf)
{
    std::vector<IsfPoint> points;
    for (const auto& kick : isf.kicks)
        points.push_back({kick.phase, kick.gamma});
    std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    return points;
}

double gamma_at(const std::vector<IsfPoint>& points, double phase)
{
    if (points.empty())
        throw MeasureError("the ISF has no points");
    double x = phase - 2.0 * pi * std::floor(phase / (2.0 * pi));
    auto upper = std::upper_bound(points.begin(), points.end(), x,
                                  [](double value, const IsfPoint& point) { return value < point.phase; });
    IsfPoint a = (upper == points.begin()) ? IsfPoint{points.back().phase - 2.0 * pi, points.back().gamma} : *(upper - 1);
    IsfPoint b = (upper == points.end()) ? IsfPoint{points.front().phase + 2.0 * pi, points.front().gamma} : *upper;
    return a.gamma + (x - a.phase) * (b.gamma - a.gamma) / (b.phase - a.phase);
}

void write_isf_table(const std::string& path, const std::vector<IsfPoint>& points)
{
    std::ofstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot write file");
    file << "phase_rad,gamma\n" << std::setprecision(9);
    for (const auto& point : points)
        file << point.phase << ',' << point.gamma << '\n';
    if (!file)
        throw MeasureError(path + ": write failed");
}

std::vector<IsfPoint> read_isf_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");
    std::string line;
    if (!std::getline(file, line) || line != "phase_rad,gamma")
        throw MeasureError(path + ": first line must be phase_rad,gamma");

    std::vector<IsfPoint> points;
    std::size_t line_number = 1;
    while (std::getline(file, line)) {
        ++line_number;
        if (line.empty())
            continue;
        auto comma = line.find(',');
        std::string fields[2] = {line.substr(0, comma), comma == std::string::npos ? "" : line.substr(comma + 1)};
        double numbers[2];
        for (int k = 0; k < 2; ++k) {
            errno = 0;
            char* end = nullptr;
            numbers[k] = std::strtod(fields[k].c_str(), &end);
            if (end == fields[k].c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(numbers[k]))
                throw MeasureError(path + ":" + std::to_string(line_number) + ": '" + line + "' is not two numbers");
        }
        if (numbers[0] < 0.0 || numbers[0] >= 2.0 * pi)
            throw MeasureError(path + ":" + std::to_string(line_number) + ": phase " + fields[0] + " is outside [0, 2 pi)");
        points.push_back({numbers[0], numbers[1]});
    }
    std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    check_cover(points);
    return points;
}

Cycle sample_cycle(const Trace& ref, const std::vector<Trace>& signals, double level, std::size_t count,
                   const Window& window)
{
    if (count < 2)
        throw MeasureError("a cycle needs at least 2 points");
    std::vector<double> edges;
    for (double t : rising_crossings(ref, level))
        if (window.contains(t))
            edges.push_back(t);
    if (edges.size() < 2)
        throw MeasureError("found " + std::to_string(edges.size()) + " rising crossings of " + text(level)
                           + " V in the window, need 2 for a whole cycle");

    Cycle cycle{};
    double from = edges[edges.size() - 2];
    double to = edges.back();
    cycle.period = to - from;
    for (std::size_t i = 0; i < count; ++i) {
        double share = static_cast<double>(i) / static_cast<double>(count);
        CyclePoint point{from + share * cycle.period, 2.0 * pi * share, {}};
        for (const auto& signal : signals)
            point.values.push_back(interpolate(signal, point.time));
        cycle.points.push_back(point);
    }
    for (const auto& signal : signals)
        cycle.means.push_back(cycle_mean(signal, from, to));
    return cycle;
}

std::vector<PhaseNoise> phase_noise(const std::vector<IsfPoint>& isf, double qmax, const std::vector<Table>& cycle,
                                    const Table& tail, double tail_gain)
{
    check_cover(isf);
    if (!(qmax > 0.0) || !std::isfinite(qmax))
        throw MeasureError("qmax must be positive, got " + text(qmax));
    if (!(tail_gain > 0.0) || !std::isfinite(tail_gain))
        throw MeasureError("the ring must speed up with tail current, got " + text(tail_gain) + " Hz/A");
    if (cycle.size() < 8)
        throw MeasureError("found " + std::to_string(cycle.size()) + " bias points, need at least 8");

    const auto frequency = cycle.front().time();
    for (double f : frequency)
        if (!(f > 0.0))
            throw MeasureError(cycle.front().path + ": frequency " + text(f) + " Hz is not positive");
    const auto devices = columns_with(cycle.front(), "flicker_");
    const auto tail_devices = columns_with(cycle.front(), "tail_flicker_");
    if (devices.empty())
        throw MeasureError(cycle.front().path + ": no flicker_ columns");

    // white and flicker parts at each bias point
    std::size_t points = cycle.size();
    std::vector<std::vector<double>> white;
    std::vector<std::vector<std::vector<double>>> flicker;
    for (const auto& table : cycle) {
        check_grid(table, frequency);
        if (columns_with(table, "flicker_") != devices || columns_with(table, "tail_flicker_") != tail_devices)
            throw MeasureError(table.path + ": its devices differ from those of " + cycle.front().path);
        auto parts = devices;
        parts.insert(parts.end(), tail_devices.begin(), tail_devices.end());
        white.push_back(remainder(table, "total", parts));
        flicker.emplace_back();
        for (const auto& name : devices)
            flicker.back().push_back(densities(table, name));
    }

    // tails and bias lines
    check_grid(tail, frequency);
    auto tail_parts = columns_with(tail, "device_");
    auto tail_flicker = columns_with(tail, "flicker_");
    if (tail_parts.empty() || tail_flicker.empty())
        throw MeasureError(tail.path + ": needs device_ and flicker_ columns");
    auto bias = remainder(tail, "total", tail_parts);
    std::vector<double> tail_density(frequency.size(), 0.0);
    for (const auto& name : tail_flicker) {
        auto part = densities(tail, name);
        for (std::size_t k = 0; k < frequency.size(); ++k)
            tail_density[k] += part[k] * part[k];
    }

    std::vector<double> gamma;
    for (std::size_t i = 0; i < points; ++i)
        gamma.push_back(gamma_at(isf, 2.0 * pi * static_cast<double>(i) / static_cast<double>(points)));

    // A stage's differential current is (i(outp) - i(outn)) / 2, so its density is a quarter
    // of the table's, and the four stages restore the factor.
    std::vector<PhaseNoise> spectrum;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        double f = frequency[k];
        double scale = 2.0 * qmax * qmax * std::pow(2.0 * pi * f, 2);

        double thermal = 0.0;
        for (std::size_t i = 0; i < points; ++i)
            thermal += gamma[i] * gamma[i] * white[i][k];
        thermal /= static_cast<double>(points);

        double upconverted = 0.0;
        for (std::size_t d = 0; d < devices.size(); ++d) {
            double weighted = 0.0;
            for (std::size_t i = 0; i < points; ++i)
                weighted += gamma[i] * flicker[i][d][k];
            weighted /= static_cast<double>(points);
            upconverted += weighted * weighted;
        }

        double fm = tail_gain * tail_gain / (2.0 * f * f);
        spectrum.push_back({f, thermal / scale, upconverted / scale, fm * tail_density[k], fm * bias[k]});
    }
    return spectrum;
}

PhaseNoise phase_noise_at(const std::vector<PhaseNoise>& spectrum, double offset)
{
    if (spectrum.empty() || offset < spectrum.front().offset || offset > spectrum.back().offset)
        throw MeasureError("offset " + text(offset) + " Hz lies outside the noise tables");
    std::size_t k = 1;
    while (k < spectrum.size() - 1 && spectrum[k].offset < offset)
        ++k;
    if (spectrum.size() == 1)
        return spectrum.front();
    const auto& a = spectrum[k - 1];
    const auto& b = spectrum[k];
    double share = std::log(offset / a.offset) / std::log(b.offset / a.offset);
    auto between = [&](double low, double high) {
        if (low > 0.0 && high > 0.0)
            return std::exp(std::log(low) + share * (std::log(high) - std::log(low)));
        return low + share * (high - low);
    };
    return {offset, between(a.thermal, b.thermal), between(a.flicker, b.flicker), between(a.tail, b.tail),
            between(a.bias, b.bias)};
}

double dbc(double ratio)
{
    return 10.0 * std::log10(ratio);
}

}  // namespace tisane
